import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dac, electrode, procedure, pulse, sequencer
from .corner import Corner
from .spice import ROOT

LIMITS = [ROOT / "signoff/sprig_bridge.limits.toml", ROOT / "signoff/sprig_bridge.toml"]
GRID = 21   # starting residuals at which the pulse pair is simulated; the train interpolates


def bounds(row, files=LIMITS):
    """(min, max) of a sign-off row as its configuration gives it (None where it has none)."""
    for path in files:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if spec.get("name") == row:
                return spec.get("min"), spec.get("max")
    raise ValueError(f"no row {row} in {', '.join(str(p) for p in files)}")


def within(values, low, high):
    values = np.asarray(values, dtype=float)
    ok = np.isfinite(values)
    if low is not None:
        ok &= values >= low
    if high is not None:
        ok &= values <= high
    return ok


# ---- PULSE TRAIN ---------------------------------------------------------------------------------
@dataclass
class Train:
    residual: np.ndarray     # V(Cdl) at each START, V
    net_charge: np.ndarray   # Cdl's charge over each pair, START to the end of BRIDGE, C
    charge_cath: float       # one cathodic phase's charge, C
    first: pulse.Pair        # the first pair, from a discharged electrode
    noise: float             # rms net charge a pair from the .noise estimate, C


def train(macro, load, timing, pairs, rate, noise, rng):
    """`pairs` pulse pairs at `rate` a second from a discharged electrode. Each pair is the
    simulated pair from its starting residual (interpolated over GRID simulated residuals), plus
    a net charge drawn from the noise estimate, then the passive discharge to the next START."""
    idle = timing.idle(rate)
    first = pulse.pair(macro, load, timing, 0.0)
    after = pulse.discharge(macro, load, timing, first.v_end, first.current_anod, idle)
    span = 20 * (abs(after) + noise / load.cdl) + 1e-6
    starts = np.linspace(-span, span, GRID)
    table = [pulse.pair(macro, load, timing, v) for v in starts]
    ends = np.array([p.v_end for p in table])
    currents = np.array([p.current_anod for p in table])

    residual, net = np.zeros(pairs), np.zeros(pairs)
    v = 0.0
    for n in range(pairs):
        if not starts[0] <= v <= starts[-1]:
            raise ValueError(f"pair {n} starts at {v:g} V, outside the simulated {span:g} V")
        end = np.interp(v, starts, ends) + rng.standard_normal() * noise / load.cdl
        residual[n], net[n] = v, load.cdl * (end - v)
        v = pulse.discharge(macro, load, timing, end, np.interp(v, starts, currents), idle)
    return Train(residual=residual, net_charge=net, charge_cath=first.charge_cath, first=first, noise=noise)


# ---- MISMATCH DRAWS ------------------------------------------------------------------------------
@dataclass
class Draws:
    dnl: np.ndarray          # largest |DNL| of each die, LSB
    dac_pct: np.ndarray      # the die's 63 units against their nominal sum, %
    trimmed_pct: np.ndarray  # full scale after the procedure's trim, error from the target, %
    untrimmed_pct: np.ndarray
    trim_inl_pct: np.ndarray
    trim_step_pct: np.ndarray
    out_of_trim: int         # dies whose reading no code can bring to the target
    law_flips: int           # dies for which the model's own law picks another code


def draws(here, count, rng):
    """Dies drawn from the spread of the units, the reference and the trim elements (tt): the
    DAC's DNL, and the production procedure applied to each die's reading."""
    spread, law = here.spread, here.bias.law()
    unit = here.dac.groups.sum() / dac.UNITS
    groups, unit_mean = dac.draw_groups(rng, count, spread.unit, here.dac.unit_error_pct, unit)
    dnl, _ = dac.linearity(dac.codes_from_groups(groups, here.dac.leak))

    # the die's trim table: its own reference, DAC units against the six reference units, and
    # each trim element's error on its share of the law
    gain = (1 + rng.standard_normal(count) * spread.reference) * (1 + unit_mean) \
        / (1 + rng.standard_normal(count) * spread.unit / np.sqrt(6))
    elements = rng.standard_normal((count, here.bias.elements.shape[1])) * spread.element
    iref = here.bias.iref[None, :] + law.step * elements @ here.bias.elements.T
    nominal = here.reading("cath", procedure.READ_CODE, here.bench_resistor)
    fs = iref * gain[:, None] * nominal / here.bias.iref[procedure.READ_CODE]

    trimmed, inl, step = np.full(count, np.nan), np.zeros(count), np.zeros(count)
    out, flips = 0, 0
    for k in range(count):
        reading = fs[k, procedure.READ_CODE]
        inl[k], step[k] = procedure.trim_linearity(list(fs[k]))
        try:
            code = procedure.code_for(float(reading))
        except ValueError:
            out += 1
            continue
        trimmed[k] = procedure.error_pct(fs[k, code], procedure.TARGET)
        flips += law.code_for(reading, procedure.READ_CODE, procedure.TARGET) != code
    return Draws(dnl=dnl, dac_pct=unit_mean * 100, trimmed_pct=trimmed,
                 untrimmed_pct=(fs[:, procedure.READ_CODE] / procedure.TARGET - 1) * 100,
                 trim_inl_pct=inl, trim_step_pct=step, out_of_trim=out, law_flips=flips)


# ---- REPORT ----------------------------------------------------------------------------------------
def share(mask):
    return 100 * np.count_nonzero(mask) / len(mask)


def report(here, load, rate, result, dies):
    q = result.charge_cath
    net_pct = 100 * result.net_charge / q
    fs_low, fs_high = bounds("fs_trimmed")
    rows = [
        ("corner, load", f"{here.name}, {load.name}"),
        ("pulse pairs, rate", f"{len(result.residual)} at {rate:g} a second"),
        ("net charge, first pair", f"{result.first.net_charge_pct:+.4f} % of {q * 1e9:.3f} nC"),
        ("net charge, all pairs", f"mean {np.mean(net_pct):+.4f} %, largest magnitude {np.max(np.abs(net_pct)):.4f} %"),
        ("net charge noise a pair (.noise estimate)", f"{result.noise * 1e12:.3f} pC rms"),
        ("V(Cdl) left at START, last / largest", f"{result.residual[-1] * 1e6:+.3f} / "
                                                 f"{np.max(np.abs(result.residual)) * 1e6:.3f} uV"),
        ("handover, first pair", f"{result.first.handover * 1e6:.3f} us"
                                 f"{' (forced: no_handover)' if result.first.forced else ''}"),
        ("ELR above AVDD at the handover", f"{result.first.elr_above * 1e3:.1f} mV"),
        ("dies drawn", f"{len(dies.dnl)}"),
    ]
    for row in ("dnl", "dnl_stretch"):
        low, high = bounds(row)
        rows.append((f"DNL within the row {row}", f"{share(within(dies.dnl, low, high)):.2f} % "
                     f"(median {np.median(dies.dnl):.3f}, 99th percentile {np.percentile(dies.dnl, 99):.3f} LSB)"))
    rows.append(("untrimmed full scale, sigma", f"{np.std(dies.untrimmed_pct):.3f} %"))
    rows.append(("trim yield (row fs_trimmed, tt)", f"{share(within(dies.trimmed_pct, fs_low, fs_high)):.2f} % "
                 f"({dies.out_of_trim} out of trim; trimmed "
                 f"{np.nanmin(dies.trimmed_pct):+.3f} ... {np.nanmax(dies.trimmed_pct):+.3f} %)"))
    for row, values in (("trim_inl", dies.trim_inl_pct), ("trim_step", dies.trim_step_pct)):
        low, high = bounds(row)
        rows.append((f"within the row {row}", f"{share(within(values, low, high)):.2f} % "
                     f"(largest {np.max(values):.3f} %)"))
    rows.append(("codes the model's own law would change", f"{100 * dies.law_flips / len(dies.dnl):.2f} %"))
    width = max(len(name) for name, _ in rows)
    print("make model: the model over long records (a model, from block simulations at "
          f"{here.name}; the noise is a .noise estimate)")
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def plot(path, load, rate, result, dies):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(13, 3.8))
    index = np.arange(len(result.residual))
    axes[0].plot(index, result.residual * 1e3, lw=0.6, color="tab:blue")
    axes[0].set_ylabel("V(Cdl) at START, mV", color="tab:blue")
    charge = axes[0].twinx()
    charge.plot(index, 100 * result.net_charge / result.charge_cath, lw=0.4, color="tab:red", alpha=0.6)
    charge.set_ylabel("net charge, % of a phase", color="tab:red")
    axes[0].set_xlabel("pulse pair")
    axes[0].set_title(f"{load.name}, {rate:g} pairs/s (model, noise estimated)", fontsize=9)
    axes[1].hist(dies.dnl, bins=60)
    axes[1].set_xlabel("largest |DNL| of a die, LSB")
    axes[1].set_title(f"{len(dies.dnl)} dies drawn (model)", fontsize=9)
    axes[2].hist(dies.trimmed_pct[np.isfinite(dies.trimmed_pct)], bins=60, label="trimmed")
    axes[2].hist(dies.untrimmed_pct, bins=60, alpha=0.5, label="untrimmed")
    axes[2].set_xlabel("full scale error from 100 uA, % (tt)")
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.train")
    parser.add_argument("--params", required=True, help="model.json written by the model bench")
    parser.add_argument("--load", required=True, help="a load of tests/cases/loads.spice")
    parser.add_argument("--pairs", type=int, default=10000)
    parser.add_argument("--rate", type=float, default=1000.0, help="pulse pairs a second")
    parser.add_argument("--draws", type=int, default=10000, help="dies drawn for DNL and trim")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    try:
        load = electrode.load(args.load)
        if args.pairs < 1 or args.draws < 2:
            raise ValueError("need one pair and two dies at least")
        here = Corner.load(args.params)
        if here.spread is None or here.comparator is None or here.spectrum is None:
            raise ValueError(f"{args.params} lacks the spread, comparator or noise (run the bench at tt)")
        timing = sequencer.Timing()
        noise = here.spectrum.net_charge(timing.phase, timing.phase + timing.interphase)
        rng = np.random.default_rng(args.seed)
        result = train(here.macro(), load, timing, args.pairs, args.rate, noise, rng)
        dies = draws(here, args.draws, rng)
    except ValueError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    report(here, load, args.rate, result, dies)
    plot(args.plot, load, args.rate, result, dies)
    print(f"  plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
