#!/usr/bin/env python3
"""compliance: full-scale current with 2.2 V across the electrode, each phase.

A signoff command bench (cells sb_lshift, sb_bias, sb_dac, sb_bridge). The electrode is a 2.2 V
source poled against the phase's current. The setting is 100 uA * CODE / 63 at CODE 63 with the
trim code that the production procedure picks for this sample at typical (benches/trimlib.py), so
the figure holds the headroom loss and the corner drift together. Prints current_error_pct once per
phase, as a magnitude (the row is a lone max), and trim_code.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimlib  # noqa: E402
from trimlib import need_env, run, deck  # noqa: E402

SETTING = 100e-6


def main():
    header = Path(need_env("SIGNOFF_HEADER")).read_text()
    netlist = need_env("SIGNOFF_NETLIST")
    work = Path(need_env("SIGNOFF_DIR"))
    _, code = trimlib.tt_code(header, netlist, work)
    r = run(deck(header, netlist, [("cath", code, 63), ("anod", code, 63)], "src2v2"), "compliance", work)
    print(f"trim_code = {code}")
    for i, ph in enumerate(("cath", "anod")):
        print(f"current_error_pct = {abs(trimlib.error_pct(r[(ph, i)], SETTING)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
