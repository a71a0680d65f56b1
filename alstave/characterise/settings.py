from alstave import AlstaveError
from alstave.library import SELECTS, setting_when

DELAYS = ("cell_rise", "cell_fall")


def by_setting(arcs):
    """Arc tables of a programmable stage in setting order, one for each setting."""
    found = {}
    for arc in arcs:
        matches = [setting for setting in range(2 ** len(SELECTS)) if setting_when(setting) == arc.when]
        if len(matches) != 1:
            raise AlstaveError(f"{arc.related} to {arc.pin}: when {arc.when!r} names no setting")
        found[matches[0]] = arc
    missing = [setting for setting in range(2 ** len(SELECTS)) if setting not in found]
    if missing:
        raise AlstaveError(f"no arc for setting {', '.join(map(str, missing))}")
    return [found[setting] for setting in sorted(found)]


def falling_steps(arcs):
    """Every grid point at which a delay is not longer at the next setting than at this one."""
    ordered = by_setting(arcs)
    misses = []
    for setting, (this, following) in enumerate(zip(ordered, ordered[1:])):
        if (this.index_1, this.index_2) != (following.index_1, following.index_2):
            raise AlstaveError(f"settings {setting} and {setting + 1} have different grids")
        for name in DELAYS:
            for row, x in enumerate(this.index_1):
                for column, y in enumerate(this.index_2):
                    now = getattr(this, name)[row][column]
                    then = getattr(following, name)[row][column]
                    if then <= now:
                        misses.append(f"{name} falls from setting {setting} to {setting + 1} at "
                                      f"slew {x:.4g} ns load {y:.4g} pF: {now * 1e3:.2f} to "
                                      f"{then * 1e3:.2f} ps")
    return misses
