from dataclasses import dataclass

import numpy as np

from . import spice
from .dac import isolbox

LOWEST = 0.1      # Hz: the spectrum starts here, so slower drift is left out
HIGHEST = 10e6    # Hz


# ---- BLOCK SIMULATION --------------------------------------------------------------------------
def deck(header, netlist, trim_code):
    """sb_bias and sb_dac at CODE 63 with D held at 1.0 V: the .noise density of the current into
    D (an estimate: ngspice has no periodic noise analysis). The sparse solver is kept, since KLU
    breaks .noise."""
    bits = [f"VT{k} T{k} 0 {'{dvdd}' if trim_code >> k & 1 else 0}" for k in range(4)]
    return "\n".join([
        "* sprig-bridge model: .noise of the DAC's full-scale current", header.rstrip(),
        f".include {netlist}",
        ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15",
        "VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}", "IREF 0 IREF 10u ac 1",
        "VD D 0 1.0", "HN NOUT 0 VD 1", *bits, "VEN EN 0 {vdd}", "VENB ENB 0 0",
        "XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias",
        "XD D VBN VCN EN ENB DVDD DVDD DVDD DVDD DVDD DVDD DVDD AVDD 0 Y sb_dac",
        f"XISO Y AVDD 0 isolbox {isolbox()}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(NOUT) IREF dec 5 {LOWEST:g} {HIGHEST:g}",
        "setplot noise1", "wrdata noise.dat onoise_spectrum",
        ".endc", ".end"]) + "\n"


def read(workdir):
    data = spice.table(workdir / "noise.dat", ["frequency", "onoise_spectrum"])
    return Spectrum(data["frequency"], data["onoise_spectrum"])


# ---- CHARGE NOISE -------------------------------------------------------------------------------
@dataclass
class Spectrum:
    """The .noise estimate of the full-scale current: density in A/rtHz at each frequency."""
    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        f, s = np.asarray(self.frequency, dtype=float), np.asarray(self.density, dtype=float)
        if f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise ValueError("a spectrum needs rising, positive frequencies, one density each")
        if not np.all(np.isfinite(s)) or np.any(s <= 0):
            raise ValueError("a noise density is not positive: is a device silent or negative?")
        self.frequency, self.density = f, s

    def power(self, f):
        """Power density in A^2/Hz, interpolated on log-log axes (flicker stays a power law)."""
        return np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(self.density ** 2)))

    def at(self, f):
        return float(np.sqrt(self.power(f)))

    def integrate(self, weight, points_per_decade=20000):
        """The integral of the power density times weight(f) over the spectrum's range."""
        decades = np.log10(self.frequency[-1] / self.frequency[0])
        f = np.geomspace(self.frequency[0], self.frequency[-1], int(decades * points_per_decade) + 1)
        y = self.power(f) * weight(f)
        return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f)))

    def rms(self, low, high):
        """rms current in a band, A."""
        if not (self.frequency[0] <= low < high <= self.frequency[-1]):
            raise ValueError(f"the band {low:g}-{high:g} Hz is outside the spectrum")
        return np.sqrt(self.integrate(lambda f: ((f >= low) & (f <= high)).astype(float)))

    def phase_charge(self, phase):
        """rms charge of one phase: the current integrated over `phase` seconds, C."""
        return np.sqrt(self.integrate(lambda f: window(f, phase) ** 2))

    def net_charge(self, phase, spacing):
        """rms of the difference between two phases whose starts are `spacing` apart, C. Noise
        slower than the pulse pair is common to both and cancels."""
        return np.sqrt(self.integrate(
            lambda f: window(f, phase) ** 2 * 4 * np.sin(np.pi * f * spacing) ** 2))


def window(f, duration):
    """|H(f)| of an integration over `duration`: |sin(pi f T) / (pi f)|, T at f -> 0."""
    f = np.asarray(f, dtype=float)
    return np.abs(duration * np.sinc(f * duration))
