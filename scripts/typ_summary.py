#!/usr/bin/env python3
"""Summary of `make typ`: one line per electrode load from the pulse bench's printout.

Reads the run logs that `signoff sim ... pulse --corner tt --samples 0 --at load=0,1,2,3` leaves
(one folder a load under build/signoff/sprig_bridge.sim.pulse/spec/pulse/tt_load_K*) and prints net
charge, over-rail, handover time and the phase currents per load. A load whose run or figures are
missing fails the command.
"""
import glob
import re
import sys

LOADS = {0: "deep", 1: "cortical", 2: "capacitive", 3: "resistive"}
KEYS = ("net_charge_pct", "overrail_v", "handover_us", "i_cath_ua", "i_anod_ua", "no_handover")


def figures(log):
    f = {}
    for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", open(log).read(), flags=re.M):
        f.setdefault(k, v)
    return f


def main(folder):
    bad = 0
    print("load         net charge %   over-rail V   handover us   I cath uA   I anod uA   no_handover")
    for k, name in LOADS.items():
        logs = sorted(glob.glob(f"{folder}/tt_load_{k}*/run.log"))
        f = figures(logs[0]) if logs else None
        if f is None or any(key not in f for key in KEYS):
            print(f"{name:<12} missing: the pulse run for load {k} printed no full set of figures")
            bad += 1
            continue
        print(f"{name:<12} {float(f['net_charge_pct']):>12.4f} {float(f['overrail_v']):>13.4f} "
              f"{float(f['handover_us']):>13.3f} {float(f['i_cath_ua']):>11.3f} {float(f['i_anod_ua']):>11.3f} "
              f"{int(float(f['no_handover'])):>13d}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sprig_bridge.sim.pulse/spec/pulse"))
