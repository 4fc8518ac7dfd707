# Controller

`rtl/carvox_ctrl.sv` is checked as RTL by two Icarus benches and implemented on sky130_fd_sc_hd by the
stock OpenROAD flow. Both run as command benches of `signoff/carvox.toml`: `logic` prints the failed
checks and the unknown outputs after reset, and `flow` prints the routed block's slack and violations.
The timing that the benches hold the controller to is the datasheet's (section Timing).

## Closed-loop testbench

`tb/carvox_ctrl_tb.sv` runs the controller with the real-number model (`model/carvox_model.sv`, nominal
parameters, noise off) in a closed loop. The bench drives the 2.048 MHz clock itself and keeps a
reference of every output, which it compares with the controller in the middle of each half period.
Monitors add a failure whenever an output moves away from the edge where it may move. The run has two
segments, each after its own reset: 4096 sample periods of a +0.3 FS DC input, then 8192 periods of a
0.5 FS tone at 1.1 kHz. The second reset is asserted in Q2, while valid is high, so the asynchronous
reset is also seen in the middle of a period.

| check | what must hold |
|---|---|
| quarters | all low while rst_n is low and until the first rising edge after it rises, then one-hot in the order Q1, Q2, Q3, Q4, each for exactly half a clock period |
| edges | q moves only at clock edges, valid only at rising edges, and dacpol, code and reset only at Q4/Q1 edges (or when rst_n falls) |
| reset stretch | reset high until the eighth Q4/Q1 edge after rst_n rises, with the quarters running; under reset dacpol is 2'b01, code 0 and valid low |
| polarities | +1 gives 2'b11 and -1 gives 2'b00; zero codes give 2'b01 and 2'b10 in turn, 2'b01 first after reset, and a full-scale code does not move the pointer |
| code and valid | code is the decision registered at the Q4/Q1 edge (+1 is 2'b01, 0 is 2'b00, -1 is 2'b11); valid is high through the Q1 and Q2 after that edge, one pulse a period once out of reset |
| DAC balance | over the zero codes of a segment, the two elements are positive a number of times that differs by at most one |
| loop | the mean code of the DC segment, after 64 settling codes, is within 0.01 FS of the input, and each level is seen at least 200 times over the run |

The bench counts every failed check and prints `failures = N`. With `signoff sim signoff/carvox.toml
logic --corner tt` at commit b6a8a1a it read 0. That run's log (model figures) gives these values:

| segment | zero codes with element 0 / element 1 positive | integrator peaks y1, y2 |
|---|---|---|
| DC +0.3 FS | 1026 / 1025 | 0.262, 0.062 FS |
| tone 0.5 FS | 2015 / 2015 | 0.373, 0.124 FS |

The mean code of the DC segment was 0.30010 over 4032 codes. Over both segments, -1, 0 and +1 were
decided 2528, 6081 and 3679 times.

We tried the bench on fifteen slips made by hand in scratch copies of the RTL, with the model at
the same commit. Thirteen were caught with between 15 and 147,507 failures, for example a reset stretch
of 7 periods (30 failures), the reset value of dacpol swapped to 2'b10 (74) and decisions registered
on the falling edge (135,157). The other two do not change any output. One leaves the pointer alone
under the reset line, which rst_n has cleared already, and the other drops the running term from
q[0], which the cleared Gray state already holds low. The planted fault
`tests/faults/dwa_pointer_on_full_scale.patch` moves the pointer at every decision. Applied to a copy
at commit f93bb50, it gave `failures = 13571` in the same run.

## Reset test

`tb/carvox_ctrl_reset_tb.sv` starts the controller from an unknown state, with rst_n, cmphi and
cmplo unknown. It asserts rst_n after 2.3 clock periods, checks every output bit 1 ns after that and
in the middle of every half period for three clock periods, then releases rst_n and checks for 64
sample periods. The comparator inputs stay unknown while rst_n is low and follow a seeded sequence
after release. The whole sequence is repeated once while the quarters run. Every check that finds an
output with an x or z bit counts one, and the test prints `reset_unknown_outputs = N`. The same run
at commit b6a8a1a read 0.

## Flow

`flow/run.sh` runs `make finish` of OpenROAD-flow-scripts at `$FLOW_HOME` on `flow/config.mk` in
`build/flow`, on one thread, and `measure/flow_reports.py` reads the figures from the flow's own
metrics: the worst setup and hold slack of the final report (routed layout with OpenRCX parasitics,
both corners in one session), and the detailed router's DRC count and antenna-violating nets. It fails
unless the final SDC holds both derates and the final report has paths at both corners.

| setting | value |
|---|---|
| synthesis | Yosys with `read_slang`, from the SystemVerilog source |
| die, core | 80 um square, core 60 um square, so that the stock grid has two met4 and met5 straps |
| corners | slow: `ss_n40C_1v60`, fast: `ff_n40C_1v95` |
| derate | 0.95 early and 1.05 late, on cells and nets |
| repair margins | hold 0.2 ns, setup 0.1 ns |
| clock | 488.28 ns, 0.2 ns uncertainty |
| cmphi, cmplo | 0 to 120 ns after the falling edge that starts Q4 |
| rst_n | 0 to 48.8 ns after the rising edge |
| outputs | 0 to 48.8 ns (a fifth of a quarter) |

ss at 1.60 V and -40 C is the slowest library at or below the 1.62 V minimum supply. Of the fast
libraries, ff at 1.95 V and -40 C leaves the least hold slack, 0.100 ns on the first routed block
against 0.119 ns for ff at 100 C (OpenSTA on the routed database, one library at a time).

`signoff sim signoff/carvox.toml flow --corner tt` at commit b6a8a1a gave these figures from the
routed layout:

| figure | value | worst path |
|---|---|---|
| setup slack | 121.83 ns | cmphi to the DWA pointer, at slow |
| hold slack | 0.190 ns | reset_count[2] to dacpol[1], at fast |
| DRC violations | 0 | |
| antenna violations | 0 | |

The setup slack is what the 120 ns comparator budget leaves of the half period. The hold repair
added delay cells on rst_n, for the removal checks at the fast corner, and on the paths from the
reset counter and the pointer. The block has 134 cells
(13 flip-flops and 25 repair buffers) on 996 um², 29 % of the core. The flow took 100 s of wall time.
The flow's own KLayout DRC (`make drc` on the same build) also found no violation, but the bench does
not run it. The flow's `make lvs` fails as installed and is not used.
