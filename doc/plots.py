#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASE_TIMES = ("t_arm", "t_c0", "t_c1", "t_a0", "t_below", "t_handover", "t_a1")
WAVE = ("time", "ela", "elr", "d", "i_electrode")
SIZE = (8.0, 4.6)     # inches at 100 dpi: 800 px wide
DPI = 100
MUTED = "#7f7f7f"
CURRENT_SPAN = 160      # uA either side: the phase current, not the edge spikes


class DataError(Exception):
    pass


# ---- READING -------------------------------------------------------------------------------------
def read_columns(path, names, separator=None, header=None):
    """Columns of a table with one header line, as float lists keyed by names. The header must have
    as many fields as names, or equal header where given."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split(separator) for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != len(names) or (header and [x.strip() for x in lines[0]] != list(header)):
        raise DataError(f"{path}: the header is not {' '.join(header or names)}")
    if len(lines) < 2:
        raise DataError(f"{path}: no data under the header")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}, line {number}: {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number in {fields}") from None
    return columns


def printed(log, name):
    """The values a run log prints as `name = number`."""
    path = Path(log)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    return [float(x) for x in re.findall(rf"^{name} = ({NUMBER})\s*$", path.read_text(), flags=re.M)]


def is_sample(folder):
    return re.fullmatch(r"\w+_sample_\d+", Path(folder).name) is not None


def run_folders(run, bench, datafile):
    """Every run folder of one bench in a signoff out folder; each must hold the data file."""
    folders = sorted((p for p in (Path(run) / "spec" / bench).glob("*") if p.is_dir()),
                     key=lambda p: [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", p.name)])
    if not folders:
        raise DataError(f"{run}: no runs of {bench}")
    missing = [p.name for p in folders if not (p / datafile).is_file()]
    if missing:
        raise DataError(f"{run}: no {datafile} in {', '.join(missing)}")
    return folders


# ---- ARITHMETIC ----------------------------------------------------------------------------------
def dnl(currents):
    """DNL of code steps 1..63 in LSB, the LSB taken from the endpoints as benches/dnl.sp takes it."""
    if len(currents) != 64:
        raise DataError(f"need 64 code currents, got {len(currents)}")
    lsb = (currents[63] - currents[0]) / 63
    if not lsb > 0:
        raise DataError("full scale is not above the zero-code current")
    return [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, 64)]


def phases(times):
    """(label, start, end) of each state of the pulse pair; the anodic phase splits at the handover."""
    missing = [name for name in PHASE_TIMES if name not in times]
    if missing:
        raise DataError(f"phase times missing: {', '.join(missing)}")
    edges = [times[name] for name in ("t_arm", "t_c0", "t_c1", "t_a0", "t_handover", "t_a1")]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise DataError(f"phase times out of order: {edges}")
    if not times["t_a0"] < times["t_below"] < times["t_handover"]:
        raise DataError("BELOW is not between the anodic start and the handover")
    labels = ("armed", "CATH", "GAP", "DISCH", "BRIDGE")
    return [(label, start, end) for label, start, end in zip(labels, edges, edges[1:])]


def trim_transfer(columns):
    """Trim codes, full scale (uA) and the code the trim law picked, from trim_fs.csv's columns."""
    codes = [int(code) for code in columns["trim"]]
    if codes != list(range(16)) or any(code != int(code) for code in columns["trim"]):
        raise DataError(f"trim codes are {columns['trim']}, not 0..15")
    if min(columns["fs_ua"]) <= 0:
        raise DataError("a full-scale current is not positive")
    flags = columns["picked"]
    if any(flag not in (0, 1) for flag in flags) or sum(flags) != 1:
        raise DataError(f"the picked column must mark exactly one code: {flags}")
    return codes, columns["fs_ua"], flags.index(1)


# ---- DRAWING -------------------------------------------------------------------------------------
def footer(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color=MUTED)


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path.relative_to(ROOT)}  {path.stat().st_size // 1024} kB")


def plot_pulse(run):
    folders = run_folders(run, "pulse", "pulse_wave.txt")
    if len(folders) != 1:
        raise DataError(f"{run}: {len(folders)} pulse runs, expected one (code 63, load 2)")
    wave = read_columns(folders[0] / "pulse_wave.txt", WAVE)
    times = read_columns(folders[0] / "pulse_phases.txt", PHASE_TIMES, header=PHASE_TIMES)
    states = phases({name: values[0] for name, values in times.items()})
    us = [t * 1e6 for t in wave["time"]]

    figure, (volts, amps) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for axes in (volts, amps):
        for index, (label, start, end) in enumerate(states):
            if index % 2:
                axes.axvspan(start * 1e6, end * 1e6, color="#eeeeee", lw=0)
    volts.plot(us, wave["ela"], lw=1.2, label="ELA")
    volts.plot(us, wave["elr"], lw=1.2, label="ELR")
    volts.plot(us, wave["d"], lw=1.0, ls="--", label="D")
    volts.set_ylabel("voltage (V)")
    volts.legend(loc="lower left", fontsize=8, frameon=False, ncol=3, bbox_to_anchor=(0.08, 0.0))
    amps.plot(us, [i * 1e6 for i in wave["i_electrode"]], lw=1.2, color="black")
    amps.set_ylim(-CURRENT_SPAN, CURRENT_SPAN)
    amps.text(0.99, 0.04, "spikes at the switching edges run off the scale", transform=amps.transAxes,
              ha="right", va="bottom", fontsize=7, color=MUTED)
    amps.set_ylabel("current out of ELA (µA)")
    amps.set_xlabel("time (µs)")
    amps.set_xlim(states[0][1] * 1e6 - 2, states[-1][2] * 1e6 + 1)
    for label, start, end in states[1:]:
        volts.text((start + end) / 2 * 1e6, 1.02, label, transform=volts.get_xaxis_transform(),
                   ha="center", va="bottom", fontsize=8)
    volts.text(states[0][1] * 1e6, 1.02, "armed", transform=volts.get_xaxis_transform(),
               ha="right", va="bottom", fontsize=8)
    below = times["t_below"][0] * 1e6
    for axes in (volts, amps):
        axes.axvline(below, color=MUTED, lw=0.8, ls=":")
    volts.annotate("BELOW", (below, 0.92), xycoords=("data", "axes fraction"), xytext=(-4, 0),
                   textcoords="offset points", ha="right", fontsize=7, color=MUTED)
    figure.suptitle("One pulse pair into the capacitive load, full scale (code 63), TRIM 8, tt", fontsize=10)
    footer(figure, f"signoff sim ... pulse --corner tt --samples 0 --at load=2 --at code=63 ({run})")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    save(figure, "sb_pulse.png")


def plot_dnl(run):
    folders = [folder for folder in run_folders(run, "dnl", "dnl_codes.txt") if is_sample(folder)]
    if not folders:
        raise DataError(f"{run}: no mismatch samples of dnl")
    figure, axes = plt.subplots(figsize=SIZE)
    every = []
    for folder in folders:
        columns = read_columns(folder / "dnl_codes.txt", ("code", "current"))
        if [int(c) for c in columns["code"]] != list(range(64)):
            raise DataError(f"{folder}/dnl_codes.txt: codes are not 0..63")
        steps = dnl(columns["current"])
        printed_dnl = printed(folder / "run.log", "dnl_lsb")
        if len(printed_dnl) != 1 or abs(max(abs(x) for x in steps) - printed_dnl[0]) > 1e-4:
            raise DataError(f"{folder}: the codes' DNL does not give the printed dnl_lsb {printed_dnl}")
        every.append(steps)
    codes = range(1, 64)
    axes.vlines(codes, [min(s[k] for s in every) for k in range(63)],
                [max(s[k] for s in every) for k in range(63)], color=MUTED, lw=1.0,
                label=f"range over {len(every)} samples")
    for steps in every:
        axes.plot(codes, steps, "o", color="C0", ms=2.0, alpha=0.6)
    axes.plot([], [], "o", color="C0", ms=2.0, label="one sample")
    axes.axhline(0, color=MUTED, lw=0.6)
    axes.set_xlim(0, 64)
    axes.set_xticks(range(0, 65, 8))
    axes.set_xlabel("code (DNL of the step from the code below)")
    axes.set_ylabel("DNL (LSB)")
    axes.legend(loc="upper right", fontsize=8, frameon=False)
    axes.set_title(f"DNL of each code step, {len(every)} mismatch samples at tt, TRIM 8, D at 1.0 V",
                   fontsize=10)
    footer(figure, f"signoff sim ... dnl --corner tt --samples {len(every)} ({run})")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "sb_dnl.png")


def plot_trim(run):
    folders = run_folders(run, "trim", "trim_fs.csv")
    samples = [folder for folder in folders if is_sample(folder)]
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in folders:
        columns = read_columns(folder / "trim_fs.csv", ("trim", "fs_ua", "picked"), separator=",",
                               header=("trim", "fs_ua", "picked"))
        codes, full_scale, picked = trim_transfer(columns)
        # a command bench's figures are in command.log
        if printed(folder / "command.log", "trim_code") != [picked]:
            raise DataError(f"{folder}: trim_fs.csv picks {picked}, the run printed another trim_code")
        if is_sample(folder):
            axes.plot(codes, full_scale, color="C0", lw=0.7, alpha=0.5)
        else:
            axes.plot(codes, full_scale, color="black", lw=1.2, label="nominal (no mismatch)")
        axes.plot(picked, full_scale[picked], "o", color="C3", ms=3.5, zorder=3)
    axes.plot([], [], color="C0", lw=0.7, label="one mismatch sample")
    axes.plot([], [], "o", color="C3", ms=3.5, label="the code the trim law picks")
    axes.axhline(100, color=MUTED, lw=0.8, ls="--", label="100 µA")
    axes.set_xticks(range(16))
    axes.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(2))
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("full-scale current (µA)")
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    axes.set_title(f"Full scale against TRIM at tt, {len(samples)} mismatch samples, cathodic phase into 10 kΩ",
                   fontsize=10)
    footer(figure, f"signoff sim ... trim --corner tt --samples {len(samples)} ({run})")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "sb_trim.png")


PLOTS = {"pulse": plot_pulse, "dnl": plot_dnl, "trim": plot_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the benches' run folders")
    parser.add_argument("folder", help="holds one signoff out folder for each bench, e.g. build/plots")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    try:
        for name in args.plots or list(PLOTS):
            PLOTS[name](Path(args.folder) / name)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
