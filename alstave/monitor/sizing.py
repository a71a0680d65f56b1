import argparse
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError, kit, spice
from alstave.corners import by_process, load_corners, read_limits
from alstave.library import get_cell, read_subckt

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFETS = (PFET, "sky130_fd_pr__pfet_01v8_hvt")
SIZING_CORNER = "tt_025C_1v80"
RUNS = Path("build/runs/sizing")

# nfet width of each cell and the pfet bracket, as multiples of that width
NFET_UM = {"alstave_jm__dlinv_1": 0.42, "alstave_jm__dlinv_2": 0.84}
BRACKET = (1.0, 8.0)  # wide enough for either pfet
STEPS = 10
GRID_UM = 0.01

# CHAIN AND STIMULUS
STAGES = 9
TAPS = (3, 4, 5, 6, 7)  # far enough in that their input edges are the chain's own
SAMPLER = "alstave_jm__dynlatch_1"
EDGE_START_NS = 0.1
RAMP_NS = 0.05
STOP_NS = 2.0
STEP_NS = 0.002

# STAGE CHOICE
LSB_FIGURE = "monitor.lsb_ps"
MARGIN = 0.15  # least share by which t/2 must lie below the LSB bound


def diffusion(width):
    """ad, as, pd and ps of a device with contacted diffusions on both sides."""
    area = round(0.29 * width, 6)
    perimeter = round(2 * (width + 0.29), 6)
    return area, area, perimeter, perimeter


def widths(times, first_tap):
    """Mean odd and even code widths from the trip-point crossings of consecutive taps.

    An odd width runs from an odd tap to the next one and an even width from an
    even tap to the next one.
    """
    if len(times) < 3:
        raise AlstaveError(f"{len(times)} tap crossings, at least 3 needed for both widths")
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if any(step <= 0 for step in steps):
        raise AlstaveError(f"tap crossings not in order: {', '.join(f'{time:.4g}' for time in times)}")
    odd = [step for tap, step in enumerate(steps, first_tap) if tap % 2]
    even = [step for tap, step in enumerate(steps, first_tap) if not tap % 2]
    return sum(odd) / len(odd), sum(even) / len(even)


def width_error_lsb(ratio):
    """Deviation of each code from the LSB for an odd to even width ratio.

    Chain B sits half a stage after chain A, so the codes alternate between t/2
    and odd or even width less t/2, and each moves by (odd - even) / (odd + even) of t.
    """
    return 2 * abs(ratio - 1) / (ratio + 1)


@dataclass(frozen=True)
class Figures:
    cell: str
    corner: str
    nfet_um: float
    pfet_um: float
    trip: float  # D level at which the sampler's Q_N crosses half the supply, volts
    crossings: tuple  # trip-point crossings of the taps, seconds
    middles: tuple  # 50 percent crossings of the taps
    stores: tuple  # trip-point crossings of the samplers' storage nodes

    @property
    def odd(self):
        return widths(self.crossings, TAPS[0])[0]

    @property
    def even(self):
        return widths(self.crossings, TAPS[0])[1]

    @property
    def ratio(self):
        return self.odd / self.even

    @property
    def width_error(self):
        return width_error_lsb(self.ratio)

    @property
    def store_ratio(self):
        """Odd to even width ratio read on the storage nodes, behind the transmission gates."""
        odd, even = widths(self.stores, TAPS[0])
        return odd / even

    @property
    def stage(self):
        return (self.odd + self.even) / 2

    @property
    def lsb(self):
        return self.stage / 2

    @property
    def rise(self):
        """50 percent delay of a stage with a rising output."""
        return self._delays(rising=True)

    @property
    def fall(self):
        return self._delays(rising=False)

    def _delays(self, rising):
        steps = [(tap, later - earlier) for tap, (earlier, later)
                 in enumerate(zip(self.middles, self.middles[1:]), TAPS[0] + 1)]
        chosen = [step for tap, step in steps if (tap % 2 == 0) == rising]
        return sum(chosen) / len(chosen)


def lsb_bounds(limits, corners):
    """The LSB bound of every corner in seconds, from the spec rows of the monitor's LSB."""
    bounds = {}
    for row in limits.get("spec", []):
        if row.get("figure") != LSB_FIGURE:
            continue
        if "max" not in row:
            raise AlstaveError(f"spec row {row.get('name')} of {LSB_FIGURE} has no max")
        for name in row.get("corners") or [corner.name for corner in corners]:
            if name in bounds:
                raise AlstaveError(f"corner {name} has two LSB bounds")
            bounds[name] = float(row["max"]) * 1e-12
    missing = [corner.name for corner in corners if corner.name not in bounds]
    if missing:
        raise AlstaveError(f"no LSB bound for {', '.join(missing)}")
    return bounds


def margins(figures, bounds):
    """Share by which t/2 lies below its bound, at each corner of one cell."""
    return {item.corner: 1 - item.lsb / bounds[item.corner] for item in figures}


def choose_stage(candidates, bounds, margin=MARGIN):
    """The candidate cell whose worst-corner margin is largest, and that margin.

    candidates maps a cell name to its figures at every corner. A cell whose
    worst margin is below the required one can't be chosen.
    """
    if not candidates:
        raise AlstaveError("no candidate stage")
    worst = {}
    for cell, figures in candidates.items():
        found = margins(figures, bounds)
        missing = [corner for corner in bounds if corner not in found]
        if missing:
            raise AlstaveError(f"{cell} has no figures at {', '.join(missing)}")
        corner = min(found, key=found.get)
        worst[cell] = (found[corner], corner)
    passing = {cell: value for cell, value in worst.items() if value[0] >= margin}
    if not passing:
        raise AlstaveError("no stage has t/2 at least {:.0f} % below the LSB bound: {}".format(
            margin * 100, ", ".join(f"{cell} {value[0] * 100:.1f} % at {value[1]}"
                                    for cell, value in worst.items())))
    cell = max(passing, key=lambda name: passing[name][0])
    return cell, passing[cell][0], passing[cell][1]


def snap(width):
    return round(round(width / GRID_UM) * GRID_UM, 2)


def bisect(measure, bracket, steps=STEPS):
    """Pfet width at which rise minus fall delay crosses zero.

    measure(widths, name) runs one session and returns the rise-minus-fall
    delay for each width and the session's run folder. The bracket ends
    share the first session. The crossing is interpolated between the
    last two widths that straddle it.
    """
    low, high = bracket
    if low == high:
        raise AlstaveError(f"empty bracket at {low} um")
    differences, run_dir = measure([low, high], "ends")
    if len(differences) != 2:
        raise AlstaveError(f"bracket ends gave {len(differences)} results (run folder {run_dir})")
    low_difference, high_difference = differences
    if low_difference == 0:
        return low
    if high_difference == 0:
        return high
    if (low_difference > 0) == (high_difference > 0):
        raise AlstaveError(
            f"rise minus fall delay has the same sign at {low} um ({low_difference:.4g} s)"
            f" and {high} um ({high_difference:.4g} s), no crossing in the bracket"
            f" (run folder {run_dir})")

    for step in range(steps):
        middle = (low + high) / 2
        results, run_dir = measure([middle], f"step{step + 1}")
        if len(results) != 1:
            raise AlstaveError(f"step {step + 1} gave {len(results)} results (run folder {run_dir})")
        difference = results[0]
        if difference == 0:
            return middle
        if (difference > 0) == (low_difference > 0):
            low, low_difference = middle, difference
        else:
            high, high_difference = middle, difference

    return low + (high - low) * low_difference / (low_difference - high_difference)


def sampler_netlist(run_dir, output_pfet_um=None):
    """The sampler's netlist, or a copy whose output inverter has another pfet width."""
    path = get_cell(SAMPLER).netlist()
    read_subckt(get_cell(SAMPLER))
    if output_pfet_um is None:
        return path.resolve()
    area, _, perimeter, _ = diffusion(output_pfet_um)
    lines = []
    for line in path.read_text().splitlines():
        if line.split()[:1] == ["XMOP"]:
            line = re.sub(r"\bw=\S+", f"w={output_pfet_um:g}", line)
            line = re.sub(r"\b(ad|as)=\S+", lambda match: f"{match[1]}={area:g}", line)
            line = re.sub(r"\b(pd|ps)=\S+", lambda match: f"{match[1]}={perimeter:g}", line)
        lines.append(line)
    copy = Path(run_dir).resolve() / f"{SAMPLER}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(lines) + "\n")
    return copy


def sampler_nodes(data, output):
    """Nodes of a transparent sampler in its subcircuit's pin order."""
    nodes = {"D": data, "GATE_N": "0", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
             "Q_N": output}
    return " ".join(nodes[port] for port in read_subckt(get_cell(SAMPLER)))


def render(process, corners, chains, sampler, pfet=PFET):
    return spice.render(
        "sizing_chain.sp.j2", process=process, models=kit.model_lines(process),
        corners=corners, chains=chains, pfet=pfet, stages=STAGES, taps=TAPS,
        sampler=sampler, sampler_cell=SAMPLER, sampler_nodes=sampler_nodes,
        edge_start=EDGE_START_NS, ramp=RAMP_NS, step=STEP_NS, stop=STOP_NS)


def simulate(process, corners, chains, run_dir, pfet=PFET, output_pfet_um=None):
    """Trip point and tap crossings of each chain at each corner, by chain and corner key."""
    sampler = sampler_netlist(Path(run_dir).parent / f"{Path(run_dir).name}_sampler",
                              output_pfet_um)
    log = spice.run(render(process, corners, chains, sampler, pfet), run_dir)
    records = spice.parse(log, run_dir)

    # every corner's transient runs at its own temperature
    analyses = [f"tran.{corner.name}" for corner in corners]
    for corner, record in zip(corners, spice.require(records, analyses, run_dir)):
        spice.check_temperature(record, corner.temp, run_dir)
    trips = {}
    for corner, record in zip(corners, spice.require(
            records, [f"trip.{corner.name}" for corner in corners], run_dir)):
        trips[corner.name] = spice.number(record, "trip", run_dir)
        if not 0 < trips[corner.name] < corner.vdd:
            raise spice.SpiceError(run_dir, f"trip.{corner.name}: trip point "
                                            f"{trips[corner.name]:g} V outside the supply")

    results = {}
    for chain in chains:
        for corner in corners:
            key = f"{chain['key']}.{corner.name}"
            record = spice.require(records, [key], run_dir)[0]
            crossings = tuple(spice.number(record, f"tap{tap}", run_dir) for tap in TAPS)
            middles = tuple(spice.number(record, f"mid{tap}", run_dir) for tap in TAPS)
            stores = tuple(spice.number(record, f"store{tap}", run_dir) for tap in TAPS)
            try:
                for times in (crossings, middles, stores):
                    widths(times, TAPS[0])
            except AlstaveError as error:
                raise spice.SpiceError(run_dir, f"{key}: {error}") from None
            results[key] = (trips[corner.name], crossings, middles, stores)
    return results


def size_pfet(cell_name, corner, runs=RUNS, pfet=PFET, steps=STEPS, output_pfet_um=None):
    """pfet width of a stage that gives equal odd and even code widths at one corner."""
    nfet = NFET_UM[cell_name]
    folder = Path(runs) / cell_name

    def measure(candidates, name):
        chains = [{"key": f"c{index}", "wn": nfet, "wp": width}
                  for index, width in enumerate(candidates)]
        run_dir = folder / name
        results = simulate(corner.process, [corner], chains, run_dir, pfet, output_pfet_um)
        differences = []
        for index in range(len(candidates)):
            odd, even = widths(results[f"c{index}.{corner.name}"][1], TAPS[0])
            differences.append(odd - even)
        return differences, run_dir

    bracket = (BRACKET[0] * nfet, BRACKET[1] * nfet)
    return bisect(measure, bracket, steps)


def characterise(sizes, corners, runs=RUNS, pfet=PFET, output_pfet_um=None, jobs=1):
    """Figures of every sized cell at every corner, one session per process."""
    keys = {cell_name: f"c{index}" for index, cell_name in enumerate(sizes)}
    chains = [{"key": keys[name], "wn": nfet, "wp": pfet_um}
              for name, (nfet, pfet_um) in sizes.items()]
    order = {corner.name: index for index, corner in enumerate(corners)}
    groups = by_process(corners)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        sessions = {process: pool.submit(simulate, process, group, chains,
                                         Path(runs) / "corners" / process, pfet, output_pfet_um)
                    for process, group in groups.items()}
        results = {process: job.result() for process, job in sessions.items()}
    figures = []
    for process, group in groups.items():
        for name, (nfet, pfet_um) in sizes.items():
            for corner in group:
                figures.append(Figures(name, corner.name, nfet, pfet_um,
                                       *results[process][f"{keys[name]}.{corner.name}"]))
    return sorted(figures, key=lambda item: (order[item.corner], list(sizes).index(item.cell)))


def run_sizing(cell_names=tuple(NFET_UM), runs=RUNS, pfet=PFET, steps=STEPS, output_pfet_um=None,
               jobs=1):
    """Size every cell at the sizing corner, then measure it at every locked corner."""
    corners = load_corners()
    typical = [corner for corner in corners if corner.name == SIZING_CORNER]
    if not typical:
        raise AlstaveError(f"sizing corner {SIZING_CORNER} is not in the limits file")
    for name in cell_names:
        get_cell(name)
        if name not in NFET_UM:
            raise AlstaveError(f"{name} is not a delay-line stage")
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = {name: pool.submit(size_pfet, name, typical[0], runs, pfet, steps, output_pfet_um)
                 for name in cell_names}
        sizes = {name: (NFET_UM[name], snap(job.result())) for name, job in found.items()}
    ordered = typical + [corner for corner in corners if corner.name != SIZING_CORNER]
    return sizes, characterise(sizes, ordered, runs, pfet, output_pfet_um, jobs)


def netlist_sizes(cell_name, root=Path(".")):
    """nfet and pfet width and the pfet model of a cell's netlist."""
    path = get_cell(cell_name).netlist(root)
    if not path.is_file():
        raise AlstaveError(f"{cell_name}: netlist missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("XM"):
            continue
        width = re.search(r"\bw=([0-9.]+)", line, re.IGNORECASE)
        if width is None:
            raise AlstaveError(f"{path}: device without width: {line.strip()}")
        kind = "n" if words[5] == NFET else "p"
        found[kind] = (float(width.group(1)), words[5])
    if set(found) != {"n", "p"}:
        raise AlstaveError(f"{path}: expected one nfet and one pfet")
    return found["n"][0], found["p"][0], found["p"][1]


def ngspice_version():
    text = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", text)
    if match is None:
        raise AlstaveError("ngspice -v gave no version")
    return match.group(0)


def table(figures):
    header = ("cell", "corner", "nfet W um", "pfet W um", "trip V", "rise ps", "fall ps",
              "odd ps", "even ps", "odd/even", "code error LSB", "store odd/even", "t ps",
              "t/2 ps")
    rows = [header]
    for item in figures:
        rows.append((item.cell, item.corner, f"{item.nfet_um:.2f}", f"{item.pfet_um:.2f}",
                     f"{item.trip:.3f}", f"{item.rise * 1e12:.1f}", f"{item.fall * 1e12:.1f}",
                     f"{item.odd * 1e12:.1f}", f"{item.even * 1e12:.1f}", f"{item.ratio:.3f}",
                     f"{item.width_error:.3f}", f"{item.store_ratio:.3f}",
                     f"{item.stage * 1e12:.1f}",
                     f"{item.lsb * 1e12:.1f}"))
    widths_ = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths_)).rstrip()
                     for row in rows)


def choice_lines(figures, bounds):
    lines = []
    candidates = {}
    for item in figures:
        candidates.setdefault(item.cell, []).append(item)
    for cell, found in candidates.items():
        shares = margins(found, bounds)
        lines.append(f"{cell}: t/2 below its bound by " + ", ".join(
            f"{shares[corner] * 100:.1f} % at {corner}" for corner in shares))
    try:
        cell, share, corner = choose_stage(candidates, bounds)
        lines.append(f"chain stage: {cell}, worst margin {share * 100:.1f} % at {corner}"
                     f" (at least {MARGIN * 100:.0f} %)")
    except AlstaveError as error:
        lines.append(f"chain stage: none, {error}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alstave.monitor.sizing")
    parser.add_argument("--pfet", choices=PFETS, default=PFET)
    parser.add_argument("--cell", action="append", choices=list(NFET_UM),
                        help="size only this stage (default: both)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--output-pfet", type=float, metavar="UM",
                        help="pfet width of the sampler's output inverter, for a trial of the"
                             " front end (default: the committed netlist)")
    options = parser.parse_args(argv)
    pfet = options.pfet
    runs = RUNS / pfet
    if options.output_pfet is not None:
        runs = runs / f"output_pfet_{options.output_pfet:g}"
    try:
        corners = load_corners()
        bounds = lsb_bounds(read_limits(), corners)
        sizes, figures = run_sizing(tuple(options.cell or NFET_UM), runs, pfet,
                                    output_pfet_um=options.output_pfet, jobs=options.jobs)
        sampler = ("committed" if options.output_pfet is None
                   else f"output pfet {options.output_pfet:g} um")
        print(f"{ngspice_version()}, pfet {pfet}, {SAMPLER} ({sampler}) on every tap,"
              f" taps {TAPS[0]} to {TAPS[-1]} of {STAGES}, sized at {SIZING_CORNER}")
        print(table(figures))
        for line in choice_lines(figures, bounds):
            print(line)
        for name, (nfet, pfet_um) in sizes.items():
            on_disk = netlist_sizes(name)
            state = "matches" if on_disk == (nfet, pfet_um, pfet) else "differs"
            print(f"{get_cell(name).netlist()}: {state}"
                  f" (nfet {on_disk[0]} um, pfet {on_disk[1]} um {on_disk[2]})")
    except AlstaveError as error:
        raise SystemExit(f"alstave.monitor.sizing: {error}")


if __name__ == "__main__":
    main()
