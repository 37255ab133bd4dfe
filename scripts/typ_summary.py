#!/usr/bin/env python3
"""`make typ`: the pulse bench at typical into each electrode load, with a summary against the limits.

    python3 scripts/typ_summary.py run        runs `signoff sim` (8 runs), shows progress, summarises
    python3 scripts/typ_summary.py FOLDER     summarises the run logs already in FOLDER

Exit status: the sign-off command's own when it fails, else 1 when a figure is missing or misses its
limit, else 0.
"""
import glob
import os
import re
import subprocess
import sys
import time

CONFIG = "signoff/sprig_bridge.toml"
FOLDER = "build/signoff/sprig_bridge.sim.pulse/spec/pulse"
LOADS = {0: "deep", 1: "cortical", 2: "capacitive", 3: "resistive"}
CODES = (63, 1)
MINUTES_PER_RUN = 4

# figure: (limit, kind); kind "max" judges every value printed under the name
LIMITS = {
    "net_charge_pct": (1.0, "max"),
    "settle_error_pct": (5.0, "max"),
    "overrail_v": (0.05, "max"),
    "no_handover": (0, "max"),
    "iavdd_max_ua": (200.0, "max"),
}
SHOWN = ("handover_us", "i_cath_ua", "i_anod_ua", "tran_points")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """Every `name = number` line of a run log, in order; a name may repeat."""
    found = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, flags=re.M):
        found.setdefault(name, []).append(float(value))
    return found


def judge(found):
    """(name, worst value, limit, verdict) for each limited figure; a missing one is a FAIL."""
    rows = []
    for name, (limit, kind) in LIMITS.items():
        values = found.get(name)
        if not values:
            rows.append((name, None, limit, "FAIL"))
            continue
        worst = max(values) if kind == "max" else min(values)
        ok = worst <= limit if kind == "max" else worst >= limit
        rows.append((name, worst, limit, "PASS" if ok else "FAIL"))
    return rows


def run_folder(folder, load, code):
    pattern = f"{folder}/tt_load_{load}*" if code == 63 else f"{folder}/tt_code_{code}_load_{load}*"
    hits = sorted(glob.glob(pattern))
    return hits[0] if hits else None


def summary(folder):
    failed = 0
    print(f"{'load':<11} {'code':>4} " + " ".join(f"{n:>16}" for n in LIMITS) + " " +
          " ".join(f"{n:>12}" for n in SHOWN))
    print(f"{'limit':<16} " + " ".join(f"{'<= ' + format(lim, 'g'):>16}" for lim, _ in LIMITS.values()))
    for load, name in LOADS.items():
        for code in CODES:
            path = run_folder(folder, load, code)
            text = open(os.path.join(path, "run.log")).read() if path else ""
            found = figures(text)
            rows = judge(found)
            cells = []
            for _, worst, _, verdict in rows:
                cells.append(f"{'missing' if worst is None else format(worst, '.4g')} {verdict:>4}")
                failed += verdict == "FAIL"
            shown = [format(found[n][0], ".4g") if n in found else "-" for n in SHOWN]
            print(f"{name:<11} {code:>4} " + " ".join(f"{c:>16}" for c in cells) + " " +
                  " ".join(f"{c:>12}" for c in shown))
    print(f"make typ: {failed} figure(s) missing or beyond the limit" if failed else
          "make typ: every figure within its limit")
    return 1 if failed else 0


def run():
    runs = len(LOADS) * len(CODES)
    print(f"make typ: pulse bench at tt (3.3 V, DVDD 1.2 V, 27 C), codes {CODES[0]} and {CODES[1]}, "
          f"loads {', '.join(LOADS.values())}: {runs} runs in parallel, about {MINUTES_PER_RUN} "
          f"CPU-minutes each", flush=True)
    loads = ",".join(str(k) for k in LOADS)
    command = ["signoff", "sim", CONFIG, "pulse", "--corner", "tt", "--samples", "0", "--at", f"load={loads}"]
    os.makedirs("build", exist_ok=True)
    with open("build/typ.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        done = set()
        while process.poll() is None:
            time.sleep(5)
            for path in glob.glob(f"{FOLDER}/*/run.log"):
                if path not in done and "tran_points" in open(path, errors="replace").read():
                    done.add(path)
                    print(f"  finished {os.path.basename(os.path.dirname(path))} ({len(done)} of {runs})",
                          flush=True)
    print(open("build/typ.log").read().strip())
    if process.returncode != 0:
        print(f"make typ: signoff sim exited {process.returncode}")
        summary(FOLDER)
        return process.returncode
    return summary(FOLDER)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(run() if sys.argv[1] == "run" else summary(sys.argv[1]))
