#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_rtl_report as report  # noqa: E402

RTL = ROOT / "rtl" / "sb_seq.sv"
BENCH = ROOT / "benches" / "seq_rtl" / "sb_seq_tb.sv"
RESET = ROOT / "benches" / "seq_rtl" / "sb_seq_reset_tb.sv"
SHOWN = 200


def run(command, log, work):
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"seq_rtl: {command[0]} exited with {done.returncode}; see {log}")
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_rtl").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Icarus cannot parse the RTL's struct patterns, so both benches simulate Yosys's read_slang
    # elaboration of it (the front end the flow synthesises from), written out as plain Verilog.
    model = work / "sb_seq_rtl.v"
    run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p",
         f"read_slang {RTL} --top sb_seq; proc; opt_clean; write_verilog -noattr {model}"],
        work / "yosys.out", work)

    run(["iverilog", "-g2012", "-o", "bench.vvp", str(model), str(BENCH)], work / "bench_compile.log", work)
    bench_text = run(["vvp", "-n", "bench.vvp"], work / "bench.log", work)
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(model), str(RESET)], work / "reset_compile.log", work)
    reset_text = run(["vvp", "-n", "reset.vvp"], work / "reset.log", work)

    try:
        bench = report.bench_summary(bench_text)
        reset = report.reset_summary(reset_text)
    except report.ReportError as error:
        raise SystemExit(f"seq_rtl: {error}; see {work}")

    for line in report.failure_lines(bench_text, ("failures of ",)):
        print(line)
    lines = report.failure_lines(bench_text, ("FAIL ",)) + report.failure_lines(reset_text, ("UNKNOWN ",))
    for line in lines[:SHOWN]:
        print(line)
    if len(lines) > SHOWN:
        print(f"... {len(lines) - SHOWN} more in {work / 'bench.log'} and {work / 'reset.log'}")
    print(f"testbench: {bench['pulses']} pulses, {bench['pairs']} pulse pairs, {bench['cycles']} cycles, "
          f"{bench['resets']} resets")
    print(f"reset test: {reset['samples']} output samples, {reset['unknown_before_reset']} output bits unknown before reset")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_after_reset = {reset['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
