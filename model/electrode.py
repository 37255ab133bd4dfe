import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import ROOT

LOADS = ROOT / "tests/cases/loads.spice"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number: 2.7n, 1meg, 10k, 1e-6, 5 (suffixes in any case, units after them ignored)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", str(text))
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, tail = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if tail.startswith(suffix):
            return value * SUFFIX[suffix]
    if tail and not tail.startswith(("v", "a", "s", "h", "ohm")):
        raise ValueError(f"unknown suffix in {text!r}")
    return value


# ---- RANDLES LOADS -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Randles:
    """Rs in series with Cdl parallel to Rct. V is Cdl's voltage, positive on ELR's side after a
    cathodic phase."""
    name: str
    rs: float
    cdl: float
    rct: float

    def relax(self, v, duration, r_path=math.inf):
        """Cdl's voltage after `duration` with no current from the bridge, discharged through Rct
        and, where the bridge shorts the electrode, through Rs plus the path's switches."""
        if duration < 0:
            raise ValueError("a negative duration")
        conductance = 1 / self.rct + (1 / (self.rs + r_path) if math.isfinite(r_path) else 0.0)
        return v * math.exp(-duration * conductance / self.cdl)


def loads(path=LOADS):
    """The loads of the bench load table, {name: Randles}, names and values as the file gives them."""
    text = Path(path).read_text()
    names = {}
    for number, name in re.findall(r"^\*\s+(\d+)\s+([a-z]\w*)\s+\S", text, flags=re.M):
        if int(number) in names:
            raise ValueError(f"{path}: load number {number} named twice")
        names[int(number)] = name
    if not names or sorted(names) != list(range(len(names))):
        raise ValueError(f"{path}: the load table is not numbered 0..N")
    funcs = {}
    for func in ("load_rs", "load_cdl", "load_rct"):
        match = re.search(rf"^\.func\s+{func}\(k\)\s*\{{(.*)\}}\s*$", text, flags=re.M)
        if not match:
            raise ValueError(f"{path}: no .func {func}")
        funcs[func] = ternary(match.group(1))
    out = {}
    for number, name in names.items():
        values = [table.get(number, table[None]) for table in funcs.values()]
        out[name] = Randles(name, *values)
    if len(out) != len(names):
        raise ValueError(f"{path}: two loads share a name")
    return out


def ternary(expression):
    """{k: value} from `k==0 ? 1k : k==1 ? 12k : 10`, the default under None."""
    parts = re.findall(r"k\s*==\s*(\d+)\s*\?\s*([^:\s]+)\s*:", expression)
    tail = expression.rsplit(":", 1)[-1].strip()
    if not parts or "?" in tail:
        raise ValueError(f"not a chain of k==N ? value : ...: {expression!r}")
    table = {int(k): spice_number(v) for k, v in parts}
    table[None] = spice_number(tail)
    return table


def load(name, path=LOADS):
    table = loads(path)
    if name not in table:
        raise ValueError(f"unknown load {name!r}: {LOADS.name} names {', '.join(table)}")
    return table[name]


# ---- PADS ------------------------------------------------------------------------------------------
PAD_POINTS = 9       # pad voltages from VSS to AVDD
PAD_FREQUENCY = 1e6  # the AC analysis that reads the pad's capacitance, Hz


def pad_deck(header, vdd):
    levels = " ".join(f"{vdd * k / (PAD_POINTS - 1):.4f}" for k in range(PAD_POINTS))
    return "\n".join([
        "* sprig-bridge model: the electrode pad alone (1 pF and the kit's ESD diodes)",
        header.rstrip(), f".include {LOADS}",
        ".options reltol=1e-6 abstol=1e-15",
        "VAVDD AVDD 0 {vdd}", "VP P 0 dc 0 ac 1", "XP P AVDD 0 sb_pad",
        ".control",
        f"foreach level {levels}",
        "  alter VP dc = $level", "  op", "  let pad_leak = -i(VP)", "  print pad_leak",
        f"  ac lin 1 {PAD_FREQUENCY:g} {PAD_FREQUENCY:g}",
        f"  let pad_cap = imag(-i(VP))/(2*pi*{PAD_FREQUENCY:g})", "  print pad_cap",
        "end", ".endc", ".end"]) + "\n"


@dataclass
class Pad:
    volts: np.ndarray
    cap: np.ndarray    # small-signal capacitance at each voltage, F
    leak: np.ndarray   # DC current drawn from the pin, A

    def charge(self, v):
        """Charge held at voltage v against the charge at 0 V, C (linear beyond the table)."""
        q = np.concatenate([[0.0], np.cumsum(np.diff(self.volts) * (self.cap[1:] + self.cap[:-1]) / 2)])
        if v < self.volts[0]:
            return q[0] + (v - self.volts[0]) * self.cap[0]
        if v > self.volts[-1]:
            return q[-1] + (v - self.volts[-1]) * self.cap[-1]
        return float(np.interp(v, self.volts, q))

    def capacitance(self, v):
        return float(np.interp(v, self.volts, self.cap))


def read_pad(found, vdd):
    volts = np.array([vdd * k / (PAD_POINTS - 1) for k in range(PAD_POINTS)])
    cap, leak = found.get("pad_cap", []), found.get("pad_leak", [])
    if len(cap) != PAD_POINTS or len(leak) != PAD_POINTS:
        raise ValueError(f"the pad run printed {len(cap)} capacitances and {len(leak)} currents, "
                         f"not {PAD_POINTS} each")
    if min(cap) <= 0:
        raise ValueError("a pad capacitance is not positive")
    return Pad(volts, np.array(cap), np.array(leak))
