import re
from dataclasses import dataclass

import numpy as np

from . import spice
from .bias import subckt

BITS = 6
CODES = 2 ** BITS
UNITS = CODES - 1        # unit sinks, grouped 1, 2, 4 ... 32
D_READ = 1.0             # D for the code sweep, as the DNL bench holds it, V
AC_FREQUENCY = 1e6       # the AC analysis at D, Hz
KNEE = 0.6               # the Vds axis is fine (10 mV) below this D and coarse (50 mV) above, V
ROUT_SPAN = (0.8, 2.5)   # D range of the output-resistance secant, as the rout bench takes it, V


def isolbox():
    """The isolbox of sb_dac's isolated p-well as the top places it on pin Y."""
    text = (spice.ROOT / "spice/sprig_bridge.spice").read_text()
    match = re.search(r"^XISO\s+Y\s+AVDD\s+VSS\s+isolbox\s+(.*)$", text, flags=re.M)
    if not match:
        raise spice.SimulationError("spice/sprig_bridge.spice places no isolbox on Y")
    return match.group(1).strip()


def units(netlist_text):
    """The unit sinks of sb_dac as (instance, group): gate VBN, one end on VSS and the other on
    the group's node x0 ... x5 (drawn units may have drain and source either way round)."""
    found = []
    for line in subckt(netlist_text, "sb_dac").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sg13_hv_nmos" \
                and words[2].lower() == "vbn":
            ends = {words[1].lower(), words[3].lower()}
            groups = [int(n[1]) for n in ends if re.fullmatch(r"x[0-5]", n)]
            if "vss" in ends and len(groups) == 1:
                found.append((words[0].lower(), groups[0]))
    counts = [sum(1 for _, g in found if g == k) for k in range(BITS)]
    if counts != [2 ** k for k in range(BITS)]:
        raise spice.SimulationError(f"sb_dac's units by group are {counts}, not 1, 2 ... 32")
    return found


def cascodes(netlist_text):
    """The group cascodes of sb_dac as (instance, group): gate g0 ... g5, between Y and the
    group's node (a drawn cascode may be split into several devices)."""
    found = []
    for line in subckt(netlist_text, "sb_dac").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sg13_hv_nmos":
            gate = re.fullmatch(r"g([0-5])", words[2].lower())
            if gate and {words[1].lower(), words[3].lower()} == {"y", f"x{gate.group(1)}"}:
                found.append((words[0].lower(), int(gate.group(1))))
    if sorted({g for _, g in found}) != list(range(BITS)):
        raise spice.SimulationError("sb_dac has no cascode for some group")
    return found


def probe(device, instance="xd"):
    return f"@n.{instance}.{device}.nsg13_hv_nmos[ids]"


def axis(vdd):
    low = np.round(np.arange(0, KNEE + 1e-9, 0.01), 4)
    high = np.round(np.arange(KNEE + 0.05, vdd + 1e-9, 0.05), 4)
    return low, high


# ---- BLOCK SIMULATION --------------------------------------------------------------------------
def deck(header, netlist, vbn, vcn, vdd, groups):
    """sb_dac alone, its gates held at sb_bias's VBN and VCN: D swept at CODE 63 (the Vds axis),
    with each group's current read from its cascode, CODE 0 for the leakage, and the
    capacitance at D."""
    low, high = axis(vdd)
    saves = ["i(VD)"] + [probe(device) for device, _ in groups]
    return "\n".join([
        "* sprig-bridge model: sb_dac alone, its gates from sb_bias's operating point", header.rstrip(),
        f".include {netlist}",
        ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15",
        "VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}",
        f"VBN VBN 0 {vbn:.10g}", f"VCN VCN 0 {vcn:.10g}",
        f"VD D 0 dc {D_READ} ac 1", "VEN EN 0 {vdd}", "VENB ENB 0 0",
        f"VCODE CODE 0 {CODES - 1}", *spice.bits("C", "CODE", BITS),
        "XD D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD 0 Y sb_dac",
        f"XISO Y AVDD 0 isolbox {isolbox()}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"dc VD {low[0]} {low[-1]} 0.01", "wrdata dac_low.dat i(VD)",
        f"dc VD {high[0]} {high[-1]} 0.05", f"wrdata dac_high.dat {' '.join(saves)}",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let dac_cap = imag(-i(VD))/(2*pi*{AC_FREQUENCY:g})",
        "print dac_cap",
        "alter VCODE dc = 0", "op", "let dac_leak = -i(VD)", "print dac_leak",
        ".endc", ".end"]) + "\n"


@dataclass
class Dac:
    vd: np.ndarray        # the Vds axis: D, V
    fs: np.ndarray        # current into D at CODE 63 along it, A (at the trim code of iref_read)
    iref_read: float      # sb_bias's reference current at that trim code, A
    groups: np.ndarray    # each binary group's current at D = 1.0 V, A
    leak: float           # current into D at CODE 0, A
    cap: float            # capacitance at D with the DAC on, F

    # ---- the parameters -----------------------------------------------------------------------
    @property
    def codes(self):
        """Current into D at every code, D = 1.0 V, the groups added up, A."""
        return codes_from_groups(self.groups, self.leak)

    @property
    def unit_error_pct(self):
        """Each group's unit current against the mean unit, %."""
        unit = self.groups / 2.0 ** np.arange(BITS)
        return (unit / (self.groups.sum() / UNITS) - 1) * 100

    @property
    def groups_missing_pct(self):
        """Full scale at D = 1.0 V that the groups' cascodes do not carry, % (junction leakage)."""
        full = np.interp(D_READ, self.vd, self.fs)
        return float((full - self.groups.sum() - self.leak) / full * 100)

    def gain(self, v_d):
        """Full scale over the reference current, at D = v_d (the Vds axis)."""
        return float(np.interp(v_d, self.vd, self.fs)) / self.iref_read

    def full_scale(self, iref, v_d):
        return iref * self.gain(v_d)

    @property
    def r_out(self):
        low, high = ROUT_SPAN
        return (high - low) / (np.interp(high, self.vd, self.fs) - np.interp(low, self.vd, self.fs))

    @property
    def d_min(self):
        """The lowest D at which the full-scale current is within 1 % of its value at 1.0 V."""
        ref = np.interp(D_READ, self.vd, self.fs)
        below = np.nonzero(self.fs < 0.99 * ref)[0]
        below = below[self.vd[below] < D_READ]
        if len(below) == 0:
            raise ValueError("the full scale never drops 1 % on the Vds axis")
        k = below[-1]
        return float(np.interp(0.99 * ref, self.fs[k:k + 2], self.vd[k:k + 2]))


def read(workdir, log, iref_read, groups):
    low = spice.table(workdir / "dac_low.dat", ["v-sweep", "i(VD)"])
    names = [probe(device) for device, _ in groups]
    high = spice.table(workdir / "dac_high.dat", ["v-sweep", "i(VD)"] + names)
    found = spice.values(log)
    vd = np.concatenate([low["v-sweep"], high["v-sweep"]])
    if np.any(np.diff(vd) <= 0):
        raise spice.SimulationError("the Vds axis does not rise")
    currents = np.zeros(BITS)
    for (device, group), name in zip(groups, names):
        currents[group] += abs(np.interp(D_READ, high["v-sweep"], high[name]))
    return Dac(vd=vd, fs=-np.concatenate([low["i(VD)"], high["i(VD)"]]), iref_read=iref_read,
               groups=currents, leak=spice.one(found, "dac_leak"), cap=spice.one(found, "dac_cap"))


# ---- LINEARITY -----------------------------------------------------------------------------------
def code_bits():
    return (np.arange(CODES)[:, None] >> np.arange(BITS)[None, :]) & 1


def codes_from_groups(groups, leak=0.0):
    """Current at every code from the groups' currents; groups may be [..., 6] for many draws."""
    groups = np.asarray(groups, dtype=float)
    if groups.shape[-1] != BITS:
        raise ValueError(f"need {BITS} group currents, got {groups.shape[-1]}")
    return leak + groups @ code_bits().T


def linearity(currents):
    """Largest |DNL| and |INL| over all codes, in LSB of the endpoint line; currents may be
    [..., 64] for many draws."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape[-1] != CODES:
        raise ValueError(f"need the current at {CODES} codes, got {currents.shape[-1]}")
    lsb = (currents[..., -1] - currents[..., 0]) / UNITS
    if np.any(~(lsb > 0)):
        raise ValueError("the full scale is not above code 0")
    steps = np.diff(currents, axis=-1) / lsb[..., None] - 1
    ideal = np.arange(CODES)
    inl = (currents - currents[..., :1]) / lsb[..., None] - ideal
    return np.max(np.abs(steps), axis=-1), np.max(np.abs(inl), axis=-1)


def draw_groups(rng, draws, sigma, unit_error_pct, unit):
    """Group currents of `draws` dies: each unit draws its own relative error of sigma around the
    nominal unit of its group."""
    sizes = 2 ** np.arange(BITS)
    nominal = unit * (1 + np.asarray(unit_error_pct) / 100)
    errors = rng.standard_normal((draws, UNITS)) * sigma
    edges = np.concatenate([[0], np.cumsum(sizes)])
    sums = np.stack([errors[:, edges[k]:edges[k + 1]].sum(axis=1) for k in range(BITS)], axis=1)
    return nominal * (sizes + sums), errors.mean(axis=1)
