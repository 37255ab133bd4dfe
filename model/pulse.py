import math
from dataclasses import dataclass

import numpy as np

from .sequencer import CLOCK

STEPS = 100     # integration steps a phase of 50 cycles, at most
DV_MAX = 0.02   # the largest move of V(Cdl) in one step, V
H_MIN = 1e-12   # s


@dataclass
class Macro:
    """The blocks' parameters at one corner, as the pulse needs them."""
    avdd: float
    iref: float        # sb_bias's reference current at the trim code, A
    dac: object        # dac.Dac
    bridge: object     # bridge.Bridge
    comparator: object  # comparator.Comparator
    pad: object        # electrode.Pad
    code: int = 63

    def __post_init__(self):
        if not 1 <= self.code <= 63:
            raise ValueError(f"the DAC code must be 1..63, not {self.code!r}")
        scale = self.dac.codes[self.code] / self.dac.codes[-1]
        self.vd = self.dac.vd
        self.sink = np.maximum(self.dac.fs * self.iref / self.dac.iref_read * scale, 0.0)


class Path:
    """A phase's current path: a rail, the switches and Rs in series, then the DAC. `top` and
    `slope` give the voltage that the path offers the DAC, u = top + slope * V(Cdl); the DAC's
    current follows from its Vds axis: I = I_DAC(D), u = D + I * R."""

    def __init__(self, macro, phase, rail, r_rail, rs):
        self.r = r_rail + rs + macro.bridge.r_dac_low(phase)
        self.u = macro.vd + macro.sink * self.r
        if np.any(np.diff(self.u) <= 0):
            raise ValueError("the DAC's current falls somewhere along its Vds axis")
        self.vd, self.i = macro.vd, macro.sink
        self.top, self.r_rail, self.rs = rail, r_rail, rs
        self.slope = -1.0 if phase == "cath" else 1.0
        self.sign = 1.0 if phase == "cath" else -1.0  # cathodic current charges V(Cdl) up

    def offered(self, v):
        return self.top + self.slope * v

    def current(self, v):
        return float(np.interp(self.offered(v), self.u, self.i, left=0.0))

    def conductance(self, v):
        """dI/du at the operating point."""
        u = self.offered(v)
        k = int(np.clip(np.searchsorted(self.u, u), 1, len(self.u) - 1))
        return (self.i[k] - self.i[k - 1]) / (self.u[k] - self.u[k - 1])

    def d(self, v):
        return float(np.interp(self.offered(v), self.u, self.vd, left=self.vd[0]))

    def terminal(self, v):
        """The DAC-side electrode: ELA in CATH, ELR in the anodic phase."""
        return self.top - self.current(v) * (self.r_rail + self.rs) + self.slope * v


@dataclass
class Trace:
    time: float = 0.0
    charge: float = 0.0   # through the electrode since the trace began, cathodic positive, C
    d_min: float = math.inf


def step(v, h, path, load, capacitance):
    """One exponential-Euler step of (Cdl + C_S) dV/dt = sign * I(V) - V / Rct, linearised at V:
    stable for any load, the open and shorted electrodes included. Returns V after h and the
    integral of V over the step (for the charge through Rct)."""
    a = path.sign * path.current(v) - v / load.rct
    b = path.sign * path.conductance(v) * path.slope - 1 / load.rct
    z = b * h / capacitance
    if abs(z) > 1e-6:
        growth, area = math.expm1(z) / z, (math.expm1(z) - z) / z ** 2
    else:
        growth, area = 1 + z / 2, 0.5 + z / 6
    return v + a * h / capacitance * growth, v * h + a * h * h / capacitance * area


def run(v, duration, path, load, capacitance, trace, until=None):
    """Integrate V(Cdl) over `duration`, or until until(v) turns true (its time found by
    bisection within the step). A step is cut while V would move more than DV_MAX in it (a small
    Cdl racing into the DAC's dropout). Returns (v, time spent, True if stopped by until)."""
    nominal = CLOCK * 50 / STEPS
    h, spent = nominal, 0.0
    while duration - spent > 1e-15:
        h = min(h, duration - spent)
        new, area = step(v, h, path, load, capacitance)
        if abs(new - v) > DV_MAX and h > H_MIN:
            h /= 4
            continue
        if until is not None and until(new):
            t_lo, t_hi = 0.0, h
            for _ in range(30):
                t_mid = (t_lo + t_hi) / 2
                if until(step(v, t_mid, path, load, capacitance)[0]):
                    t_hi = t_mid
                else:
                    t_lo = t_mid
            new, area = step(v, t_hi, path, load, capacitance)
            account(trace, v, new, area, t_hi, load, path)
            return new, spent + t_hi, True
        account(trace, v, new, area, h, load, path)
        v, spent = new, spent + h
        h = min(nominal, 2 * h)
    return v, spent, False


def account(trace, v0, v1, area, h, load, path):
    """The electrode's charge over a step: what Cdl took plus what Rct passed."""
    trace.charge += load.cdl * (v1 - v0) + area / load.rct
    trace.time += h
    trace.d_min = min(trace.d_min, path.d(v1))


def solve(f, guess, scale=1.0):
    """The root of an increasing function, by bisection from a bracket grown around guess."""
    low, high = guess - scale, guess + scale
    while f(low) > 0:
        low -= 2 * (high - low)
    while f(high) < 0:
        high += 2 * (high - low)
    for _ in range(50):
        mid = (low + high) / 2
        if f(mid) > 0:
            high = mid
        else:
            low = mid
    return (low + high) / 2


def jump(macro, load, v, before, path):
    """The DAC-side nodes (the DAC-side electrode and D) step from `before`, (electrode, D) in
    volts, to where `path` puts them. The electrode carries the charge they take in the phase's
    direction, which moves V(Cdl) and so where they land: solved together. Returns V(Cdl) and the
    charge, cathodic positive."""
    held = macro.pad.charge(before[0]) + macro.dac.cap * before[1]

    def taken(x):
        return macro.pad.charge(path.terminal(x)) + macro.dac.cap * path.d(x) - held

    new = solve(lambda x: x - v - path.sign * taken(x) / load.cdl, v)
    return new, load.cdl * (new - v)


def redistribute(macro, load, current, ela, elr):
    """The bridge lets go of a floating electrode: the Rs drop relaxes onto the two pads in
    series, in the direction the current flowed. Returns the charge moved, C."""
    c_a, c_r = macro.pad.capacitance(ela), macro.pad.capacitance(elr)
    if c_a + c_r <= 0:
        return 0.0
    series = c_a * c_r / (c_a + c_r)
    return current * load.rs * series / (1 + series / load.cdl)


@dataclass
class Pair:
    cdl: float            # the load's double layer, F
    v_start: float        # V(Cdl) at START, V
    v_end: float          # at the end of BRIDGE, V
    charge_cath: float    # through the electrode in CATH, C
    charge_anod: float    # through the electrode in the anodic phase, C
    below: float          # anodic phase start to BELOW, s (inf if none)
    handover: float       # anodic phase start to the handover, s
    forced: bool          # the handover was forced in the last cycle (no_handover)
    elr_above: float      # ELR above AVDD just after the handover, V (0 if not)
    d_min: float          # the lowest D of the anodic phase before the handover, V
    current_cath: float   # DAC current at the end of CATH, A
    current_anod: float   # at the end of BRIDGE, A

    @property
    def net_charge(self):
        """Cdl's charge from START to the end of BRIDGE, C (positive: more cathodic)."""
        return self.cdl * (self.v_end - self.v_start)

    @property
    def net_charge_pct(self):
        return 100 * self.net_charge / self.charge_cath


def pair(macro, load, timing, v_start):
    """One pulse pair from START to the end of BRIDGE, V(Cdl) = v_start at START."""
    b, comp = macro.bridge, macro.comparator
    avdd = macro.avdd

    # ARMED CYCLE: both electrodes up on their HI switches together
    v = load.relax(v_start, timing.armed, b.r_ahi + b.r_rhi)

    # CATH: R_HI, the load, A_DAC
    trace = Trace()
    cath = Path(macro, "cath", avdd, b.r_rhi, load.rs)
    cap = load.cdl + macro.pad.capacitance(cath.terminal(v)) + macro.dac.cap
    v, moved = jump(macro, load, v, (avdd, b.d_dump), cath)
    trace.charge += moved
    v, _, _ = run(v, timing.phase, cath, load, cap, trace)
    current_cath = cath.current(v)
    charge_cath = trace.charge
    elr = avdd - current_cath * b.r_rhi
    ela = elr - current_cath * load.rs - v

    # GAP: everything open but DUMP; the electrode floats
    moved = redistribute(macro, load, current_cath, ela, elr)
    v += moved / load.cdl
    if moved:
        elr -= moved / macro.pad.capacitance(elr)
    v = load.relax(v, timing.interphase)

    # DISCH: ELA on VSS through A_LO, R_DAC to D; the comparator armed, blanked, strobing
    trace = Trace()
    low = Path(macro, "anod", 0.0, b.r_alo, load.rs)
    cap = load.cdl + macro.pad.capacitance(low.terminal(v)) + macro.dac.cap
    v, moved = jump(macro, load, v, (elr, b.d_dump), low)
    trace.charge += moved
    last = timing.phase - CLOCK       # the sequencer forces the bridge in the last cycle
    v, t_cross, crossed = run(v, last, low, load, cap, trace, until=lambda x: low.d(x) < comp.trip)
    below = math.inf
    if crossed:
        below = comp.below_after(t_cross)
    if below < last:
        v, _, _ = run(v, below - trace.time, low, load, cap, trace)
    elif trace.time < last:
        v, _, _ = run(v, last - trace.time, low, load, cap, trace)
    path = low
    if below < last:
        # ELA moves to V_LO; HANDOVER_OK once D is below V_LO, after its settling delay
        mid = Path(macro, "anod", b.vlo_fs, b.r_avl, load.rs)
        v, moved = jump(macro, load, v, (low.terminal(v), low.d(v)), mid)
        trace.charge += moved
        path = mid
        ready = min(below + comp.handover, last)
        v, _, _ = run(v, ready - trace.time, mid, load, cap, trace)
        if mid.d(v) > b.vlo_fs and trace.time < last:
            v, _, _ = run(v, last - trace.time, mid, load, cap, trace,
                          until=lambda x: mid.d(x) <= b.vlo_fs)
    handover = trace.time
    forced = handover >= last - 1e-12
    d_min = trace.d_min

    # BRIDGE: A_HI, the load, R_DAC
    top = Path(macro, "anod", avdd, b.r_ahi, load.rs)
    v, moved = jump(macro, load, v, (path.terminal(v), path.d(v)), top)
    trace.charge += moved
    elr_above = max(0.0, top.terminal(v) - avdd)
    v, _, _ = run(v, timing.phase - trace.time, top, load, cap, trace)
    current_anod = top.current(v)
    v_end = v

    return Pair(cdl=load.cdl, v_start=v_start, v_end=v_end, charge_cath=charge_cath,
                charge_anod=-trace.charge, below=below, handover=handover, forced=forced,
                elr_above=elr_above, d_min=d_min, current_cath=current_cath,
                current_anod=current_anod)


def discharge(macro, load, timing, v_end, current, idle):
    """From the end of BRIDGE (V(Cdl) = v_end, `current` flowing) to the next START: PASSIVE,
    SHORT and `idle` seconds of IDLE. Returns V(Cdl) at the next START."""
    b = macro.bridge

    # PASSIVE: one open cycle, then R_LO alone; ELA follows ELR down on its pad
    ela = macro.avdd - current * b.r_ahi
    elr = ela - current * load.rs + v_end
    moved = redistribute(macro, load, current, ela, elr)
    v = v_end - moved / load.cdl
    if moved:
        ela -= moved / macro.pad.capacitance(ela)
    v = load.relax(v, CLOCK)
    held = macro.pad.charge(ela)
    v = solve(lambda x: load.cdl * (x - v) + held - macro.pad.charge(-x), v)
    v = load.relax(v, timing.passive - CLOCK)

    # SHORT, then IDLE: both LO switches close the electrode
    return load.relax(v, timing.short + idle, b.r_alo + b.r_rlo)
