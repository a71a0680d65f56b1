import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from alstave import AlstaveError

PENDING = Path("signoff/pending")
OWN_NAME = "alstave"
MIN_REASON_WORDS = 3  # signoff refuses a shorter reason on its own keys

# Accuracy checks fail CI and are never pending
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("paths", "scaling", "psn")
ACCURACY_ITEMS = ("kit_median",)  # goals on the kit reference median

KEY = re.compile(r"(?P<name>[A-Za-z0-9_.*-]+):(?P<check>[A-Za-z0-9_]+)(?::(?P<item>\S+))?")


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    name: str
    check: str
    item: str
    reason: str

    @property
    def own(self):
        return fnmatchcase(OWN_NAME, self.name)


def parse_row(number, text):
    words = text.split(None, 1)
    match = KEY.fullmatch(words[0])
    if not match:
        raise AlstaveError(f"line {number}: key {words[0]!r} is not NAME:CHECK or NAME:CHECK:ITEM")
    reason = words[1].strip() if len(words) > 1 else ""
    if len(reason.split()) < MIN_REASON_WORDS:
        raise AlstaveError(f"line {number}: {words[0]} needs a reason of "
                           f"{MIN_REASON_WORDS} words or more")
    return Row(number, words[0], match["name"], match["check"], match["item"] or "", reason)


def accuracy_check(row):
    """The accuracy check that a row would excuse, or None."""
    if row.check.startswith(SIGNOFF_ACCURACY):
        return row.check
    if row.own and row.check.startswith(OWN_ACCURACY):
        return f"{OWN_NAME}:{row.check}"
    if row.item.startswith(ACCURACY_ITEMS):
        return row.item
    return None


def read_pending(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"pending list missing: {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise AlstaveError(f"{path}: unreadable: {error}") from None

    rows = []
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        try:
            rows.append(parse_row(number, stripped))
        except AlstaveError as error:
            problems.append(f"{path}: {error}")
    return rows, problems


def print_rows(rows):
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:<{width}}  {row.reason}")
    own = sum(row.own for row in rows)
    print(f"pending: {len(rows)} rows, {own} of them under {OWN_NAME}:")


def report(problems):
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(path=PENDING, strict=True):
    """Print the list; fail on a missing or garbled list and, when strict, on a row that
    excuses an accuracy check."""
    try:
        rows, problems = read_pending(path)
    except AlstaveError as error:
        return report([str(error)])
    print_rows(rows)
    for row in rows if strict else ():
        check = accuracy_check(row)
        if check:
            problems.append(f"{path}: line {row.line}: {row.key} excuses the accuracy check "
                            f"{check}, which must fail CI instead")
    return report(problems)
