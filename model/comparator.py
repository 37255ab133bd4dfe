import math
from dataclasses import dataclass

import numpy as np

from . import spice

ARM = 50e-9          # the arming edge (EN, R_DAC's gate up, DUMP's down), s
RAMP_START = 350e-9  # D starts to fall, after the blanking at every corner, s
START = 3e-3         # D above VSET before the ramp, inside the near gate window, V
SLEW = 20e3          # D's fall, V/s (20 mV/us: ~1.2 mV a strobe)
STOP = 0.95e-6       # end of the run: HANDOVER_OK at every corner, s


# ---- BLOCK SIMULATION --------------------------------------------------------------------------
def deck(header, netlist, vset, vlo, r_source, c_d):
    """sb_comp alone: armed at AVDD level, D falling slowly through VSET from a source through
    r_source with c_d on D; V_LO above D, so HANDOVER_OK follows BELOW after its settling delay."""
    fall = SLEW * 1e-6
    return "\n".join([
        "* sprig-bridge model: sb_comp alone, one slow crossing", header.rstrip(),
        f".include {netlist}",
        ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12",
        "VA AVDD 0 {vdd}", "VDV DVDD 0 {dvdd}",
        f"VSET VSET 0 {vset:.10g}", f"VLO VLO 0 {vlo:.10g}",
        f"VEN EN 0 PWL(0 0 {ARM * 1e9:g}n 0 {ARM * 1e9 + 1:g}n {{vdd}})",
        f"VRD RD 0 PWL(0 0 {ARM * 1e9:g}n 0 {ARM * 1e9 + 1:g}n {{vdd}})",
        f"VDU DU 0 PWL(0 {{vdd}} {ARM * 1e9:g}n {{vdd}} {ARM * 1e9 + 1:g}n 0)",
        f"VDS DS 0 PWL(0 {vset + START:.10g} {RAMP_START * 1e9:g}n {vset + START:.10g}"
        f" {RAMP_START * 1e9 + 1000:g}n {vset + START - fall:.10g})",
        f"RD DS D {r_source:.6g}", f"CD D 0 {c_d:.6g}",
        "XDUT D VSET VLO EN RD DU BELOW HOK DVDD AVDD 0 sb_comp",
        "CB BELOW 0 20f", "CH HOK 0 20f",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save d below hok xdut.ckn",
        f"tran 1n {STOP * 1e6:g}u",
        "wrdata comp.dat v(d) v(below) v(hok) v(xdut.ckn)",
        ".endc", ".end"]) + "\n"


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise ValueError("need a waveform of two points or more")
    above = signal >= level
    k = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


@dataclass
class Comparator:
    vset: float       # V
    offset: float     # trip point against VSET, V (positive: trips above VSET)
    period: float     # strobe period while armed, s
    blank: float      # arming to the first strobe, s
    decide: float     # the deciding strobe to BELOW, s
    handover: float   # BELOW to HANDOVER_OK with D below V_LO, s

    @property
    def latency(self):
        """Worst delay from D crossing the trip point to BELOW: a whole strobe period, then the
        decision."""
        return self.period + self.decide

    @property
    def latency_mean(self):
        return self.period / 2 + self.decide

    @property
    def trip(self):
        return self.vset + self.offset

    def below_after(self, crossing):
        """When BELOW rises for D crossing the trip point `crossing` seconds after arming: at the
        decision of the first strobe at or after the crossing. Strobes start after the blanking
        and repeat every period."""
        waited = max(0, math.ceil((crossing - self.blank) / self.period - 1e-9)) * self.period
        return self.blank + waited + self.decide


def measure(time, d, below, hok, ckn, vset, vdd, dvdd):
    """The comparator's parameters from one slow crossing."""
    strobes = crossings(time, ckn, vdd / 2, rising=False)
    ups = crossings(time, below, dvdd / 2, rising=True)
    hoks = crossings(time, hok, dvdd / 2, rising=True)
    if len(ups) == 0 or len(hoks) == 0:
        raise ValueError("BELOW or HANDOVER_OK never rose")
    t_below = ups[0]
    before = strobes[strobes <= t_below]
    if len(before) < 3:
        raise ValueError(f"{len(before)} strobes before BELOW: too few to read the trip point")
    decisive, previous = before[-1], before[-2]
    trip = (np.interp(decisive, time, d) + np.interp(previous, time, d)) / 2
    return Comparator(vset=vset, offset=trip - vset, period=float(np.median(np.diff(before))),
                      blank=before[0] - (ARM + 0.5e-9), decide=t_below - decisive,
                      handover=hoks[0] - t_below)


def read(workdir, vset, vdd, dvdd):
    wave = spice.table(workdir / "comp.dat", ["time", "v(d)", "v(below)", "v(hok)", "v(xdut.ckn)"])
    return measure(wave["time"], wave["v(d)"], wave["v(below)"], wave["v(hok)"],
                   wave["v(xdut.ckn)"], vset, vdd, dvdd)
