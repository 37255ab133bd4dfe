from dataclasses import dataclass

import numpy as np

from . import spice

TEST_CURRENT = 100e-6   # each switch carries full scale, as in a phase
HELD = 0.8              # electrode voltage where one is held: D near its level at full compliance, V
VLO_HELD = 0.6          # V_LO pin of the copies whose follower is off, V

# pins: ELA ELR D VLG VLO VBN AHI_B ALO AVL ADAC RHI_B RLO RDAC DUMP_B AVDD VSS
COPIES = {
    # A_DAC and R_DAC along the electrode voltage, full scale drawn from D
    "adac": "E elr1 d1 0 vlo0 0 AVDD 0 0 AVDD AVDD 0 0 AVDD AVDD 0",
    "rdac": "ela2 E d2 0 vlo0 0 AVDD 0 0 0 AVDD 0 AVDD AVDD AVDD 0",
    # A_HI and R_HI, full scale drawn from each electrode
    "hi": "ela3 elr3 d3 0 vlo0 0 0 0 0 0 0 0 0 AVDD AVDD 0",
    # A_VL from the V_LO follower at full scale, and the follower at standby
    "vl": "ela4 elr4 d4 VLG vlo4 VBN AVDD 0 AVDD 0 AVDD 0 0 AVDD AVDD 0",
    "idle": "ela5 elr5 d5 VLG vlo5 VBN AVDD 0 0 0 AVDD 0 0 AVDD AVDD 0",
    # A_LO and R_LO carrying full scale out of VSS, as A_LO does in the discharge
    "lo": "ela6 elr6 d6 0 vlo0 0 AVDD AVDD 0 0 AVDD AVDD 0 AVDD AVDD 0",
    # DUMP holding D while the DAC sinks full scale (armed cycle, GAP)
    "dump": "ela7 elr7 d7 0 vlo0 0 AVDD 0 0 0 AVDD 0 0 0 AVDD 0",
}


# ---- BLOCK SIMULATION --------------------------------------------------------------------------
def deck(header, netlist, vlg, vbn, vdd):
    """sb_bridge alone, one copy a switch, gates at AVDD level as the shifters drive them; VLG and
    VBN from sb_bias's operating point at the trim code."""
    lines = ["* sprig-bridge model: sb_bridge alone, each switch at full scale", header.rstrip(),
             f".include {netlist}",
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "VAVDD AVDD 0 {vdd}", f"VLG VLG 0 {vlg:.10g}", f"VBN VBN 0 {vbn:.10g}",
             f"VLO0 vlo0 0 {VLO_HELD}", f"VE E 0 {HELD}",
             f"VR1 elr1 0 {HELD}", f"I1 d1 0 {TEST_CURRENT}",
             f"VA2 ela2 0 {HELD}", f"I2 d2 0 {TEST_CURRENT}",
             f"VD3 d3 0 {HELD}", f"I3A ela3 0 {TEST_CURRENT}", f"I3R elr3 0 {TEST_CURRENT}",
             f"VD4 d4 0 {HELD}", f"VR4 elr4 0 {HELD}", f"I4 ela4 0 {TEST_CURRENT}",
             f"VD5 d5 0 {HELD}", f"VA5 ela5 0 {HELD}", f"VR5 elr5 0 {HELD}",
             f"VD6 d6 0 {HELD}", f"I6A ela6 0 {TEST_CURRENT}", f"I6R elr6 0 {TEST_CURRENT}",
             f"VA7 ela7 0 {HELD}", f"VR7 elr7 0 {HELD}", f"I7 d7 0 {TEST_CURRENT}"]
    lines += [f"X{name} {pins} sb_bridge" for name, pins in COPIES.items()]
    top = round(vdd - 0.2, 2)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"let r_ahi = (v(avdd) - v(ela3))/{TEST_CURRENT}",
              f"let r_rhi = (v(avdd) - v(elr3))/{TEST_CURRENT}",
              f"let r_avl = (v(vlo4) - v(ela4))/{TEST_CURRENT}",
              f"let r_alo = -v(ela6)/{TEST_CURRENT}", f"let r_rlo = -v(elr6)/{TEST_CURRENT}",
              "let vlo_fs = v(vlo4)", "let vlo_idle = v(vlo5)", "let d_dump = v(d7)",
              "print r_ahi r_rhi r_avl r_alo r_rlo vlo_fs vlo_idle d_dump",
              f"dc VE 0.2 {top} 0.1", "wrdata bridge.dat v(d1) v(d2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Bridge:
    r_ahi: float
    r_rhi: float
    r_avl: float
    r_alo: float
    r_rlo: float
    vlo_fs: float        # V_LO sourcing full scale, V
    vlo_idle: float      # V_LO at its standby sink, V
    d_dump: float        # D held by DUMP against full scale, V
    v_axis: np.ndarray   # electrode voltage on the DAC switch's far side, V
    r_adac: np.ndarray   # A_DAC along it, ohm
    r_rdac: np.ndarray   # R_DAC along it, ohm

    def r_dac(self, phase, v_electrode):
        table = self.r_adac if phase == "cath" else self.r_rdac
        return float(np.interp(v_electrode, self.v_axis, table))

    def vlo(self, current):
        """V_LO while the follower sources `current`: its droop taken as linear in the current."""
        return self.vlo_idle - (self.vlo_idle - self.vlo_fs) * current / TEST_CURRENT

    def r_dac_low(self, phase):
        """The DAC switch's resistance with its electrode low, where it matters: near the DAC's
        dropout."""
        return self.r_dac(phase, self.v_axis[0])

    def d_voltage(self, phase, current, top, r_series):
        """D with `current` flowing from a node at `top` through r_series (HI switch, load) and
        the phase's DAC switch, whose resistance is read at its electrode's voltage."""
        electrode = top - current * r_series
        return electrode - current * self.r_dac(phase, electrode)


def read(workdir, log):
    found = spice.values(log)
    sweep = spice.table(workdir / "bridge.dat", ["v-sweep", "v(d1)", "v(d2)"])
    axis = sweep["v-sweep"]
    return Bridge(r_ahi=spice.one(found, "r_ahi"), r_rhi=spice.one(found, "r_rhi"),
                  r_avl=spice.one(found, "r_avl"), r_alo=spice.one(found, "r_alo"),
                  r_rlo=spice.one(found, "r_rlo"), vlo_fs=spice.one(found, "vlo_fs"),
                  vlo_idle=spice.one(found, "vlo_idle"), d_dump=spice.one(found, "d_dump"),
                  v_axis=axis,
                  r_adac=(axis - sweep["v(d1)"]) / TEST_CURRENT,
                  r_rdac=(axis - sweep["v(d2)"]) / TEST_CURRENT)
