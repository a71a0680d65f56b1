import re
from pathlib import Path

from alstave import AlstaveError
from alstave.kitlib import block_end

COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
LIBRARY_NAME = re.compile(r"\blibrary\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{")
CELL = re.compile(r"\bcell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{")
FUNCTION = re.compile(r"\bfunction\s*:\s*\"([^\"]*)\"")


def liberty_cells(path, library=None):
    """Cell names of a Liberty file, each with the functions of its output pins."""
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"Liberty missing: {path}")
    text = COMMENT.sub("", path.read_text(errors="replace"))

    match = LIBRARY_NAME.search(text)
    if not match:
        raise AlstaveError(f"{path}: no library group")
    if library is not None and match.group(1) != library:
        raise AlstaveError(f"{path}: library is {match.group(1)}, expected {library}")
    block_end(text, match.end(), path)

    cells = {}
    for match in CELL.finditer(text):
        end = block_end(text, match.end(), path)
        cells[match.group(1)] = FUNCTION.findall(text, match.end(), end)
    if not cells:
        raise AlstaveError(f"{path}: no cells")
    return cells
