import math
import re
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kitlib

TABLES = ("rise_constraint", "fall_constraint")
UNITS_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}


@dataclass(frozen=True)
class Table:
    where: str
    template: str
    index_1: list
    index_2: list  # empty for a pulse width
    rows: list


# LIBERTY

def liberty_file(path):
    # kitlib caches a file's text by its path, so the path is made absolute to keep a file of
    # the same relative name in another folder apart
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"Liberty file missing: {path}")
    return path.resolve()


def time_unit_ps(path):
    unit = kitlib.header(liberty_file(path)).get("time_unit", "")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", unit)
    if match is None:
        raise AlstaveError(f"{path}: time_unit {unit!r} is not a time")
    return float(match.group(1)) * UNITS_PS[match.group(2)]


def _top_level(body, where):
    """Simple attributes of a group, outside its own groups."""
    parts, position = [], 0
    for _, _, _, start, end in kitlib.groups(body, where):
        parts.append(body[position:start])
        position = end
    parts.append(body[position:])
    text = "".join(parts)
    if "{" in text or "}" in text:
        raise AlstaveError(f"{where}: unbalanced braces")
    attributes = {}
    for name, value in re.findall(r"(\w+)\s*:\s*([^;]*);", text):
        if name in attributes:
            raise AlstaveError(f"{where}: {name} is given twice")
        attributes[name] = value.strip().strip('"')
    return attributes


def _without_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def _cell_tables(name, body, where):
    """Raw constraint tables of one cell, keyed by cell, pin, related pin, timing type, when
    and table."""
    found = {}
    for kind, pin, pin_body, _, _ in kitlib.groups(body, where):
        if kind != "pin":
            continue
        place = f"{where} pin {pin}"
        for group, _, timing, _, _ in kitlib.groups(pin_body, place):
            if group != "timing":
                continue
            attributes = _top_level(timing, place)
            tables = [(table, template, table_body) for table, template, table_body, _, _
                      in kitlib.groups(timing, place) if table in TABLES]
            if not tables:
                continue
            related = attributes.get("related_pin")
            timing_type = attributes.get("timing_type")
            if not related or not timing_type:
                raise AlstaveError(f"{place}: constraint table without related_pin or timing_type")
            for table, template, table_body in tables:
                key = (name, pin, related, timing_type, attributes.get("when", ""), table)
                if key in found:
                    raise AlstaveError(f"{place}: two {timing_type} {table} tables to {related}")
                found[key] = (f"{place} {timing_type} {table} to {related}", template, table_body)

    # a constraint in a bus, bundle or other group would be missed
    total = len(re.findall(r"\b(?:rise|fall)_constraint\s*\(", body))
    if total != len(found):
        raise AlstaveError(f"{where}: {total - len(found)} constraint tables lie outside "
                           "pin and timing groups")
    return found


def our_tables(path):
    """Every constraint table of our Liberty, by cell in file order."""
    text = _without_comments(kitlib._text(liberty_file(path)))
    libraries = [group for group in kitlib.groups(text, str(path)) if group[0] == "library"]
    if len(libraries) != 1:
        raise AlstaveError(f"{path}: not one library group")
    found = {}
    for kind, cell, body, _, _ in kitlib.groups(libraries[0][2], str(path)):
        if kind == "cell":
            found.update(_cell_tables(cell, body, f"{path}: cell {cell}"))
    return found


def kit_tables(path, cells):
    """The constraint tables of some cells of the kit's Liberty."""
    text = _without_comments(kitlib._text(liberty_file(path)))
    found = {}
    for cell in cells:
        body = kitlib._group(text, r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
        if body is None:
            raise AlstaveError(f"{path}: no cell {cell}")
        found.update(_cell_tables(cell, body, f"{path}: cell {cell}"))
    return found


def parse_table(raw):
    where, template, body = raw
    attributes = {}
    for name in ("index_1", "index_2", "values"):
        matches = re.findall(name + r"\s*\((.*?)\)\s*;", body, re.S)
        if len(matches) > 1:
            raise AlstaveError(f"{where}: {name} is given twice")
        if matches:
            attributes[name] = matches[0]
    if "index_1" not in attributes or "values" not in attributes:
        raise AlstaveError(f"{where}: table without index_1 or values")
    try:
        index_1 = kitlib._numbers(attributes["index_1"])
        index_2 = kitlib._numbers(attributes.get("index_2", ""))
        rows = [kitlib._numbers(row) for row in re.findall(r'"([^"]*)"',
                                                           attributes["values"])]
    except ValueError as error:
        raise AlstaveError(f"{where}: {error}") from None

    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if not index_1 or len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise AlstaveError(f"{where}: values are not {shape[0]} rows of {shape[1]}")
    if not all(math.isfinite(value) for value in index_1 + index_2 + sum(rows, [])):
        raise AlstaveError(f"{where}: a value that is not a finite number")
    return Table(where, template, index_1, index_2, rows)
