# Carvox datasheet

Carvox is a second-order switched-capacitor delta-sigma modulator for the voice and sensor input of a
SKY130 microcontroller. It converts a differential input in a 4 kHz band, sampling at 1.024 MHz
(an oversampling ratio of 128) from a 1.8 V supply, and gives the MCU a three-level code (+1, 0, -1)
with one valid pulse a sample. A sinc-cubed decimator is later work, so for now the MCU filters the
codes itself.

The IP is two parts. `carvox_analog` (spice/carvox_analog.spice) holds the loop filter, the
quantizer, the references and the phase driver, and `carvox_ctrl` (rtl/carvox_ctrl.sv) is a small
synchronous controller in SystemVerilog. One folded-cascode OTA serves both integrators. The first
integrator holds it for half of each sample period and the second for a quarter, and in the last
quarter its inputs and outputs are shorted while its common-mode feedback is refreshed. The loop is
a feedforward structure, so the integrators carry only shaped quantization error, and the input
reaches the quantizer through a passive capacitive adder. Each of the two comparators is a
continuously biased preamplifier in front of a StrongARM latch, and the two-element DAC rotates its
zero level by data weighted averaging.

The loop follows the difference equations x = u + c1·y1 + c2·y2, y1[n] = y1[n-1] + a1·(u[n-1] -
v[n-1]) and y2[n] = y2[n-1] + a2·y1[n], with a1 = 3/8, a2 = 1/3, c1 = 8/3 and c2 = 8. The noise
transfer is (1 - z^-1)^2 and the signal transfer is one. Full scale (0 dBFS) is the DAC level,
2/3·VDDA differential peak (2CD/Cs1), which is 1.20 V at 1.8 V. The quantizer thresholds sit at ±0.5 FS.

## Block diagram

```
                                 carvox_analog
  +----------------------------------------------------------------------+
  |  vinp  +-----------+ csp   +-------------+ vgp  +--------+ vop       |
  |  ----->| bootstrap |------>| int1_bank   |<---->|  ota   |---+       |
  |  vinn  |   pair    | csn   | Cs1 Ch1 2CD |  vgn |  and   |   | von   |
  |  ----->|           |------>| (Q1, Q2)    |<---->|  cmfb  |---+       |
  |    |   +-----------+       +-------------+  |   +--------+   |       |
  |    |                       | int2_bank   |<-+                |       |
  |    |                       | Cs2 Ch2 (Q3)|<------------------+       |
  |    |                       +-------------+                   |       |
  |    |   +-------------+ sump  +------------------+            |       |
  |    +-->| adder       |------>| comparator x 2   |            |       |
  |        | Ca Ca1 Ca2  | sumn  | preamplifier and |            |       |
  |        |             |------>| StrongARM latch  |            |       |
  |        +-------------+       +------------------+            |       |
  |              ^                   |          |                |       |
  |              +-------------------|----------|----------------+       |
  |                                  |          |                        |
  |  references    phase_driver      |          |                        |
  +------------------^---------------|----------|------------------------+
                     |               | cmphi    | cmplo
   q1..q4, dacpol1,  |               v          v
   dacpol2, reset    |          +-----------------------+
                     +----------|      carvox_ctrl      |<-- clk (2.048 MHz)
                                | quarters, reset,      |<-- rst_n
                                | decision, DWA pointer |--> code[1:0]
                                |                       |--> valid
                                +-----------------------+
```

The OTA nodes are shared. Whichever bank holds connects its capacitors to them, so the first
integrator's state exists as the OTA output in Q1 and Q2 and as the charge on Ch1 afterwards. The
references are a res_high_po ladder on VDDA with MIM decoupling, and the phase driver makes the
non-overlapping and early phases for every switch from the controller's quarters.

| capacitor (per side) | value | role |
|---|---|---|
| Cs1 | 1.0 pF | first integrator's input sample, on its bottom plate |
| Ch1 | 2.67 pF | first integrator, a1 = 3/8 |
| CD | 2 × 0.333 pF | the two DAC elements, one 333 fF unit each, ±FS = ±2/3·VDDA |
| Cs2, Ch2 | 0.33 pF, 1.0 pF | second integrator, a2 = 1/3 |
| Ca, Ca1, Ca2 | 100, 267, 800 fF | adder, c1 = 8/3 and c2 = 8, from equal 33.3 fF units |

## Pins

`carvox_analog` is placed beside `carvox_ctrl`, and the controller's quarter, polarity and reset
outputs drive the analog inputs of the same names directly. The MCU sees the analog input, the bias
current, the supplies, the clock, the reset and the code.

| carvox_analog pin | direction | domain | meaning |
|---|---|---|---|
| vinp, vinn | input | analog, VDDA | differential input at common mode VDDA/2, full scale ±2/3·VDDA differential peak, loaded by Cs1 and Ca (about 1.1 pF a side), which are recharged every sample |
| ibias | input | analog, VDDA | 2 uA bias current delivered into the pin, mirrored to the OTA and the two preamplifiers |
| q1, q2, q3, q4 | input | logic, VCCD | one-hot quarters, from `q[0]` to `q[3]` |
| dacpol1, dacpol2 | input | logic, VCCD | DAC element polarities, from `dacpol[0]` and `dacpol[1]`, high sending the element to +FS |
| reset | input | logic, VCCD | while high, Ch1 and Ch2 are held at their reset charge, the DAC gives its zero level and the CMFB capacitors are shared twice a period |
| cmphi | output | logic, VDDA | high comparator, high when the sum is above +0.5 FS |
| cmplo | output | logic, VDDA | low comparator, high when the sum is above -0.5 FS |
| vdda | supply | | analog supply, also the DAC and ladder reference |
| vccd | supply | | supply of the phase driver's input stage |
| vssa | supply | | ground |

| carvox_ctrl pin | direction | domain | meaning |
|---|---|---|---|
| clk | input | VCCD | 2.048 MHz conversion clock, both edges used |
| rst_n | input | VCCD | asynchronous reset, active low |
| cmphi, cmplo | input | VCCD | comparator outputs from `carvox_analog` |
| q[3:0] | output | VCCD | quarters Q4 to Q1, one-hot, to q4 .. q1 |
| dacpol[1:0] | output | VCCD | DAC polarities, to dacpol2 and dacpol1 |
| reset | output | VCCD | integrator reset, high for `RESET_PERIODS` (8) sample periods after rst_n rises |
| code[1:0] | output | VCCD | the sample's code in two's complement: 01 is +1, 00 is 0, 11 is -1 |
| valid | output | VCCD | one pulse a sample, high while `code` is new |

Note that cmphi and cmplo swing to VDDA and are read by logic on VCCD. Both supplies have the same
range, but in the benches the controller is cosimulated and reads the comparators at half the supply,
so no transistor run checks the logic levels between the two domains. The phase driver's input stage
is on VCCD and is simulated with the rest of the circuit.

## Operating conditions

| parameter | condition |
|---|---|
| VDDA, VCCD | 1.62 to 1.98 V, 1.8 V nominal |
| temperature | -40 to 85 C |
| IBIAS | 2 uA into `ibias` |
| clk | 2.048 MHz at 50 % duty cycle, driven in the benches with 2 ns edges through 100 Ω |
| input | at most 1.8 Vpp differential (0.75 FS at 1.8 V and 0.83 FS at 1.62 V), common mode VDDA/2 |
| input source | 200 Ω a side in the benches, and no higher source impedance has been simulated |
| output rate | 1.024 MS/s, three-level |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistance and capacitance) and
ff (1.98 V, 85 C, low resistance and capacitance). Each block's shortest bench has also been run at
the crossings of these ranges, and the project's "Corner crossings" notes list the results. Carvox
has no power-down input. The clock must run whenever the modulator is powered, under reset too, because
the common-mode feedback is refreshed by it.

## Timing

The controller splits every sample period into four quarters of half a clock period each, from a
two-bit Gray state with one flop on each clock edge. Q1 and Q3 begin on rising edges and Q2 and Q4
on falling edges.

| quarter | OTA | first integrator | second integrator | adder and quantizer |
|---|---|---|---|---|
| Q1, Q2 | on integrator 1 | Cs1 and the DAC dump into Ch1 | Cs2 tracks the OTA output | Ca tracks the input, Ca1 the OTA output |
| Q3 | on integrator 2 | Cs1 and the DAC sample | Cs2 dumps into Ch2 | Ca2 follows the OTA output while the node sums |
| Q4 | inputs shorted, outputs shorted | Cs1 samples and opens at the end | idle | comparators strobe at the start of Q4, and Ca2 and Ch2 let go of the OTA five delay taps later (57 ns at ff) |

| signal | timing |
|---|---|
| clk | period 488.3 ns, so a quarter is 244.1 ns and a sample period (two clock periods) 976.6 ns |
| Q1 to Q4 | Q1 and Q3 last the clock's high time and Q2 and Q4 its low time, so a duty cycle below 50 % shortens the second integrator's hold (Q3) |
| rst_n | asynchronous and active low. While it is low every quarter output is low, so no switch closes, and the first rising clk edge after it rises starts Q1 of period 0. It should be released synchronously to clk, away from both edges, because it resets flops on both edges |
| reset | high from rst_n low until the eighth Q4/Q1 edge after release, so the integrators are cleared for periods 0 to 7 while the common-mode feedback keeps running |
| cmphi, cmplo | registered by the controller at the Q4/Q1 rising edge, after the strobe at the start of Q4 |
| code[1:0] | changes at the Q4/Q1 rising edge and holds for a sample period |
| valid | high for one clock period (Q1 and Q2) from each Q4/Q1 rising edge, and never while reset is high. The MCU captures `code` on the next rising edge, where `valid` is still high |
| first code | with the ninth Q4/Q1 edge after release, the decision of period 8 |

Period n runs from the Q1 rising edge that starts it to the next one. Its decision is registered at
that next edge, which is also the edge at which Cs1 opens and takes the sample of period n (a few
nanoseconds after the edge, through the phase driver's delays). With a signal transfer of one, code n
follows that sample directly. So the code that a valid pulse carries follows the input sampled at
the clock edge where the pulse begins. The measurement benches pair codes and input this way. For
example, with a -6 dBFS 4 kHz tone, pairing each code with the sample one period earlier or later
reads about 1 % FS of error in the sine measurement's tests on ideal-loop codes.

The specification's DC accuracy is defined after 32 start-up periods, counted from the end of the
supply ramp, because the common modes settle after reset. The benches ramp VDDA and VCCD from zero
in 2 us and release rst_n at the end of the ramp, so the first 24 valid codes should be discarded.

## Noise

The SNDR of Carvox is limited by thermal noise, not by quantization noise. ngspice has no periodic
noise analysis and its devices are silent in a transient run, so every circuit noise figure here is
an estimate from `.noise` (the OTA) and from kT/C (the switched capacitors). The budget below is
in-band power at -6 dBFS, 85 C and 1.8 V, where the signal is 0.173 V².

| source | in-band power | where it comes from |
|---|---|---|
| kT/C of Cs1 and the DAC | 2.6e-10 V² | 4kT/Cs1·(1 + 2CD/Cs1)/OSR with Cs1 = 1 pF and CD = 0.333 pF |
| OTA thermal noise | 1.3e-10 V² | budget, from gm, feedback factor and load |
| OTA flicker noise | 3e-11 V² | budget, which the `.noise` estimate of the `ota_flicker` row exceeds about three times (results below) |
| quantization noise | 1.1e-10 V² | second-order loop with the 1.5-bit quantizer |
| total | 5.2e-10 V² | 85 dB SNDR |

The model bench (`model`, on the extracted OTA's parameters) draws each source as seeded samples
and reports what it injected, referred to the input, beside that source's formula. In the CI run of
commit b68e517 it gave, for a -6 dBFS tone and 65,536 samples:

| in-band power | tt (27 C, 1.8 V) | ss (-40 C, 1.62 V) | ff (85 C, 1.98 V) |
|---|---|---|---|
| kT/C | 2.05e-10 V² (formula 2.12e-10) | 1.42e-10 V² (1.47e-10) | 2.76e-10 V² (2.86e-10) |
| OTA thermal | 1.13e-10 V² (1.14e-10) | 7.85e-11 V² (7.88e-11) | 1.53e-10 V² (1.53e-10) |
| OTA flicker | 5.40e-11 V² (6.63e-11) | 4.48e-11 V² (5.49e-11) | 6.52e-11 V² (8.01e-11) |
| quantization (noiseless run) | 1.17e-10 V² | 7.69e-11 V² | 1.38e-10 V² |
| all together, from the codes | 5.08e-10 V² | 3.01e-10 V² | 5.85e-10 V² |
| SNDR | 85.3 dB | 86.6 dB | 85.6 dB |

The flicker part reads about 1 dB under its formula because the lowest bins of a 64 ms record hold
few cycles of 1/f noise. The OTA's flicker noise is the `ota_flicker` row's `.noise` estimate, which
is about three times its budget, and SNDR still meets the specification's 78 dB at every corner with
over 7 dB to spare. The worst case is 85 C with VDDA at 1.62 V, where the signal power is lowest and
kT/C noise highest (rows `sndr_hot_low_supply`, at least 78 dB, and `sndr_hot_low_supply_stretch`,
84 dB). The model bench there (`signoff sim signoff/carvox.toml model --corner ff --at vdd=1.62`)
read 83.9 dB with parameters from the extracted OTA and the schematic blocks, short of the stretch,
and 84.3 dB in the clean-clone run of commit 4149756 with parameters from all six drawn cells'
extractions, 0.3 dB above it. The SNDR in the table above is from the commit b68e517 run; that of
4149756 reads 86.0, 86.5 and 86.0 dB at tt, ss and ff.

kT/C noise alone is 2.4 times the quantization noise. The specification expects a first sampling
capacitor of 1 pF per side to keep kT/C noise well below quantization noise at 85 C, and in Carvox it
does not. Cs1 stays at the specification's minimum of 1 pF. Doubling it, with the DAC and hold
capacitors scaled alike, is the route to the 84 dB stretch goal, at a planning estimate of 3 dB for
about 30 uW.

## Supply

The DAC takes VDDA itself as its reference, and the quantizer thresholds are taps of a ladder on
VDDA. The loop's gains therefore do not move with the supply, but the code reads the input as a
fraction of 2/3·VDDA. Noise on VDDA inside the 4 kHz band moves the output like a change of gain.
For example, with a -6 dBFS input, 31 uV rms of in-band noise on a 1.8 V VDDA adds about 5e-11 V²,
a tenth of the noise budget (a hand estimate). VDDA noise at higher frequencies can also mix with
the DAC's code pattern into the band. VDDA should come from a quiet supply, or the MCU should measure
VDDA and scale its result.

## Results

Every row of the specification, and each of the project's own rows, is held by `signoff run
signoff/carvox.toml` at the three corners. The netlist column says where each figure comes from:
"model" for the real-number model, "drawn cells extracted, rest schematic" where the bench holds all
six drawn cells, whose capacitance extractions are then simulated with cmfb, the references and the
phase driver as schematics, "extracted" with the cells' names where it holds only some, and
"schematic" where it holds none. The status column is signoff's own wording, which reads "on the
schematic" even where cells are extracted.

<!-- results table: start. Written from the CI run by
     python3 doc/results_table.py signoff/carvox.toml build/signoff/carvox/spec -->

The table below comes from the CI run of commit 4149756 (`.ci/run` on a clean clone, 8 processors).
Every row missed there is listed in `signoff/pending` with its cause and attempts, apart from
`model_zero_codes`, whose pending row that run found met at every corner and which came off the list.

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

<!-- results table: end -->

`ota_step_int1` and `ota_step_int1_margin` are read where p12t's gate has fallen to 90 %, when its
edge already moves the virtual ground, so they leave out most of the static error, which 1/(A beta)
from `ota_ac`'s gain and feedback factor puts at about 0.04 % at tt (72.8 dB in the table above and
1/beta of 1.77 for the first hold, design notes, "Wiring budget").

### Loop gain of the OTA

![Loop gain of the shared OTA in each hold](ota_loop_gain.png)

Loop gain of the shared OTA with each integrator's load, magnitude and phase, with the unity-gain
points and phase margins marked. Extracted OTA, corner tt, `signoff sim signoff/carvox.toml ota_ac
--corner tt --out build/plots/ota_ac` with the deck of commit 34a2ce1 (`make plots`). The margins
(84.3 and 75.5 degrees) are those that the same run printed for rows `ota_pm_int1` and
`ota_pm_int2`. In the first hold the loop gain is 67 dB at 10 Hz, 65.8 dB at 1 kHz and 51.5 dB at
10 kHz, and it falls with a single pole from a few kilohertz to the unity-gain point. Earlier plots
showed a shelf near 40 dB from 3 to 30 kHz. The bench then injected the common-mode probe in the same
runs as the differential one, and the extracted OTA's unequal fold-node capacitances turned that
drive into a differential signal. The two loops are now probed in runs of their own.

### SNDR against input amplitude

![SNDR against input amplitude](model_sndr_sweep.png)

SNDR in the 4 kHz band against the amplitude of the input tone, from -80 to 0 dBFS, one line a
corner, with the specification's row at -6 dBFS marked. Model, corners tt, ss and ff, `make
model-sweep` on commit b68e517 (plotted by `make plots`).

### Spectrum of a -6 dBFS tone

![Spectrum of a -6 dBFS tone](model_spectrum.png)

Spectrum of 65,536 codes at 1.024 MHz for a -6 dBFS tone, with a four-term Blackman-Harris window
and the 4 kHz band marked. A sine at full scale reads 0 dBFS on its bin. Model, corner tt, `make
model-spectrum` on commit b68e517 (plotted by `make plots`).

### Layout

![OTA layout](ota_layout.png)

The OTA core with its mirror bias is drawn (`layout/ota.tcl`, `make layout`, picture by `make
picture`), 69,548 um2 with the 13 uA tail (`signoff run signoff/ota.toml`). Its input pair is placed
in a common-centroid ABBA order with dummies, and each row has its own guard ring.

The bootstrapped switch, the comparator, both capacitor banks and the adder are drawn the same way,
each by its own script in `layout/`, and every modulator bench simulates their capacitance
extractions. Each cell's own configuration (`signoff/NAME.toml`) checks DRC in the kit's KLayout deck
and in Magic's rules, LVS against its schematic, one row on the cell alone and one layout fault.

| cell | area (um2) | row on the cell alone |
|---|---|---|
| ota | 69,548 | gain at the swing edges, extracted |
| bootstrap | 3,322 | sampler THD |
| comparator | 30,236 | offset sigma over 30 samples |
| int1_bank | 37,681 | 2CD/Cs1 within 0.2 % of 2/3 |
| int2_bank | 12,923 | Cs2/Ch2 |
| adder | 22,498 | Ca1/Ca and Ca2/Ca1 |

The banks and the adder stand their switches at the array's edge beside the units they serve, so
the wiring on the OTA's virtual ground and output in the first hold stays within 90 and 350 fF a
side (74.7 and 218.6 fF, `wiring` bench on the extractions), and every phase and DAC line couples
to the two plates of a pair within 0.5 fF (0.28 fF). The CMFB, the references and the phase driver
are still schematics, so no area is given for the whole modulator.

![Comparator layout](comparator_layout.png)

![Bootstrap layout](bootstrap_layout.png)

![First integrator bank](int1_bank_layout.png)

![Second integrator bank](int2_bank_layout.png)

![Adder](adder_layout.png)

## Changes from the published design

Carvox follows the opamp-sharing modulator of D. Kanemoto, T. Ido and K. Taniguchi, "A High Dynamic
Range and Low Power Consumption Audio Delta-Sigma Modulator with Opamp Sharing Technique among Three
Integrators", IEICE Transactions on Electronics, vol. E95-C, no. 8, 2012 (Sections 2 and 3). That
design is a third-order audio modulator on 3.3 V devices, sampling at 6.144 MHz for a 20 kHz band.
We kept its single shared one-stage OTA, its passive adder, its 1.5-bit quantizer with thresholds
set against the adder's attenuation, its resistor degeneration of the NMOS current sources against
flicker noise and its data weighted averaging. Three things changed.

### Order two instead of three

The published loop shares one OTA among three integrators, with the second and third holding for a
quarter period each, and it needs a local feedback path from the third integrator to the second. At
OSR 128 in a 4 kHz band a second-order loop with a 1.5-bit quantizer leaves 1.1e-10 V² of
quantization noise at -6 dBFS, under half of the kT/C noise of a 1 pF Cs1, so a third integrator
would buy almost nothing against the 78 dB row. Dropping it removes the third integrator, its
capacitors and the local feedback, and frees the last quarter of every period. We use that quarter
to short the OTA's inputs and outputs and to refresh its switched-capacitor common-mode feedback, so
that each hold starts from a known state.

### 1.8 Vpp differential through bootstrapped switches

The published input is rail to rail, 6.6 Vpp differential on 3.3 V I/O devices. Carvox sits beside
the MCU's core logic on 1.8 V and uses only the kit's 1.8 V devices, so its input is 1.8 Vpp
differential around VDDA/2. Full scale is the DAC level, 2/3·VDDA, so that this input is at most
0.83 FS even at 1.62 V and the loop keeps room before it overloads. At 1.8 V a plain transmission
gate near mid-rail is close to cut-off at ss, -40 C and 1.62 V, and its resistance follows the
input, which distorts the sample. Each input switch is therefore bootstrapped, which holds its gate
a fixed voltage above the input it carries. The `sampler_thd` row holds the sampler to -80 dBc at
-1 dBFS at every corner.

### 1.024 MHz at OSR 128 for a 4 kHz band

The published modulator serves a 20 kHz audio band. Carvox serves voice and sensor signals in a
4 kHz band, and 1.024 MHz is 128 times its Nyquist rate. The lower rate gives the first integrator
450 ns and the second 225 ns to settle, so the one OTA works from a 13 uA tail, and the power row
(220 uW) is met with room. A power-of-two OSR also suits the sinc-cubed decimator that is to follow,
and a 2.048 MHz clock gives the four quarters from its two edges.

## Open items

These stand in `signoff/pending`, each with its best figure:

- OTA flicker noise is about three times its budget after three recorded attempts (`ota_flicker`, a
  `.noise` estimate), and the extracted OTA's input capacitance reads 0.314 pF a side at ff against
  0.3 pF.
- The model and the transistors, started from the same integrator states before the DC window,
  decide alike for tens of periods and then part where a sum lies within a few millivolts of a
  threshold. Their shares of zero codes differ by 0, 0.78 and 4.69 points at tt, ss and ff
  (`model_zero_codes`, at most 5, met), but by 6.25, 6.25 and 12.5 points in mismatch samples 2, 7
  and 8 and 0 to 4.7 in the other five (`model_zero_codes_mismatch`), in the clean-clone runs of
  commits 4149756 and 4c97c64 (drawn cells extracted, rest schematic). A code is 0.78 points. Their
  weighted means agree within 0.0481 % FS at tt, ss and ff (`model_agreement`, at most 0.5 %).
- At -0.5 FS and ss one decision just after reset, while the common modes still settle, reads 0 on
  a sum of about -80 mV (`startup_decision_negative`, from the loop's inner nodes; no row counts the
  start-up decisions of `modulator_dc_negative`). Its code is among those discarded. At +0.25 FS
  `decision_errors_startup` reads 0 at every corner and mismatch sample.
- At the corner crossings, the first hold's step error at ff devices with high resistance and
  capacitance (0.265 % against 0.2 %) and the OTA gain at the swing edge at ff, 85 C and 1.62 V
  (62.3 dB against 66 dB) miss (`make crossings`, commit 547f99c, OTA extracted, rest schematic). The
  step error there is read on p12t's falling edge, as `ota_step_int1` is everywhere, so it leaves out
  most of the static error.
- With VDDA at 1.98 V and VCCD at 1.62 V (ff), the modulator converts as before, but VDDA draws
  about 9 uA more than with both supplies at 1.98 V, because VCCD-level phases leave about 0.36 V
  of gate drive on PMOS devices whose sources sit on VDDA. The difference was read as 58.5 against
  49.6 uA (`modulator_dc`, OTA extracted) on the design before the 13 uA tail and the redrawn banks
  and adder, so those two currents are not the VDDA current of the design as it stands. The phase
  driver's first stage has no level shifter yet.
