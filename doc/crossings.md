# Corner crossings

The sign-off corners pair slow devices with cold, a low supply and high resistance and capacitance
(ss), and fast devices with hot, a high supply and low resistance and capacitance (ff). The
specification's ranges allow the other pairings as well, so each block's shortest bench is run once
at four crossings before the corners count as closed. `make crossings` runs them outside the sign-off
run and leaves each run's log and report in `build/crossings/`. It fails when any run misses a row.

| crossing | devices | temperature | VDDA | VCCD | resistors and capacitors | run as |
|---|---|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.62 V | 1.62 V | high | corner `ss` of `signoff/carvox.toml` |
| fast and hot at low supply | ff | 85 C | 1.62 V | 1.98 V | low | corner `ff` with `--at vdd=1.62` |
| slow devices, fast passives | ss | -40 C | 1.62 V | 1.62 V | low | corner `ss_rc_low` of `crossings/carvox_crossings.toml` |
| fast devices, slow passives | ff | 85 C | 1.98 V | 1.98 V | high | corner `ff_rc_high` of `crossings/carvox_crossings.toml` |

The slow and cold crossing is the ss sign-off corner itself. At ff only VDDA is lowered, as a row
with `at = {vdd = 1.62}` would run it, so the phase driver's input stage keeps VCCD at 1.98 V. The
passive crossings keep the temperature and supply of their devices' corner. They need corners that the
locked limits do not have, so they live in a configuration of their own that includes
`signoff/carvox.toml` and sits outside `signoff/`, where `make signoff` would pick it up. Mismatch
samples are left out, so the comparator bench prints its nominal figures and no row.

| block | bench |
|---|---|
| OTA with its bias and common-mode loop | `ota_ac` |
| integrator banks, phase driver and OTA settling | `ota_step` |
| common-mode start-up from either rail, VCM | `ota_startup`, `ota_startup_upper` |
| bootstrapped input switches | `sampler` |
| comparator | `comparator` |
| mid-rail switches | `switches` |
| whole modulator | `modulator_dc_negative` |

## Results

Every figure below comes from one run of `make crossings` on the design of commit 7d85885, with all
blocks as schematics (estimated wire loads, no extraction). Misses are in bold.

| row | limit | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|
| ota_gain | at least 66 dB | 75.6 | 69.4 | 72.6 | 75.4 |
| ota_pm_int1 | at least 60 deg | 88.0 | 86.7 | 87.3 | 87.7 |
| ota_pm_int2 | at least 60 deg | 83.8 | 80.7 | 81.7 | 83.2 |
| ota_cm_pm | at least 60 deg | 64.3 | 65.7 | 61.4 | 68.2 |
| ota_step_int1 | at most 0.2 % | 0.083 | 0.036 | 0.022 | **0.293** |
| ota_step_int2 | at most 0.2 % | 0.0050 | 0.0044 | 0.0011 | 0.0018 |
| ota_startup | at most 20 mV | 3.58 | 1.34 | 0.61 | 2.19 |
| ota_startup_upper | at most 20 mV | 3.48 | 1.34 | 1.23 | 2.15 |
| vcm_startup_16 | at most 13 mV | 2.24 | 4.10 | 1.75 | 4.45 |
| vcm_startup_32 | at most 13 mV | 2.92 | 3.21 | 1.87 | 0.91 |
| vcm_startup_upper_16 | at most 13 mV | 8.57 | 2.97 | 3.16 | 6.82 |
| vcm_startup_upper_32 | at most 13 mV | 2.56 | 2.98 | 2.03 | 1.45 |
| sampler_thd | at most -80 dBc | -140.4 | -133.9 | -136.9 | -122.7 |
| bootstrap_stress | at most 50 mV over VDDA | 21.3 | 13.3 | 21.5 | 37.2 |
| switch_cs1_short_ron | at most 65 kohm | 6.90 | 1.28 | 6.96 | 0.70 |
| switch_cs1_short_residual | at most 0.26 mV | 0.097 | 0.154 | 0.141 | 0.132 |
| switch_cs1_top_residual | at most 0.26 mV | 0.0009 | 0.0074 | 0.0009 | 0.0099 |
| switch_dac_park_residual | at most 0.81 mV | 0.0008 | 0.0071 | 0.0008 | 0.0098 |
| switch_cs2_bottom_residual | at most 0.26 mV | 0.0041 | 0.0016 | 0.0073 | 0.0005 |
| switch_cs2_top_residual | at most 0.26 mV | 0.012 | 0.0015 | 0.0014 | 0.023 |
| switch_q4_input_residual | at most 0.75 mV | 0.000003 | 0.0004 | 0.00004 | 0.00003 |
| switch_q4_output_residual | at most 40 mV | 0.049 | 0.54 | 0.041 | 0.73 |
| switch_sum_reset_residual | at most 0.4 mV | **2.29** | 0.0048 | **0.432** | 0.047 |
| switch_adder_input_residual | at most 5.2 mV | 0.0033 | 0.0010 | 0.0007 | 0.0036 |
| switch_adder_first_residual | at most 1.9 mV | 0.0052 | 0.0021 | 0.0023 | 0.0038 |
| switch_adder_second_residual | at most 0.66 mV | 0.36 | 0.0034 | 0.057 | 0.029 |
| switch_cmfb_charge_residual | at most 1 mV | 0.0016 | 0.0009 | 0.011 | 0.0002 |
| switch_cmfb_share_residual | at most 1 mV | 0.050 | 0.33 | 0.062 | 0.43 |
| switch_ch1_reset_residual | at most 3 mV | 0.043 | 0.016 | 0.037 | 0.013 |
| switch_ch2_reset_residual | at most 3 mV | 1.42 | 0.089 | 1.26 | 0.24 |
| main_function | at most 1 % FS | 0.36 | 0.071 | 0.31 | 0.77 |

The comparator bench prints no row without mismatch samples. Its nominal figures are:

| figure | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | ss, low R and C | ff, high R and C |
|---|---|---|---|---|
| systematic offset (mV) | -2.09 | -1.09 | -2.09 | -0.89 |
| resolve time (ns) | 37.5 | 6.5 | 37.5 | 3.4 |
| current (uA) | 0.35 | 0.51 | 0.35 | 0.75 |

`modulator_dc_negative` cost 1.87, 1.96, 1.81 and 2.14 s of CPU a period at the four crossings, with
other work sharing the machine.

## Misses and what was done

The first run of the crossings, with the CMFB's refresh capacitors at 200 fF, gave 55.4 degrees of
Q4 common-mode margin at ss with low resistance and capacitance. The CMFB is this work's block, so it
was mended. Cr went back to 100 fF, and the phase driver now shares Cr twice a period under reset to
keep the start-up from either rail fast (see the design notes). The run above holds it at 61.4
degrees. The case stays a row, since `make crossings` judges every row at the passive corners.

`ota_step_int1` misses at ff with high resistance and capacitance (0.293 % against 0.2 %). The first
cut of the design misses there too (0.338 %, and 13.4 % for the second hold, in a scratch run of that
cut's own tree), so it belongs to the OTA, whose currents follow its res_high_po bias and degeneration.
The OTA is being resized, and the case is listed in `signoff/pending`.

The summing-node reset in the adder leaves 2.29 mV at ss and 0.432 mV at ss with low resistance and
capacitance, against 0.4 mV. Its switch is 36 kohm at ss, and the node is still recovering the common
mode that the strobe leaves on it. The adder is being rebuilt with the quantizer, so the row stays in
`signoff/pending`.

The whole modulator meets its row at every crossing, but 0.77 % FS at ff with high resistance and
capacitance leaves little margin, and the loop still has the first cut's quantizer fault. These
figures are provisional until the rebuilt quantizer is in, and the crossings are then run again.
