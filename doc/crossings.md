# Corner crossings

The sign-off corners pair slow devices with cold, a low supply and high resistance and capacitance
(ss), and fast devices with hot, a high supply and low resistance and capacitance (ff). The
specification's ranges allow the other pairings as well, so each block's shortest bench is run once
at five crossings before the corners count as closed. `make crossings` runs them outside the sign-off
run and leaves each run's log and report in `build/crossings/`. It fails when any run misses a row.

| crossing | devices | temperature | VDDA | VCCD | resistors and capacitors | run as |
|---|---|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.62 V | 1.62 V | high | corner `ss` of `signoff/carvox.toml` |
| fast and hot at low supply | ff | 85 C | 1.62 V | 1.98 V | low | corner `ff` with `--at vdd=1.62` |
| slow devices, fast passives | ss | -40 C | 1.62 V | 1.62 V | low | corner `ss_rc_low` of `crossings/carvox_crossings.toml` |
| fast devices, slow passives | ff | 85 C | 1.98 V | 1.98 V | high | corner `ff_rc_high` of `crossings/carvox_crossings.toml` |
| fast and cold at high supply | ff | -40 C | 1.98 V | 1.98 V | low | corner `ff_cold` of `crossings/carvox_crossings.toml` |

The fast and cold crossing gives the bootstrap its sharpest edges at the highest supply, where its
stress rows are tightest. Only the sampler bench has been run there so far, on the extracted
bootstrap (`signoff sim crossings/carvox_crossings.toml sampler --corner ff_cold`): THD -126.4 dBc,
`bootstrap_stress` 6.8 mV and `bootstrap_stress_off` 1.1 mV, the worst pair again being Mcharge's
gate against vdda. The tables below hold no figures for it.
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

Every figure below comes from one run of `make crossings` on the design of commit 547f99c, with the
OTA's capacitance extraction in every bench that holds the OTA and the other cells as schematics (the
netlist column says which). The table was written by `doc/results_table.py --crossings` from that
run's `build/crossings` folder. Misses are in bold.

| row | limit | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | ss, low R and C | ff, high R and C | netlist |
|---|---|---|---|---|---|---|
| main_function | at most 1 % FS | 0.218 | 0.431 | 0.431 | 0.195 | OTA extracted, rest schematic |
| ota_gain | at least 66 dB | 73.1 | 68.2 | 71 | 72.3 | OTA extracted, rest schematic |
| ota_pm_int1 | at least 60 deg | 84.9 | 83.4 | 84.2 | 84.2 | OTA extracted, rest schematic |
| ota_pm_int2 | at least 60 deg | 76.7 | 73.7 | 75.1 | 75.6 | OTA extracted, rest schematic |
| ota_cm_pm | at least 60 deg | 63.4 | 69.1 | 64.8 | 66.1 | OTA extracted, rest schematic |
| ota_step_int1 | at most 0.2 % | 0.0925 | 0.0318 | 0.0193 | **0.265** | OTA extracted, rest schematic |
| ota_step_int2 | at most 0.2 % | 0.00328 | 0.0228 | 0.013 | 0.0189 | OTA extracted, rest schematic |
| ota_startup | at most 20 mV | 1.96 | 3.19 | 2.52 | 1.14 | OTA extracted, rest schematic |
| sampler_thd | at most -80 dBc | -138 | -135 | -138 | -124 | schematic |
| decision_errors_negative | at most 0 | 0 | 0 | 0 | 0 | OTA extracted, rest schematic |
| integrator1_peak_negative | at most 0.45 FS | 0.308 | 0.385 | 0.343 | 0.336 | OTA extracted, rest schematic |
| ota_gain_swing | at least 66 dB | 67.2 | **62.3** | 68.9 | 70 | OTA extracted, rest schematic |
| ota_flicker | at most 3e-11 V2 | **8.14e-11** | **1.11e-10** | **9.47e-11** | **9.46e-11** | OTA extracted, rest schematic |
| ota_startup_upper | at most 20 mV | 1.19 | 3.18 | 2.28 | 1.18 | OTA extracted, rest schematic |
| vcm_startup_16 | at most 13 mV | 1.35 | 0.535 | 1.06 | 2.41 | OTA extracted, rest schematic |
| vcm_startup_32 | at most 13 mV | 2.16 | 1.02 | 1.85 | 3.66 | OTA extracted, rest schematic |
| vcm_startup_upper_16 | at most 13 mV | 6.21 | 0.13 | 2.24 | 7.97 | OTA extracted, rest schematic |
| vcm_startup_upper_32 | at most 13 mV | 1.9 | 0.901 | 1.58 | 3.41 | OTA extracted, rest schematic |
| bootstrap_stress | at most 50 mV | 20.9 | 17.3 | 23.5 | 37.3 | schematic |
| switch_cs1_short_ron | at most 65 kohm | 6.68 | 1.26 | 6.77 | 0.688 | OTA extracted, rest schematic |
| switch_cs1_short_residual | at most 0.26 mV | 0.0711 | 0.122 | 0.104 | 0.109 | OTA extracted, rest schematic |
| switch_cs1_top_residual | at most 0.26 mV | 0.000884 | 0.00744 | 0.000871 | 0.00991 | OTA extracted, rest schematic |
| switch_dac_park_residual | at most 0.81 mV | 0.000842 | 0.00714 | 0.000818 | 0.00972 | OTA extracted, rest schematic |
| switch_cs2_bottom_residual | at most 0.26 mV | 0.00472 | 0.00192 | 0.00546 | 0.00145 | OTA extracted, rest schematic |
| switch_cs2_top_residual | at most 0.26 mV | 0.0108 | 0.00139 | 0.00115 | 0.0192 | OTA extracted, rest schematic |
| switch_q4_input_residual | at most 0.75 mV | 0.000644 | 0.00317 | 0.000581 | 0.00403 | OTA extracted, rest schematic |
| switch_q4_output_residual | at most 40 mV | 0.0116 | 0.598 | 0.00853 | 0.834 | OTA extracted, rest schematic |
| switch_sum_reset_residual | at most 0.4 mV | 0.369 | 0.00673 | 0.0325 | 0.0856 | OTA extracted, rest schematic |
| switch_adder_input_residual | at most 5.2 mV | 0.00376 | 7.52e-05 | 9.11e-05 | 0.000307 | OTA extracted, rest schematic |
| switch_adder_first_residual | at most 1.9 mV | 0.00917 | 0.000149 | 0.00172 | 0.000298 | OTA extracted, rest schematic |
| switch_adder_second_residual | at most 0.66 mV | 0.127 | 0.00375 | 0.0179 | 0.0255 | OTA extracted, rest schematic |
| switch_cmfb_charge_residual | at most 1 mV | 0.0873 | 0.00149 | 0.0779 | 0.000913 | OTA extracted, rest schematic |
| switch_cmfb_share_residual | at most 1 mV | 0.0413 | 0.323 | 0.0542 | 0.435 | OTA extracted, rest schematic |
| switch_ch1_reset_residual | at most 3 mV | 0.0944 | 0.00919 | 0.106 | 0.00784 | OTA extracted, rest schematic |
| switch_ch2_reset_residual | at most 3 mV | 0.0244 | 0.01 | 0.0108 | 0.0159 | OTA extracted, rest schematic |

The comparator bench prints no row without mismatch samples. Its nominal figures are:

| figure | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | ss, low R and C | ff, high R and C |
|---|---|---|---|---|
| systematic offset (mV) | -0.034 | -0.0065 | -0.0038 | 0.0064 |
| resolve time (ns) | 27.5 | 8.5 | 9.5 | 5.5 |
| preamplifier gain | 9.08 | 5.93 | 6.82 | 7.80 |
| current (uA) | 4.05 | 4.18 | 4.05 | 4.33 |

`modulator_dc_negative` cost 1.82, 1.81, 1.74 and 1.88 s of CPU a period at the four crossings, with
other work sharing the machine.

## Misses and what was done

The first run of the crossings, with the CMFB's refresh capacitors at 200 fF, gave 55.4 degrees of
Q4 common-mode margin at ss with low resistance and capacitance. The CMFB is this work's block, so it
was mended. Cr went back to 100 fF, and the phase driver now shares Cr twice a period under reset to
keep the start-up from either rail fast (see the design notes). The run above holds it at 64.8
degrees.

`ota_step_int1` misses at ff with high resistance and capacitance: 0.265 % against 0.2 %. The first
cut of the design missed there too (0.338 %), and the resized, extracted OTA moved it only from
0.293 % (the first crossings run, schematic OTA) to 0.265 %. Its cause has not been traced yet, and
the case is listed in `signoff/pending`.

`ota_gain_swing` misses at ff, 85 C with VDDA at 1.62 V: 62.3 dB with the outputs at VCM +- 0.30 V,
against 66 dB, while the gain at the quiescent point is 68.2 dB. The sign-off corners hold it (67.2 dB
at ss, 1.62 V, and 68.8 dB at ff, 1.98 V); at ff and 1.62 V the output stage's headroom at the swing
edge is smallest. Which device leaves saturation has not been traced, and the case is listed.

`ota_flicker` misses everywhere, as at the sign-off corners, and is listed with its attempts in the
design notes.

The summing-node reset residual of the first-cut adder (2.29 mV at ss) is gone: the rebuilt adder
resets the node to VSUM, and it reads 0.369 mV at ss against 0.4 mV.
