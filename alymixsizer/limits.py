# ==============================================================================
# limits.py    Corner conditions of the locked limits file
# ==============================================================================

import tomllib
from pathlib import Path

LIMITS = Path("signoff/mixer.limits.toml")


class LimitsError(ValueError):
    pass


def conditions(corner, limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{limits}: cannot be read ({error})") from None
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            return dict(entry.get("params", {}))
    raise LimitsError(f"{limits}: no corner named {corner!r}")
