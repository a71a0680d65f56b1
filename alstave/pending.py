import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from functools import cache
from pathlib import Path

from alstave import AlstaveError

PENDING = Path("signoff/pending")
OWN_NAME = "alstave"
MIN_REASON_WORDS = 3  # signoff refuses a shorter reason on its own keys

# ACCURACY FIGURES
# Full keys of the figures that must fail CI and are never pending. A '*' stands for any
# name or item, so the signoff checks are refused in every configuration.
ACCURACY = (
    "*:arcs:*",
    "*:reference:*",
    "*:goals:kit_median_error_*",  # goals on the kit reference median
    f"{OWN_NAME}:paths:*",
    f"{OWN_NAME}:mapped:*",
    f"{OWN_NAME}:views:delay_line*",  # timed path per corner
    f"{OWN_NAME}:views:*path*",
    f"{OWN_NAME}:views:*playback*",  # a model played back against ngspice
    f"{OWN_NAME}:scaling:*",
    f"{OWN_NAME}:psn:*",
    f"{OWN_NAME}:studies:*prediction*",
)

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


# KEY MATCHING

def glob_tokens(pattern):
    """A '?' or a bracket set is taken as any one character, which can only widen a match."""
    return tuple("?" if len(token) > 1 else token
                 for token in re.findall(r"\*|\[!?\]?[^\]]*\]|.", pattern))


def overlap(first, second):
    """True when some string matches both glob patterns."""
    a, b = glob_tokens(first), glob_tokens(second)

    @cache
    def common(i, j):
        if i == len(a) and j == len(b):
            return True
        if i < len(a) and a[i] == "*":
            return common(i + 1, j) or (j < len(b) and common(i, j + 1))
        if j < len(b) and b[j] == "*":
            return common(i, j + 1) or (i < len(a) and common(i + 1, j))
        if i == len(a) or j == len(b):
            return False
        return (a[i] == b[j] or "?" in (a[i], b[j])) and common(i + 1, j + 1)

    return common(0, 0)


def accuracy_figure(row):
    """The first accuracy figure that the row could excuse, or None. A row with no item
    covers every item of its check."""
    for figure in ACCURACY:
        name, check, item = figure.split(":", 2)
        if (check == row.check and overlap(name, row.name)
                and overlap(item, row.item or "*")):
            return figure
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
        figure = accuracy_figure(row)
        if figure:
            problems.append(f"{path}: line {row.line}: {row.key} could excuse the accuracy check "
                            f"{figure}, which must fail CI instead")
    return report(problems)
