import os
from pathlib import Path

from alstave import AlstaveError

KITS = ("sky130", "sky130hd")
PROCESSES = ("tt", "ss", "ff")

# Kit Liberty whose header and index points each process starts from
KIT_LIBERTY_CORNER = {
    "tt": "tt_025C_1v80",
    "ss": "ss_100C_1v60",
    "ff": "ff_n40C_1v95",
}


def check_kit(kit):
    if kit not in KITS:
        raise AlstaveError(f"unknown kit {kit!r}: alstave knows {', '.join(KITS)}")


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not root.is_dir():
        raise AlstaveError(f"process kit not found at {root} (set PDK_ROOT)")
    return root


def combined_models():
    return pdk_root() / "libs.tech" / "combined"


def model_lines(process):
    """SPICE lines that load the MOSFET models of one process corner.

    These are the files that sky130.lib.spice's section for the corner
    includes for MOSFETs, special MOSFETs among them, without the bipolar, diode, resistor and legacy
    discrete models, which no alstave cell uses and which make the whole
    section slow to load.
    """
    if process not in PROCESSES:
        raise AlstaveError(f"unknown process corner {process!r}")
    base = combined_models() / "continuous"
    files = [
        base / f"parameters_fet_{process}.spice",
        base / "parameters_res_nom.spice",
        base / "parameters_cap_nom.spice",
        base / "models_global.spice",
        base / "models_fet.spice",
    ]
    # the kit's latches and flip-flops use these in their feedback transmission gates
    devices = pdk_root() / "libs.ref" / "sky130_fd_pr" / "spice"
    for device in ("special_nfet_01v8", "special_pfet_01v8_hvt"):
        files += [devices / f"sky130_fd_pr__{device}__{process}.pm3.spice",
                  devices / f"sky130_fd_pr__{device}__mismatch.corner.spice"]
    for path in files:
        if not path.is_file():
            raise AlstaveError(f"model file missing: {path}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    return lines


def full_library_line(process):
    """The kit's own .lib line for a corner, as signoff loads it."""
    return f".lib {combined_models() / 'sky130.lib.spice'} {process}"


def kit_liberty(process):
    return kit_liberty_at(KIT_LIBERTY_CORNER[process])


def kit_liberty_at(corner):
    path = (pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / f"sky130_fd_sc_hd__{corner}.lib")
    if not path.is_file():
        raise AlstaveError(f"kit Liberty missing: {path}")
    return path
