import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import seq_rtl_report as report  # noqa: E402

BENCH = """directed cases: 158488 checks, 286 failures
FAIL 47000.001 ns, pw 2: after the rising edge no_handover is 1, the model has 0 (model: BRIDGE)
failures of no_handover: 286
summary: pulses 640 pairs 512 cycles 45351 resets 47 checks 3193624 failures 286
sb_seq_tb.sv:817: $finish called at 45352000000 (1ps)
"""

RESET = """UNKNOWN 3250.001 ns, scenario 0: code_q is xxxxxx
reset summary: samples 3063689 unknown 354 unknown_before_reset 46
"""


def test_bench_known_answer():
    got = report.bench_summary(BENCH)
    assert got == {"pulses": 640, "pairs": 512, "cycles": 45351, "resets": 47, "checks": 3193624, "failures": 286}


def test_reset_known_answer():
    got = report.reset_summary(RESET)
    assert got == {"samples": 3063689, "unknown": 354, "unknown_before_reset": 46}


def test_clean_run_reads_zero():
    text = BENCH.replace("failures 286", "failures 0")
    assert report.bench_summary(text)["failures"] == 0
    assert report.reset_summary(RESET.replace("unknown 354", "unknown 0"))["unknown"] == 0


@pytest.mark.parametrize("text", [
    "",
    "directed cases: 10 checks, 0 failures\n",
    BENCH.replace("summary: pulses", "summary: pulse"),
    BENCH.replace("failures 286", "failures many"),
    BENCH.replace("failures 286", "failures -3"),
    BENCH.replace("checks 3193624 failures 286", "checks 3193624"),
    BENCH + "summary: pulses 1 pairs 1 cycles 1 resets 0 checks 1 failures 0\n",
    BENCH.replace("cycles 45351", "cycles 0"),
    BENCH.replace("pairs 512", "pairs 0"),
    BENCH.replace("checks 3193624", "checks 0"),
    BENCH.replace("checks 3193624", "checks 285"),
])
def test_bench_garbled_or_missing(text):
    with pytest.raises(report.ReportError):
        report.bench_summary(text)


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("reset summary:", "reset sumary:"),
    RESET.replace("unknown 354", "unknown x"),
    RESET.replace("samples 3063689", "samples 0"),
    RESET.replace("samples 3063689", "samples 353"),
    RESET + RESET.splitlines()[1] + "\n",
    RESET.replace("unknown_before_reset 46", "unknown_before_reset 0"),
])
def test_reset_garbled_or_missing(text):
    with pytest.raises(report.ReportError):
        report.reset_summary(text)


def test_failure_lines():
    lines = report.failure_lines(BENCH + RESET)
    assert len(lines) == 3
    assert lines[0].startswith("FAIL 47000.001 ns")
    assert lines[2].startswith("UNKNOWN 3250.001 ns")
