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

The figures below come from `signoff run signoff/carvox.toml` as `.ci/run` runs it on a clean clone of the first commit (SIGNOFF OPEN, 17 minutes of wall time on 8 cores). The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and capacitance). Rows marked pending are not built yet and are listed in `signoff/pending`.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| sndr | at least 78 dB | not built | | | pending |
| sndr_stretch | at least 84 dB | not built | | | pending |
| dc_accuracy | at most 1 % FS | 0.168 | 0.0236 | 0.24 | schematic |
| dc_accuracy_mismatch | at most 1 % FS | 8 seeds: 0.385, 0.193, 0.145, 0.12, 0.192, 0.409, 0.625, 0.0719 | | | schematic |
| model_agreement | at most 0.5 % FS | not built | | | pending |
| main_function | at most 1 % FS | 0.12 | 0.289 | 0.528 | schematic |
| main_function_typical | at most 1 % FS | 0.414 |  |  | schematic |
| analog_power | at most 220 uW | 58.7 |  |  | schematic |
| analog_power_stretch | at most 150 uW | 58.7 |  |  | schematic |
| ota_gain | at least 66 dB | 74.4 | 75.6 | 71.2 | schematic |
| ota_pm_int1 | at least 60 deg | 87.6 | 88.1 | 86.9 | schematic |
| ota_pm_int2 | at least 60 deg | 83.1 | 84.2 | 81.4 | schematic |
| ota_cm_pm | at least 60 deg | 66.4 | 66.9 | 65.7 | schematic |
| ota_step_int1 | at most 0.2 % | 0.0588 | 0.0951 | 0.0424 | schematic |
| ota_step_int2 | at most 0.2 % | 0.0023 | 0.000999 | 0.00885 | schematic |
| ota_startup | at most 20 mV | 0.539 | 3.63 | 7.58 | schematic |
| sampler_thd | at most -80 dBc | -132.1 | -138.1 | -124.6 | schematic |
| logic_bench | at most 0  | not built | | | pending |
| logic_reset | at most 0  | not built | | | pending |
| flow_setup_slack | at least 0 ns | not built | | | pending |
| flow_hold_slack | at least 0 ns | not built | | | pending |
| flow_drc | at most 0  | not built | | | pending |
| flow_antenna | at most 0  | not built | | | pending |
| comparator_offset (sigma, 30 seeds) | at most 2 mV | 2.15 | | | schematic, missed |
| cpu_per_period (printed only) | at most 2 s | 1.76 | 1.41 | 1.65 | ngspice CPU |

Every figure above comes from a schematic (xschem netlists of the leaf cells with estimated wire loads
and MIM bottom-plate parasitics); no block is drawn or extracted yet, and the model does not exist yet.
The rows that the specification wants on the extracted OTA or on the model stay open in
`signoff/pending`, with the reason for each.

The whole circuit costs this much CPU per sample period in ngspice 45, measured by `modulator_cpu`
(20 periods after the supply ramp, +0.25 FS input, trapezoidal integration with the tolerances in
`signoff/carvox.toml`):

| run | tt | ss | ff |
|---|---|---|---|
| `modulator_cpu`, 20 periods | 1.76 s | 1.41 s | 1.65 s |
| `modulator_dc`, 160 periods | 1.69 s | 1.53 s | 1.70 s |
| `modulator_dc`, 8 mismatch seeds at tt | 1.41 to 1.98 s | | |
| `modulator_dc_negative`, 160 periods | 1.55 s | 1.38 s | 1.65 s |
| `modulator_sine`, 415 periods | 1.56 s | | |

These come from the same CI run, eight simulations sharing the machine, so they vary by about 20 % with the load. Before the long benches were written, the first 20-period run at tt cost 5.6 s a period (gear integration, 4 ns maximum step). The decks were changed as `doc/design_notes.md` describes, and the 20-period runs then read 1.72 s at tt, 1.44 s at ss and 1.52 s at ff (`signoff sim` of `modulator_cpu` at each corner, one run at a time beside other work).

The long benches set `minutes` at about twice their measured time.

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every transistor bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the controller, compiled for d_cosim |
| Magic 8.3 | draws the OTA core from `layout/ota.tcl` with the kit's device generators; `signoff` extracts it |
| Netgen | LVS of the drawn OTA, run by `signoff` |
| KLayout, and `$PYTHON_EXE` with its klayout module | DRC of the drawn OTA, run by `signoff`; the layout pictures (`make picture`) |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols, Magic technology and device generators |
| Python 3 with NumPy | the measurement scripts |

## Building and testing

`make test` is the test command. It netlists every leaf cell, compiles the controller, runs the
measurement tests (`python3 -m unittest discover -s tests -p 'test_*.py'`) and then `signoff run` on
each configuration in `signoff/`. While the specification is not fully built, that run ends in
SIGNOFF OPEN: everything that fails is listed in `signoff/pending`. `.ci/run` installs what the build
uses on a fresh machine and calls `make test`.

| target | what it does |
|---|---|
| `make netlist` | xschem netlists of the nine leaf cells into `build/netlist`, and the controller |
| `make layout` | the OTA core with its bias, drawn by Magic into `build/layout/ota.gds` |
| `make picture` | `doc/ota_layout.png` and `doc/ota_pair.png` from that layout |
| `make sim` | the -6 dBFS tone through the whole modulator at tt, with its figures |
| `make unit` | the measurement tests |
| `make signoff` | `signoff run` on each configuration: `signoff/carvox.toml` (the whole modulator) and `signoff/ota.toml` (the drawn OTA alone: DRC, LVS, one row and a layout fault) |
| `make crossings` | each block's shortest bench at the four corner crossings of `doc/crossings.md`, outside the sign-off run |

## Design

| cell | file | contents |
|---|---|---|
| ota | `xschem/ota.sch`, drawn in `layout/ota.tcl` | PMOS-input folded cascode on low-threshold devices, res_high_po degeneration of the NMOS sinks, mirror bias from a 2 uA bench current; the layout puts the input pair in a common-centroid ABBA order with dummies, the degenerated sinks in one matched row and guard rings round each row |
| cmfb | `xschem/cmfb.sch` | switched-capacitor common-mode feedback (Cc 50 fF, Cr 100 fF), refreshed in Q4, and in Q2 as well while reset is asserted |
| bootstrap | `xschem/bootstrap.sch` | one bootstrapped NMOS sampling switch |
| int1_bank | `xschem/int1_bank.sch` | Cs1 (1 pF), Ch1 (2.67 pF), two DAC elements of 0.327 pF, their switches and the Ch1 reset |
| int2_bank | `xschem/int2_bank.sch` | Cs2 (0.33 pF), Ch2 (1 pF), the Ch2 reset and the Q4 shorts |
| adder | `xschem/adder.sch` | Ca (100 fF), Ca1 (267 fF) and Ca2 (800 fF) from equal 33.3 fF units, and the summing-node reset to VSUM |
| comparator | `xschem/comparator.sch` | four-input preamplifier (ports inp, inn, refp, refn; bias from `ibias`, cascodes at `vcasc`) in front of a StrongARM latch and an SR latch |
| references | `xschem/references.sch` | res_high_po ladder of about 300 kohm for VCM, VCMI, VSUM (the summing-node level), the two thresholds and VCASC, with MIM decoupling |
| phase_driver | `xschem/phase_driver.sch` | delay taps, non-overlap and early phases, buffers for every switch gate |
| carvox_analog | `spice/carvox_analog.spice` | the upper level joining the leaves |
| carvox_ctrl | `rtl/carvox_ctrl.sv` | quarters, reset stretch, DWA pointer, DAC polarities, code and valid |

Every leaf cell is a hand-maintained xschem schematic, with the reason for each size written beside
its device. The OTA core is also drawn: `layout/ota.tcl` places the kit's Magic device generators in
rows and wires them itself, and `signoff/carvox.toml` simulates its capacitance extraction in every
bench that holds the OTA. `crossings/carvox_crossings.toml` adds the passive crossings to the sign-off
corners for `make crossings`. The design review of the plan is kept in `doc/design_review.rst`, the
failures met while building it in `doc/design_notes.md`, and the crossing figures in
`doc/crossings.md`.
