#!/usr/bin/env python3
"""trim: the production trim procedure of sprig-bridge at one corner and mismatch sample.

A signoff command bench (cells sb_lshift, sb_bias, sb_dac, sb_bridge). Prints, as name = number:
  tt_reading_ua        the production reading at TRIM = 8, typical corner, same sample
  trim_code            the code the trim law picks from it (held at every corner)
  untrimmed_error_pct  full-scale error from 100 uA at TRIM = 8, this corner, once per phase (signed)
  trimmed_error_pct    full-scale error from 100 uA at trim_code, this corner, once per phase (signed)
  trim_inl_pct         trim-code INL over TRIM 0..15 (endpoint line, % of mid-range FS, magnitude)
  trim_step_max_pct    the largest step between adjacent trim codes (% of FS)
  trim_span_below_pct  how far FS at TRIM 0 lies below the mid-range FS (%)
  trim_span_above_pct  how far FS at TRIM 15 lies above the mid-range FS (%)
  fs_dvdd_pct          at tt only: FS spread over DVDD 1.08 / 1.20 / 1.32 V at trim_code (magnitude)
  fs_avdd_pct          FS spread over AVDD 3.0 / 3.6 V at trim_code, this corner (magnitude)
With iref_scale in the header (a row's `at`), the reference current is 10 uA times it, in the
reading at typical and at the corner: the procedure on a part whose IREF is off its nominal.
"""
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
    # one run: the anodic phase at TRIM 8 and at the code, the cathodic phase at every trim code
    # (8 and the code among them), then the code at AVDD 3.0 / 3.6 V and, at tt, DVDD 1.08-1.32 V
    av0 = trimlib.header_param(header, "vdd")
    dv0 = trimlib.header_param(header, "dvdd")
    settings = [("anod", 8, 63), ("anod", code, 63)] + [("cath", k, 63) for k in range(16)]
    settings += [("cath", code, 63, av, dv0) for av in (3.0, 3.6)]
    dvdds = (1.08, 1.20, 1.32) if corner == "tt" else ()
    settings += [("cath", code, 63, av0, dv) for dv in dvdds]
    r = run(deck(header, netlist, settings, "r10k"), "corner", work)
    fs = [r[("cath", 2 + k)] for k in range(16)]
    (work / "trim_fs.csv").write_text("trim,fs_ua,picked\n" + "".join(
        f"{k},{current * 1e6:.5f},{int(k == code)}\n" for k, current in enumerate(fs)))
    print(f"untrimmed_error_pct = {trimlib.error_pct(fs[8], TARGET):.4f}")
    print(f"untrimmed_error_pct = {trimlib.error_pct(r[('anod', 0)], TARGET):.4f}")
    print(f"trimmed_error_pct = {trimlib.error_pct(fs[code], TARGET):.4f}")
    print(f"trimmed_error_pct = {trimlib.error_pct(r[('anod', 1)], TARGET):.4f}")
    # trim law linearity: every code, cathodic phase
    inl, step = trimlib.trim_linearity(fs)
    print(f"trim_inl_pct = {inl:.4f}")
    print(f"trim_step_max_pct = {step:.4f}")
    below, above = trimlib.trim_span(fs)
    print(f"trim_span_below_pct = {below:.4f}")
    print(f"trim_span_above_pct = {above:.4f}")
    print(f"fs_avdd_pct = {trimlib.spread_pct([r[('cath', 18)], r[('cath', 19)]]):.4f}")
    if dvdds:
        print(f"fs_dvdd_pct = {trimlib.spread_pct([r[('cath', 20 + k)] for k in range(3)]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
