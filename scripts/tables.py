#!/usr/bin/env python3
"""make tables: ngspice sweeps of the kit's MOS devices into CSV tables under build/tables/.

Tables (tt, 27 C unless the name carries a corner):
  gmid_<dev>.csv        per L and Vds: vgs, id_per_w (A/um), gm_id (1/V), gds_id (1/V),
                        vdsat (2/(gm/ID)), vdsat_model (PSP vdss), vth, ft (Hz, PSP fug)
  ron_<dev>_<corner>.csv  switch on-resistance per um of width (ohm*um) against vgs, per source level
  switch_ron.csv        the named points: Vgs 1.08, 1.2, 3.0, 3.3, 3.6 V at each source level
  delay_<corner>.csv    hv inverter delay into 100 fF and 1 pF at AVDD 3.0 and 3.3 V
  avt.csv               Pelgrom A_VT of the hv devices from the kit's mismatch models, 30 seeds

Every deck runs in build/tables/run/ with its own .spiceinit (OSDI lines of the kit, one
thread); at most two ngspice processes at a time. A deck that fails stops the command
with a non-zero exit; no table is written from a failed run.
"""
import concurrent.futures as cf
import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "tables")
RUN = os.path.join(OUT, "run")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
JOBS = 2          # ngspice processes at a time
W_UM = 10.0       # every swept device is W = 10 um, ng = 1; tables are per um

DEVS = {
    # name: (lib file, L list in um, Vds list, Vgs max, polarity)
    "sg13_hv_nmos": ("cornerMOShv.lib", [0.5, 1, 2, 4, 8], [0.3, 1.0], 3.6, +1),
    "sg13_hv_pmos": ("cornerMOShv.lib", [0.5, 1, 2, 4, 8], [0.3, 1.0], 3.6, -1),
    "sg13_lv_nmos": ("cornerMOSlv.lib", [0.13, 0.5, 1, 2], [0.3, 0.6], 1.32, +1),
    "sg13_lv_pmos": ("cornerMOSlv.lib", [0.13, 0.5, 1, 2], [0.3, 0.6], 1.32, -1),
}
# corner name: (process, temp)
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 85)}
VGS_POINTS = [1.08, 1.2, 3.0, 3.3, 3.6]
SWITCH_SOURCES = {
    "sg13_hv_nmos": [0.0, 0.5, 1.0, 2.0],   # source level, bulk at VSS
    "sg13_hv_pmos": [3.0, 3.3, 3.6],        # source and well at AVDD
    "sg13_lv_nmos": [0.0],
    "sg13_lv_pmos": [1.08, 1.2, 1.32],      # source and well at DVDD
}
SWITCH_L = {"sg13_hv_nmos": 0.5, "sg13_hv_pmos": 0.5, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}


def spiceinit():
    """The kit's OSDI lines with the paths written out, one thread."""
    lines = ["* written by scripts/tables.py", "set num_threads=1", "set ngbehavior=hsa"]
    with open(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")) as f:
        for ln in f:
            if ln.strip().lower().startswith("osdi"):
                lines.append(ln.strip().replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", "ihp-sg13g2"))
    return "\n".join(lines) + "\n"


def lib_line(dev_or_file, process="tt", mismatch=False):
    f = dev_or_file if dev_or_file.endswith(".lib") else DEVS[dev_or_file][0]
    return ".lib %s mos_%s%s" % (os.path.join(MODELS, f), process, "_mismatch" if mismatch else "")


def run(name, text):
    """Run one deck in batch mode; return its stdout. Raise on any failure."""
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = re.search(r"(?im)^.*(error|singular matrix|timestep too small|simulation interrupted).*$",
                    p.stdout + p.stderr)
    if p.returncode != 0 or bad:
        raise RuntimeError("%s failed (rc %d): %s; see %s.log" % (name, p.returncode,
                           bad.group(0) if bad else "", os.path.join(RUN, name)))
    return p.stdout


def read_wrdata(path, ncols):
    """wrdata writes (x, y) pairs per vector; return x and the ncols y columns."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols:
        raise RuntimeError("%s: %s columns, expected %d" % (path, d.shape, 2 * ncols))
    return d[:, 0], d[:, 1::2]


# ---------------------------------------------------------------- gm/ID
OPV = ["ids", "gm", "gds", "vdss", "vth", "fug"]


def gmid_deck(dev, vds):
    lib, ls, _, vmax, pol = DEVS[dev]
    s = ["gmid %s vds=%g" % (dev, vds), lib_line(dev), ".temp 27", ".options gmin=1e-15",
         "Vg g 0 0", "Vd d 0 %g" % (pol * vds)]
    vecs = []
    for i, L in enumerate(ls):
        s.append("X%d d g 0 0 %s w=%gu l=%gu ng=1" % (i, dev, W_UM, L))
        vecs += ["@n.x%d.n%s[%s]" % (i, dev, v) for v in OPV]
    tag = "gmid_%s_%g" % (dev, vds)
    s += [".control", "save " + " ".join(vecs),
          "dc vg 0 %g %g" % (pol * vmax, pol * 0.005),
          "wrdata %s.dat %s" % (tag, " ".join(vecs)), ".endc", ".end"]
    return tag, "\n".join(s) + "\n"


def gmid_job(dev, vds):
    tag, text = gmid_deck(dev, vds)
    run(tag, text)
    ls = DEVS[dev][1]
    x, y = read_wrdata(os.path.join(RUN, tag + ".dat"), len(OPV) * len(ls))
    rows = []
    for i, L in enumerate(ls):
        ids, gm, gds, vdss, vth, fug = (y[:, i * len(OPV) + k] for k in range(len(OPV)))
        ids = np.abs(ids)
        ok = ids > 1e-13 * W_UM
        for j in np.nonzero(ok)[0]:
            gmid = abs(gm[j]) / ids[j]
            rows.append((L, vds, abs(x[j]), ids[j] / W_UM, gmid, abs(gds[j]) / ids[j],
                         2.0 / gmid, abs(vdss[j]), abs(vth[j]), abs(fug[j])))
    return dev, rows


GMID_HEAD = ["l_um", "vds", "vgs", "id_per_w", "gm_id", "gds_id", "vdsat", "vdsat_model", "vth", "ft"]

# ---------------------------------------------------------------- switch on-resistance
VDS_RON = 0.01


def ron_deck(dev, corner):
    proc, temp = CORNERS[corner]
    pol = DEVS[dev][4]
    L = SWITCH_L[dev]
    vmax = 3.6 if "hv" in dev else 1.32
    s = ["ron %s %s" % (dev, corner), lib_line(dev, proc), ".temp %g" % temp, "Vx gx 0 0"]
    vecs = []
    for i, vs in enumerate(SWITCH_SOURCES[dev]):
        # source at vs; drain vs +/- 10 mV; gate = vs +/- vgs through a VCVS; bulk at VSS (n) or at the source (p)
        s.append("Vs%d s%d 0 %g" % (i, i, vs))
        s.append("Vd%d d%d s%d %g" % (i, i, i, pol * VDS_RON))
        s.append("Eg%d g%d s%d gx 0 %d" % (i, i, i, pol))
        bulk = "0" if pol > 0 else "s%d" % i
        s.append("X%d d%d g%d s%d %s %s w=%gu l=%gu ng=1" % (i, i, i, i, bulk, dev, W_UM, L))
        vecs.append("i(Vd%d)" % i)
    tag = "ron_%s_%s" % (dev, corner)
    s += [".control", "save " + " ".join(vecs), "dc vx 0 %g 0.01" % vmax,
          "wrdata %s.dat %s" % (tag, " ".join(vecs)), ".endc", ".end"]
    return tag, "\n".join(s) + "\n"


def ron_job(dev, corner):
    tag, text = ron_deck(dev, corner)
    run(tag, text)
    srcs = SWITCH_SOURCES[dev]
    x, y = read_wrdata(os.path.join(RUN, tag + ".dat"), len(srcs))
    rows = []
    for i, vs in enumerate(srcs):
        for j in range(len(x)):
            i_d = abs(y[j, i])
            ron = VDS_RON / i_d * W_UM if i_d > 0 else float("inf")
            rows.append((SWITCH_L[dev], vs, x[j], min(ron, 1e15)))
    return dev, corner, rows


RON_HEAD = ["l_um", "vsource", "vgs", "ron_ohm_um"]

# ---------------------------------------------------------------- inverter delay
INV_SIZES = [(1, 2.5), (2, 5), (5, 12.5), (10, 25)]     # Wn, Wp in um, L = 0.5 um
INV_LOADS = [100e-15, 1e-12]
INV_AVDD = [3.0, 3.3]


def delay_deck(corner):
    proc, temp = CORNERS[corner]
    s = ["hv inverter delay %s" % corner, lib_line("cornerMOShv.lib", proc), ".temp %g" % temp,
         ".options method=gear reltol=1e-4"]
    meas = []
    k = 0
    for a, avdd in enumerate(INV_AVDD):
        s.append("Va%d a%d 0 %g" % (a, a, avdd))
        s.append("Vin%d in%d 0 pulse(0 %g 1n 50p 50p 20n 40n)" % (a, a, avdd))
        for wn, wp in INV_SIZES:
            for cl in INV_LOADS:
                s.append("XN%d o%d in%d 0 0 sg13_hv_nmos w=%gu l=0.5u ng=1" % (k, k, a, wn))
                s.append("XP%d o%d in%d a%d a%d sg13_hv_pmos w=%gu l=0.5u ng=1" % (k, k, a, a, a, wp))
                s.append("C%d o%d 0 %g" % (k, k, cl))
                h = avdd / 2
                meas += ["meas tran tphl%d trig v(in%d) val=%g rise=1 targ v(o%d) val=%g fall=1" % (k, a, h, k, h),
                         "meas tran tplh%d trig v(in%d) val=%g fall=1 targ v(o%d) val=%g rise=1" % (k, a, h, k, h),
                         "meas tran tf%d trig v(o%d) val=%g fall=1 targ v(o%d) val=%g fall=1" % (k, k, 0.9 * avdd, k, 0.1 * avdd),
                         "meas tran tr%d trig v(o%d) val=%g rise=1 targ v(o%d) val=%g rise=1" % (k, k, 0.1 * avdd, k, 0.9 * avdd)]
                k += 1
    tag = "delay_%s" % corner
    s += [".control", "tran 5p 42n", *meas, ".endc", ".end"]
    return tag, "\n".join(s) + "\n"


def delay_job(corner):
    tag, text = delay_deck(corner)
    out = run(tag, text)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"(?m)^\s*(t(?:phl|plh|f|r)\d+)\s*=\s*([-+0-9.eE]+)", out)}
    rows = []
    k = 0
    for avdd in INV_AVDD:
        for wn, wp in INV_SIZES:
            for cl in INV_LOADS:
                try:
                    r = [vals["%s%d" % (n, k)] for n in ("tphl", "tplh", "tf", "tr")]
                except KeyError as e:
                    raise RuntimeError("%s: measurement %s failed" % (tag, e))
                rows.append((avdd, wn, wp, 0.5, cl, *r))
                k += 1
    return corner, rows


DELAY_HEAD = ["avdd", "wn_um", "wp_um", "l_um", "cload_f", "tphl_s", "tplh_s", "tfall_s", "trise_s"]

# ---------------------------------------------------------------- mismatch (A_VT)
MM_SEEDS = list(range(1, 31))
MM_W, MM_L = 2.0, 2.0
MM_GMID = 15.0     # moderate inversion


def mm_deck(seed, i_n, i_p, mismatch=True):
    s = ["avt seed %d" % seed, lib_line("cornerMOShv.lib", "tt", mismatch),
         ".option seed=%d" % seed, ".temp 27",
         # diode-connected devices at a fixed current: the spread of Vgs is the spread of VT
         # (the beta term adds (sigma_beta/beta)/(gm/ID) ~ 0.2 mV here, left in)
         "In 0 dn %g" % i_n, "Xn dn dn 0 0 sg13_hv_nmos w=%gu l=%gu ng=1" % (MM_W, MM_L),
         "Ip dp 0 %g" % i_p, "Xp dp dp 0 0 sg13_hv_pmos w=%gu l=%gu ng=1" % (MM_W, MM_L),
         ".control", "op", 'echo "vgsn = $&v(dn)"', 'echo "vgsp = $&v(dp)"', ".endc", ".end"]
    tag = "avt_%s%d" % ("s" if mismatch else "nom", seed)
    return tag, "\n".join(s) + "\n"


def mm_job(seed, i_n, i_p, mismatch=True):
    tag, text = mm_deck(seed, i_n, i_p, mismatch)
    out = run(tag, text)
    m1 = re.search(r"vgsn = ([-+0-9.eE]+)", out)
    m2 = re.search(r"vgsp = ([-+0-9.eE]+)", out)
    if not (m1 and m2):
        raise RuntimeError("%s: no operating point printed" % tag)
    return seed, float(m1.group(1)), -float(m2.group(1))


# ---------------------------------------------------------------- output
def write_csv(name, head, rows):
    with open(os.path.join(OUT, name), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(head)
        for r in rows:
            w.writerow([("%.6g" % v) if isinstance(v, float) else v for v in r])


def current_for_gmid(rows, L, vds, target):
    """Drain current per um at a gm/ID target from gm/ID rows (monotonic on the used branch)."""
    r = [x for x in rows if abs(x[0] - L) < 1e-9 and abs(x[1] - vds) < 1e-9]
    r.sort(key=lambda x: x[2])
    gm = np.array([x[4] for x in r])
    idw = np.array([x[3] for x in r])
    k = int(np.argmax(gm))            # weak-inversion plateau; use the falling branch above it
    g, i = gm[k:][::-1], idw[k:][::-1]
    return float(np.exp(np.interp(target, g, np.log(i))))


def kit_avt(name):
    """The kit's own one-sigma delvto coefficient (V*um) from its mismatch parameter file, in mV*um."""
    with open(os.path.join(MODELS, "sg13g2_moshv_mismatch.lib")) as f:
        m = re.search(r"(?m)^\.param\s+%s\s*=\s*([-+0-9.eE]+)" % name, f.read())
    return float(m.group(1)) * 1e3 if m else float("nan")


def main():
    t0 = time.time()
    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    try:
        with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
            fg = [ex.submit(gmid_job, d, v) for d in DEVS for v in DEVS[d][2]]
            fr = [ex.submit(ron_job, d, c) for d in DEVS for c in CORNERS]
            fd = [ex.submit(delay_job, c) for c in CORNERS]
            gm = {}
            for f in fg:
                d, rows = f.result()
                gm.setdefault(d, []).extend(rows)
            # mismatch: both devices at gm/ID = 15 at Vds ~ Vgs
            i_n = current_for_gmid(gm["sg13_hv_nmos"], MM_L, 1.0, MM_GMID) * MM_W
            i_p = current_for_gmid(gm["sg13_hv_pmos"], MM_L, 1.0, MM_GMID) * MM_W
            fm = [ex.submit(mm_job, s, i_n, i_p) for s in MM_SEEDS]
            fn = ex.submit(mm_job, 0, i_n, i_p, False)
            ron = [f.result() for f in fr]
            dly = [f.result() for f in fd]
            mm = [f.result() for f in fm]
            nom = fn.result()
    except RuntimeError as e:
        print("make tables: FAILED: %s" % e, file=sys.stderr)
        return 1

    for d, rows in gm.items():
        rows.sort(key=lambda r: (r[1], r[0], r[2]))
        write_csv("gmid_%s.csv" % d, GMID_HEAD, rows)
    named = []
    for d, c, rows in ron:
        write_csv("ron_%s_%s.csv" % (d, c), RON_HEAD, rows)
        for vs in SWITCH_SOURCES[d]:
            r = [x for x in rows if x[1] == vs]
            vg = np.array([x[2] for x in r])
            rr = np.array([x[3] for x in r])
            for v in VGS_POINTS:
                if v <= vg[-1] + 1e-9:
                    named.append((d, c, SWITCH_L[d], vs, v, float(np.interp(v, vg, rr))))
    write_csv("switch_ron.csv", ["dev", "corner", "l_um", "vsource", "vgs", "ron_ohm_um"], named)
    for c, rows in dly:
        write_csv("delay_%s.csv" % c, DELAY_HEAD, rows)

    vn = np.array([m[1] for m in mm])
    vp = np.array([m[2] for m in mm])
    avt = []
    for dev, v, i, v0, kit in (("sg13_hv_nmos", vn, i_n, nom[1], "sg13g2_hv_nmos_delvto_mm"),
                               ("sg13_hv_pmos", vp, i_p, nom[2], "sg13g2_hv_pmos_delvto_mm")):
        sig = float(np.std(v, ddof=1))
        avt.append((dev, MM_W, MM_L, i, MM_GMID, len(v), float(np.mean(v)), v0, sig * 1e3,
                    sig * 1e3 * math.sqrt(MM_W * MM_L), kit, kit_avt(kit)))
    write_csv("avt.csv", ["dev", "w_um", "l_um", "id_a", "gm_id", "seeds", "vgs_mean", "vgs_nominal",
                          "sigma_vgs_mv", "avt_mv_um", "kit_parameter", "kit_delvto_mv_um"], avt)
    with open(os.path.join(OUT, "avt_seeds.csv"), "w") as f:
        f.write("seed,vgs_hv_nmos,vgs_hv_pmos\n")
        for s, a, b in mm:
            f.write("%d,%.6f,%.6f\n" % (s, a, b))

    # ---- summary
    print("make tables: build/tables/ (tt, 27 C; ron and delay also ss_hot) in %.0f s" % (time.time() - t0))
    print("gm/ID at Vds = 1.0 V (hv) / 0.6 V (lv): id_per_w (A/um) at gm/ID = 5, 10, 15, 20")
    for d in DEVS:
        vds = DEVS[d][2][1]
        for L in DEVS[d][1]:
            vals = []
            for g in (5, 10, 15, 20):
                try:
                    vals.append("%.3g" % current_for_gmid(gm[d], L, vds, g))
                except Exception:
                    vals.append("-")
            print("  %-13s L=%-5g %s" % (d, L, "  ".join(vals)))
    print("switch on-resistance (ohm*um), tt:")
    for r in named:
        if r[1] == "tt" and r[4] in (1.2, 3.0, 3.3):
            print("  %-13s L=%g source %.2f V, Vgs %.2f V: %.4g" % (r[0], r[2], r[3], r[4], r[5]))
    print("hv inverter, tt, AVDD 3.3 V: Wn/Wp um, load, tpHL/tpLH ns")
    for c, rows in dly:
        if c == "tt":
            for r in rows:
                if r[0] == 3.3:
                    print("  %g/%g  %4.0f fF  %.3f / %.3f" % (r[1], r[2], r[4] * 1e15, r[5] * 1e9, r[6] * 1e9))
    for r in avt:
        print("A_VT %s: %.2f mV*um fitted (sigma Vgs %.2f mV on W=%g/L=%g at %.3g A, %d seeds; kit delvto %.1f)"
              % (r[0], r[9], r[8], r[1], r[2], r[3], r[5], r[11]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
