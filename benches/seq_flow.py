#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow_report as report  # noqa: E402

FLOW = ROOT / "flow" / "flow.sh"
STA = ROOT / "benches" / "seq_flow_sta.tcl"
SDC = ROOT / "flow" / "sb_seq.sdc"
CORNERS = ("slow", "fast")


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run([str(part) for part in command], cwd=log.parent, stdout=out,
                              stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"seq_flow: {Path(str(command[0])).name} exited with {done.returncode}; see {log}")
    return text


def flow_setting(work, name):
    text = run([FLOW, work / "flow", f"print-{name}"], work / f"print_{name}.log")
    lines = [line for line in text.splitlines() if line.startswith(f"{name}: ")]
    if len(lines) != 1 or len(lines[0].split()) != 2:
        raise SystemExit(f"seq_flow: the flow gives no single {name}: {text.strip()!r}")
    return Path(lines[0].split()[1])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()
    shutil.rmtree(work / "flow", ignore_errors=True)
    (work / "flow").mkdir(parents=True)

    # the stock flow, from the RTL to the final database
    run([FLOW, work / "flow"], work / "flow.log")
    odb = work / "flow" / "results" / "ihp-sg13g2" / "sb_seq" / "base" / "6_final.odb"
    if not odb.is_file():
        raise SystemExit(f"seq_flow: the flow left no {odb}")
    rules = flow_setting(work, "RCX_RULES")

    # one timing session a corner, with the derate of the SDC
    slacks, libs, violations = {}, {}, 0
    for corner in CORNERS:
        lib = libs[corner] = flow_setting(work, f"{corner.upper()}_LIB_FILES")
        out = work / corner
        out.mkdir(exist_ok=True)
        env = dict(os.environ, SEQ_CORNER=corner, SEQ_OUT=str(out), SEQ_LIB=str(lib), SEQ_ODB=str(odb),
                   SEQ_RCX=str(rules), SEQ_SDC=str(SDC), TMPDIR="/tmp")
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", STA], out / "sta.log", env)
        try:
            slacks[corner] = report.worst_slacks(text)
            violations += report.electrical_violations(text)
            if corner == CORNERS[0]:
                drc = out / "drc.rpt"
                if not drc.is_file():
                    raise report.ReportError(f"no {drc}")
                violations += report.layout_violations(text, drc.read_text())
        except report.ReportError as error:
            raise SystemExit(f"seq_flow: {corner}: {error}; see {out / 'sta.log'}")

    for corner in CORNERS:
        print(f"{corner} corner ({libs[corner].name}), 5 % derate, parasitics from OpenRCX")
        print(f"setup_slack_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_ns = {slacks[corner]['hold']:.4f}")
    print("violations: router DRC on the final database, antenna nets, placement, Liberty slew, capacitance and fanout at both corners")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
