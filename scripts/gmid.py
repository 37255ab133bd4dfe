#!/usr/bin/env python3
"""gm/ID sizing over the tables that `make tables` writes to build/tables/ (tt, 27 C).

    import gmid
    gmid.width_for("sg13_hv_nmos", 2, 10, 1.5e-6)    # W in um for gm/ID = 10 /V at 1.5 uA, L = 2 um
    gmid.vgs_for("sg13_hv_nmos", 2, 10)              # Vgs for that gm/ID
    gmid.ron_per_um("sg13_hv_nmos", 3.0, 0.5)        # ohm*um, Vgs 3.0 V, source at 0.5 V (bulk VSS)
    gmid.sigma_vt_mv("sg13_hv_nmos", 4, 4)           # Pelgrom sigma(VT) from the fitted A_VT

Devices: sg13_hv_nmos, sg13_hv_pmos (L 0.5, 1, 2, 4, 8 um; Vds 0.3 and 1.0 V),
sg13_lv_nmos, sg13_lv_pmos (L 0.13, 0.5, 1, 2 um; Vds 0.3 and 0.6 V). All voltages are
magnitudes (a PMOS's Vsg, Vsd). The default Vds is the larger one (saturation).
If the tables are missing the call exits non-zero and asks for `make tables`.
"""
import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "build", "tables")
VDS_SAT = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": 1.0, "sg13_lv_nmos": 0.6, "sg13_lv_pmos": 0.6}
_cache = {}


def _read(name):
    path = os.path.join(TABLES, name)
    if path not in _cache:
        if not os.path.exists(path):
            sys.exit("gmid: %s is missing; run `make tables` first" % os.path.relpath(path, ROOT))
        with open(path) as f:
            rows = list(csv.DictReader(f))
        if not rows:
            sys.exit("gmid: %s is empty; run `make tables` again" % os.path.relpath(path, ROOT))
        _cache[path] = rows
    return _cache[path]


def _num(rows, key):
    return np.array([float(r[key]) for r in rows])


def load(dev, L, vds=None):
    """The gm/ID sweep of one device at one L (um) and Vds: a dict of numpy arrays
    vgs, id_per_w (A/um), gm_id, gds_id, vdsat, vdsat_model, vth, ft, sorted by vgs."""
    vds = VDS_SAT[dev] if vds is None else vds
    rows = _read("gmid_%s.csv" % dev)
    sel = [r for r in rows if abs(float(r["l_um"]) - L) < 1e-9 and abs(float(r["vds"]) - vds) < 1e-9]
    if not sel:
        ls = sorted({float(r["l_um"]) for r in rows})
        vs = sorted({float(r["vds"]) for r in rows})
        raise ValueError("%s: no table at L=%g um, Vds=%g V (L in %s, Vds in %s)" % (dev, L, vds, ls, vs))
    sel.sort(key=lambda r: float(r["vgs"]))
    keys = ["vgs", "id_per_w", "gm_id", "gds_id", "vdsat", "vdsat_model", "vth", "ft"]
    return {k: _num(sel, k) for k in keys}


def _strong_branch(t):
    """From the gm/ID peak (weak inversion) upward in Vgs: gm/ID falls monotonically there."""
    k = int(np.argmax(t["gm_id"]))
    return {key: v[k:] for key, v in t.items()}


def _at(dev, L, gm_id, key, vds=None):
    t = _strong_branch(load(dev, L, vds))
    g = t["gm_id"]
    if not (g[-1] <= gm_id <= g[0]):
        raise ValueError("%s L=%g: gm/ID %g outside the table (%.2f..%.2f)" % (dev, L, gm_id, g[-1], g[0]))
    x = t[key] if key != "id_per_w" else np.log(t[key])
    y = np.interp(gm_id, g[::-1], x[::-1])
    return float(np.exp(y)) if key == "id_per_w" else float(y)


def id_per_w(dev, L, gm_id, vds=None):
    """Drain current per um of width (A/um) at a gm/ID."""
    return _at(dev, L, gm_id, "id_per_w", vds)


def width_for(dev, L, gm_id, I, vds=None):
    """Width in um that carries I (A) at the given gm/ID (1/V) and L (um)."""
    return abs(I) / id_per_w(dev, L, gm_id, vds)


def vgs_for(dev, L, gm_id, vds=None):
    """Gate-source voltage (magnitude, V) at a gm/ID; source and bulk tied."""
    return _at(dev, L, gm_id, "vgs", vds)


def gm_id_for_vgs(dev, L, vgs, vds=None):
    """gm/ID at a given Vgs (inverse look-up)."""
    t = load(dev, L, vds)
    return float(np.interp(vgs, t["vgs"], t["gm_id"]))


def id_per_w_at_vgs(dev, L, vgs, vds=None):
    """Drain current per um at a given Vgs (A/um), log-interpolated."""
    t = load(dev, L, vds)
    return float(np.exp(np.interp(vgs, t["vgs"], np.log(t["id_per_w"]))))


def ron_per_um(dev, vgs, vsource, corner="tt"):
    """On-resistance times width (ohm*um) at |Vgs| with the source at vsource (V, from VSS);
    NMOS bulk at VSS, PMOS well at its source. L is the switch L of the table (hv 0.5, lv 0.13 um).
    Linear in vsource between the tabled levels; outside them the nearest level is used."""
    rows = _read("ron_%s_%s.csv" % (dev, corner))
    levels = sorted({float(r["vsource"]) for r in rows})
    vs = min(max(vsource, levels[0]), levels[-1])

    def at(level):
        sel = [r for r in rows if abs(float(r["vsource"]) - level) < 1e-9]
        v = _num(sel, "vgs")
        r = _num(sel, "ron_ohm_um")
        if vgs > v[-1] + 1e-9:
            raise ValueError("%s: Vgs %g beyond the table (%g)" % (dev, vgs, v[-1]))
        return float(np.exp(np.interp(vgs, v, np.log(r))))

    lo = max([x for x in levels if x <= vs])
    hi = min([x for x in levels if x >= vs])
    if hi == lo:
        return at(lo)
    f = (vs - lo) / (hi - lo)
    return (1 - f) * at(lo) + f * at(hi)


def avt_mv_um(dev):
    """Fitted Pelgrom A_VT (mV*um) from the kit's mismatch models (hv devices only)."""
    for r in _read("avt.csv"):
        if r["dev"] == dev:
            return float(r["avt_mv_um"])
    raise ValueError("%s: no A_VT in build/tables/avt.csv (hv devices only)" % dev)


def sigma_vt_mv(dev, W, L):
    """Pelgrom sigma(VT) in mV of one device of W x L um (one instance; m= shares a draw)."""
    return avt_mv_um(dev) / math.sqrt(W * L)


def inverter_delay(wn, cload, avdd=3.3, corner="tt"):
    """(tpHL, tpLH) in s of the tabled hv inverter (Wp = 2.5 Wn, L = 0.5 um) with the nearest Wn,
    load and AVDD in the table."""
    rows = _read("delay_%s.csv" % corner)
    best = min(rows, key=lambda r: (abs(float(r["avdd"]) - avdd), abs(math.log(float(r["wn_um"]) / wn)),
                                    abs(math.log(float(r["cload_f"]) / cload))))
    return float(best["tphl_s"]), float(best["tplh_s"])


def main():
    d, L, g, i = "sg13_hv_nmos", 4, 12, 0.2e-6
    print("gmid: tables in %s" % os.path.relpath(TABLES, ROOT))
    print("%s L=%g um, gm/ID=%g /V, I=%.3g A: W = %.2f um, Vgs = %.3f V, ft = %.3g Hz"
          % (d, L, g, i, width_for(d, L, g, i), vgs_for(d, L, g), _at(d, L, g, "ft")))
    print("sg13_hv_nmos W=4/L=4 at Vgs 0.8 V: %.3g A (Vds 1.0 V)" % (id_per_w_at_vgs(d, 4, 0.8) * 4))
    for vs in (0.0, 1.0):
        print("sg13_hv_nmos switch, Vgs 3.0 V, source %.1f V: %.0f ohm*um" % (vs, ron_per_um(d, 3.0, vs)))
    print("sg13_hv_pmos switch, Vsg 3.0 V, source at AVDD 3.0 V: %.0f ohm*um (ss_hot %.0f)"
          % (ron_per_um("sg13_hv_pmos", 3.0, 3.0), ron_per_um("sg13_hv_pmos", 3.0, 3.0, "ss_hot")))
    for dev in ("sg13_hv_nmos", "sg13_hv_pmos"):
        print("%s: A_VT %.2f mV*um, sigma(VT) of W=4/L=4: %.2f mV" % (dev, avt_mv_um(dev), sigma_vt_mv(dev, 4, 4)))
    tp = inverter_delay(2, 100e-15)
    print("hv inverter Wn=2 um into 100 fF at 3.3 V: tpHL %.2f ns, tpLH %.2f ns" % (tp[0] * 1e9, tp[1] * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main())
