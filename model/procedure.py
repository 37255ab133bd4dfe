import re
import sys

from .electrode import spice_number
from .spice import ROOT

# the production trim procedure and the trim bench's driver, used as they are
for folder in ("benches", "scripts"):
    if str(ROOT / folder) not in sys.path:
        sys.path.append(str(ROOT / folder))

import trimlaw  # noqa: E402
import trimlib  # noqa: E402

READ_CODE = trimlaw.READ_CODE   # production reads full scale at this trim code
TARGET = trimlaw.TARGET         # full scale, A

code_for = trimlaw.code_for
trim_linearity = trimlib.trim_linearity
error_pct = trimlib.error_pct
typical_header = trimlib.typical_header


def transistor_readings(header, netlist, workdir):
    """The procedure at typical (its reading at READ_CODE and the code it picks), then the
    full-scale current of each phase at that code at the header's own corner: the whole bias,
    DAC, bridge and shifters at DC, as the trim bench reads them."""
    workdir.mkdir(parents=True, exist_ok=True)
    reading, code = trimlib.tt_code(header, netlist, workdir)
    settings = [("cath", code, 63), ("anod", code, 63)]
    currents = trimlib.run(trimlib.deck(header, netlist, settings, "r10k"), "transistors", workdir)
    return reading, code, {"cath": currents[("cath", 0)], "anod": currents[("anod", 1)]}


def bench_resistor(header, netlist):
    """The bench resistor between the electrodes, as the procedure's own deck places it, ohm."""
    text = trimlib.deck(header, netlist, [("cath", READ_CODE, 63)], "r10k")
    match = re.search(r"^RB\s+ELR\s+EM\s+(\S+)", text, flags=re.M)
    if not match:
        raise ValueError("the procedure's deck has no bench resistor RB")
    return spice_number(match.group(1))
