#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import corner, electrode, procedure, pulse, sequencer, spice  # noqa: E402

PHASES = ("cath", "anod")
PAIR_LOAD = "capacitive"   # the pulse pair printed for comparison with the pulse bench


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"error: ${name} is not set: this command runs under `signoff`")
    return value


def figure(name, value, fmt=".4f"):
    if value is None or not math.isfinite(value):
        raise ValueError(f"figure {name} is missing or not finite ({value!r})")
    print(f"{name} = {value:{fmt}}")


def main():
    header = Path(need_env("SIGNOFF_HEADER")).read_text()
    netlist = need_env("SIGNOFF_NETLIST")
    work = Path(need_env("SIGNOFF_DIR"))
    name = need_env("SIGNOFF_CORNER")

    # THE TRANSISTORS: the procedure's code from the tt reading, then each phase at this corner
    reading, code, transistors = procedure.transistor_readings(header, netlist, work / "transistors")

    # THE MODEL: every block on its own at this corner, the same trim code
    here = corner.simulate(name, header, netlist, work / "blocks", code, spread=(name == "tt"))
    typical = here if name == "tt" else corner.simulate(
        "tt", procedure.typical_header(header), netlist, work / "blocks_tt", code, dc_only=True)
    here.save(work / "model.json")

    # trim: the model's own reading at tt and the code its fitted law picks from it
    law = here.bias.law()
    r_bench = here.bench_resistor
    model_reading = typical.reading("cath", procedure.READ_CODE, r_bench)
    model_code = typical.bias.law().code_for(model_reading, procedure.READ_CODE, procedure.TARGET)
    figure("tt_reading_ua", reading * 1e6)
    figure("trim_code", code, "d")
    figure("model_reading_ua", model_reading * 1e6)
    figure("model_code", model_code, "d")
    figure("code_diff", abs(model_code - code), "d")

    # the main figure: full scale of each phase at the procedure's code
    for phase in PHASES:
        model_fs = here.reading(phase, code, r_bench)
        figure("fs_model_ua", model_fs * 1e6)
        figure("fs_transistor_ua", transistors[phase] * 1e6)
        figure("current_error_pct", abs(procedure.error_pct(model_fs, transistors[phase])))

    # sb_bias: the trim law, fitted to the simulated table
    figure("iref_ua", here.iref * 1e6)
    figure("trim_base_steps", law.base, ".3f")
    figure("trim_step_pct", law.step_pct)
    figure("trim_span_low_pct", law.span_low_pct)
    figure("trim_span_high_pct", law.span_high_pct)
    figure("trim_inl_pct", law.inl_pct)
    figure("trim_step_max_pct", law.step_max_pct)
    figure("vset_v", here.bias.vset[code])

    # sb_dac
    dac = here.dac
    figure("mirror_gain", dac.gain(1.0))
    figure("r_out_mohm", dac.r_out / 1e6, ".1f")
    figure("d_min_v", dac.d_min)
    figure("dac_cap_pf", dac.cap * 1e12)
    figure("dac_leak_na", dac.leak * 1e9)
    figure("unit_error_max_pct", max(abs(dac.unit_error_pct)))
    for phase in PHASES:
        figure("d_read_v", here.full_scale(phase, code, r_bench)[1])

    # sb_bridge and the discharge
    b = here.bridge
    figure("r_hi_ohm", b.r_ahi, ".1f")
    figure("r_hi_ohm", b.r_rhi, ".1f")
    figure("r_dac_ohm", b.r_dac("cath", 0.8), ".1f")
    figure("r_dac_ohm", b.r_dac("anod", 0.8), ".1f")
    figure("r_vl_ohm", b.r_avl, ".1f")
    figure("r_lo_ohm", b.r_alo, ".1f")
    figure("r_lo_ohm", b.r_rlo, ".1f")
    figure("vlo_v", b.vlo_fs)
    figure("vlo_droop_mv", (b.vlo_idle - b.vlo_fs) * 1e3, ".2f")
    figure("d_dump_v", b.d_dump)

    # sb_comp
    c = here.comparator
    figure("comp_offset_mv", c.offset * 1e3, ".3f")
    figure("comp_strobe_ns", c.period * 1e9, ".2f")
    figure("comp_blank_ns", c.blank * 1e9, ".1f")
    figure("comp_decide_ns", c.decide * 1e9, ".2f")
    figure("comp_latency_ns", c.latency * 1e9, ".1f")
    figure("comp_hok_ns", c.handover * 1e9, ".1f")

    # the pads
    figure("pad_cap_pf", max(here.pad.cap) * 1e12)
    figure("pad_leak_pa", max(abs(here.pad.leak)) * 1e12, ".3f")

    # one pulse pair into the most capacitive load, from a discharged electrode
    timing = sequencer.Timing()
    one = pulse.pair(here.macro(), electrode.load(PAIR_LOAD), timing, 0.0)
    figure("pair_net_charge_pct", one.net_charge_pct)
    figure("pair_below_us", one.below * 1e6, ".3f")
    figure("pair_handover_us", one.handover * 1e6, ".3f")
    figure("pair_elr_above_v", one.elr_above)

    # the noise: a .noise estimate (no periodic noise analysis in ngspice)
    print("noise: the noise_est figures are .noise estimates of the full-scale current")
    figure("noise_est_1k_pa", here.spectrum.at(1e3) * 1e12, ".2f")
    figure("phase_noise_est_pc", here.spectrum.phase_charge(timing.phase) * 1e12)
    figure("net_noise_est_pc", here.spectrum.net_charge(timing.phase, timing.phase + timing.interphase) * 1e12)

    # mismatch spread, at tt only
    if here.spread is not None:
        s = here.spread
        figure("unit_sigma_pct", s.unit * 100)
        figure("iref_sigma_pct", s.reference * 100)
        figure("trim_element_sigma_pct", s.element * 100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
