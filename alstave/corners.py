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


def _config_corners(config):
    config = Path(config)
    if not config.is_file():
        raise AlstaveError(f"signoff configuration missing: {config}")
    try:
        return tomllib.loads(config.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise AlstaveError(f"{config}: {error}") from None


def written_corners(config):
    """Corners to which a signoff configuration gives a Liberty file. A corner left out of the
    library has no lib there and stands in signoff/pending."""
    return [entry["name"] for entry in _config_corners(config) if entry.get("lib")]


def left_out_corners(config, limits):
    """Corners of the limits file to which the configuration gives no Liberty file. A corner
    of the configuration that the limits file lacks is an error."""
    known = [corner.name for corner in load_corners(limits)]
    named = [entry.get("name") for entry in _config_corners(config)]
    unknown = [str(name) for name in named if name not in known]
    if unknown:
        raise AlstaveError(f"{config}: corner not in {limits}: {', '.join(unknown)}")
    written = written_corners(config)
    return [name for name in known if name not in written]
