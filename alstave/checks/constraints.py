import hashlib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kitlib
from alstave.checks.tables import kit_tables, liberty_file, our_tables, parse_table, time_unit_ps
from alstave.corners import written_corners
from alstave.kit import kit_liberty_at
from alstave.library import KIT_REFERENCE, get_library

REPORT = Path("build/signoff/kit_reference/report.json")
KINDS = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "min_pulse_width"}

DEFINITION = ("The error is (ours - kit) / |kit| in percent of the kit's value at the kit's own "
              "index point, and the difference is ours - kit in ps. The worst is the entry of "
              "largest absolute value. Hold values lie near zero or below it, where a few ps make "
              "a large percent, so both are given. A kit value of zero gives an infinite error "
              "unless ours is zero too. Index points are the related and, for setup and hold, "
              "the constrained pin transition in ns.")


@dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    related: str
    kind: str  # timing_type
    table: str  # rise_constraint or fall_constraint
    point: tuple  # ns
    ours_ps: float
    kit_ps: float

    @property
    def difference_ps(self):
        return self.ours_ps - self.kit_ps

    @property
    def error_pct(self):
        if self.kit_ps == 0:
            return 0.0 if self.ours_ps == 0 else math.copysign(math.inf, self.ours_ps)
        return 100 * (self.ours_ps - self.kit_ps) / abs(self.kit_ps)

    def place(self):
        point = ", ".join(f"{value:g}" for value in self.point)
        return f"{self.cell} {self.pin}/{self.related} {self.table} at ({point}) ns"


@dataclass(frozen=True)
class Summary:
    kind: str
    count: int
    by_error: Entry
    by_difference: Entry


# COMPARISON

def _same_points(ours, ours_scale, kit, kit_scale):
    # scaling to ps can leave a difference in the last bit
    return len(ours) == len(kit) and all(
        math.isclose(a * ours_scale, b * kit_scale, rel_tol=1e-9, abs_tol=1e-9)
        for a, b in zip(ours, kit))


def compare(ours_path, kit_path):
    """Every entry of our constraint tables beside the kit's, and the kit's tables of the same
    cells that have none of ours."""
    ours_scale, kit_scale = time_unit_ps(ours_path), time_unit_ps(kit_path)
    ours_templates = kitlib.header(liberty_file(ours_path))["templates"]
    kit_templates = kitlib.header(liberty_file(kit_path))["templates"]
    ours = our_tables(ours_path)
    for key, (where, _, _) in ours.items():
        if key[3] not in KINDS:
            raise AlstaveError(f"{where}: timing_type {key[3]} is not compared here")
    kit = kit_tables(kit_path, dict.fromkeys(key[0] for key in ours))

    entries = []
    for key, raw in ours.items():
        cell, pin, related, kind, when, name = key
        if key not in kit:
            condition = f" when {when}" if when else ""
            raise AlstaveError(f"{kit_path}: no {kind} {name} of {cell} pin {pin} to "
                               f"{related}{condition}, which {ours_path} has")
        mine, theirs = parse_table(raw), parse_table(kit[key])
        for table, templates in ((mine, ours_templates), (theirs, kit_templates)):
            if table.template not in templates:
                raise AlstaveError(f"{table.where}: no template {table.template}")
        if (ours_templates[mine.template]["variables"]
                != kit_templates[theirs.template]["variables"]):
            raise AlstaveError(f"{mine.where}: the axes of template {mine.template} differ "
                               f"from those of the kit's {theirs.template}")
        if not (_same_points(mine.index_1, ours_scale, theirs.index_1, kit_scale)
                and _same_points(mine.index_2, ours_scale, theirs.index_2, kit_scale)):
            raise AlstaveError(f"{mine.where}: index points {mine.index_1} {mine.index_2} differ "
                               f"from the kit's {theirs.index_1} {theirs.index_2}")

        for row, (our_row, kit_row) in enumerate(zip(mine.rows, theirs.rows)):
            for column, (our_value, kit_value) in enumerate(zip(our_row, kit_row)):
                if mine.index_2:
                    point = (mine.index_1[row], mine.index_2[column])
                else:
                    point = (mine.index_1[column],)
                point = tuple(value * ours_scale / 1e3 for value in point)
                entries.append(Entry(cell, pin, related, kind, name, point,
                                     our_value * ours_scale, kit_value * kit_scale))

    unmatched = [raw[0] for key, raw in kit.items() if key not in ours]
    return entries, unmatched


def worst(entries, measure):
    """The entry whose measure is largest in size, the first of equals."""
    return max(entries, key=lambda entry: abs(measure(entry)))


def summarise(entries):
    summaries = []
    for kind, label in KINDS.items():
        chosen = [entry for entry in entries if entry.kind == kind]
        if chosen:
            summaries.append(Summary(label, len(chosen),
                                     worst(chosen, lambda entry: entry.error_pct),
                                     worst(chosen, lambda entry: entry.difference_ps)))
        else:
            summaries.append(Summary(label, 0, None, None))
    return summaries


# SIGNOFF REPORT

def figure_name(corner):
    return f"kit_median_error_{corner}_constraints_pct"


def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"signoff report missing: {path} (run signoff run "
                           "signoff/kit_reference.toml)")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AlstaveError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise AlstaveError(f"{path}: no figures")
    return data


def _input_key(path):
    path = Path(path).resolve()
    root = Path.cwd().resolve()
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)


def signoff_median(data, report, corner, liberty):
    """signoff's median constraint error at a corner, from a report made on this very Liberty."""
    name = figure_name(corner)
    if name not in data["figures"]:
        raise AlstaveError(f"{report}: no figure {name}")
    value = data["figures"][name]
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or value < 0):
        raise AlstaveError(f"{report}: figure {name} is {value!r}, not a percentage")

    # a report of an older build would give the median of other tables
    key = _input_key(liberty)
    inputs = data.get("inputs")
    digest = inputs.get(key) if isinstance(inputs, dict) else None
    if digest is None:
        raise AlstaveError(f"{report}: {key} is not among the inputs, so {name} is not of it")
    if digest != hashlib.sha256(Path(liberty).read_bytes()).hexdigest():
        raise AlstaveError(f"{report}: {key} has changed since signoff read it; run signoff again")
    return float(value)


# OUTPUT

def _percent(value):
    return f"{value:+.1f}"


def _ps(value, sign=False):
    return f"{value:+.1f}" if sign else f"{value:.1f}"


def text_lines(corner, liberty, kit, summaries, median, report, unmatched):
    lines = [f"{corner}: {liberty} against {kit}"]
    if median is None:
        lines.append("  signoff's median was not read (--no-report)")
    elif any(summary.count for summary in summaries):
        lines.append(f"  signoff {figure_name(corner)} = {median:.2f} percent, from {report}")
    for summary in summaries:
        if not summary.count:
            lines.append(f"  {summary.kind}: no tables")
            continue
        error, difference = summary.by_error, summary.by_difference
        lines.append(f"  {summary.kind}: {summary.count} entries")
        lines.append(f"    worst error {_percent(error.error_pct)} percent at {error.place()}: "
                     f"ours {_ps(error.ours_ps)} ps, kit {_ps(error.kit_ps)} ps, "
                     f"difference {_ps(error.difference_ps, True)} ps")
        lines.append(f"    worst difference {_ps(difference.difference_ps, True)} ps at "
                     f"{difference.place()}: ours {_ps(difference.ours_ps)} ps, "
                     f"kit {_ps(difference.kit_ps)} ps, error {_percent(difference.error_pct)} "
                     "percent")
    for where in unmatched:
        lines.append(f"  not compared, as ours has no such table: {where}")
    return lines


def markdown_lines(results, medians_read):
    lines = ["Constraint errors of the kit reference against the kit's tables.", "",
             DEFINITION, "",
             "| Corner | Kind | Entries | Worst error (%) | At | Ours (ps) | Kit (ps) "
             "| Difference (ps) | Worst difference (ps) | At |",
             "|---|---|---:|---:|---|---:|---:|---:|---:|---|"]
    for corner, summaries, _ in results:
        for summary in summaries:
            if not summary.count:
                lines.append(f"| {corner} | {summary.kind} | 0 | | no tables | | | | | |")
                continue
            error, difference = summary.by_error, summary.by_difference
            lines.append(f"| {corner} | {summary.kind} | {summary.count} "
                         f"| {_percent(error.error_pct)} | {error.place()} "
                         f"| {_ps(error.ours_ps)} | {_ps(error.kit_ps)} "
                         f"| {_ps(error.difference_ps, True)} "
                         f"| {_ps(difference.difference_ps, True)} | {difference.place()} |")
    lines += ["", "| Corner | signoff median constraint error (%) |", "|---|---:|"]
    for corner, summaries, median in results:
        if not medians_read:
            shown = "not read (--no-report)"
        elif median is None:
            shown = "no constraint tables"
        else:
            shown = f"{median:.2f}"
        lines.append(f"| {corner} | {shown} |")
    return lines


# COMMAND

def main(lib_dir="lib", report=REPORT, corners=None, stream=None):
    """Worst constraint errors of the kit reference per corner and kind. report None reads no
    signoff figure."""
    stream = stream or sys.stdout
    library = get_library(KIT_REFERENCE)
    written = written_corners(library.config_path)
    if not written:
        raise AlstaveError(f"{library.config_path} gives no corner a Liberty file")
    unknown = [corner for corner in corners or () if corner not in written]
    if unknown:
        raise AlstaveError(f"no Liberty for {', '.join(unknown)} in {library.config_path}")
    data = None if report is None else load_report(report)

    results, lines = [], []
    for corner in corners or written:
        liberty = library.liberty(lib_dir, corner)
        kit = kit_liberty_at(corner)
        entries, unmatched = compare(liberty, kit)
        median = None
        if data is not None and entries:
            median = signoff_median(data, report, corner, liberty)
        summaries = summarise(entries)
        results.append((corner, summaries, median))
        lines += text_lines(corner, liberty, kit, summaries, median, report, unmatched)
    if not any(summary.count for _, summaries, _ in results for summary in summaries):
        raise AlstaveError("no constraint table at any corner, so nothing was compared")

    print(DEFINITION, file=stream)
    print("\n".join(lines), file=stream)
    print("", file=stream)
    print("\n".join(markdown_lines(results, data is not None)), file=stream)
    return 0
