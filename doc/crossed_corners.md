# Crossed corners

The sign-off's four corners (tt, ss_cold, ss_hot, ff_hot) move process, supply and temperature
together. We ran each block's shortest bench once more, outside CI, at crossings that the
specification's ranges allow (AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, 0 to 85 C). All 261 row
verdicts that signoff printed at the crossings were met, and every run finished. Nothing failed, so no row is proposed
and no failure is added to the open list.

## Crossings

| crossing | MOS | AVDD (V) | DVDD (V) | temp (C) | res, cap |
|---|---|---|---|---|---|
| sf_cold_low | sf | 3.0 | 1.08 | 0 | typical |
| sf_cold_high | sf | 3.6 | 1.32 | 0 | typical |
| sf_hot_low | sf | 3.0 | 1.08 | 85 | typical |
| sf_hot_high | sf | 3.6 | 1.32 | 85 | typical |
| fs_cold_low | fs | 3.0 | 1.08 | 0 | typical |
| fs_cold_high | fs | 3.6 | 1.32 | 0 | typical |
| fs_hot_low | fs | 3.0 | 1.08 | 85 | typical |
| fs_hot_high | fs | 3.6 | 1.32 | 85 | typical |
| sf_cold_split | sf | 3.6 | 1.08 | 0 | typical |
| ss_cold_rcfast | ss | 3.0 | 1.08 | 0 | bcs |
| ff_hot_rcslow | ff | 3.6 | 1.32 | 85 | wcs |
| ss_cold_high | ss | 3.6 | 1.32 | 0 | wcs |
| ff_hot_low | ff | 3.0 | 1.08 | 85 | bcs |

The kit's hv and lv MOS corner libraries both contain sf and fs, and the four sf and fs supply and
temperature pairs are run in full. The hbt corner follows the MOS as in the locked corners, although
no bipolar is used. sf_cold_split puts the strongest cross-coupled PMOS of a level shifter against
the least overdrive on its hv NMOS inputs (AVDD high, DVDD low, slow NMOS, cold), so only the level
shifter and guard benches were run there.

## How the runs were made

`python3 scripts/crossed_corners.py run` writes `build/crossed/crossed.toml`, which includes the
sign-off configuration and adds only these corners, and then runs `signoff sim` once for each bench
and crossing. `signoff validate` accepts corners added by an including file, so the benches, cells
and rows are CI's own and CI never reads the file. Two runs went at a time, with one ngspice thread
each.

- Benches: lshift, guard, comp, vset, rout, dnl, compliance and trim. The pulse bench was not run.
- Every bench ran nominal (`--samples 0`) except vset, which kept its row's 10 samples at signoff's
  fixed seeds.
- Circuits: commit e2a40e9 (the comparator with the ~20 mV near window), schematics with estimated
  wire loads.
- Cost: 98 runs took 95.9 CPU-minutes (user and system time of each `signoff sim`), 44 minutes of
  wall time at two runs at a time. Trial runs added about 1.1 CPU-minutes, so the total is about
  97 CPU-minutes, over the 90 we aimed at. vset's samples (10.3 CPU-minutes against about 1.2
  nominal) and the split crossing (2.6) account for the excess. The comparator bench took 39.0 and
  the guard bench 27.7 of the total.

## Results

Values are as `signoff sim` printed them, to four significant digits, in the limit's unit. The
verdict column gathers signoff's own row verdicts. A dash marks a bench not scheduled at that
crossing. Rows marked "not judged" hold mismatch samples, so a nominal run leaves them out and
signoff gave no verdict. Their nominal figures are shown for reference only, and comp_offset's
bound applies to a sigma, not to one offset.

| bench | row | limit | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high | sf_cold_split | ss_cold_rcfast | ff_hot_rcslow | ss_cold_high | ff_hot_low | signoff's verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| comp | comp_strobe | at most 100 ns | 65.71 | 46.71 | 80.55 | 57.86 | 63.35 | 44.72 | 77.37 | 55.32 | - | 72.07 | 51.28 | 50.39 | 70.63 | met at all 12 |
| comp | comp_unarmed | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 | 0 | met at all 12 |
| comp | comp_unarmed_tt | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 | 0 | met at all 12 |
| comp | comp_blank | at least 20 ns | 182.3 | 145.3 | 236.1 | 188.7 | 185.3 | 146.3 | 239.8 | 190.1 | - | 182.6 | 191.8 | 170 | 201.2 | met at all 12 |
| comp | comp_hok_delay | at least 50, at most 300 ns | 125 | 98.19 | 161.4 | 127.3 | 127.3 | 98.96 | 164.1 | 128.4 | - | 125.9 | 129 | 114.8 | 137.6 | met at all 12 |
| comp | comp_hok_early | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 | 0 | met at all 12 |
| comp | comp_hok_false | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 | 0 | met at all 12 |
| comp | comp_latency | at most 150 ns | 84.94 | 57.41 | 97.47 | 79.57 | 80.67 | 63.39 | 94.34 | 75.1 | - | 89.54 | 71.46 | 65.12 | 98.27 | met at all 12 |
| comp | comp_offset (offset_mv) | sigma at most 3 mV | -0.1126 | -0.1557 | -0.2812 | -0.5134 | -0.1817 | -0.3388 | -0.4482 | -0.3391 | - | -0.2654 | -0.1779 | -0.2178 | -0.7684 | not judged: nominal run of a row with samples |
| guard | guard_timeout | at least 2, at most 4 us | 2.553 | 3.108 | 3.103 | 3.517 | 2.44 | 2.776 | 2.942 | 3.37 | 3.096 | 2.357 | 3.634 | 3.25 | 2.828 | met at all 13 |
| guard | guard_dvdd_trip | at least 0.9 V | 0.9975 | 1.003 | 0.9947 | 1.005 | 0.9449 | 0.9522 | 0.9422 | 0.954 | 1.003 | 1.023 | 0.9318 | 1.027 | 0.9178 | met at all 13 |
| guard | guard_dvdd_release | at most 1.08 V | 1.03 | 1.037 | 1.029 | 1.041 | 0.9769 | 0.9852 | 0.9757 | 0.9885 | 1.037 | 1.056 | 0.9658 | 1.062 | 0.9498 | met at all 13 |
| guard | guard_powerup | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met at all 13 |
| guard | guard_latched | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met at all 13 |
| guard | guard_power | at most 5 uW | 1.147 | 1.464 | 1.192 | 1.564 | 1.158 | 1.505 | 1.213 | 1.615 | 1.463 | 1.138 | 1.691 | 1.424 | 1.244 | met at all 13 |
| trim | fs_avdd | at most 0.05 % | 0.006 | 0.005 | 0.0089 | 0.0089 | 0.005 | 0.006 | 0.0089 | 0.0089 | - | 0.003 | 0.0169 | 0.004 | 0.0169 | met at all 12 |
| trim | fs_trimmed (trimmed_error_pct) | at least -2.0, at most 2.0 % | 0.396 | 0.436 | 0.676 | 0.712 | 0.395 | 0.401 | 0.675 | 0.685 | - | 0.42 | 0.683 | 0.456 | 0.655 | not judged: nominal run of a row with samples |
| trim | fs_untrimmed (untrimmed_error_pct) | reported | -0.7834 | -0.7271 | -0.5302 | -0.4811 | -0.7647 | -0.7583 | -0.5151 / -0.5152 | -0.5044 | - | -0.7559 | -0.5051 / -0.5052 | -0.7094 | -0.5338 / -0.5339 | not judged: nominal run of a row with samples |
| trim | trim_inl (trim_inl_pct) | at most 0.15 % | 0.0186 | 0.0006 | 0.0146 | 0.0006 | 0.0008 | 0.0008 | 0.0011 | 0.0004 | - | 0.0115 | 0.0002 | 0.0007 | 0.0013 | not judged: nominal run of a row with samples |
| trim | trim_step (trim_step_max_pct) | at most 1.4 % | 1.197 | 1.179 | 1.221 | 1.206 | 1.176 | 1.176 | 1.204 | 1.203 | - | 1.193 | 1.201 | 1.181 | 1.203 | not judged: nominal run of a row with samples |
| lshift | lshift_delay | at most 20 ns | 2.168 | 1.617 | 2.569 | 1.961 | 2.152 | 1.681 | 2.585 | 2.037 | 1.987 | 2.541 | 1.785 | 1.89 | 2.258 | met at all 13 |
| lshift | lshift_delay_fall | at most 20 ns | 2.33 | 1.511 | 2.447 | 1.702 | 2.467 | 1.582 | 2.531 | 1.763 | 2.477 | 3.059 | 1.504 | 1.823 | 2.058 | met at all 13 |
| lshift | lshift_forced | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | met at all 13 |
| vset | vset_margin | at least 60 mV | 149.6 | 152.9 | 135.4 | 138.6 | 151.7 | 155 | 138.5 | 141.7 | - | 119.9 | 174.8 | 179 | 106.6 | met at all 12 |
| dnl | every row | | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | - | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | **no verdict (exit 0)** | no row judged |
| dnl | dnl (dnl_lsb) | at most 0.5 LSB | 8.252e-05 | 8.234e-05 | 7.533e-05 | 7.506e-05 | 8.153e-05 | 8.142e-05 | 7.213e-05 | 7.195e-05 | - | 0.0001036 | 5.462e-05 | 7.052e-05 | 9.779e-05 | not judged: nominal run of a row with samples |
| compliance | compliance | at most 5 % | 0.396 | 0.436 | 0.675 | 0.712 | 0.394 | 0.4 | 0.674 | 0.685 | - | 0.419 | 0.683 | 0.456 | 0.654 | met at all 12 |
| rout | r_out | at least 50 Mohm | 1977 | 1980 | 1944 | 1950 | 1993 | 1996 | 1990 | 1995 | - | 1580 | 2365 | 2238 | 1459 | met at all 12 |

## Where the margin is smallest

- The guard's DVDD trip is 0.918 V at ff_hot_low against at least 0.9 V, and its release is
  1.062 V at ss_cold_high against at most 1.08 V. Both are 18 mV from their bounds and both lie
  outside the four locked corners' spans in the README's Results (0.932 to 1.023 V and 0.965 to
  1.057 V, run E). The trip follows the NMOS corner, 0.99 to 1.03 V at ss and sf and 0.92 to
  0.95 V at fs and ff.
- The guard's clock timeout spans 2.36 us (ss_cold_rcfast) to 3.63 us (ff_hot_rcslow) against
  2 to 4 us. Both extremes come from the passives at the opposite corner of the MOS and lie outside
  the locked corners' 2.65 to 3.23 us (README, Results, run E).
- VSET's margin is lowest at ff_hot_low, 106.6 mV over 10 samples against at least 60 mV. The
  locked corners gave 116.9 mV at least (README, Results, run C).
- The comparator's latency is longest hot at 3.0 V, 94 to 98 ns at sf, fs and ff against at most
  150 ns. The locked corners gave up to 98.9 ns (README, Results, run B, before the ~20 mV near
  window).
- The DAC's output resistance is lowest at ff_hot_low, 1459 Mohm against at least 50 Mohm.
- The level shifter's slowest edge is 3.06 ns at ss_cold_rcfast. The split crossing gives 2.48 ns.

## Not run or not judged

- The pulse bench was run at no crossing, for its cost. Net charge, settling, over-rail and power
  have not been seen at these crossings.
- The rows that hold mismatch samples (fs_trimmed, fs_untrimmed, trim_inl, trim_step, fs_dvdd,
  dnl, comp_offset) got no verdict at any crossing. Note that nominal DNL (about 1e-4 LSB) shows
  only the systematic part.
- At sf_cold_split only the lshift and guard benches were run.
- The seq bench has no analog corner and was not run.

These are listed on the open list under crossed_pulse.
