import re


class ReportError(Exception):
    pass


BENCH = re.compile(r"summary: pulses (\d+) pairs (\d+) cycles (\d+) resets (\d+) checks (\d+) failures (\d+)")
RESET = re.compile(r"reset summary: samples (\d+) unknown (\d+) unknown_before_reset (\d+)")


def _one_line(text, prefix, pattern, what):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise ReportError(f"the {what} printed no line '{prefix} ...'")
    if len(lines) > 1:
        raise ReportError(f"the {what} printed {len(lines)} lines '{prefix} ...'")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise ReportError(f"the {what}'s line is not understood: {lines[0]!r}")
    return [int(group) for group in match.groups()]


def bench_summary(text):
    """Counts of the self-checking testbench, from its one summary line."""
    pulses, pairs, cycles, resets, checks, failures = _one_line(text, "summary:", BENCH, "testbench")
    if cycles == 0 or checks == 0 or pairs == 0:
        raise ReportError(f"the testbench ran {cycles} cycles, {checks} checks and {pairs} pulse pairs")
    if failures > checks:
        raise ReportError(f"the testbench counts {failures} failures in {checks} checks")
    return {"pulses": pulses, "pairs": pairs, "cycles": cycles, "resets": resets, "checks": checks,
            "failures": failures}


def reset_summary(text):
    """Counts of the reset test. Its outputs must have been unknown before the first reset,
    or the test showed nothing."""
    samples, unknown, before = _one_line(text, "reset summary:", RESET, "reset test")
    if samples == 0:
        raise ReportError("the reset test judged no sample")
    if unknown > samples:
        raise ReportError(f"the reset test counts {unknown} unknown outputs in {samples} samples")
    if before == 0:
        raise ReportError("no output was unknown before the first reset: the registers did not start unknown")
    return {"samples": samples, "unknown": unknown, "unknown_before_reset": before}


def failure_lines(text, prefixes=("FAIL ", "UNKNOWN ", "failures of ")):
    """The lines that say what failed, for the log."""
    return [line.rstrip() for line in text.splitlines() if line.startswith(prefixes)]
