# ==============================================================================
# isolation_ac.py    The isolation bench turned into an AC analysis at f_lo
# ==============================================================================

import math
import re

CONTROL = """
.control
set num_threads=1
ac lin 1 {f_lo} {f_lo}
let leak_p = mag(v(rf_p))
let leak_n = mag(v(rf_n))
print leak_p leak_n
.endc
"""

LEAKS = ["leak_p", "leak_n"]


def as_ac(text, f_lo):
    """The LO sources become AC sources of lo_vpk in antiphase, so the switches stay at their bias."""
    text, count = re.subn(r"^(vlo[pn]\s+elo_[pn]\s+0\s+dc 0)\s+sin\(0 \{(-?)lo_vpk\} \{f_lo\}\)\s*$",
                          lambda match: f"{match.group(1)} ac {{lo_vpk}}" + (" 180" if match.group(2) else ""),
                          text, flags=re.MULTILINE)
    assert count == 2, "expected the two LO sources of the bench"
    control = CONTROL.strip().format(f_lo=f"{f_lo:.6g}")
    text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda _: control, text, flags=re.DOTALL | re.MULTILINE)
    assert count == 1
    return text


def isolation_db(values, lo_vpk):
    return 20 * math.log10(lo_vpk / max(values["leak_p"], values["leak_n"]))
