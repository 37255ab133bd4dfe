from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import bias, bridge, comparator, dac, electrode, mismatch, noise, procedure, pulse, spice

CAPACITIVE = "capacitive"   # the load whose Rs the comparator sees through its switch


@dataclass
class Corner:
    """Every block's parameters at one corner and trim code."""
    name: str
    avdd: float
    dvdd: float
    trim_code: int
    bench_resistor: float     # the procedure's bench resistor, ohm
    bias: bias.Bias
    dac: dac.Dac
    bridge: bridge.Bridge
    pad: electrode.Pad
    comparator: comparator.Comparator = None
    spectrum: noise.Spectrum = None
    spread: mismatch.Spread = None

    @property
    def iref(self):
        return self.bias.iref[self.trim_code]

    def macro(self, code=63):
        return pulse.Macro(avdd=self.avdd, iref=self.iref, dac=self.dac, bridge=self.bridge,
                           comparator=self.comparator, pad=self.pad, code=code)

    def full_scale(self, phase, trim_code, r_load):
        """The full-scale phase current into a resistive load, the DAC on its Vds axis: D from
        the HI switch, the load and the DAC switch, solved with the current."""
        r_hi = self.bridge.r_rhi if phase == "cath" else self.bridge.r_ahi
        current = self.dac.full_scale(self.bias.iref[trim_code], dac.D_READ)
        for _ in range(20):
            v_d = self.bridge.d_voltage(phase, current, self.avdd, r_hi + r_load)
            current = self.dac.full_scale(self.bias.iref[trim_code], v_d)
        return current, v_d

    def reading(self, phase, trim_code, r_load):
        """What the bench's ammeter reads: the DAC's current plus what the DAC-side pad draws."""
        current, v_d = self.full_scale(phase, trim_code, r_load)
        r_dac = self.bridge.r_dac(phase, v_d)
        pad_leak = float(np.interp(v_d + current * r_dac, self.pad.volts, self.pad.leak))
        return current + pad_leak

    # ---- SAVED PARAMETERS ----------------------------------------------------------------------
    def save(self, path):
        def plain(value):
            if isinstance(value, np.ndarray):
                return value.tolist()
            if isinstance(value, dict):
                return {k: plain(v) for k, v in value.items()}
            return value
        record = {"name": self.name, "avdd": self.avdd, "dvdd": self.dvdd, "trim_code": self.trim_code,
                  "bench_resistor": self.bench_resistor}
        for part in ("bias", "dac", "bridge", "comparator", "pad", "spectrum", "spread"):
            value = getattr(self, part)
            record[part] = None if value is None else plain(asdict(value))
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        record = json.loads(Path(path).read_text())

        def arrays(kind, data):
            return kind(**{k: np.array(v) if isinstance(v, list) and k != "element_names" else v
                           for k, v in data.items()})
        try:
            return cls(name=record["name"], avdd=record["avdd"], dvdd=record["dvdd"],
                       trim_code=record["trim_code"], bench_resistor=record["bench_resistor"], bias=arrays(bias.Bias, record["bias"]),
                       dac=arrays(dac.Dac, record["dac"]), bridge=arrays(bridge.Bridge, record["bridge"]),
                       pad=arrays(electrode.Pad, record["pad"]),
                       comparator=comparator.Comparator(**record["comparator"]),
                       spectrum=arrays(noise.Spectrum, record["spectrum"]),
                       spread=None if record.get("spread") is None else mismatch.Spread(**record["spread"]))
        except (KeyError, TypeError) as err:
            raise ValueError(f"{path}: not a saved model corner ({err})") from None


def simulate(name, header, netlist, workdir, trim_code, dc_only=False, spread=False):
    """Run every block's own simulation at this header's corner and read its parameters. With
    dc_only, only what a DC reading needs (bias, DAC, bridge, pads)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(netlist).read_text()
    vdd, dvdd = spice.header_param(header, "vdd"), spice.header_param(header, "dvdd")
    read = procedure.READ_CODE

    devices = bias.mirror_devices(cells)
    log = spice.run(bias.deck(header, netlist, devices), "bias", workdir)
    the_bias = bias.read(workdir, log, devices)

    groups = dac.cascodes(cells)
    log = spice.run(dac.deck(header, netlist, the_bias.vbn[read], the_bias.vcn[read], vdd, groups),
                    "dac", workdir)
    the_dac = dac.read(workdir, log, the_bias.iref[read], groups)

    log = spice.run(bridge.deck(header, netlist, the_bias.vlg[trim_code], the_bias.vbn[trim_code], vdd),
                    "bridge", workdir)
    the_bridge = bridge.read(workdir, log)

    log = spice.run(electrode.pad_deck(header, vdd), "pad", workdir)
    the_pad = electrode.read_pad(spice.values(log), vdd)

    the_comparator = spectrum = the_spread = None
    if not dc_only:
        rs = electrode.load(CAPACITIVE).rs + the_bridge.r_dac_low("anod")
        spice.run(comparator.deck(header, netlist, the_bias.vset[trim_code], the_bridge.vlo_fs, rs,
                                  the_dac.cap), "comp", workdir)
        the_comparator = comparator.read(workdir, the_bias.vset[trim_code], vdd, dvdd)

        spice.run(noise.deck(header, netlist, trim_code), "noise", workdir)
        spectrum = noise.read(workdir)

    if spread:
        units = dac.units(cells)
        on = [d for d, conducts in zip(the_bias.element_names, the_bias.elements[read]) if conducts]
        bias_log = spice.run(mismatch.bias_deck(header, netlist, the_bias.nodes, devices),
                             "mismatch_bias", workdir)
        dac_log = spice.run(mismatch.dac_deck(header, netlist, units, the_bias.vbn[read],
                                              the_bias.vcn[read]), "mismatch_dac", workdir)
        the_spread = mismatch.read(bias_log, dac_log, units, on)

    return Corner(name=name, avdd=vdd, dvdd=dvdd, trim_code=trim_code,
                  bench_resistor=procedure.bench_resistor(header, netlist), bias=the_bias, dac=the_dac,
                  bridge=the_bridge, comparator=the_comparator, pad=the_pad, spectrum=spectrum,
                  spread=the_spread)
