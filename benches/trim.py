#!/usr/bin/env python3
"""trim: the production trim procedure of sprig-bridge at one corner and mismatch sample.

A signoff command bench (cells sb_lshift, sb_bias, sb_dac, sb_bridge). Prints, as name = number:
  tt_reading_ua        the production reading at TRIM = 8, typical corner, same sample
  trim_code            the code the trim law picks from it (held at every corner)
  untrimmed_error_pct  full-scale error from 100 uA at TRIM = 8, this corner, once per phase (signed)
  trimmed_error_pct    full-scale error from 100 uA at trim_code, this corner, once per phase (signed)
  trim_inl_pct         trim-code INL over TRIM 0..15 (endpoint line, % of mid-range FS, magnitude)
  trim_step_max_pct    the largest step between adjacent trim codes (% of FS)
  fs_dvdd_pct          at tt only: FS spread over DVDD 1.08 / 1.20 / 1.32 V at trim_code (magnitude)
  fs_avdd_pct          FS spread over AVDD 3.0 / 3.6 V at trim_code, this corner (magnitude)
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimlib  # noqa: E402
from trimlib import need_env, run, deck  # noqa: E402

TARGET = 100e-6


def main():
    header = Path(need_env("SIGNOFF_HEADER")).read_text()
    netlist = need_env("SIGNOFF_NETLIST")
    work = Path(need_env("SIGNOFF_DIR"))
    corner = need_env("SIGNOFF_CORNER")
    reading, code = trimlib.tt_code(header, netlist, work)
    print(f"tt_reading_ua = {reading * 1e6:.4f}")
    print(f"trim_code = {code}")
    settings = [("cath", 8, 63), ("anod", 8, 63), ("cath", code, 63), ("anod", code, 63)]
    settings += [("cath", k, 63) for k in range(16)]
    r = run(deck(header, netlist, settings, "r10k"), "corner", work)
    for i in (0, 1):
        print(f"untrimmed_error_pct = {trimlib.error_pct(r[(settings[i][0], i)], TARGET):.4f}")
    for i in (2, 3):
        print(f"trimmed_error_pct = {trimlib.error_pct(r[(settings[i][0], i)], TARGET):.4f}")
    # trim law linearity: every code, cathodic phase
    inl, step = trimlib.trim_linearity([r[("cath", 4 + k)] for k in range(16)])
    print(f"trim_inl_pct = {inl:.4f}")
    print(f"trim_step_max_pct = {step:.4f}")
    vals = []
    for av in (3.0, 3.6):
        h = re.sub(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={av}", header, count=1, flags=re.M)
        r = run(deck(h, netlist, [("cath", code, 63)], "r10k"), f"avdd{av:.1f}", work)
        vals.append(r[("cath", 0)])
    print(f"fs_avdd_pct = {trimlib.spread_pct(vals):.4f}")
    if corner == "tt":
        vals = []
        for dv in (1.08, 1.20, 1.32):
            r = run(deck(header, netlist, [("cath", code, 63)], "r10k", dvdd=dv), f"dvdd{dv:.2f}", work)
            vals.append(r[("cath", 0)])
        print(f"fs_dvdd_pct = {trimlib.spread_pct(vals):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
