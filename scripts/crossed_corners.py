#!/usr/bin/env python3
"""The crossed corners: each block's shortest bench at the crossings that the supply and temperature
ranges allow, run once outside CI through `signoff sim`.

    python3 scripts/crossed_corners.py config              writes build/crossed/crossed.toml and validates it
    python3 scripts/crossed_corners.py run [BENCH ...]     runs the benches (all by default) at every crossing
    python3 scripts/crossed_corners.py run BENCH --corner NAME[,NAME]
    python3 scripts/crossed_corners.py table               the table of the runs already in build/crossed

CI never reads build/crossed/crossed.toml. It includes the sign-off configuration and adds only
corners, so every bench, cell and row is CI's own and each row's verdict is the one signoff prints.
"""
import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "signoff/sprig_bridge.toml"
FOLDER = Path("build/crossed")
CROSSED = FOLDER / "crossed.toml"
JOBS = 2

LOW = {"vdd": 3.0, "dvdd": 1.08}
HIGH = {"vdd": 3.6, "dvdd": 1.32}
SPLIT = {"vdd": 3.6, "dvdd": 1.08}  # strong shifter latch against the weakest input overdrive
COLD, HOT = 0, 85

# ---- CROSSINGS ----
# Passives stay typical at sf and fs. hbt follows the MOS as in the locked corners (no HBT is used).
CORNERS = []
for process in ("sf", "fs"):
    for temp_name, temp in (("cold", COLD), ("hot", HOT)):
        for supply_name, supply in (("low", LOW), ("high", HIGH)):
            CORNERS.append({"name": f"{process}_{temp_name}_{supply_name}", "process": process,
                            "temp": temp, **supply})
CORNERS += [
    {"name": "sf_cold_split", "process": "sf", "temp": COLD, **SPLIT, "benches": ("lshift", "guard")},
    {"name": "ss_cold_rcfast", "process": "ss", "temp": COLD, **LOW,
     "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ff_hot_rcslow", "process": "ff", "temp": HOT, **HIGH,
     "res": "wcs", "cap": "wcs", "hbt": "bcs"},
    {"name": "ss_cold_high", "process": "ss", "temp": COLD, **HIGH,
     "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "temp": HOT, **LOW,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]

# ---- BENCHES ----
# Bench and samples, longest first. Samples 0 is the nominal run alone, which leaves out the rows
# that hold samples. vset keeps its row's 10 samples at signoff's fixed seeds (about 40 CPU-seconds).
# The pulse bench is left out for its cost.
BENCHES = {
    "comp": 0,
    "guard": 0,
    "trim": 0,
    "lshift": 0,
    "vset": None,
    "dnl": 0,
    "compliance": 0,
    "rout": 0,
}

# figures of rows that hold samples, which a nominal run leaves unjudged; read as the bench printed them
UNJUDGED = {
    "comp": ("offset_mv",),
    "dnl": ("dnl_lsb",),
    "trim": ("trimmed_error_pct", "untrimmed_error_pct", "trim_inl_pct", "trim_step_max_pct"),
}
ROW = re.compile(r"^row (\S+), (.+?): (.*?) at (\S+)(?: sample \d+)?(?:; .*)?$")


def write_config():
    lines = [f'include = "{CONFIG}"', ""]
    for corner in CORNERS:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
        lines += [f'{key} = "{corner[key]}"' for key in ("res", "cap", "hbt") if key in corner]
        lines += [f'params = {{dvdd = {corner["dvdd"]}}}', ""]
    FOLDER.mkdir(parents=True, exist_ok=True)
    CROSSED.write_text("\n".join(lines))
    done = subprocess.run(["signoff", "validate", str(CROSSED)], capture_output=True, text=True)
    print(done.stdout.strip() or done.stderr.strip())
    if done.returncode != 0:
        sys.exit(f"{CROSSED}: signoff validate failed")


def run_one(bench, corner):
    out = FOLDER / "runs" / f"{bench}.{corner}"
    times = FOLDER / "runs" / f"{bench}.{corner}.time"
    command = ["/usr/bin/time", "-f", "%U %S %e", "-o", str(times),
               "signoff", "sim", str(CROSSED), bench, "--corner", corner,
               "-j", "1", "--out", str(out)]
    if BENCHES[bench] is not None:
        command += ["--samples", str(BENCHES[bench])]
    done = subprocess.run(command, capture_output=True, text=True)
    log = FOLDER / "runs" / f"{bench}.{corner}.log"
    log.write_text(done.stdout + done.stderr)
    try:
        user, system, wall = (float(x) for x in times.read_text().split()[-3:])
    except (OSError, ValueError):
        user = system = wall = float("nan")
    record = {"bench": bench, "corner": corner, "status": done.returncode,
              "cpu_s": user + system, "wall_s": wall}
    (FOLDER / "runs" / f"{bench}.{corner}.json").write_text(json.dumps(record))
    return record


def run(benches, corners):
    write_config()
    (FOLDER / "runs").mkdir(parents=True, exist_ok=True)
    limited = {c["name"]: c.get("benches") for c in CORNERS}
    jobs = [(bench, corner) for bench in benches for corner in corners
            if not limited[corner] or bench in limited[corner]]
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for record in pool.map(lambda job: run_one(*job), jobs):
            print(f"{record['bench']:<11} {record['corner']:<15} exit {record['status']}"
                  f"  {record['cpu_s'] / 60:6.2f} CPU-min", flush=True)
    print(f"{len(jobs)} runs, {(time.time() - start) / 60:.1f} min")


def limits():
    """Each row's bounds, from the configuration and the file it includes."""
    found = {}
    for path in (CONFIG, "signoff/sprig_bridge.limits.toml"):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch") and row["figure"] in found:
                continue  # the binding row's bound, not its stretch
            bounds = [f"at least {row['min']}"] if "min" in row else []
            bounds += [f"at most {row['max']}"] if "max" in row else []
            limit = ", ".join(bounds) + f" {row.get('unit', '')}".rstrip() if bounds else "reported"
            if "statistic" in row:
                limit = f"{row['statistic']} {limit}"
            found[row["figure"]] = (row["name"], limit)
    return found


def printed(bench, corner, name):
    """The values that a nominal run's bench printed under a name, in order."""
    folder = FOLDER / "runs" / f"{bench}.{corner}" / "spec" / bench / corner
    values = []
    for log in sorted(folder.glob("*.log")):
        values += re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), flags=re.M)
    return " / ".join(dict.fromkeys(f"{float(v):.4g}" for v in values)) or "**not printed**"


def table():
    """Rows = signoff's rows by bench, columns = crossings; each verdict as signoff printed it."""
    records = {}
    for path in (FOLDER / "runs").glob("*.json"):
        record = json.loads(path.read_text())
        log = (FOLDER / "runs" / f"{record['bench']}.{record['corner']}.log").read_text()
        record["rows"] = {m.group(1): (m.group(2), m.group(3))
                          for m in map(ROW.match, log.splitlines()) if m}
        records[record["bench"], record["corner"]] = record
    corners = [c["name"] for c in CORNERS]
    scheduled = {c["name"]: c.get("benches") for c in CORNERS}
    bounds = limits()
    lines = ["| bench | row | limit | " + " | ".join(corners) + " | signoff's verdict |",
             "|---|---|---|" + "---|" * (len(corners) + 1)]
    cpu = sum(r["cpu_s"] for r in records.values())
    for bench in BENCHES:
        runs = {corner: records.get((bench, corner)) for corner in corners}
        skipped = {c for c in corners if scheduled[c] and bench not in scheduled[c]}
        names = list(dict.fromkeys(n for r in runs.values() if r for n in r["rows"]))
        if not names:
            cells = ["-" if c in skipped else f"**no verdict (exit {runs[c]['status']})**" if runs[c]
                     else "**not run**" for c in corners]
            lines.append(f"| {bench} | every row | | " + " | ".join(cells) + " | no row judged |")
        for name in names:
            limit = ""
            cells = []
            unmet = []
            for corner in corners:
                record = runs[corner]
                if corner in skipped:
                    cells.append("-")
                    continue
                if not record:
                    cells.append("**not run**")
                    unmet.append(corner)
                elif name not in record["rows"]:
                    cells.append(f"**no verdict (exit {record['status']})**")
                    unmet.append(corner)
                else:
                    verdict, text = record["rows"][name]
                    value, _, limit = text.partition(" (")
                    number, _, unit = value.partition(" ")
                    value = f"{float(number):.4g}"
                    met = verdict.startswith("met")
                    cells.append(value if met else f"**{value}, {verdict}**")
                    if not met:
                        unmet.append(corner)
            ran = len(corners) - len(skipped)
            summary = f"not met at {', '.join(unmet)}" if unmet else f"met at all {ran}"
            limit = f"{limit.rstrip(')')} {unit}".rstrip()
            lines.append(f"| {bench} | {name} | {limit} | " + " | ".join(cells)
                         + f" | {summary} |")
        for figure in UNJUDGED.get(bench, ()):
            row, limit = bounds.get(f"{bench}.{figure}", (figure, "reported"))
            cells = ["-" if c in skipped else printed(bench, c, figure) if runs[c] else "**not run**"
                     for c in corners]
            lines.append(f"| {bench} | {row} ({figure}) | {limit} | " + " | ".join(cells)
                         + " | not judged: nominal run of a row with samples |")
    lines.append("")
    lines.append("| bench | " + " | ".join(corners) + " | CPU-min |")
    lines.append("|---|" + "---|" * (len(corners) + 1))
    for bench in BENCHES:
        runs = [records.get((bench, c)) for c in corners]
        cells = [f"exit {r['status']}, {r['cpu_s'] / 60:.2f}" if r else "-" for r in runs]
        total = sum(r["cpu_s"] for r in runs if r) / 60
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total:.1f} |")
    lines.append(f"\n{len(records)} runs, {cpu / 60:.1f} CPU-minutes (user + system of each `signoff sim`)")
    text = "\n".join(lines) + "\n"
    (FOLDER / "table.md").write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=("config", "run", "table"))
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--corner", help="these crossings, with commas between them")
    args = parser.parse_args()
    if args.action == "config":
        write_config()
    elif args.action == "run":
        benches = args.benches or list(BENCHES)
        unknown = [b for b in benches if b not in BENCHES]
        if unknown:
            sys.exit(f"not a crossed bench: {', '.join(unknown)}")
        names = [c["name"] for c in CORNERS]
        corners = args.corner.split(",") if args.corner else names
        if any(c not in names for c in corners):
            sys.exit(f"not a crossing: {args.corner}")
        run(benches, corners)
        table()
    else:
        table()


if __name__ == "__main__":
    main()
