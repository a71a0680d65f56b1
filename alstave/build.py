import csv
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import click

from alstave import AlstaveError
from alstave.characterise import Characteriser
from alstave.corners import by_process, load_corners, select
from alstave.library import LIBRARY, built_cells, get_cell, read_subckt
from alstave.liberty import render_library, write_library

SAMPLE_CELLS = ("alstave_jm__dlinv_1",)


def _job(cell, corners, run_root, root):
    started = time.monotonic()
    characteriser = Characteriser(cell, corners, run_root, root)
    results = characteriser.characterise()
    cost = {"cell": cell, "process": corners[0].process, "sessions": characteriser.sessions,
            "transients": characteriser.transients, "cpu_seconds": characteriser.cpu_seconds,
            "wall_seconds": time.monotonic() - started,
            "table_entries": sum(result.table_entries for result in results.values())}
    return results, cost


def plan(cell_names, corner_names, limits):
    corners = select(load_corners(limits), corner_names)
    cells = [get_cell(name) for name in cell_names] if cell_names else built_cells()
    for cell in cells:
        if not cell.built:
            raise AlstaveError(f"{cell.name} is not built yet")
        read_subckt(cell)
    return cells, corners


def run_build(cells, corners, out_dir, run_root, jobs, command, root=Path(".")):
    """Characterise every cell at every corner, then write one Liberty per corner."""
    tasks = [(cell.name, group) for cell in cells for group in by_process(corners).values()]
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

    written, left_out = [], []
    for corner in corners:
        passed = [result for result in results[corner.name] if result.passed]
        for result in results[corner.name]:
            if not result.passed:
                left_out.append((result, corner))
        path = Path(out_dir) / f"{LIBRARY}__{corner.name}.lib"
        if passed:
            write_library(path, render_library(corner, passed, command))
            written.append(path)
    _write_summary(Path(run_root), rows, costs)
    return written, left_out, rows, costs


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


def report(written, left_out, rows, costs, stream=sys.stdout):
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
        print(f"  pending row: jm_cells:liberty:{result.cell}/{corner.name}/present", file=stream)
