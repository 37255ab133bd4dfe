"""Shared driver of the sprig-bridge command benches `trim` and `compliance`.

The production trim procedure (architecture, Benches): full scale into a 10 kohm bench resistor at
TRIM = 8, one reading (cathodic phase), the code from the designed trim law (scripts/trimlaw.py),
applied and verified in each phase. The code is always found at typical: a run at another corner
first turns $SIGNOFF_HEADER to tt models, 27 C, 3.3 V and 1.2 V with the same mismatch seed,
measures there, and then holds that code at its own corner.

The circuit is the macro's bias, DAC, bridge and command level shifters, with the pads, driven by ideal
DVDD-level command sources (the sequencer and comparator take no part in a DC reading). Each
reading is a DC operating point (DC operating points, reltol 1e-6). Each starts straight with gmin
stepping (noopiter): the direct Newton solve never converged here, and at four mismatch samples the
gmin stepping that followed its failed iterations found no solution (doc/failures.md, F30). The
stepping divides gmin by 3 a step instead of ngspice's 10: the readings are the same to every digit
printed and the steps take about half the Newton iterations (doc/failures.md, F33). The readings of
one corner, the supply variants included, share one ngspice run.
Every figure comes from an ngspice run made here; a run that fails or prints no measurement makes
the command exit non-zero (no figure is invented).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trimlaw  # noqa: E402

PHASE_CMDS = {
    "cath": ("R_HI", "A_DAC", "DAC_EN"),
    "anod": ("A_HI", "R_DAC", "DAC_EN"),
}
SHIFTERS = [("A_HI", "ahi", "ahi_b"), ("A_LO", "alo", "alo_b"), ("A_VL", "avl", "avl_b"),
            ("A_DAC", "adac", "adac_b"), ("R_HI", "rhi", "rhi_b"), ("R_LO", "rlo", "rlo_b"),
            ("R_DAC", "rdac", "rdac_b"), ("DUMP", "dmp", "dmp_b"), ("DAC_EN", "den", "den_b")]
STATIC = [f"CODE{k}" for k in range(6)] + [f"TRIM{k}" for k in range(4)]  # DVDD-level, no shifter


def need_env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"error: ${name} is not set: this command runs under `signoff`")
    return v


def header_param(text, name):
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, flags=re.M)
    if not m:
        sys.exit(f"error: the header has no .param {name}")
    return float(m.group(1))


def reference_scale(text):
    """The bench's reference current against its 10 uA: the header's iref_scale (a row's `at`
    parameter, the trim procedure with IREF off its nominal), 1 without one."""
    if not re.search(r"^\.param\s+iref_scale\s*=", text, flags=re.M):
        return 1.0
    scale = header_param(text, "iref_scale")
    if not 0.5 < scale < 1.5:
        sys.exit(f"error: iref_scale {scale} is no reference current offset")
    return scale


def typical_header(text):
    """The same header turned to the typical corner, keeping the seed and mismatch libraries."""
    subs = [
        (r"(cornerMOS(?:lv|hv)\.lib\s+)mos_(?:tt|ss|ff|sf|fs)", r"\1mos_tt", 2),
        (r"(cornerRES\.lib\s+)res_(?:typ|wcs|bcs)", r"\1res_typ", 1),
        (r"(cornerCAP\.lib\s+)cap_(?:typ|wcs|bcs)", r"\1cap_typ", 1),
        (r"(cornerHBT\.lib\s+)hbt_(?:typ|wcs|bcs)", r"\1hbt_typ", 1),
        (r"(cornerDIO\.lib\s+)dio_(?:tt|ss|ff|sf|fs)", r"\1dio_tt", 1),
        (r"^\.temp\s+\S+", ".temp 27", 1),
        (r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=3.3", 1),
        (r"^\.param\s+dvdd\s*=\s*\S+", ".param dvdd=1.2", 1),
    ]
    out = text
    for pat, rep, want in subs:
        out, n = re.subn(pat, rep, out, flags=re.M)
        if n < want:
            sys.exit(f"error: the header has no line matching {pat}")
    return out


def deck(header, netlist, settings, load):
    """Bias, DAC, bridge, shifters and pads at DC: one operating point for each setting, a tuple
    (phase, trim, code) or (phase, trim, code, avdd, dvdd); the short form keeps the header's
    supplies. The shifters' latches have a single DC solution here (FEN_N high, the input drives
    one side down), so an operating point is a true reading."""
    av0 = header_param(header, "vdd")
    dv0 = header_param(header, "dvdd")
    out = ["* sprig-bridge trim/compliance run (written by benches/trimlib.py)", header.rstrip(),
           f".include {netlist}",
           f".include {ROOT}/tests/cases/loads.spice",
           ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15 noopiter gminfactor=3",
           "VAVDD AVDD 0 {vdd}",
           f"VDVDD DVDD 0 {dv0}",
           f"IREF 0 IREF {10e-6 * reference_scale(header):.6g}",
           "VZ VSS 0 0"]
    for inp in [x[0] for x in SHIFTERS] + STATIC:
        out.append(f"V{inp} {inp} 0 0")
    for inp, o, ob in SHIFTERS:
        out.append(f"XL{inp} {inp} {o} {ob} VSS VSS AVDD DVDD AVDD VSS sb_lshift")
    out += [
        "XBI IREF VBN VCN VSET VLG TRIM0 TRIM1 TRIM2 TRIM3 DVDD AVDD VSS sb_bias",
        "XDA D VBN VCN den den_b CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DVDD AVDD VSS Y sb_dac",
        "XISO Y AVDD VSS isolbox w=33.5u l=23.1u",
        "XBR ELA ELR D VLG VLO VBN ahi_b alo avl adac rhi_b rlo rdac dmp_b AVDD VSS sb_bridge",
        "XPA ELA AVDD VSS sb_pad",
        "XPR ELR AVDD VSS sb_pad",
        "VSENSE EM ELA 0",
    ]
    if load == "r10k":
        out.append("RB ELR EM 10k")
    else:  # a 2.2 V source as the electrode, poled so that it opposes the phase's current
        out.append("VE ELR EM 2.2")
    out.append(".control")
    for i, setting in enumerate(settings):
        ph, trim, code = setting[:3]
        av, dv = setting[3:] if len(setting) == 5 else (av0, dv0)
        out.append(f"alter VAVDD dc = {av}")
        out.append(f"alter VDVDD dc = {dv}")
        for inp in [x[0] for x in SHIFTERS] + STATIC:
            if inp.startswith("CODE"):
                bit = (code >> int(inp[4:])) & 1
            elif inp.startswith("TRIM"):
                bit = (trim >> int(inp[4:])) & 1
            else:
                bit = 1 if inp in PHASE_CMDS[ph] else 0
            out.append(f"alter V{inp} dc = {dv if bit else 0}")
        if load != "r10k":
            out.append(f"alter VE dc = {2.2 if ph == 'cath' else -2.2}")
        out.append("op")
        out.append("let isense = i(VSENSE)")
        out.append(f'echo "RESULT {ph} {i} $&isense"')
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


# VSENSE runs from the load to ELA: the cathodic current (ELR -> load -> ELA -> DAC) reads positive,
# the anodic one negative
PHASE_SIGN = {"cath": 1.0, "anod": -1.0}


def phase_current(phase, sensed):
    """The current in the phase's own direction: a bridge that drives the wrong way reads negative."""
    if phase not in PHASE_SIGN:
        raise ValueError(f"unknown phase {phase!r}")
    return PHASE_SIGN[phase] * sensed


def error_pct(current, target):
    """Signed error of a current from its target, in % (a reversed current gives about -200 %)."""
    if not target > 0:
        raise ValueError(f"the target must be positive, not {target!r}")
    return (current / target - 1) * 100


def trim_linearity(fs):
    """INL against the endpoint line and the largest step between adjacent codes, both in % of the
    mid-range full scale, from the full scale at each trim code 0..15."""
    if len(fs) != 16:
        raise ValueError(f"need the full scale at 16 trim codes, got {len(fs)}")
    if min(fs) <= 0:
        raise ValueError("a full-scale current at some trim code is not positive")
    mid = (fs[7] + fs[8]) / 2
    inl = max(abs(fs[k] - (fs[0] + (fs[15] - fs[0]) * k / 15)) for k in range(16)) / mid * 100
    step = max(abs(fs[k + 1] - fs[k]) for k in range(15)) / mid * 100
    return inl, step


def trim_span(fs):
    """How far full scale at TRIM 0 lies below, and at TRIM 15 above, the mid-range full scale (the
    mean of codes 7 and 8), in %, from the full scale at each trim code 0..15; a trim that runs
    the wrong way gives negative figures."""
    if len(fs) != 16:
        raise ValueError(f"need the full scale at 16 trim codes, got {len(fs)}")
    if min(fs) <= 0:
        raise ValueError("a full-scale current at some trim code is not positive")
    mid = (fs[7] + fs[8]) / 2
    return (1 - fs[0] / mid) * 100, (fs[15] / mid - 1) * 100


def spread_pct(values):
    """(largest - smallest) / mean, in %."""
    if not values:
        raise ValueError("no values to spread")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise ValueError("the mean of the values is not positive")
    return (max(values) - min(values)) / mean * 100


def run(text, name, workdir):
    """Run one deck; returns {(phase, index): current in the phase's direction, A}. Exits non-zero
    on any failure."""
    workdir = Path(workdir)
    p = workdir / f"{name}.sp"
    p.write_text(text)
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" + "".join(
            f"osdi {osdi}/{f}\n" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    r = subprocess.run(["ngspice", "-b", p.name], cwd=workdir, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (workdir / f"{name}.log").write_text(log)
    res = {}
    for m in re.finditer(r"^RESULT (\w+) (\d+) (.*)$", log, flags=re.M):
        try:
            res[(m.group(1), int(m.group(2)))] = phase_current(m.group(1), float(m.group(3)))
        except ValueError:
            sys.exit(f"error: {name}: unparsed measurement {m.group(0)!r} (see {workdir}/{name}.log)")
    if r.returncode != 0 or not res or re.search(r"^(Error|.*fatal)", log, flags=re.M | re.I):
        sys.exit(f"error: ngspice run {name} failed (see {workdir}/{name}.log)")
    return res


def tt_code(header, netlist, workdir):
    """The production procedure at typical: the reading at TRIM = 8 and the code it gives."""
    r = run(deck(typical_header(header), netlist, [("cath", 8, 63)], "r10k"), "tt_read", workdir)
    reading = r[("cath", 0)]
    return reading, trimlaw.code_for(reading)
