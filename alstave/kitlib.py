import re
from functools import lru_cache
from pathlib import Path

from alstave import AlstaveError

_SIMPLE = re.compile(r"^\s*(\w+)\s*:\s*(.+?)\s*;\s*$")
_COMPLEX = re.compile(r"^\s*(\w+)\s*\((.*)\)\s*;\s*$")


def _numbers(text):
    return [float(word) for word in text.replace('"', " ").replace(",", " ").split()]


@lru_cache(maxsize=8)
def _text(path):
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"Liberty file missing: {path}")
    return path.read_text()


def header_text(path):
    text = _text(path)
    start = text.find("cell (")
    return text if start < 0 else text[:start]


def header(path):
    """Library-level simple and complex attributes, and the driver waveform, of a Liberty file."""
    attributes = {}
    depth = 0
    lines = header_text(path).splitlines()
    for line in lines:
        if depth == 1:
            simple = _SIMPLE.match(line)
            complex_ = _COMPLEX.match(line)
            if simple:
                attributes[simple.group(1)] = simple.group(2).strip('"')
            elif complex_:
                attributes.setdefault(complex_.group(1), []).append(complex_.group(2))
        depth += line.count("{") - line.count("}")
    attributes["normalized_driver_waveform"] = driver_waveform(path)
    attributes["templates"] = templates(path)
    return attributes


def block_end(text, start, where):
    """Index just past the brace that closes the Liberty group opened before start."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise AlstaveError(f"{where}: unbalanced braces")


def _group(text, pattern):
    match = re.search(pattern, text)
    if not match:
        return None
    start = text.index("{", match.end() - 1) + 1
    return text[start:block_end(text, start, pattern) - 1]


def _index_pair(table, where):
    """index_1 and index_2 of a table, each a list of plain numbers."""
    pair = []
    for name in ("index_1", "index_2"):
        found = re.search(name + r"\s*\((.*?)\)", table)
        if found is None:
            raise AlstaveError(f"{where}: table without {name}")
        try:
            pair.append(_numbers(found.group(1)))
        except ValueError:
            raise AlstaveError(f"{where}: {name} is not a list of numbers: {found.group(1)}") from None
    return tuple(pair)


def driver_waveform(path):
    body = _group(header_text(path), r'normalized_driver_waveform\s*\("?(\w+)"?\)\s*\{')
    if body is None:
        return None
    index_1 = _numbers(re.search(r"index_1\s*\((.*?)\)", body).group(1))
    index_2 = _numbers(re.search(r"index_2\s*\((.*?)\)", body).group(1))
    values = _numbers(re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1).replace("\\", " "))
    name = re.search(r'driver_waveform_name\s*:\s*"(\w+)"', body).group(1)
    rows = [values[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]
    return {"name": name, "index_1": index_1, "index_2": index_2, "values": rows}


def templates(path):
    found = {}
    pattern = re.compile(r'(lu_table_template|power_lut_template)\s*\("?(\w+)"?\)\s*\{(.*?)\}', re.S)
    for kind, name, body in pattern.findall(header_text(path)):
        variables = dict(re.findall(r"(variable_\d)\s*:\s*\"?(\w+)\"?\s*;", body))
        indices = {key: _numbers(value) for key, value in re.findall(r"(index_\d)\s*\((.*?)\)", body)}
        found[name] = {"kind": kind, "variables": variables, "indices": indices}
    return found


def _first_table(path, cell, pattern, what):
    text = _text(path)
    body = _group(text, r'cell\s*\("' + re.escape(cell) + r'"\)\s*\{')
    if body is None:
        raise AlstaveError(f"{path}: no cell {cell}")
    table = _group(body, pattern)
    if table is None:
        raise AlstaveError(f"{path}: cell {cell} has no {what}")
    return _index_pair(table, f"{path}: cell {cell}")


def cell_index(path, cell):
    """Slew and load index points of a cell's first delay table."""
    return _first_table(path, cell, r"cell_(rise|fall)\s*\(\"?\w+\"?\)\s*\{", "delay table")


def max_capacitance(path, cell, pin):
    """max_capacitance of an output pin of a cell, in the library's capacitance unit."""
    body = _group(_text(path), r'cell\s*\("' + re.escape(cell) + r'"\)\s*\{')
    if body is None:
        raise AlstaveError(f"{path}: no cell {cell}")
    pin_body = _group(body, r'pin\s*\("' + re.escape(pin) + r'"\)\s*\{')
    found = re.search(r"\bmax_capacitance\s*:\s*([^;]+);", pin_body or "")
    if found is None:
        raise AlstaveError(f"{path}: cell {cell} pin {pin} has no max_capacitance")
    try:
        return float(found.group(1))
    except ValueError:
        raise AlstaveError(f"{path}: cell {cell} pin {pin} max_capacitance is "
                           f"{found.group(1)!r}") from None


def constraint_index(path, cell):
    """Related and constrained pin slews of a cell's first setup or hold table."""
    return _first_table(path, cell, r"(rise|fall)_constraint\s*\(\"?vio_\w+\"?\)\s*\{",
                        "setup or hold table")


_OPENING = re.compile(r"(\w+)\s*\(([^(){};]*)\)\s*\{")


def groups(text, where):
    """Kind, name, body and span of each group at the top level of a Liberty body."""
    found = []
    position = 0
    while True:
        match = _OPENING.search(text, position)
        if match is None:
            return found
        end = block_end(text, match.end(), where)
        name = match.group(2).strip().strip('"')
        found.append((match.group(1), name, text[match.end():end - 1], match.start(), end))
        position = end
