# Carvox

Carvox is a second-order switched-capacitor delta-sigma modulator for the voice and sensor input of a
SKY130 microcontroller. It converts a 4 kHz band at an oversampling ratio of 128, sampling at
1.024 MHz from a 1.8 V supply, and gives a three-level code (+1, 0, -1) with one valid pulse a sample.
One folded-cascode OTA serves both integrators: the first integrator holds it for half of each sample
period, the second for a quarter, and in the last quarter its inputs and outputs are shorted and its
common-mode feedback is refreshed. The input reaches a 1.5-bit quantizer through a passive feedforward
adder; each of its two comparators is a continuously biased four-input preamplifier in front of a
StrongARM latch, so nothing on the summing node or the threshold taps switches at the strobe, and the two-element DAC rotates its zero level by data weighted
averaging. The technique follows "A High Dynamic Range and Low Power Consumption Audio Delta-Sigma
Modulator with Opamp Sharing Technique among Three Integrators" (Sections 2 and 3), cut to two
integrators.

```
              +-----------+    csp/csn   +-----------+  vgp/vgn  +-----+  vop/von
 vinp/vinn -->| bootstrap |------------->| int1_bank |<--------->|     |<---------+
      |       | (2 cells) |              |  Cs1 Ch1  |           | ota |          |
      |       +-----------+              |  2 x CD   |           |     |-- cmc ---+-- cmfb
      |                                  +-----------+           +-----+          |
      |                                  | int2_bank |<--------->  (shared)       |
      |                                  | Cs2 Ch2,  |                            |
      |                                  | Q4 shorts |                            |
      |                                  +-----------+                            |
      |       +-----------+  sump/sumn   +------------+  cmphi   +------------+   |
      +------>|   adder   |------------->| comparator |--------->| carvox_ctrl|   |
              | Ca Ca1 Ca2|<-------------| x 2        |  cmplo   | (SV, Icarus|   |
              +-----------+   vop/von    +------------+          |  d_cosim)  |   |
                    ^                                            +------------+   |
                    +------------------------------------------------ vop/von ----+
   references: vcm vcmi vsum vthp vthn vcasc    phase_driver: q[4] dacpol[2] reset -> every switch gate
```

## Results

### Last complete sign-off (commit 4149756)

The figures below come from one run of `.ci/run` on a clean clone of commit 4149756, with an empty
HOME, on a machine with 8 processors. It took 4149 s (69 minutes). `signoff run
signoff/carvox.toml` passed 75 of its 82 spec items in 2572 s and its three faults in 689 s. Six of
the seven that failed are on `signoff/pending` (the quantizer's path gap and kick at ss, the zero-code
share in three mismatch samples and the OTA's flicker noise); the seventh was the pending row of
`model_zero_codes`, which that run met at every corner (0, 0.78 and 4.69 points against 5), so the row
came off the list, and with it nothing failed outside the list. Every drawn cell's own configuration
ended SIGNOFF PASS. The commits after it change only the list, the order in which `make test` and
`make signoff` run their parts, the model's block decks, which now run side by side and are
simulated once where the `model` bench, `modulator_dc` and `ota_step` share them, and the
documents. The clean-clone runs of commits 39a581d and 4c97c64 gave the same figures ("Where the CI
time goes"). The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high
resistance and capacitance) and ff (1.98 V, 85 C, low resistance and capacitance).

The table was written by `doc/results_table.py` from that run's `build/signoff/carvox/spec`. Its
netlist column says what each bench simulated: "model" for the real-number model, "drawn cells
extracted, rest schematic" where the bench holds all six drawn cells, whose capacitance extractions
are then simulated with the other cells (cmfb, references, phase driver) as schematics, "extracted"
with the cells' names where it holds only some of them, and "schematic" where it holds none (the
controller's rows are RTL and its routed block). The status column is signoff's own wording, which reads "on the schematic" even where
cells are extracted. The model's rows take the block figures of their own corner and sample from the
drawn cells, and its noise figures are estimates from `.noise` and kT/C.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| sndr | at least 78 dB | 86 | 86.5 | 86 | model | met on the schematic |
| sndr_stretch | at least 84 dB, stretch | 86 | 86.5 | 86 | model | met on the schematic (stretch) |
| dc_accuracy | at most 1 % FS | 0.025 | 0.0233 | 0.0286 | drawn cells extracted, rest schematic | met on the schematic |
| dc_accuracy_mismatch | at most 1 % FS (every sample, 8 seeds) | 8 seeds at tt, 0.000698 to 0.504 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| model_agreement | at most 0.5 % FS | 0 | 0.0481 | 0 | drawn cells extracted, rest schematic | met on the schematic |
| main_function | at most 1 % FS | 0.0259 | 0.0255 | 0.0332 | drawn cells extracted, rest schematic | met on the schematic |
| main_function_typical | at most 1 % FS | 0.0587 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| analog_power | at most 220 uW | 101 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| analog_power_stretch | at most 150 uW, stretch | 101 |  |  | drawn cells extracted, rest schematic | met on the schematic (stretch) |
| ota_gain | at least 66 dB | 72.8 | 73.7 | 70.6 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_pm_int1 | at least 60 deg | 84.2 | 87.9 | 82.2 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_pm_int2 | at least 60 deg | 78.2 | 89.1 | 75.2 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_cm_pm | at least 60 deg | 69.3 | 65.1 | 72.1 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_step_int1 | at most 0.2 % | 0.00446 | 0.0419 | 0.00228 | drawn cells extracted, rest schematic | met on the schematic |
| ota_step_int2 | at most 0.2 % | 0.0203 | 0.0174 | 0.0263 | drawn cells extracted, rest schematic | met on the schematic |
| ota_startup | at most 20 mV | 1.59 | 6.29 | 2.3 | drawn cells extracted, rest schematic | met on the schematic |
| sampler_thd | at most -80 dBc | -129 | -128 | -130 | extracted bootstrap, int1_bank; rest schematic | met |
| logic_bench | at most 0 | 0 |  |  | schematic | met |
| logic_reset | at most 0 | 0 |  |  | schematic | met |
| flow_setup_slack | at least 0 ns | 122 |  |  | schematic | met |
| flow_hold_slack | at least 0 ns | 0.19 |  |  | schematic | met |
| flow_drc | at most 0 | 0 |  |  | schematic | met |
| flow_antenna | at most 0 | 0 |  |  | schematic | met |
| overload_recovery | at most 1 % FS |  | 0.0248 |  | drawn cells extracted, rest schematic | met on the schematic |
| dc_accuracy_vccd_low | at most 1 % FS |  |  | 0.0267 | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_vccd_low | at most 0 |  |  | 0 | drawn cells extracted, rest schematic | met on the schematic |
| dc_accuracy_vccd_high | at most 1 % FS |  | 0.0246 |  | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_vccd_high | at most 0 |  | 0 |  | drawn cells extracted, rest schematic | met on the schematic |
| quantizer_threshold_high | at most 10 % | 2.25 | 6.75 | 3.25 | drawn cells extracted, rest schematic | met on the schematic |
| quantizer_threshold_low | at most 10 % | 0.75 | 5.75 | 1.25 | drawn cells extracted, rest schematic | met on the schematic |
| quantizer_path_gap_high | at most 1 mV | 0.583 | 2.87 | 0 | drawn cells extracted, rest schematic | missed on the schematic |
| quantizer_path_gap_low | at most 1 mV | 0.583 | 2.69 | 0 | drawn cells extracted, rest schematic | missed on the schematic |
| quantizer_kick_high | at most 1 mV | 0.17 | 1.43 | 0.0525 | drawn cells extracted, rest schematic | missed on the schematic |
| quantizer_kick_low | at most 1 mV | 0.17 | 1.42 | 0.0525 | drawn cells extracted, rest schematic | missed on the schematic |
| sndr_hot_low_supply | at least 78 dB |  |  | 84.3 | model | met on the schematic |
| sndr_hot_low_supply_stretch | at least 84 dB, stretch |  |  | 84.3 | model | met on the schematic (stretch) |
| ota_startup_upper | at most 20 mV | 1.38 | 5.25 | 3.12 | drawn cells extracted, rest schematic | met on the schematic |
| vcm_startup_16 | at most 13 mV | 2.13 | 0.023 | 1.31 | drawn cells extracted, rest schematic | met on the schematic |
| vcm_startup_32 | at most 13 mV | 3.37 | 3.61 | 2.48 | drawn cells extracted, rest schematic | met on the schematic |
| vcm_startup_upper_16 | at most 13 mV | 1.8 | 4.76 | 2.77 | drawn cells extracted, rest schematic | met on the schematic |
| vcm_startup_upper_32 | at most 13 mV | 3.2 | 3.44 | 2.1 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cs1_short_ron | at most 65 kohm | 1.17 | 6.76 | 0.69 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cs1_short_residual | at most 0.26 mV | 0.0329 | 0.0602 | 0.0255 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cs1_top_residual | at most 0.26 mV | 4.52e-06 | 2.09e-05 | 8.86e-06 | drawn cells extracted, rest schematic | met on the schematic |
| switch_dac_park_residual | at most 0.81 mV | 9.67e-06 | 9.99e-06 | 1.13e-05 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cs2_bottom_residual | at most 0.26 mV | 0.000121 | 0.000972 | 3.56e-05 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cs2_top_residual | at most 0.26 mV | 0.000457 | 0.00231 | 0.000161 | drawn cells extracted, rest schematic | met on the schematic |
| switch_q4_input_residual | at most 0.75 mV | 1.49e-06 | 1.15e-06 | 1.51e-06 | drawn cells extracted, rest schematic | met on the schematic |
| switch_q4_output_residual | at most 40 mV | 1.69e-05 | 2.61e-05 | 1.99e-05 | drawn cells extracted, rest schematic | met on the schematic |
| switch_sum_reset_residual | at most 0.4 mV | 0.00641 | 0.222 | 0.00143 | drawn cells extracted, rest schematic | met on the schematic |
| switch_adder_input_residual | at most 5.2 mV | 0.000162 | 0.00137 | 0.000117 | drawn cells extracted, rest schematic | met on the schematic |
| switch_adder_first_residual | at most 1.9 mV | 0.000504 | 0.007 | 0.000331 | drawn cells extracted, rest schematic | met on the schematic |
| switch_adder_second_residual | at most 0.66 mV | 0.00174 | 0.145 | 0.0039 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cmfb_charge_residual | at most 1 mV | 0.000307 | 0.0118 | 0.00231 | drawn cells extracted, rest schematic | met on the schematic |
| switch_cmfb_share_residual | at most 1 mV | 0.000887 | 0.038 | 0.000856 | drawn cells extracted, rest schematic | met on the schematic |
| switch_ch1_reset_residual | at most 3 mV | 0.00266 | 0.00218 | 0.00099 | drawn cells extracted, rest schematic | met on the schematic |
| switch_ch2_reset_residual | at most 3 mV | 0.0049 | 0.0236 | 0.0128 | drawn cells extracted, rest schematic | met on the schematic |
| cpu_per_period | at most 2 s, stretch | 2.68 | 3.75 | 4.01 | drawn cells extracted, rest schematic | missed on the schematic (stretch) |
| full_scale_extracted | at least 0.66533 and at most 0.668 VDDA | 0.667 | 0.667 | 0.667 | model | met on the schematic |
| ota_step_int1_margin | at most 0.1 % | 0.00446 | 0.0419 | 0.00228 | drawn cells extracted, rest schematic | met on the schematic |
| wiring_virtual_ground | at most 90 fF | 74.7 | 74.7 | 74.7 | extracted adder, int1_bank, int2_bank; rest schematic | met |
| wiring_output | at most 350 fF | 219 | 219 | 219 | extracted adder, int1_bank, int2_bank; rest schematic | met |
| wiring_coupling | at most 0.5 fF | 0.279 | 0.279 | 0.279 | extracted adder, int1_bank, int2_bank; rest schematic | met |
| comparator_offset | at most 2 mV (sigma, 30 seeds) | 1.53 (tt, sigma of 30 samples) |  |  | extracted comparator; rest schematic | met on the schematic |
| decision_errors | at most 0 | 0 | 0 | 0 | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_mismatch | at most 0 (every sample, 8 seeds) | 8 seeds at tt, 0 to 0 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_negative | at most 0 | 0 | 0 | 0 | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_startup | at most 0 | 0 | 0 | 0 | drawn cells extracted, rest schematic | met on the schematic |
| decision_errors_startup_mismatch | at most 0 (every sample, 8 seeds) | 8 seeds at tt, 0 to 0 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| integrator1_peak | at most 0.45 FS | 0.302 | 0.347 | 0.369 | drawn cells extracted, rest schematic | met on the schematic |
| integrator1_peak_mismatch | at most 0.45 FS (every sample, 8 seeds) | 8 seeds at tt, 0.305 to 0.363 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| integrator1_peak_negative | at most 0.45 FS | 0.36 | 0.217 | 0.202 | drawn cells extracted, rest schematic | met on the schematic |
| model_zero_codes | at most 5 points | 0 | 0.781 | 4.69 | drawn cells extracted, rest schematic | met on the schematic |
| model_zero_codes_mismatch | at most 5 points (every sample, 8 seeds) | 8 seeds at tt, 0 to 12.5 |  |  | drawn cells extracted, rest schematic | missed on the schematic |
| model_integrator1_peak | at most 0.1 FS | 0.000507 | 0.001 | 0.0798 | drawn cells extracted, rest schematic | met on the schematic |
| model_integrator1_peak_mismatch | at most 0.1 FS (every sample, 8 seeds) | 8 seeds at tt, 0.000557 to 0.0543 |  |  | drawn cells extracted, rest schematic | met on the schematic |
| model_ota_thermal_noise | at most 1 dB | 0.0148 | 0.0148 | 0.0148 | model | met on the schematic |
| model_swing_first | at most 0.3 V | 0.257 | 0.232 | 0.279 | model | met on the schematic |
| model_swing_second | at most 0.3 V | 0.193 | 0.264 | 0.163 | model | met on the schematic |
| ota_pm_int2_released | at least 60 deg | 69.2 | 74.2 | 65.9 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_offset | at most 1.5 mV (sigma, 30 seeds) | 1.11 (tt, sigma of 30 samples) |  |  | extracted ota; rest schematic | met on the schematic |
| ota_gain_swing | at least 66 dB | 70.7 | 67.8 | 69.5 | extracted adder, int1_bank, int2_bank, ota; rest schematic | met on the schematic |
| ota_flicker | at most 3e-11 V2 | 8.91e-11 | 7.34e-11 | 1.07e-10 | extracted adder, int1_bank, int2_bank, ota; rest schematic | missed on the schematic |
| bootstrap_stress | at most 50 mV | 25.9 | 36.9 | 2.76 | extracted bootstrap, int1_bank; rest schematic | met |
| bootstrap_stress_off | at most 50 mV | 1.35 | 1.25 | 0.664 | extracted bootstrap, int1_bank; rest schematic | met |

`ota_step_int1` and `ota_step_int1_margin` are read where p12t's gate has fallen to 90 %, when its
edge already moves the virtual ground, so they leave out most of the static error, which 1/(A beta)
from `ota_ac`'s gain and feedback factor puts at about 0.04 % at tt (72.8 dB in the table above and
1/beta of 1.77 for the first hold, design notes, "Wiring budget").

The whole circuit costs this much CPU per sample period in ngspice 45 with KLU, in the same run, with
eight simulations sharing the machine, as `cpu_time.py` printed it for each run (table by
`doc/results_table.py --cpu` from the same folder). The steady whole-loop runs integrate at chgtol
1e-12 (design notes, "Simulation cost").

| run | tt | ss | ff |
|---|---|---|---|
| `modulator_cpu`, 20 periods | 2.68 s | 3.75 s | 4.01 s |
| `modulator_dc`, 160 periods | 3.16 s | 2.30 s | 2.75 s |
| `modulator_dc`, 8 mismatch seeds at tt | 2.39 to 2.91 s | | |
| `modulator_dc_negative`, 160 periods | 3.41 s | 2.51 s | 3.24 s |
| `modulator_sine`, 415 periods | 2.94 s |  |  |
| `overload`, 256 periods |  | 2.51 s |  |

The `cpu_per_period` row (at most 2 s) is a stretch row and gates nothing, because the figure depends on
the machine and its load. The loop read with its inner nodes saved after the redraw is in the design
notes ("Wiring budget"), with `doc/loop_nodes_tt.png` and `doc/loop_nodes_ss.png`. The corner
crossings are in `doc/crossings.md`.

### Rows that the redraw and the CPU cut moved

Before: the clean-clone run of commit 000921b; after: the run of commit 4149756 above.

| row | limit | before, tt / ss / ff | after, tt / ss / ff |
|---|---|---|---|
| ota_step_int1 | at most 0.2 %, project row 0.1 % | 0.846 / 1.24 / 0.644 | 0.0045 / 0.042 / 0.0023, read at p12t's 90 % point, so without most of the static error (note below the results table) |
| wiring on the virtual ground, output, p/n coupling difference | at most 90 fF, 350 fF, 0.5 fF | 263.8, 594.0, 20.4 (no row then) | 74.7, 218.6, 0.28 at every corner |
| switch_dac_park_residual | at most 0.81 mV | 437.6 mV at ss | 9.7e-6 / 1.0e-5 / 1.1e-5 mV |
| ota_startup | at most 20 mV | 17.2 mV worst | 1.59 / 6.29 / 2.30 mV |
| bootstrap_stress | at most 50 mV | 40.5 mV at ss | 25.9 / 36.9 / 2.8 mV |
| model_agreement | at most 0.5 % FS | 0.168 worst | 0 / 0.048 / 0 |
| dc_accuracy_mismatch | at most 1 % FS | 0.433 worst seed | 0.504 worst seed (sample 7) |
| analog_power | at most 220 uW | 86.9 | 101.5 (13 uA tail, ladder at half its resistance) |
| quantizer_kick_high / low | at most 1 mV | 3.87 / 3.84 at ss | 1.43 / 1.42 at ss (listed) |
| quantizer_path_gap_high / low | at most 1 mV | 3.42 at ss | 2.87 / 2.69 at ss (listed) |

### Where the CI time goes

CI is not yet inside the 30 minutes it aims at, nor the summed run time inside half of the
30,000 s that commit 000921b took; both stay on `signoff/pending` as `ci_time`.

| clean-clone `.ci/run` | whole run | cells' configurations | spec stage | faults | runs summed |
|---|---|---|---|---|---|
| commit 000921b | 5821 s | | 4446 s | 1310 s | about 30,000 s |
| commit 65765d2 | 3490 s | | 2745 s | 543 s | not read |
| commit 28136e5, beside a second sign-off | 5358 s | | 3859 s | 719 s | 29,197 s (sine run timed out) |
| commit 4149756 | 4149 s | about 800 s | 2572 s | 689 s | 21,367 s |
| commit 083ceb5 (the same design, cells' corners at once; `make sim` on another clone beside its faults stage) | 3623 s | about 300 s | 2594 s | 648 s | 21,542 s |
| commit 84f3e0f (the same design, on a machine that ran each simulation two to three times as slowly) | 7672 s | about 490 s | 5648 s | 1213 s | 46,726 s |
| commit 39a581d (the same design and machine; cells' configurations in the faults stage, measurement tests beside the sign-off, the model's block decks side by side) | 6714 s | in the faults stage | 5882 s | 792 s | 47,415 s |
| commit 4c97c64 (the same design and machine; the model bench's block decks copied into `modulator_dc` and `ota_step` at tt, ss and ff) | 6341 s | in the faults stage | 5459 s | 838 s | 44,281 s |

Each bench's share of the last run, as `python3 doc/run_times.py build/signoff/carvox --summary`
printed it from that run's folder (wall time of each run on eight busy processors):

| bench | runs | summed wall (s) | longest run (s) |
|---|---|---|---|
| modulator_dc | 13 | 20299 | 1841 |
| modulator_dc_negative | 3 | 3908 | 1383 |
| modulator_sine | 1 | 2941 | 2941 |
| quantizer_low | 3 | 2846 | 977 |
| quantizer_high | 3 | 2809 | 998 |
| model | 4 | 2531 | 705 |
| overload | 1 | 1539 | 1539 |
| ota_startup | 3 | 1182 | 443 |
| ota_startup_upper | 3 | 1161 | 391 |
| sampler | 3 | 1134 | 389 |
| comparator | 30 | 1089 | 44 |
| fault ca2_with_ca_units | 1 | 837 | 837 |
| fault ch2_gate_on_p12t | 1 | 656 | 656 |
| switches | 3 | 454 | 178 |
| modulator_cpu | 3 | 400 | 142 |
| ota_ac | 3 | 296 | 107 |
| flow | 1 | 155 | 155 |
| ota_offset | 30 | 26 | 1 |
| ota_step | 3 | 10 | 4 |
| fault dwa_pointer_on_full_scale | 1 | 4 | 4 |
| logic | 1 | 2 | 2 |
| wiring | 3 | 1 | 0 |
| all | 117 | 44281 | 6286 from the first start to the last end |

The last three runs are of the same design. In the run of commit 84f3e0f the measurement tests
(153 s alone on a clone of that commit) and the drawn cells' configurations (about 490 s, most of it
the bootstrap's three sampler runs) came before the modulator's sign-off, and its faults stage ran
two to four simulations on eight processors for 1213 s, because its longest fault,
`ca2_with_ca_units`, runs the `model` bench at three corners two at a time and each run took its four
block decks one after another. In the run of commit 39a581d the tests ran beside the spec stage, the
decks ran side by side and the cells' configurations ran in the faults stage. In the run of commit
4c97c64 the `modulator_dc` runs at tt, ss and ff and the three `ota_step` runs copied the block decks
that the `model` bench's runs had simulated at their corner (design notes, "Simulation cost"): each
`ota_step` run took at most 4 s against 338 to 439 s, and those three `modulator_dc` runs 1195 to
1412 s against 1810 to 2027 s in the spec stage of a clean-clone run of commit 37d288d. The faults stage of commit 4c97c64 took 838 s with
the six cells' configurations beside it, every one SIGNOFF PASS, and the 240 measurement tests
passed. Every figure of the results table above came out the same as in the run of commit 4149756,
except the CPU time per period, which follows the machine (6.55 / 6.06 / 6.96 s at tt / ss / ff in the
run of commit 4c97c64, 6.39 / 5.88 / 5.92 s in that of commit 39a581d), and `model_agreement` at tt (5.55e-15
against 0 % FS, as in the run of commit 39a581d).

The spec stage packs its runs onto the processors. In the run of commit 4c97c64 the sine run,
eighteenth in the locked limits file's order, started 2387 s into the stage and took 2941 s, and the
last two `quantizer_low` runs, which found a free processor at 4431 and 4470 s, ended the stage at
5447 s. A 160-period `modulator_dc` transient took 1018 to 1396 s there, against about 400 s in the
run of commit 4149756, and the eight mismatch samples spent another 495 to 606 s each on their own
block decks. What remains is the 13 `modulator_dc` runs (20,299 s) and the sine run, 44,281 s of runs
in all; on two processors these runs would take over six hours.

Two cuts came after the block simulations below (design notes, "Simulation cost"). The steady
whole-loop runs integrate at chgtol 1e-12, which halves their time points and lands nearer a run at
a tighter tolerance than the project's own setting; and the comparator's offset bench finds the trip
in a 1 mV and then a 0.1 mV ramp. Each pair is a `signoff sim` of the bench, or a copy of its deck,
before and after, on a machine that other simulations shared:

| bench | corner | figure | before | after | tight tolerance | seconds before | seconds after |
|---|---|---|---|---|---|---|---|
| `modulator_dc` transient (deck copy) | tt | error_pct_fs | 0.0488 | 0.0250 | 0.0248 | 830 (CI) | 480 |
| `modulator_dc_negative` | ss | error_pct_fs, integrator1_peak_fs | 0.0014, 0.2174 | 0.0255, 0.2168 | | 879 (CI) | 500 |
| `overload` | ss | error_pct_fs | 0.0007 | 0.0248 | | 1430 (CI) | 720 |
| `modulator_sine` | tt | error_pct_fs, analog power | timed out | 0.0587 %, 101.5 uW | | over 1800 (CI) | 1232 |
| `comparator`, 30 seeds | tt | sigma of offset_signed_mv | 1.530086 | 1.530087 | | 485 | 141 |
| `comparator` (its own configuration) | ff | offset_mv, drawn | 0.41679 | 0.41678 | | 155 | 25 |

A weighted mean of 128 codes moves in steps of about 0.024 % FS when one code changes, and the DC
figures above moved by one such step, in either direction. The tight tolerance (reltol 1e-3, chgtol
1e-14) took 1460 s of CPU for the record that took 480 s.

The block simulations are now shorter, and give the same figures within their resolution:

- `ota_step` takes both signs in one modulator, after a 16-period reset and with two periods of
  reset between the signs. A reset of 8 periods is too short, because under reset the common modes
  dip between periods 5 and 8 and settle only by period 13 at tt (first sign 2.33 % against
  0.81 %). A 24-period reset gives the same figures as 16 within 0.1 % of their value. The whole
  record keeps the 1 ns maximum step, since a larger step before the measured periods was tried
  earlier and moved the figures by up to 0.03 %.
- The model's thresholds come from a binary search on the 0.01 FS grid, six periods a threshold
  from 0.50 FS, in place of a 27-level sweep each. Its bracket is the same pair of grid levels that
  the sweep found.
- `quantizer_high` and `quantizer_low` sweep each path and direction in a coarse pass of 0.01 FS,
  step back 0.015 FS for one run-up period and then sweep on in a fine pass of 0.0025 FS, 21
  periods a sweep in place of 43. The trip is read from the fine pass alone, where each level
  follows the one 0.0025 FS before it as in the old sweep. A level within microvolts of the trip can
  decide either way after a level beyond it (at tt the Ca2 path read 0.50 FS short of the low
  threshold after 0.49 FS and beyond it after 0.51 FS), so a pass that went straight back to the last
  level short of the change moved the path gap from 0.98 to 1.07 mV.
- `modulator_dc` at supplies apart leaves out the model's block simulations, since no row reads the
  model there.

Each pair below is one `signoff sim signoff/carvox.toml BENCH --corner C` run of the old and of the
new bench, with all six drawn cells extracted, on a machine that other simulations shared, so the
times are those of a busy machine.

| bench | corner | figure | before | after | seconds before | seconds after |
|---|---|---|---|---|---|---|
| `ota_step` | tt | error_int1_pct, +FS then -FS / reversed | 0.8093 / 0.8461 | 0.8198 / 0.8390 | 290 | 146 |
| | | error_int2_pct, +FS then -FS / reversed | 0.0084 / 0.0205 | 0.0200 / 0.0205 | | |
| `ota_step` | ss | error_int1_pct | 1.2006 / 1.2409 | 1.1983 / 1.2374 | 478 | 123 |
| | | error_int2_pct | 0.0290 / 0.0202 | 0.0300 / 0.0205 | | |
| `ota_step` | ff | error_int1_pct | 0.5994 / 0.6440 | 0.6079 / 0.6490 | 435 | 117 |
| | | error_int2_pct | 0.0043 / 0.0229 | 0.0067 / 0.0231 | | |
| model thresholds (deck alone) | tt | threshold_high_fs, threshold_low_fs | 0.505, -0.495 | 0.505, -0.495 | 334 | 142 |
| | | c2_effective | 8.0248 | 8.0259 | | |
| `quantizer_high` | tt | threshold error, path gap, hysteresis | 3.25 %, 0.977 mV, 0 | 3.25 %, 0.977 mV, 0 | 561 | 260 |
| | | kick_mv, kick_cm_mv | 1.374, 0.064 | 1.368, 0.063 | | |
| `quantizer_low` | tt | threshold error, path gap, hysteresis | 2.75 %, 0.977 mV, 0 | 2.75 %, 0.977 mV, 0 | 465 | 265 |
| | | kick_mv, kick_cm_mv | 1.374, 0.066 | 1.375, 0.064 | | |
| `quantizer_high` | ss | threshold error, path gap, hysteresis | 8.25 %, 3.42 mV, 0 | 8.25 %, 3.42 mV, 0 | 427 | 238 |
| | | kick_mv, kick_cm_mv | 3.866, 0.164 | 3.828, 0.167 | | |
| `modulator_dc`, sample 1 | tt | model_gap_pct_fs, zero_share_gap_pct, integrator1_peak_gap_fs | 0.1202, 2.344, 0.0145 | 0.1202, 2.344, 0.0145 | 934 | 726 |
| `model` | tt | sndr_db, full_swing_sndr_db | 85.84, 89.77 | 85.63, 88.97 | 539 | 248 |
| `model` | tt, 1.62 V | sndr_db, full_swing_sndr_db | 85.05, 88.79 | 85.05, 88.79 | 614 | 246 |

The `model` times are those of its block simulations alone, which are nearly the whole run. In the
`modulator_dc` pair the transient took 449 and 488 s and the block simulations 485 and 203 s, and
every figure that a row reads is the same as well. The
figure that a row judges in `ota_step` is the larger of the two signs, and it moves by at most 1 %
of its value. The second integrator's error at the first sign is a few thousandths of a percent and
follows the start state (0.0153 % after a 24-period reset, 0.0200 % after 16), so it is not resolved
better than about 0.01 %. The Ca2 path's gain in the quantizer benches is printed but judged by no
row, and it now comes from fewer levels. The model's SNDR follows its noise from fixed seeds, so a
change of 0.01 % in c2 or in the settled fraction moves it by up to 0.8 dB (at tt), and at 1.62 V
not at all.

Runs start in the order of the rows that first need them, the specification's rows first, so the
first thirty runs and the late start of the sine run are fixed by `signoff/carvox.limits.toml`. The
project's rows are ordered so that its long runs (overload, supplies apart, quantizer, SNDR at 1.62
V, start-up, switches) come before the many short comparator and offset samples. `make signoff`
runs the drawn cells' own configurations first, three corners at once and no more simulations at
once than there are processors, and then the modulator's on every processor. Run beside it on
processors of their own, they would have left those idle for most of its run.

`python3 doc/run_times.py build/signoff/carvox --summary` gives each bench's summed and longest wall
time from a run's folder, and without `--summary` every run in the order it ended, whose last lines
are the run's tail.

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every transistor bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the controller, compiled for d_cosim, and its testbench and reset test |
| Verilator 5 | the real-number loop model with the controller (`make model`), which gives the same codes as Icarus a hundred times faster |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD and Yosys (`read_slang` built in) | the controller's synthesis, placement and routing on sky130_fd_sc_hd (`flow/run.sh`) |
| Magic 8.3 | draws the OTA core, the bootstrap and the comparator from their scripts in `layout/` with the kit's device generators; `signoff` extracts them |
| Netgen | LVS of the drawn cells, run by `signoff` |
| KLayout, and `$PYTHON_EXE` with its klayout module | DRC of the drawn cells, run by `signoff`; the layout pictures (`make picture`) |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols, Magic technology and device generators |
| Python 3 with NumPy | the measurement scripts |
| matplotlib | only the datasheet's plots (`make plots`), which CI does not make |

## Building and testing

`make test` is the test command. It netlists every leaf cell, compiles the controller, builds the
model, runs the measurement tests (`python3 -m unittest discover -s tests -p 'test_*.py'`) beside `signoff run` on
each configuration in `signoff/`, and last prints `signoff/pending`. While the specification is not
fully built, the modulator's run ends in SIGNOFF OPEN: everything that fails is listed in
`signoff/pending`, with the parts not built yet and the misses found outside the sign-off run. `.ci/run` installs what the build
uses on a fresh machine and calls `make test`.

The main job is `make sim`. On a fresh clone it netlists the leaf cells, compiles the controller,
draws every drawn cell (the `layout` target) and then runs a -6 dBFS 4 kHz tone through the whole
modulator at tt. It ends by printing the tone's tracking error over one tone period and the analog
power from VDDA and VCCD. A fresh clone of commit 4c97c64 took 2333 s on the slower machine of "Where the
CI time goes", alone after its CI run (2222 s for commit 39a581d, 1124 s for commit 083ceb5 before it), and printed 0.0587 % FS and 101.5 uW (transistors, all six drawn cells
extracted, rest schematic). It gives no in-band SNDR,
because a 415-period record from reset is too short for one: the loop's wander after reset fills the
lowest bins. SNDR comes from the model's 65,536 samples instead (the `model` bench, 86.0 dB at tt in
the clean-clone run of commit 4149756).

| target | what it does |
|---|---|
| `make netlist` | xschem netlists of the nine leaf cells into `build/netlist`, and the controller |
| `make model` | the loop model and the controller, built by Verilator into `build/model/carvox_run` |
| `make model-sweep` | the model bench at tt, ss and ff, then SNDR against input amplitude from -80 to 0 dBFS with each corner's parameters (`build/model/sweep_CORNER.csv`) |
| `make model-spectrum` | the model bench's -6 dBFS record at tt (`build/model/codes_tone_tt.txt`) |
| `make layout` | the drawn cells (OTA core with its bias, bootstrap, comparator, int1_bank, int2_bank, adder), each by its own Magic script into `build/layout/CELL.gds` |
| `make picture` | `doc/ota_layout.png`, `doc/ota_pair.png`, `doc/bootstrap_layout.png`, `doc/comparator_layout.png`, `doc/comparator_inputs.png`, `doc/int1_bank_layout.png`, `doc/int2_bank_layout.png` and `doc/adder_layout.png` from those layouts |
| `make plots` | the datasheet's plots: the OTA's loop gain from an `ota_ac` run at tt, and the model's SNDR sweep and tone spectrum from the runs of `make model-sweep` and `make model-spectrum` |
| `make sim` | the main job: every cell netlisted and drawn, then the -6 dBFS tone through the whole modulator at tt, ending with its tracking error and power |
| `make unit` | the measurement tests |
| `make signoff` | `signoff run` on each configuration: `signoff/carvox.toml` (the whole modulator), and `signoff/ota.toml`, `signoff/bootstrap.toml`, `signoff/comparator.toml`, `signoff/int1_bank.toml`, `signoff/int2_bank.toml` and `signoff/adder.toml` (each drawn cell alone: DRC, LVS, one row, and a layout fault for the OTA, the comparator and int1_bank), which start when the modulator's reaches its faults stage and leaves most processors idle |
| `make crossings` | each block's shortest bench at the five corner crossings of `doc/crossings.md`, outside the sign-off run |
| `make clean` | removes `build`, with `build/block_cache`, where the `model` bench, `modulator_dc` and `ota_step` keep the block decks that they share at each corner and sample (design notes, "Simulation cost") |

## Design

| cell | file | contents |
|---|---|---|
| ota | `xschem/ota.sch`, drawn in `layout/ota.tcl` | PMOS-input folded cascode on low-threshold devices, res_high_po degeneration of the NMOS sinks, mirror bias from a 2 uA bench current; the layout puts the input pair in a common-centroid ABBA order with dummies, the degenerated sinks in one matched row and guard rings round each row |
| cmfb | `xschem/cmfb.sch` | switched-capacitor common-mode feedback (Cc 50 fF, Cr 100 fF), refreshed in Q4, and in Q2 as well while reset is asserted |
| bootstrap | `xschem/bootstrap.sch`, drawn in `layout/bootstrap.tcl` | one bootstrapped NMOS sampling switch; the layout puts the switch beside the output, the boost capacitor's bottom plate on the driven node over a vssa plate, and the PMOS in a well on the top plate |
| int1_bank | `xschem/int1_bank.sch`, drawn in `layout/int1_bank.tcl` | Cs1 (1 pF), Ch1 (2.67 pF) and two DAC elements, all from one 333 fF MIM unit (3, 8, 1 and 1 units), their switches and the Ch1 reset; the layout centres each side's Ch1 and CD pair on the array's centre inside a ring of dummy units |
| int2_bank | `xschem/int2_bank.sch`, drawn in `layout/int2_bank.tcl` | Cs2 (one unit) and Ch2 (three units) of the same 333 fF MIM unit, the Ch2 reset and the Q4 shorts; the layout puts the two Cs2 units in a mirror pair about the centre inside a ring of dummy units |
| adder | `xschem/adder.sch`, drawn in `layout/adder.tcl` | Ca (100 fF), Ca1 (267 fF) and Ca2 (800 fF) from equal 33.3 fF units, and the summing-node reset to VSUM; the layout centres every group on a dummy in the middle of a 9 by 9 core inside a ring of dummy units, with the top plates on the summing nodes, so Cp is extracted |
| comparator | `xschem/comparator.sch`, drawn in `layout/comparator.tcl` | four-input preamplifier (ports inp, inn, refp, refn; bias from `ibias`, cascodes at `vcasc`) in front of a StrongARM latch and an SR latch; the layout puts the four inputs in one common-centroid row with dummies, the tails and loads in rows of their own, and the latch in its own tap rings, away from the preamplifier outputs |
| references | `xschem/references.sch` | res_high_po ladder of about 300 kohm for VCM, VCMI, VSUM (the summing-node level), the two thresholds and VCASC, with MIM decoupling |
| phase_driver | `xschem/phase_driver.sch` | delay taps, non-overlap and early phases, buffers for every switch gate |
| carvox_analog | `spice/carvox_analog.spice` | the upper level joining the leaves |
| carvox_ctrl | `rtl/carvox_ctrl.sv` | quarters, reset stretch, DWA pointer, DAC polarities, code and valid |
| carvox_model | `model/carvox_model.sv`, `model/carvox_run.sv` | real-number model of the loop, one step a sample on the controller's quarters, with finite gain, offset, settling, both measured thresholds, kT/C and OTA thermal and flicker noise from fixed seeds |

Every leaf cell is a hand-maintained xschem schematic, with the reason for each size written beside
its device. The OTA core, the bootstrap, the comparator and both capacitor banks are also drawn:
`layout/ota.tcl`, `layout/bootstrap.tcl`, `layout/comparator.tcl`, `layout/int1_bank.tcl` and
`layout/int2_bank.tcl` place the kit's Magic device generators in rows and arrays and wire them
themselves, and `signoff/carvox.toml` simulates their capacitance extraction in every bench that
holds them. `crossings/carvox_crossings.toml` adds the passive crossings to the sign-off
corners for `make crossings`. The design review of the plan is kept in `doc/design_review.rst`, the
failures met while building it in `doc/design_notes.md`, the crossing figures in
`doc/crossings.md`, and the datasheet for integrating Carvox beside an MCU in `doc/datasheet.md`.
The controller's testbench and reset test are in `tb/`, its flow script in `flow/`, and
`doc/controller.md` describes both with their figures.

## Model

`model/carvox_model.sv` steps the charge equations of the two integrators once a sample, at the ends
of their holds, and decides at the strobe, so it runs on the controller's own quarters and DAC
polarities. Finite gain, the OTA's offset and its unsettled fraction enter as the charge left on the
OTA input, the thresholds are those measured through the input path, and kT/C, OTA thermal and OTA
flicker noise are drawn as Gaussian samples from fixed seeds, each on its own switch. Noise figures
are estimates from `.noise` and kT/C.

Its parameters come from block simulations that the command benches run at their own corner and
mismatch sample (`benches/model_parts.sh`): a threshold sweep through the adder with both
comparators, which also reads every capacitor and Cp, `ota_ac` for the gain, noise and bandwidth of
each hold, `ota_offset` for the offset, and `ota_step` for the settling. ngspice draws mismatch in
instance order, so the threshold and offset decks place the blocks in the order of `carvox_analog`
and ground those that carry no signal there, and a sample then draws exactly the modulator's
devices. Where the `model` bench, `modulator_dc` and `ota_step` write the same block deck at one
corner and sample, the first run to finish it keeps its log and records in `build/block_cache`, under
a hash of what ngspice reads, and the others copy them. The `model` bench prints SNDR for a -6 dBFS tone from 65,536 samples, each noise part with
its formula, and the integrator swings for 1.8 Vpp with the thresholds pulled in by three sigma.
`modulator_dc` runs the model beside the transistors on the same input, from the transistors'
integrator states at the strobe before the window, and prints the gap between the two weighted
means, their shares of zero codes and their first-integrator peaks.
