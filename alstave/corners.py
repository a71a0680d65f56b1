import tomllib
from dataclasses import dataclass
from pathlib import Path

from alstave import AlstaveError
from alstave.kit import PROCESSES, check_kit

LIMITS = Path("signoff/jm_cells.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        # the sky130 device models are fitted down to -40 C
        return self.temp < -40


def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise AlstaveError(f"limits file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AlstaveError(f"{path}: {error}") from None
    check_kit(data.get("kit"))
    return data


def load_corners(path=LIMITS):
    data = read_limits(path)
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except KeyError as error:
            raise AlstaveError(f"{path}: corner without {error}") from None
        if corner.process not in PROCESSES:
            raise AlstaveError(f"{path}: corner {corner.name} has process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise AlstaveError(f"{path}: no corners")
    return corners


def select(corners, names):
    """The corners named, in the limits file's order; an unknown name is an error."""
    if not names:
        return list(corners)
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise AlstaveError(f"corner not in the limits file: {', '.join(unknown)}")
    return [corner for corner in corners if corner.name in names]


def by_process(corners):
    groups = {}
    for corner in corners:
        groups.setdefault(corner.process, []).append(corner)
    return groups
