import re
from dataclasses import dataclass

import numpy as np

from . import procedure, spice

CODES = 16
IREF = 10e-6         # the bench's reference current into the IREF pin, A
REFERENCE = "xpc1"   # sb_bias's PMOS mirror output that feeds the DAC's reference diode
TRIM_GATE = "xin"    # the input diode's gate, which the base and the trim elements share


def subckt(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def mirror_devices(netlist_text):
    """The NMOS of sb_bias on the input diode's gate (base, trim elements, cascode bias sink), by
    instance name. Which of them are trim elements is read from the sweep, not from their names."""
    found = []
    for line in subckt(netlist_text, "sb_bias").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sg13_hv_nmos":
            if words[2].lower() == TRIM_GATE and words[1].lower() != TRIM_GATE:
                found.append(words[0].lower())
    if not found:
        raise spice.SimulationError("sb_bias has no device on the input diode's gate")
    return found


def probe(instance, device, model="sg13_hv_nmos"):
    return f"@n.{instance}.{device}.n{model}[ids]"


# ---- BLOCK SIMULATION --------------------------------------------------------------------------
def deck(header, netlist, devices):
    """sb_bias alone, IREF from the bench's 10 uA, TRIM swept over every code at DVDD level."""
    saves = ["v(vbn)", "v(vcn)", "v(vset)", "v(vlg)", probe("xb", REFERENCE, "sg13_hv_pmos")]
    saves += [probe("xb", d) for d in devices]
    return "\n".join([
        "* sprig-bridge model: sb_bias alone, every trim code", header.rstrip(),
        f".include {netlist}",
        ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15",
        "VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}", f"IREF 0 IREF {IREF}",
        "VK K 0 0", *spice.bits("T", "K", 4),
        "XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"dc VK 0 {CODES - 1} 1",
        f"wrdata bias.dat {' '.join(saves)}",
        # the operating point at the reading code: the start of the mismatch run
        f"alter VK dc = {procedure.READ_CODE}", "save all", "op", "print all",
        ".endc", ".end"]) + "\n"


@dataclass
class Bias:
    iref: np.ndarray      # current into the DAC's reference diode at each trim code, A
    vbn: np.ndarray       # unit gate, V
    vcn: np.ndarray       # cascode gate, V
    vset: np.ndarray      # comparator reference, V
    vlg: np.ndarray       # V_LO follower gate, V
    elements: np.ndarray  # [code, element]: 1 where the trim element conducts
    element_names: list   # the trim elements, instance names in sb_bias
    nodes: dict           # the operating point at the reading code, for a mismatch run

    def law(self):
        return TrimLaw.fit(self.iref)


def read(workdir, log, devices):
    data = spice.table(workdir / "bias.dat", ["v-sweep", "v(vbn)", "v(vcn)", "v(vset)", "v(vlg)",
                                              probe("xb", REFERENCE, "sg13_hv_pmos")]
                       + [probe("xb", d) for d in devices])
    codes = data["v-sweep"]
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise spice.SimulationError(f"the trim sweep holds {len(codes)} codes, not 0..{CODES - 1}")
    iref = np.abs(data[probe("xb", REFERENCE, "sg13_hv_pmos")])
    currents = np.abs(np.array([data[probe("xb", d)] for d in devices])).T
    pattern, switched = trim_elements(currents)
    return Bias(iref=iref, vbn=data["v(vbn)"], vcn=data["v(vcn)"], vset=data["v(vset)"],
                vlg=data["v(vlg)"], elements=pattern,
                element_names=[d for d, s in zip(devices, switched) if s], nodes=operating_point(log))


def trim_elements(currents):
    """Which of the devices on the input diode's gate switch with the trim code (the trim
    elements): their on/off pattern [code, element] and a mask over the devices, from the
    devices' currents [code, device]."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != CODES:
        raise ValueError(f"need the devices' currents at {CODES} trim codes")
    top = currents.max(axis=0)
    if np.any(top <= 0):
        raise ValueError("a device on the input diode's gate carries no current at any code")
    on = currents > top / 2
    switched = on.any(axis=0) & ~on.all(axis=0)
    if not switched.any():
        raise ValueError("no device switches with the trim code")
    return on[:, switched].astype(int), switched


def operating_point(log):
    """Node voltages of `print all` at the deck's last operating point, sb_bias's own nodes only
    (xb.NODE and its pins), for .nodeset lines of other instances."""
    nodes = {}
    for name, value in spice.VALUE.findall(log):
        name = name.lower()
        if "#" in name or name.startswith(("n.", "@")) or name.endswith(".dt") or "[" in name:
            continue
        nodes[name] = float(value)
    if "vbn" not in nodes or not any(n.startswith("xb.") for n in nodes):
        raise spice.SimulationError("the bias run printed no operating point")
    return nodes


# ---- THE TRIM LAW --------------------------------------------------------------------------------
@dataclass
class TrimLaw:
    """FS(k) = FS(r) * (base + k) / (base + r): each trim code adds one step, `base` steps' worth
    are always on. Both constants come from a straight-line fit of the simulated table."""
    base: float      # the always-on part, in steps
    step: float      # one step of iref, A
    inl_pct: float   # the table against its endpoint line, % of mid-range FS
    step_max_pct: float  # the largest step between adjacent codes, % of mid-range FS
    span_low_pct: float   # FS(0) against mid-range, %
    span_high_pct: float  # FS(15) against mid-range, %

    @classmethod
    def fit(cls, table):
        table = np.asarray(table, dtype=float)
        if table.shape != (CODES,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"need {CODES} positive full-scale values, one a trim code")
        codes = np.arange(CODES)
        step, offset = np.polyfit(codes, table, 1)
        if not step > 0:
            raise ValueError("the full scale does not rise with the trim code")
        inl, step_max = procedure.trim_linearity(list(table))
        mid = (table[7] + table[8]) / 2
        return cls(base=offset / step, step=step, inl_pct=inl, step_max_pct=step_max,
                   span_low_pct=(table[0] / mid - 1) * 100, span_high_pct=(table[-1] / mid - 1) * 100)

    @property
    def step_pct(self):
        return 100 / (self.base + (CODES - 1) / 2)

    def ratio(self, code, read_code):
        return (self.base + code) / (self.base + read_code)

    def code_for(self, reading, read_code, target):
        """The code this law would pick for a reading at read_code: the nearest to the target."""
        if not reading > 0:
            raise ValueError(f"a full-scale reading must be positive, not {reading!r}")
        k = (self.base + read_code) * target / reading - self.base
        return int(min(CODES - 1, max(0, round(k))))
