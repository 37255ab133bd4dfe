from dataclasses import dataclass

import numpy as np

from . import spice
from .bias import IREF, REFERENCE, probe
from .dac import isolbox

BIASES = 16   # sb_bias instances, each its own mismatch draw
DACS = 4      # sb_dac instances: 252 unit draws


# ---- BLOCK SIMULATIONS ---------------------------------------------------------------------------
# Two decks: sixteen bias instances in one matrix with the DACs made every Newton iteration
# several times slower than the two runs apart.
def bias_deck(header, netlist, nodes, devices):
    """Separate instances of sb_bias (TRIM 8) under the kit's mismatch models: each instance
    draws its own sample. The nominal operating point starts every instance (.nodeset), which
    spares the gmin stepping that sixteen of them would take."""
    lines = ["* sprig-bridge model: mismatch draws of sb_bias", spice.mismatch_header(header).rstrip(),
             f".include {netlist}",
             ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15",
             "VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}"]
    saves = []
    for k in range(BIASES):
        lines += [f"IREF{k} 0 IREF{k} {IREF}",
                  f"XB{k} IREF{k} VBN{k} VCN{k} VSET{k} VLG{k} 0 0 0 DVDD DVDD AVDD 0 sb_bias"]
        pins = {"iref": f"iref{k}", "vbn": f"vbn{k}", "vcn": f"vcn{k}", "vset": f"vset{k}", "vlg": f"vlg{k}"}
        for name, value in nodes.items():
            if name.startswith("xb."):
                lines.append(f".nodeset v(xb{k}.{name[3:]})={value:.10g}")
            elif name in pins:
                lines.append(f".nodeset v({pins[name]})={value:.10g}")
        saves.append(probe(f"xb{k}", REFERENCE, "sg13_hv_pmos"))
        saves += [probe(f"xb{k}", d) for d in devices]
    lines += [".control", "op"] + [f"print {s}" for s in saves] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, units, vbn, vcn):
    """Separate instances of sb_dac (CODE 63, D at 1.0 V, gates held at the nominal VBN and VCN)
    under the kit's mismatch models."""
    lines = ["* sprig-bridge model: mismatch draws of sb_dac's units", spice.mismatch_header(header).rstrip(),
             f".include {netlist}",
             ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15",
             "VAVDD AVDD 0 {vdd}", "VDVDD DVDD 0 {dvdd}", "VEN EN 0 {vdd}", "VENB ENB 0 0",
             f"VBN VBN 0 {vbn:.10g}", f"VCN VCN 0 {vcn:.10g}"]
    saves = []
    for k in range(DACS):
        lines += [f"VD{k} D{k} 0 1.0",
                  f"XD{k} D{k} VBN VCN EN ENB DVDD DVDD DVDD DVDD DVDD DVDD DVDD AVDD 0 Y{k} sb_dac",
                  f"XISO{k} Y{k} AVDD 0 isolbox {isolbox()}"]
        saves += [probe(f"xd{k}", unit) for unit, _ in units]
    lines += [".control", "op"] + [f"print {s}" for s in saves] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Spread:
    """Relative standard deviations from one set of mismatch draws (tt, the header's seed)."""
    unit: float       # a DAC unit's current
    reference: float  # sb_bias's reference current at TRIM 8
    element: float    # a trim element's current
    draws: int        # unit draws behind `unit`


def relative_sigma(groups):
    """Pooled relative standard deviation of values measured in groups, each group against its
    own mean (so a common shift of a group, e.g. its gate voltage, is not counted)."""
    deviations = []
    for values in groups:
        values = np.asarray(values, dtype=float)
        if len(values) < 2 or not np.all(values > 0):
            raise ValueError("each group needs two positive values or more")
        deviations.append(values / values.mean() - 1)
    pooled = np.concatenate(deviations)
    return float(np.sqrt(np.sum(pooled ** 2) / (len(pooled) - len(deviations))))


def read(bias_log, dac_log, units, elements_on):
    """elements_on: the devices (by name) that are trim elements conducting at TRIM 8."""
    biases, dacs = spice.values(bias_log), spice.values(dac_log)

    def get(found, name):
        return abs(spice.one(found, name))

    refs = np.array([get(biases, probe(f"xb{k}", REFERENCE, "sg13_hv_pmos")) for k in range(BIASES)])
    unit_groups = [[get(dacs, probe(f"xd{k}", unit)) for unit, _ in units] for k in range(DACS)]
    element_groups = [[get(biases, probe(f"xb{k}", d)) for d in elements_on] for k in range(BIASES)]
    return Spread(unit=relative_sigma(unit_groups), reference=float(np.std(refs, ddof=1) / refs.mean()),
                  element=relative_sigma(element_groups), draws=sum(len(g) for g in unit_groups))
