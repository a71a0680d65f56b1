import csv
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import click

from alstave import AlstaveError
from alstave.characterise.engine import Characteriser
from alstave.characterise.flipflop import FlipFlopCharacteriser
from alstave.characterise.latch import LatchCharacteriser
from alstave.corners import by_process, load_corners, select, written_corners
from alstave.library import LIBRARY, built_cells, extract, get_cell, get_library, read_subckt
from alstave.views.liberty import render_library, write_library


def _job(cell, corners, run_root, root):
    started = time.monotonic()
    kind = characteriser_for(get_cell(cell))
    characteriser = kind(cell, corners, run_root, root)
    results = characteriser.characterise()
    cost = {"cell": cell, "process": corners[0].process, "sessions": characteriser.sessions,
            "transients": characteriser.transients, "cpu_seconds": characteriser.cpu_seconds,
            "wall_seconds": time.monotonic() - started,
            "table_entries": sum(result.table_entries for result in results.values())}
    return results, cost


def characteriser_for(cell):
    if cell.flop:
        return FlipFlopCharacteriser
    if cell.latch:
        return LatchCharacteriser
    return Characteriser


def plan(library, cell_names, corner_names, limits=None, run_root=Path("build/runs")):
    library = get_library(library)
    known = load_corners(limits or library.limits)
    if not corner_names:
        corner_names = written_corners(library.config_path)
        if not corner_names:
            raise AlstaveError(f"{library.config_path} gives no corner a Liberty file")
    corners = select(known, corner_names)
    cells = [get_cell(name) for name in cell_names] if cell_names else built_cells(library.name)
    for cell in cells:
        if not cell.built:
            raise AlstaveError(f"{cell.name} is not built yet")
        if cell.library != library.name:
            raise AlstaveError(f"{cell.name} is not a cell of {library.name}")
    kit_cells = [cell for cell in cells if cell.kit]
    if kit_cells:
        extract(kit_cells, library.config_path, Path(run_root) / "extract")
    for cell in cells:
        read_subckt(cell)
    return cells, corners


def run_build(cells, corners, out_dir, run_root, jobs, command, root=Path("."), library=LIBRARY,
              only=None, folders=None):
    """Characterise every cell at every corner, then write one Liberty per corner. only maps a
    cell to the corners it is limited to, where it has any. folders maps a corner to the folder
    of its Liberty where that is not out_dir."""
    tasks = []
    for cell in cells:
        wanted = [corner for corner in corners if not (only or {}).get(cell.name)
                  or corner.name in only[cell.name]]
        tasks += [(cell.name, group) for group in by_process(wanted).values()]
    # a latch or flip-flop takes several times as long as an inverter, so it starts first
    tasks.sort(key=lambda task: not (get_cell(task[0]).latch or get_cell(task[0]).flop))
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    results = {corner.name: [] for corner in corners}
    rows, costs = [], []
    click.echo(f"characterising {len(cells)} cells at {len(corners)} corners: {len(tasks)} "
               f"sessions groups on {jobs} workers", err=True)
    for cell, group in tasks:
        stale = Path(run_root) / cell / group[0].process
        if stale.exists():
            shutil.rmtree(stale)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_job, cell, group, Path(run_root) / cell / group[0].process, root)
                   for cell, group in tasks]
        for done, future in enumerate(as_completed(futures), 1):
            by_corner, cost = future.result()
            for corner_name, result in by_corner.items():
                results[corner_name].append(result)
                rows.append(result)
            costs.append(cost)
            click.echo(f"[{done}/{len(tasks)}] {cost['cell']} {cost['process']}: "
                       f"{cost['sessions']} sessions, {cost['transients']} transients, "
                       f"{cost['wall_seconds']:.1f} s", err=True)

    written, left_out = write_corners(corners, results, out_dir, command, library, folders)
    _write_summary(Path(run_root), rows, costs)
    return written, left_out, rows, costs


def write_corners(corners, results, out_dir, command, library=LIBRARY, folders=None):
    """One Liberty per corner from the cells that passed there, and the cells left out."""
    written, left_out = [], []
    for corner in corners:
        passed = [result for result in results[corner.name] if result.passed]
        for result in results[corner.name]:
            if not result.passed:
                left_out.append((result, corner))
        folder = (folders or {}).get(corner.name, out_dir)
        path = get_library(library).liberty(folder, corner.name)
        if passed:
            write_library(path, render_library(corner, passed, command, library))
            written.append(path)
        elif path.exists():
            # an old file would pass for this build in signoff and the timed path
            path.unlink()
            click.echo(f"removed {path}: no cell passed at {corner.name}", err=True)
    return written, left_out


def _write_summary(run_root, rows, costs):
    run_root.mkdir(parents=True, exist_ok=True)
    with open(run_root / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "slews", "loads", "table_entries", "worst_between",
                         "misses"])
        for result in sorted(rows, key=lambda r: (r.cell, r.corner)):
            arc = result.arcs[0]
            writer.writerow([result.cell, result.corner, len(arc.index_1), len(arc.index_2),
                             result.table_entries, worst_text(result), "; ".join(result.misses)])
    with open(run_root / "cost.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(costs[0]) + ["cpu_per_entry"])
        writer.writeheader()
        for cost in sorted(costs, key=lambda cost: (cost["cell"], cost["process"])):
            writer.writerow(cost | {"cpu_per_entry": cost["cpu_seconds"] / cost["table_entries"]})


def worst_text(result):
    error, allowed, name, slew, load = result.worst_between
    return (f"{name} at slew {slew:.4g} ns load {load:.4g} pF: {error * 1000:.2f} ps, "
            f"{error / allowed:.2f} of our bound")


def empty_corners(rows):
    """Corners at which no cell passed, so no Liberty is written."""
    corners = dict.fromkeys(result.corner for result in rows)
    passed = {result.corner for result in rows if result.passed}
    return [corner for corner in corners if corner not in passed]


def report(written, left_out, rows, costs, config="jm_cells", stream=None):
    """Print the grids, costs, files and left-out cells; the corners left with no Liberty."""
    stream = stream or sys.stdout
    for result in sorted(rows, key=lambda r: (r.cell, r.corner)):
        arc = result.arcs[0]
        print(f"{result.cell:24} {result.corner:14} grid {len(arc.index_1)}x{len(arc.index_2)}"
              f"  worst between points: {worst_text(result)}", file=stream)
    for cost in sorted(costs, key=lambda cost: (cost["cell"], cost["process"])):
        print(f"{cost['cell']:24} {cost['process']:14} {cost['sessions']} sessions"
              f"  {cost['transients']} transients  {cost['cpu_seconds']:.1f} cpu s"
              f"  {cost['cpu_seconds'] / cost['table_entries']:.3f} cpu s per table entry",
              file=stream)
    for path in written:
        print(f"wrote {path}", file=stream)
    for result, corner in left_out:
        print(f"left out: {result.cell} at {corner.name}: {'; '.join(result.misses)}", file=stream)
        print(f"  pending row: {config}:liberty:{result.cell}/{corner.name}/present", file=stream)
    empty = empty_corners(rows)
    for corner in empty:
        print(f"no Liberty at {corner}: every cell was left out", file=stream)
        print(f"  pending row: {config}:liberty:{corner}/present", file=stream)
    return empty
