# ==============================================================================
# limits.py    Conditions and rows of the locked limits file
# ==============================================================================

import tomllib
from pathlib import Path

LIMITS = Path("signoff/mixer.limits.toml")


class LimitsError(ValueError):
    pass


def _read(limits):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{limits}: cannot be read ({error})") from None


def conditions(corner, limits=LIMITS):
    for entry in _read(limits).get("corner", []):
        if entry.get("name") == corner:
            return dict(entry.get("params", {}))
    raise LimitsError(f"{limits}: no corner named {corner!r}")


def spec_row(name, limits=LIMITS):
    for entry in _read(limits).get("spec", []):
        if entry.get("name") == name:
            return dict(entry)
    raise LimitsError(f"{limits}: no spec row named {name!r}")
