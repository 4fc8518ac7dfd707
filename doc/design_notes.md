# Design notes

Failures met while building the first cut, each with its cause and the fix that went in. Figures name the
run that showed them, and all come from schematics.

## Phase driver

**Every phase came out inverted.** Each delay tap was a slow inverter followed by two squaring
inverters, three inversions in all, so `r12_d1` was the complement of `r12`. The tap now has an even
number of inversions. Seen in the phase timing run at tt (`p12` high during Q3 and Q4).

**p12 and p3 overlapped by 8 ns at tt.** A long-channel inverter pulls up through its PMOS far more
slowly than it pulls down, so falling edges of `r12` took about twice as long through a tap as rising
ones, and Ch1 was still on the OTA when Ch2 joined. Each tap is now two slow stages in a row, so every
edge sees one slow rise and one slow fall.

**Only 1.8 ns between p12 falling and p3 rising at ss.** `p12` and `p3` came from different delay
chains, and the gap was the difference of two chains plus buffers. `p3` is now also gated by the last
tap of the `r12` chain, which cannot fall before `p12` has. The gap is 25 ns at ss, 15 ns at tt and
11 ns at ff (phase timing run with the controller through d_cosim).

## Simulation cost

**5.6 s of CPU per sample period, against a 2 s budget.** The first 20-period run at tt (gear, 4 ns
maximum step, 220-device phase driver) spent about 1000 time points a period, most of them on the
slow edges of the delay taps. Trapezoidal integration with `abstol=1e-10`, `chgtol=1e-13`,
`vntol=1e-5` and `reltol=2e-3`, a 25 ns maximum step between edges and a phase driver with five taps
instead of eight bring it to 1.6 s (`modulator_cpu` at tt). The DC run at -0.5 FS reads 0.12 % FS at
1.47 s a period with these settings (`modulator_dc_negative` at tt).

**KLU takes a third off the CPU.** With `klu` added to the sign-off's ngspice options, a 20-period
`modulator_cpu` run at tt cost 1.82 s a period against 2.70 s without it (scratch copies of the deck
run side by side), and 1.56 s with the option in `signoff/carvox.toml`. `modulator_dc_negative` at ff
read 0.454 % FS with and without it.

**At ff the simulator, not the latch, missed a decision.** `modulator_dc_negative` at ff read one
decision error, 11.95 mV beyond the upper threshold, at reltol 2e-3. At that strobe the preamplifier
output was 45 mV the right way, and the latch still fell the other way. Scratch copies of the bench at
ff: a 5 ns maximum step gave no error and a worst disagreement of 8.0 mV; reltol 5e-4 gave none and
0 mV at 3.98 s a period against 2.7 s; with KLU, reltol 2e-3 gave none and 8.2 mV at 1.75 s a period,
and reltol 1e-3 none and 0 mV at 2.49 s. After the reference ladder was stiffened the same bench with
KLU read one error again (11.04 mV), and `trtol` of 1 or 2 changed nothing. A tighter tolerance
everywhere costs more than CI's 30 minutes hold, so the loop benches instead get time points where
the decision happens: a source in `benches/modulator.inc` with a corner every 2 ns from 750 to 830 ns
after the start of each period gave no error and 0 mV at ff at 2.29 s a period against 1.86 s, and
every 4 ns from 752 to 824 ns gave no error and 0 mV at ff, and 0.05 mV at tt against 4.8 mV
without it, at 2.33 s a period against 2.26 s at tt (scratch copies of `modulator_dc_negative` run
side by side). The 4 ns source is kept. The DC error is the same with and without it (0.454 % FS at
ff, 0.119 % at tt), but the first integrator's peak moved from 0.39 to 0.24 FS at tt, because the
limit cycle follows each decision. The quantizer benches, which resolve the trip themselves, run at
reltol 1e-4.

**The quantizer bench ran past its 20 minutes at ff.** In the first sign-off run after the merge, the
quantizer bench (both thresholds, 364 periods at reltol 1e-4 and a 5 ns maximum step) took 695 s at tt
and 614 s at ss and had not finished after 20 minutes at ff. ngspice's counts over the first 8 us of
a scratch copy: 23.5 Newton iterations a time point at ff against 5 at tt, and 117 s of CPU against
18 s; without the two comparators, 9 s. A looser reltol (3e-4 and 2e-3), gear integration, itl4 of 40,
1 pF on ibias and 10 fF on each latch tail did not help. A 1 ns maximum step brought the 8 us to 33 s
at ff, but made the whole run slower at every corner. `rshunt=1e12`, a 1 Tohm resistor from every
node to ground (1 pA at 1 V), brought it to 12 s and 5 iterations a point at ff, so some comparator
nodes held only by leakage in reset were what Newton could not settle (the SR latch's stack node
read 1.66 V with both its devices off). The quantizer deck sets it. The bench is also split into
`quantizer_high` and `quantizer_low`, one threshold each (192 periods), with its rows split the same
way, so that neither run holds the sign-off's longest path.

**The model's block simulations held half the sign-off.** Every `modulator_dc` and `model` run
repeats them at its own corner and sample, and they came to about half of the 30,000 s summed over
a clean-clone run. `ota_step` now takes both signs in one modulator after a 16-period reset, with
two periods of reset between the signs. An 8-period reset was too short: under reset VCM falls to
0.75 V and the output common mode to 0.49 V at period 7, both settle only by period 13, and the first
sign read 2.33 % against 0.81 % (first drawing, tt). The model's thresholds come from a binary
search on the 0.01 FS grid, and the quantizer benches sweep each path in a coarse and then a fine
pass. The README's "Where the CI time goes" gives the figures before and after.

**The loop's charge tolerance held half its time points.** ngspice's counts over 20 periods at +0.25
FS and tt (a copy of the clean-clone `modulator_dc` deck, `rusage all`): 12,818 time points, 2,657 of
them rejected, 4.6 Newton iterations a point and 72 % of the CPU in device evaluation, with the
project's `chgtol=1e-13`. Copies with one option changed, run side by side: `trtol=10` changed nothing
(the same counts), `abstol=1e-9` nothing useful, `bypass=1` took a quarter off but moved the output
common mode by up to 1.1 V and flipped 13 codes, and `chgtol` of 3e-13, 1e-12 and 1e-11 gave 9,215,
6,170 and 4,454 points for 67, 46 and 45 s against 81 s. Against a run at reltol 1e-3 and chgtol 1e-14
(which a run at reltol 2e-4 matches within 0.07 mV) the first integrator's state at the 19 strobes
differs by at most 1.8 mV with the project's tolerance and 0.95 mV with 1e-12. Over the whole 160-period
record at tt the row reads 0.0488 % FS with the project's tolerance, 0.0250 % FS with 1e-12 and
0.0248 % FS with the tight one (1460 s of CPU against 480 s with 1e-12), with no decision error in
any. The whole-loop runs at steady state (`modulator_dc`, `modulator_dc_negative`, `modulator_sine`,
`overload`, `modulator_cpu`) therefore include `benches/loop_tolerance.inc`, which sets 1e-12. The
start-up benches do not: `ota_startup` at ss read 9.20 mV with 1e-12, 6.29 mV with 1e-13 and 6.03 mV
with the tight tolerance, since the common modes come up from the supply ramp through small currents.
The block benches keep the project's tolerance too: the threshold search read the Ca2 path's gain
8.099 against 8.128 at ff with 1e-12, and the switch residuals moved by up to 0.08 mV at ss.

**The comparator's ramp was ten times finer than it needed to be for most of its length.** The
offset bench climbed 0.1 mV a strobe over 17 mV, 170 strobes for each of 30 seeds. It now climbs 1 mV
a strobe to find the trip, then 0.1 mV a strobe from 1.2 mV below it on the old ramp's levels, two
runs of 38 us where there was one of 190 us. The 30 seeds' sigma read 1.530087 mV against 1.530086 mV
at tt and the drawn comparator's offset 0.41678 against 0.41679 mV at ff; a signoff sim of the 30
seeds took 141 s against 485 s.

**CI ran past its two hours on a slower machine.** The clean-clone run of commit 84f3e0f took
7672 s, with every simulation two to three times as slow as before. Of that, about 640 s went on the
measurement tests and the drawn cells' configurations before the modulator's sign-off, and 1213 s on
a faults stage that kept two to four of eight processors busy, because the `model` bench ran its four
block decks one after another. The decks now run side by side, the tests run beside the sign-off and
the cells' configurations in the faults stage, and the next run on the same machine took 6714 s with
the same figures (README, "Where the CI time goes").

**The step deck keeps its 1 ns maximum step.** It holds 24,360 of the deck's time points, most of
them in the 16 reset periods, so we tried larger steps with extra time points only from the start of
the first record. Scratch copies of the clean-clone `ota_step` deck of commit 84f3e0f at tt, run
five at a time, read the first and second holds' errors as below. A 0.5 ns maximum step is the
reference.

| time points | first hold | second hold | CPU |
|---|---|---|---|
| 0.5 ns maximum step | 0.00049 % | 0.0190 % | 281 s |
| 1 ns maximum step, kept | 0.0045 % | 0.0203 % | 162 s (alone) |
| 25 ns maximum step, a corner every 2 ns from the first record | 0.0021 % | 0.0197 % | 121 s |
| 25 ns maximum step, a corner every 4 ns from the first record | 0.0080 % | 0.0229 % | 91 s |
| 25 ns maximum step, no corners | 0.0007 % | 0.0242 % | 84 s |

The first hold's figure scatters between 0.0005 and 0.008 % with the time points, because it is read
on p12t's edge (the note below the README's results table), and the second hold's moves by up to
0.005 %. A quarter off one block deck did not pay for moving both rows and the model's settling
parameter, so the 1 ns step stays.

**Three benches simulated the same block decks.** At tt, ss and ff the `model` bench, `modulator_dc`
and `ota_step` each simulated the model's block decks, and their decks differ only in the title, the
comment lines and the paths of the kit header and the netlist. In the clean-clone run of commit
37d288d the folders of `model` and `modulator_dc` at tt held the same parameters, threshold record
and step records byte for byte, and the decks took about 700 s of each `modulator_dc` run at those
corners after its loop (1810 to 2027 s in all) and most of each `ota_step` run (338 to 439 s). The first run
to finish such a deck now keeps its log and records in `build/block_cache`, under a hash of what
ngspice reads, and later runs copy them (`benches/model_parts.sh`). A `signoff sim` of `model` at tt
and then of `ota_step` and of `modulator_dc` at tt (its nominal run alone) copied all four decks into
`modulator_dc` and the step deck into `ota_step`, and printed the same figures as that CI run, but
for `model_gap_pct_fs`, which read 0 against 5.6e-15 % FS. The `modulator_dc` run took 1266 s, of
which 1256 s were its loop. In the clean-clone run of commit 4c97c64 every `ota_step` run took at most
4 s, the spec stage 5459 s against 5882 s and the whole run 6341 s against 6714 s, with the same
figures (README, "Where the CI time goes").

**Where the loop's CPU goes.** A copy of the clean-clone `modulator_cpu` deck at tt (22 us, ngspice's
`rusage all`, alone) took 6170 time points and 31,982 Newton iterations, 5.2 a point, in 78.5 s, of
which 56.4 s were device loads and 12.3 s factoring, for 3006 equations. A `perf` profile of the
transient, past the netlist's set-up, put 89 % of the time in ngspice itself and 8 % in the maths
library's exp and log; the controller's cosimulation took under 0.2 %. A 10 us copy that wrote its
time points had 263 a period after 4 us, 43 % of them between 725 and 825 ns of the period, where
the decision corners of `benches/modulator.inc` are. Copies of the 22 us deck with one change, five
at a time (CPU seconds): the deck as it is 134.5, trapezoidal integration 115.4, no decision corners
119.6, a corner every 8 ns in place of 4 119.4, reltol 3e-3 130.7. Each gave the same codes as the
deck as it is in the record's 10 valid periods, with the summing node at 0.76 of each period within
0.67 mV (no corners), 0.044 mV (8 ns), 0.81 mV (trapezoidal) and 1.0 mV (reltol 3e-3) of it. None
was run over the rows' 160-period records at the three corners, so none is kept yet; the decision
corners are there because a looser step missed a decision at ff (above). With glibc's transparent
huge pages for ngspice's heap the same copy took 130.0 s against 124.2 s beside it, so that was not
kept either.

**A period count read one low.** `floor()` of a period count that a B-source solves can land just
under a whole number, which moved the threshold search's sweep index by a period and lost a level.
Every count is now rounded as `floor(x + 0.5)`.

**The fine pass needs a run-up.** At tt the Ca2 path decided 0.50 FS short of the low threshold
after 0.49 FS and beyond it after 0.51 FS, with sums 9 uV apart, because each decision leaves the
latch and the node a little history. A fine pass that went straight back to the last short level
moved the path gap from 0.98 to 1.07 mV. It now starts 0.015 FS back with one run-up period, and the
trip is read from the fine pass alone, where each level follows the one 0.0025 FS before it as in
the old sweep.

## OTA and common-mode feedback

**A standard PMOS input pair does not fit under VCMI at ss.** At -40 C it needs about 1.2 V of
source-gate voltage, so with the inputs at 0.49 V its source would sit above the 1.62 V supply. The
pair is on pfet_01v8_lvt (0.66 V at ss), which leaves 0.48 V across the tail.

**The NMOS cascode left saturation at the low end of the swing at ss.** With the folding nodes at
0.50 V, gain fell to 51 dB at VCM - 0.26 V. A smaller vbnc resistor and wider sinks put the folding
nodes at 0.33 to 0.37 V, and gain at the swing edge is now 71.6 dB at ss. The cost is the gain at ff,
71.2 dB against the 72 dB aim.

**Offset and flicker noise were both over budget in the first cut, and flicker noise still is.** The
first cut read 1.57 mV of offset sigma over 30 seeds (`ota_offset`, schematic) and 1.05e-10 V2 of
in-band flicker noise at tt against 3e-11 V2 (`ota_ac`, schematic). `ota_ac` integrates the .noise
input density from 10 Hz to 4 kHz, takes off the white floor read at 1 MHz and refers the rest to
the modulator input through (Cs1 + 2 CD + Cin)/Cs1, about 1.95. The 10 Hz edge lies below the first
bin of a 65,536-sample record. Three attempts were made, each checked with `ota_ac` at tt, ss and ff
and with `ota_offset` over 30 seeds at tt:

| attempt | change | offset sigma | flicker tt / ss / ff | gain at swing edge tt / ss / ff | Cin tt / ff |
|---|---|---|---|---|---|
| first cut | pair 100/1.2, sources 40/8 | 1.57 mV | 1.05e-10 / 8.2e-11 / 1.25e-10 | 71.7 / 68.7 / 69.9 dB | 0.289 / 0.312 pF |
| 1 | sources, tail and their diodes at four times the area (L=16) | 1.54 mV | 9.5e-11 / 7.5e-11 / 1.15e-10 | 71.3 / 69.3 / 68.9 dB | 0.289 / 0.312 pF |
| 2 | pair 220/0.6 with NMOS cascodes at L=2 | 1.48 mV | 7.7e-11 / 6.5e-11 / 9.4e-11 | 68.2 / 66.2 / 66.6 dB | 0.295 / 0.312 pF |
| 3, kept | pair 148/0.8, as drawn and extracted | 1.46 mV | 9.6e-11 / 8.1e-11 / 1.11e-10 | 70.0 / 67.2 / 68.8 dB | 0.295 / 0.314 pF |

Attempts 1 and 2 are schematic figures; attempt 3 is the extracted layout. Shaping the pair at a
given input capacitance hardly moves the offset: from 60/2 to 400/0.4 the product of offset sigma and
the square root of Cin stayed at 0.82 mV pF^0.5 in the schematic. Short pairs cut flicker noise, but
their drain conductance pulls the gain at the swing edge down (240/0.6 read 64.8 dB at ss), and
cascodes of L=3 to win it back took the common-mode margin to 59.9 degrees at ss. The kept pair at
L=0.8 is a compromise between the two. Attempt 2 had the lowest flicker noise but left 0.2 dB of gain
margin at ss before any wiring was extracted.

The offset row reads 1.46 mV on the extracted OTA, whose pair is 32 separately drawn fingers, while
the schematic's single device reads 1.56 mV over the same 30 seeds. The two are different draws of the
same statistics, and 30 seeds only fix a sigma to about 13 %. The area scaling of the table puts the
true sigma near 1.5 mV, so this row has no margin, and a smaller pair would lose it.

**Flicker noise stays at three times its allowance.** The per-device .noise contributions at tt
(schematic, 10 Hz to 4 kHz) put 43 % in the sinks, 41 % in the input pair, 10 % in the top sources
and 6 % in the NMOS cascodes. The pair alone therefore gives about 3.9e-11 V2, over the whole
3e-11 V2 allowance, and it cannot grow because of the 0.3 pF input capacitance of DR7. The sinks
cannot change either. The refresh of the SC CMFB sets cmc to vbcm plus the output common-mode error,
so the sinks must stay exact copies of the master diode M13 with its degeneration (five units of
M13 and one resistor unit), and M13 stays as it is since the quantizer's preamplifiers may mirror
from `ibias`. The allowance needs a larger input capacitance budget, a different split of the noise
budget or chopping, which are all changes of the architecture. The row `ota_flicker` is pending with
the kept design's figure, 1.11e-10 V2 at ff (9.6e-11 V2 at tt, extracted).

**The extracted OTA's common mode sat 5 to 10 mV low.** With the top sources in 20 um fingers and
their diode M15 in 16 um fingers at exactly 0.0625 uA/um, `ota_ac` read -5.1, -10.2 and -1.3 mV of
output common-mode error at tt, ss and ff, and `ota_startup` 6.2, 11.8 and 15.6 mV. M15 is 0.5 um
narrower now, which reads -1.2, -6.3 and +2.4 mV in `ota_ac` and 2.3, 8.0 and 11.9 mV in
`ota_startup` (extracted OTA). The first cut read 0.5, 3.6 and 7.6 mV there, so the row has less
margin than before. Most of the error at ff is the VCM drift listed as `vcm_leakage`.

**At ff, 85 C and 1.62 V the swing edge runs out of headroom.** `ota_ac` at that crossing reads
62.3 dB at VCM ± 0.30 V a side against 68.2 dB at the quiescent point (extracted OTA; the schematic
reads the same). An operating point of the schematic there shows why. With vop at 1.11 V the PMOS
cascode M7 has 0.243 V across it for a saturation voltage of 0.164 V, and its output conductance
rises from 0.89 to 3.45 uS. With von at 0.51 V the NMOS cascode M10 has 0.195 V for 0.090 V and rises
from 0.56 to 1.36 uS, while the sinks M11 and M12 sit 41 mV above their saturation voltage at every
output level, behind the 0.138 V of their degeneration. Three scratch changes of the schematic at
that crossing did not reach 66 dB. M7 and M8 at twice the width gave 63.8 dB, every vbp device
(the tail, the top sources and their mirror) at twice the width 63.7 dB, and both together 64.1 dB.
Wider sinks gave 61.2 dB, and the cascode bias resistors R15 and R16 are already at the best length
of those swept (250 to 450 um of R16 gave 51.8 to 60.7 dB). The stack needs the degeneration's
0.138 V back, which the flicker row cannot spare, so the case stays listed as `crossing_ota_gain_swing`.

**With ff devices and high capacitance the first hold slews for half its length.** `ota_step` at the
crossing `ff_rc_high` reads 0.265 % at the end of the first hold with the extracted OTA and 0.200 %
with the schematic's. The extracted record shows the output slewing at about 3.3 V/us for the first
250 ns of the 480 ns hold, and then settling with a 49 ns time constant, against the 31 ns of the
budget, because the extraction adds the fold nodes' capacitance. A scratch copy of the schematic
with the tail at 13 uA in place of 10 uA (M3 and M4 at 104 um) reads 0.0088 % there, for about 5 uW
more. That change moves every OTA row and the drawn OTA, and has not been made, so the case stays
listed as `crossing_ota_step_int1`.

**The SC CMFB has no DC path for the AC bench.** A 1 Tohm helper on cmc let switch leakage move the
output common mode by 65 mV, so the AC bench holds cmc through 1 Gohm at the level the refresh settles
to. The summing-node series capacitors also floated and made the matrix singular, so each has 1 Tohm
to VCM in that bench. `.noise` aborts while a save list is set, so the bench clears it first.

## OTA layout

The OTA core with its mirror bias is drawn by `layout/ota.tcl`, which Magic runs with the kit's
magicrc (`make layout`, into `build/layout/ota.gds`). Every device comes from the kit's own Magic
generators, and the script places them in rows and wires them itself:

| row, from the bottom | devices | well and ring |
|---|---|---|
| 0 | R1 to R7 and R9 to R13 as 1.41 x 68.5 um units, interleaved with a dummy at each end, then R8, R14, R15 and R16 as snakes; C1 to the left | p tap ring on vssa |
| 1 | M11 and M12 as five W=5 L=4 units each in a common-centroid order, M13 between M16 and M14 in the middle, a dummy at each end | p tap ring on vssa |
| 2 | M9 and M10 with their replica M19 between them | p tap ring on vssa |
| 3 | M7 and M8 with their replica M17 between them | n well and ring on vdda |
| 4 | input pair, ABBA ABBA ABBA ABBA of two-finger units with a dummy at each end | own n well and ring on tail |
| 5 | M5 and M6 on either side of their diode M15, then M18 | n well and ring on vdda |
| 6 | the tail halves M3 and M4 | n well and ring on vdda |

Each source and drain strip leaves its row downwards on metal2 and each gate strap upwards, to a
metal3 track in the channel between rows. A net that reaches more than one channel climbs a metal4
riser on the right, and the few local nets with pins on both sides of a channel meet on a metal2 jog
on the left. The ports are labelled on those tracks and risers. `doc/ota_layout.png` shows the whole
cell and `doc/ota_pair.png` the pair row with its unit order (`make picture`).

The kit's generator draws res_high_po only at fixed widths, so the 1.38 um resistor units became
1.41 x 68.5 um, which keeps 16 kohm. The snake lengths were chosen so that the extracted lengths
match the schematic within 0.2 %. The common-mode error above comes from these drawn proportions.

**A 40 um finger put P diffusion 16 um from the nearest tap** (LU.3 in Magic's rules). The sources
are now drawn in 20 um fingers and split over two rows.

**The extracted input capacitance was 37 fF higher than the schematic's**, mostly gate to tail and
gate to drain wiring inside the pair row, with 4 fF between the vgp and vgn tracks. The input tracks
are spread to a 2.4 um pitch and the pair shrank from 164 to 148 um, which gives 0.295 pF at tt. At
ff it reads 0.314 pF, over the 0.3 pF of DR7, and is listed.

The extracted OTA meets every locked OTA row (`signoff sim signoff/carvox.toml BENCH --corner C`,
extracted netlist, after the last change of M15):

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| ota_gain | at least 66 dB | 72.2 | 73.1 | 69.9 |
| ota_gain_swing | at least 66 dB | 70.0 | 67.2 | 68.8 |
| ota_pm_int1 | at least 60 deg | 84.4 | 85.0 | 83.5 |
| ota_pm_int2 | at least 60 deg | 76.2 | 77.5 | 74.4 |
| ota_cm_pm | at least 60 deg | 66.7 | 66.0 | 68.5 |
| ota_step_int1 | at most 0.2 % | 0.061 | 0.122 | 0.046 |
| ota_step_int2 | at most 0.2 % | 0.015 | 0.007 | 0.021 |
| ota_startup | at most 20 mV | 2.3 | 8.0 | 11.9 |
| ota_offset (30 seeds) | at most 1.5 mV | 1.46 | | |
| ota_flicker | at most 3e-11 V2 | 9.6e-11 | 8.1e-11 | 1.11e-10 |
| input capacitance (DR7) | at most 0.3 pF | 0.295 | 0.277 | 0.314 |

The extracted OTA raises the CPU cost of a sample period to 2.03 s at tt and 1.70 s at ss
(`modulator_cpu`, 20 periods, one run at a time beside other work), against 1.76 s and 1.41 s with
the schematic OTA in the first CI run. The tt figure is over the 2 s budget. A 160-period DC run
now costs 339 s of CPU (`modulator_dc`, mismatch sample 8 at tt, which read 0.072 % FS). On a machine
loaded with other runs, `modulator_dc` at tt with its eight mismatch samples and
`modulator_dc_negative` at tt did not finish within their 8 minutes, so these figures were not
measured. The long benches keep their `minutes`; twice the measured time would be 11 minutes.

A 60-period run of `modulator_cpu` at tt with the extracted OTA and the first-cut quantizer, before
its rebuild, with the summing nodes, the hold capacitors, the outputs and the decisions saved, showed
the quantizer fault of DR14 unchanged: 18 of
46 decisions disagree with the sampled sum by more than 10 mV beyond a threshold, and the first
integrator reached 0.63 FS. The same run with the first-cut OTA gave 16 of 46 and 0.94 FS. The
output common mode fell by 0.5 V when the reset was released and was back within 10 mV 17 periods
later, before the DC rows start to count.

## Comparator and bootstrap layout

The comparator and the bootstrapped switch are drawn like the OTA, by `layout/comparator.tcl` and
`layout/bootstrap.tcl` (`make layout`). Each row sends one kind of terminal down and the other up on
metal2 to metal3 tracks in the channels, and a net that reaches several channels climbs a metal4
riser on the right. In the comparator script the tracks and risers follow from the device lists.

| comparator row, from the bottom | devices | ring |
|---|---|---|
| 0 | the ten degeneration units (1.41 x 68.5 um) interleaved a b b a a b b a a b with a dummy at each end | p tap on vssa |
| 1 | the two 380 um load snakes | p tap on vssa |
| 2 | Mtaila and Mtailb between two dummies | p tap on vssa |
| 3 | the four inputs as two 5.5 um units each, A B C D D C B A (inp, inn, refp, refn) with a dummy at each end, gates down | p tap on vssa |
| 4 | Mcasp, the clamps, Mcasn; Cpp and Cpn to the left | p tap on vssa |
| 5 | Mlatchinp, Mtail, Mlatchinn, gates down | p tap on vssa |
| 6 | the cross-coupled NMOS; Cop and Con to the left | p tap on vssa |
| 7 | reset devices and cross-coupled PMOS, mirrored about the middle | n well and ring on vdda |
| 8, 9 | output buffers and the SR latch, NMOS then PMOS, mirrored | p tap, then n well and ring |

Because the input row sends its gates down and the latch input row too, pp and pn use channels 2 to 5
only and the regeneration nodes op, on, dp and dn channels 6 to 10, with two tap rings between them.
The bootstrap has one NMOS row with Mswitch at the right end beside the out riser, one PMOS row with
the top-plate well beside Mkeep's own well on vdda, and Cboost below and left of both, with its
metal3 bottom plate on the bottom node. `doc/comparator_layout.png`, `doc/comparator_inputs.png` and
`doc/bootstrap_layout.png` show them (`make picture`).

| cell | area | DRC (KLayout and Magic) | LVS | row of its own configuration |
|---|---|---|---|---|
| comparator | 30,236 um2 | clean | matched | `comparator_offset_drawn`, at most 2 mV |
| bootstrap | 3,322 um2 | clean | matched | `sampler_thd_drawn`, at most -80 dBc |

The comparator's configuration also plants a layout fault, a refp unit of the input row with its
gate on inp (`tests/faults/comparator_unit_on_signal_gate.patch`), which LVS must refuse. It does
(`signoff run signoff/comparator.toml --only faults`).

**Devices of 0.15 um length broke the spacing rules.** Their strips lie 0.44 um apart, so the OTA's
0.32 um contact pads were 0.12 um apart on metal1 and metal2, the via2 pads sat 0.11 um from the
neighbouring drop, and a gate contact placed 0.185 um below the top edge came 0.15 um from the strip's
local interconnect. Both scripts draw 0.26 um strip pads, 0.28 um metal2 under via2 and the gate
contact on the generator's poly contact, 0.165 um from the edge.

**The comparator's resistors and regeneration loads changed to drawable devices.** The kit's generator
draws res_high_po only at fixed widths, so the degeneration units became 1.41 x 68.5 um in the
schematic, as in the OTA, which keeps their resistance. The 20 fF estimated loads on op and on held
18 fF that slows the regeneration on purpose; they are now 3 x 3 um MIM capacitors, and the other
estimated wire loads of both cells are gone, since the extraction gives them.

**The first drawn comparator read -0.44 mV of offset, and -1.14 mV after the pair tracks were made
equal in length.** Without mismatch the schematic reads -0.04 mV (`comparator` at tt). The extraction
showed dp against dn at 27.0 and 23.5 fF, and couplings that differed between the two sides of a
pair by up to 4.6 fF (op to oni against on to opi), because each channel listed its tracks in the
order in which their nets first appeared, with a switching net such as clk beside one side only. Each
channel side now nests the pairs about one line (op dp dn on), a vssa shield track closes the nest on
both sides, and the risers nest the same way. Every pair then matches within 2 fF, and the offset
reads +0.26 mV at tt. The shields add load, so a decision near the trip point takes 31 ns against
8.4 ns on the schematic, and 84 ns at ss, still inside the 244 ns quarter.

**The drawn bootstrap put Mkeep 65 mV past VDDA at tt.** The gatelow tracks ran beside gate and gtop
in two channels and on the next riser, and the rising gate kicked gatelow above VDDA faster than the
minimum-size Mkeep could hold it (`sampler` at tt, `keep_vgd_v` 1.865 V). The gatelow tracks now lie
beside vssa and vdda only, and the figure reads 16.8 mV, or 23.0 mV with the plate under Cboost
described next.

**At ss the bottom plate dipped 52 mV below vssa at turn-on.** Between the fall of p34_b and the
moment Mbottom joins the bottom plate to the input, the gate charges from Cboost, and the bottom node
had only its own 12 fF to ground in the extraction, against the 26 fF that the schematic had
estimated. Mkick then saw 1.672 V at 1.62 V, 51.4 mV past VDDA (`sampler` at ss, a scratch copy of
the run that found the dip 15 ns after p34 began to rise, with the input at 0.34 V). A metal2 plate
on vssa under the capacitor brings the bottom node to 34 fF to ground, and the worst pair at ss now
reads 40.5 mV (Mtopoff's gate against the top plate).

**The overshoot at ff (DR23) is the gate falling below vssa at turn-off.** On the schematic the worst
pair at ff is Mcharge's gate-source voltage, equal to Mcascode's gate-drain voltage, at 16.3 mV past
VDDA (`sampler --schematic` at ff, without the estimated loads that the drawn cell replaces). A
scratch copy of that run puts the gate's lowest point at -17.1 mV, 4 ns after p34 begins to fall, and
the bottom plate's at -23.9 mV. At turn-off the gate drains through Mcascode and Mgateoff into the
bottom plate, so it follows that plate, and the plate is pulled below vssa through Cboost while
Mcharge takes the top plate down to VDDA faster than Mdischarge can hold the bottom. No run has
separated these two paths yet. On the drawn bootstrap the same pair reads 2.5 mV at ff, with the gate at -2.8 mV and the bottom plate at -1.1 mV
at their lowest, because the vssa plate under Cboost and the extracted gate node both add
capacitance to ground.

The gate-body row (`bootstrap_stress_off`) counts a device as off where its gate leads neither
channel end by more than 0.3 V, which is below the threshold of the standard devices at every
corner, so only samples without a channel count. A looser bound would also count the edge where the
channel forms, and was not tried.

The figures of the drawn cells, each from one `signoff sim` run or from `signoff run` on the cell's
own configuration, all with the capacitance extraction:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| sampler THD, dBc | -126.7 | -135.5 | -128.4 | `signoff run signoff/bootstrap.toml` |
| `bootstrap_stress`, mV past VDDA (at most 50) | 23.0 | 40.5 | 2.5 | same run |
| `bootstrap_stress_off`, mV past VDDA (at most 50) | 1.0 | 1.3 | 1.0 | same run |
| `comparator_offset_drawn`, offset without mismatch, mV (at most 2) | +0.26 | +0.17 | +0.41 | `signoff run signoff/comparator.toml` |
| comparator decision time at the trip, ns | 30.6 | 84.3 | 20.6 | same run |
| comparator current, uA | 4.66 | 4.47 | 5.12 | same run |
| preamplifier gain | 7.04 | 8.71 | 5.68 | same run |
| `comparator_offset`, sigma of 30 samples, mV (at most 2) | 1.54 | | | `signoff sim ... comparator --samples 30` at tt |
| `quantizer_threshold_high`, % (at most 10) | 4.25 | 4.25 | 6.75 | `signoff sim ... quantizer_high --corner C` |
| `quantizer_path_gap_high`, mV (at most 1) | 0 | 0.562 | 0.220 | same runs |
| `quantizer_kick_high`, mV (at most 1) | 0.221 | 0.403 | 0.221 | same runs |
| Cp, fF | 271.3 | 287.6 | 260.7 | same runs |
| `quantizer_threshold_low`, % (at most 10) | 3.25 | 3.75 | 4.75 | `signoff sim ... quantizer_low --corner C` |
| `quantizer_path_gap_low`, mV (at most 1) | 0 | 0.750 | 0.220 | same runs |
| `quantizer_kick_low`, mV (at most 1) | 0.220 | 0.402 | 0.221 | same runs |
| CPU a sample period, s (stretch, at most 2) | 2.45 | | | `signoff sim ... modulator_cpu --corner tt`, beside other runs |
| `main_function` (DC -0.5 FS), % FS (at most 1) | 0.119 | | | `signoff sim ... modulator_dc_negative --corner tt` |
| `decision_errors_negative` (at most 0) | 0 | | | same run |
| `integrator1_peak_negative`, FS (at most 0.45) | 0.242 | | | same run |
| `sndr`, dB on the model (at least 78) | 85.6 | | | `signoff sim ... model --corner tt` |
| `model_swing_first`, `model_swing_second`, V (at most 0.30) | 0.239, 0.175 | | | same run |

At ff, -40 C and 1.98 V the two stress rows read 6.8 and 1.1 mV and THD -126.4 dBc (`signoff sim
crossings/carvox_crossings.toml sampler --corner ff_cold`).

The same quantizer run at tt on the schematics read 1.75 %, 0.207 mV, 0.616 mV and 255.0 fF, and
the CI run of commit b68e517 read the high threshold 0.25 % out at ss and 4.25 % at ff, so the drawn
cells take 2.5 to 4 points of the 10 % window. The extracted comparator inputs add 16 fF to the
summing node, which lowers Ga from 0.0703 to 0.0695 and moves the thresholds outwards. The path gap
of the low threshold at ss, 0.750 mV against 1 mV, is the closest of these figures to its bound.

The 30 samples range from -4.05 to +2.81 mV, and the schematic's CI figure was 1.68 mV. The
extraction renumbers the devices, so a seed need not draw the same mismatch as on the schematic, and
before the load row was split off the same seeds read 1.62 mV.

The CI run of commit b68e517, with the OTA alone extracted, read 2.29 s a period at tt on
`modulator_cpu`, but the two machines were loaded differently, so the cost of the two drawn cells is
not measured closely. The DC run at -0.5 FS reads as that CI run did (0.119 % FS, no decision
errors, a peak of 0.244 FS), and it cost 2.07 s a period. The model, which takes Cp and both
thresholds from its own quantizer runs on the drawn comparators (0.525 and -0.515 FS), gives 85.6 dB
at tt against 85.3 dB in that CI run. The modulator and model benches at ss and ff, `modulator_dc`
with its mismatch samples, `modulator_sine` and `overload` were not run on the drawn cells here.

## Capacitor banks

Every capacitor of the two banks is built from one 333 fF cap_mim_m3_1 unit, a 12.72 um square, each
unit its own instance. Equal units carry equal shares of perimeter capacitance, so the ratios that
set the loop coefficients and full scale no longer move with the corner.

| capacitor | units a side | value a side | sets |
|---|---|---|---|
| Cs1 | 3 | 1.0 pF | kT/C floor |
| CD1, CD2 | 1 each | 333 fF | full scale 2CD/Cs1 = 2/3 of VDDA |
| Ch1 | 8 | 2.67 pF | a1 = 3/8 |
| Cs2 | 1 | 333 fF | a2 = 1/3 with Ch2 |
| Ch2 | 3 | 1.0 pF | second hold's feedback factor |

Full scale is written once, in `benches/full_scale.inc` (0.6666667 of VDDA), which every transistor
bench includes through `supplies.inc` or `quantizer_drive.inc`. `measure/codes.py` reads the same
line, and the Makefile and `benches/logic.sh` pass it to the model as `CARVOX_FULL_SCALE`. The
threshold taps of the reference ladder moved with it: R4 and R5 grew from 5.96 to 6.09 um and R3 and R6
shrank by the same length, so the ladder's total and VSUM stay put. The model bench at tt then reads
both thresholds at ±0.505 FS (schematic banks).

Both banks are drawn by their own scripts, `layout/int1_bank.tcl` and `layout/int2_bank.tcl`, in the
manner of the OTA. The switches stand in short columns at the array's edge beside the units they
serve, side n turned 180 degrees from side p, and every top plate is strapped over its own units, so
no plate net runs the array's width (see "Wiring budget" below for the first drawing and its cost).
The array maps, read from the bottom core row up, are below (d is a
dummy with both plates on vssa, and a ring of dummies surrounds each core).

| bank | core rows | array |
|---|---|---|
| int1_bank | ch1p ch1n ch1p ch1n cd2n ch1n ch1p ch1n ch1p / cs1p cs1n cs1p cd1p d cd2p cs1n cs1p cs1n / ch1p ch1n ch1p ch1n cd1n ch1p ch1n ch1p ch1n | 11 x 5 units |
| int2_bank | ch2p ch2n ch2p / cs2p d cs2n / ch2n ch2p ch2n | 5 x 5 units |

Each side's Ch1 and CD pair is centred on the array's centre, which is a dummy. An odd count of
units cannot be centred on a dummy, so each side's three Cs1 units mirror the other side's about the
centre, and so do the two Cs2 units and each side's Ch2. `doc/int1_bank_layout.png` and
`doc/int2_bank_layout.png` show both banks with their unit names (`make picture`).

The extracted ratios, from `signoff run` of each bank's own configuration, count the units and the
extracted capacitance across their plates:

| figure | tt | ss | ff |
|---|---|---|---|
| 2CD/Cs1 (int1_bank) | 0.66665 | 0.66665 | 0.66665 |
| Cs1/Ch1 (int1_bank) | 0.37510 | 0.37508 | 0.37511 |
| Cs2/Ch2 (int2_bank) | 0.33370 | 0.33366 | 0.33375 |

Magic extracts about 15.5 fF across the plates of every unit on top of the kit's own model value.
It is the same for each unit, so it leaves the ratios alone.

**Tracks beside a top plate added capacitance across the plates.** In the first drawing the topn and
csn tracks ran side by side in the switch channel, which added 9 fF to Cs1 of side n, and 2CD/Cs1 read
0.6635 at ff. Every top-plate track now has a vssa shield on either side, in the array's channels
and in the switch channels.

**A riser beside a DAC gate and a track beside p4 gave 1 % FS at -0.5 FS.** With both banks
extracted, `modulator_dc_negative` at ff read 1.01 % FS, against 0.0024 % with the schematic banks.
Runs with one bank drawn at a time put all of it on int2_bank (0.026 % with int1_bank alone and
1.13 % with int2_bank alone). The vgp track of int2_bank ran beside the p4 track, 7.5 fF from the Q4
short's gate to one OTA input alone, and the falling edge of p4 at the end of Q4 put a fixed
differential charge on the summing node before each first hold. The OTA inputs are now shielded like
the top plates, and the risers of the top plates and the OTA inputs stand only beside each other and
beside vssa, vcm, vcmi and vdda. That left 2.2 fF from p4 to vgp, where the gate's drop of M25 runs
beside its drain's, and 0.34 % FS at ff. M25 is now drawn as two halves of W = 1 um with their drains
on opposite inputs, which LVS merges, and p4 reaches vgp and vgn with 2.42 and 2.71 fF.

With both banks extracted (and the OTA), the loop reads as follows. A 60-period run at tt at +0.25 FS
with the inner nodes written out (a copy of `modulator_cpu`) showed no decision of 68 that disagrees
with the sampled sum by more than 10 mV, Ch1 at most 0.354 FS and Ch2 at most 0.075 FS across their
plates after 35 us, and VCM within 0.908 to 0.912 V at the strobes.

| bench | corner | figure | schematic banks | extracted banks |
|---|---|---|---|---|
| modulator_dc_negative | tt | error_pct_fs | 0.0229 | not run |
| modulator_dc_negative | ff | error_pct_fs | 0.0024 | 0.0697 |
| modulator_dc | tt | error_pct_fs | not run | 0.121 |
| modulator_dc | tt | model_gap_pct_fs | not run | 0.120 |
| modulator_dc | tt | integrator1_peak_fs | not run | 0.354 |

The model reads 0.2500 where the extracted loop reads 0.2488 at +0.25 FS, and -0.5000 against
-0.5007 at -0.5 FS, which looks like an offset of about -0.1 % FS that the model does not hold. Its
cause is not traced yet. The residual asymmetry of p4 on the OTA inputs (2.42 against 2.71 fF) would
give about 0.04 % by the scaling of the 7.5 fF case.

**A minimum-length gate contact broke the local-interconnect spacing.** The OTA script's gate strap
sits 0.185 um below the device's top edge, which for a 0.15 um gate put the contact's li 0.15 um from
the source and drain strips (li.3). The banks place it at the centre of the generator's poly contact,
0.165 um below the edge.

**Device probes of the switches bench broke on the extraction.** The extracted banks have renumbered
devices, so `benches/switches.sh` now builds the deck and `measure/device_names.py` renames every
probe of a bank's device to the extracted device with the same model, gate and channel ends.

**The DC bench's deck lost its include.** `benches/modulator_dc.sh` pasted `supplies.inc` into its
deck with sed, which left the new `.include full_scale.inc` line relative to the run folder. The
script now writes the deck with the same `inline` as the model's block runs.

**The drawn int1_bank slows the first hold at ss past its row.** With every drawn cell extracted,
`ota_step` at ss reads 0.762 % at the end of the first hold from the swing-budget start, against
0.107 % with only the OTA extracted and 0.184 % with every cell but int1_bank (`signoff sim` on
configurations that leave cells out). The extracted int1_bank puts about 316 fF on each Ch1 output
plate (123 fF of it to the Ch1 input plate, 86 fF to vssa and 38 fF across to the other side) and
73 fF on vop, against the 133.5 fF that the schematic estimated, and about 150 fF more on each Cs1
and Ch1 input plate. The record slews longer and then settles with a 57 ns time constant against
46 ns. On scratch copies of the extracted netlist, dropping int1_bank's capacitors on the output
nodes brings the figure to 0.34 %, dropping all of its capacitors to 0.18 %, and the OTA's tail at
12 and 13 uA (M3 and M4 fingers of 24 and 26 um in place of 20 um) to 0.187 and 0.137 %. The tail
change moves every OTA row and the drawn OTA and is not made yet, so `ota_step_int1` is listed.

## Adder layout

The adder is drawn by `layout/adder.tcl` in the manner of the two banks. Its 70 units of 33.3 fF
(a 3.932 um cap_mim_m3_1 square) sit in a 9 by 9 core inside a ring of dummies, with the top plates
on sump and sumn and the bottom plates on the switched nets, so the summing node's parasitic
capacitance Cp is whatever the extraction puts on sump and sumn. The 28 switches of
`xschem/adder.sch` sit in two rows below the array, side p on the left and side n on the right. The
schematic's estimated bottom-plate and summing-node capacitors are gone now that the cell is drawn.

| capacitor | units a side | unit names | sets |
|---|---|---|---|
| Ca | 3 | ap, an | input path and the adder gain Ga |
| Ca1 | 8 | fp, fn | c1 = 8/3 |
| Ca2 | 24 | sp, sn | c2 = 8 |

The core map, read from the bottom row up, is below (d is a dummy).

| row | units |
|---|---|
| 1 | d sp sn fn d fp sn sp d |
| 2 | fn sn sp fp sn sp sn sp sn |
| 3 | sp sp sn fn sp sn fp sn sp |
| 4 | fp sn sp d ap an sn sp fn |
| 5 | d sp sn an d ap sn sp d |
| 6 | fn sp sn ap an d sp sn fp |
| 7 | sp sn fp sn sp fn sn sp sp |
| 8 | sn sp sn sp sn fp sp sn fn |
| 9 | d sp sn fp d fn sn sp d |

Every group has its centroid on the centre unit, which is a dummy. Ca1 and Ca2 of each side come in
pairs mirrored about the centre. Ca has three units a side, which no set of mirror pairs can hold, so
the six Ca units take six of the eight cells round the centre, placed so that each side's three add
up to the centre. The remaining two cells of that ring are a dummy pair.

The switches stand in two short rows under the array, side p left of the centre line and side n
its mirror, and the phase lines run only below and above those rows. Each plate leaves its unit on a
short stub into the gap beside it and runs on a track only as far as the array's own side needs. In
every gap the summing-node tracks lie lowest and the bottom-plate tracks above them, so no stub
crosses a track of the other kind, and Ca1's tracks are the lowest of the bottom plates. The
extracted capacitors, from `signoff run signoff/adder.toml` (units and the capacitance that the
extraction puts across their own plates), read as follows.

| figure | tt | ss | ff |
|---|---|---|---|
| c1 = Ca1/Ca | 2.6737 | 2.6728 | 2.6749 |
| c2 = Ca2/Ca1 | 3.0039 | 3.0034 | 3.0046 |

Magic puts 2.1 to 2.5 fF across the plates of every unit, about 7 % of its value. The short tracks
took about 30 fF a side off the summing node's own capacitance, which sets the adder gain and with
it the threshold taps. A shielded ballast plate a side (metal2 between vssa plates on metal1 and
metal3, 25.9 and 28.7 um long) puts it back and evens the sides, so the extracted cell alone carries
147.6 fF on sump and 146.4 fF on sumn against 142.1 and 152.7 fF before.

**Shields at the track pitch raised Cp and bent the ratios.** The first drawing (rows of switches
below the array, shields in every channel) copied the banks'
shields, at 0.8 um from each summing-node track in every channel. Extracted alone, it put 184 fF of
wiring on sump, 138 fF of it to vssa, and c1 read 2.6755 and c2 2.9770 at tt (0.3 % high and
0.8 % low), because the Ca1 units carried about 0.3 fF a unit more across their plates than the Ca2
units. With the whole quantizer around it, Cp read 434 fF against 255 fF for the schematic's
estimates, and the adder gain Ga fell from 0.070 to 0.064 (`quantizer_high` at tt). A 3 um gap
between units moved the couplings across the plates by at most 0.3 fF, so the units were not the
cause, and the gap went back to 1.5 um. Moving the shields one track place out and thinning the
tracks brought both ratios within 0.35 % and took about 35 fF off each side.

With the drawn adder and the comparators around it, `quantizer_high` at tt reads Cp = 399 fF a side
and Ga = 0.0651, against 255 fF and 0.070 with the schematic's estimates. The ladder's threshold
taps were sized for the old Ga, and the high threshold then lay beyond the sweep's 0.55 FS. R4 and
R5 of the references are now 5.49 um long instead of 6.09 um and R3 and R6 0.6 um longer, so VSUM
and the ladder's total stay put and h is 0.01055 VDDA. The same bench then reads the high threshold
at 0.529 FS (6.75 % of 0.5 FS), a path gap of 0.78 mV and a kick of 1.05 mV, which misses the 1 mV
row. The kick read 0.58 mV with the schematic adder, and the cause of the rise is not traced yet.
The `model` bench at tt, with the same adder and taps, reads Cp = 399 fF, thresholds at +0.525
and -0.515 FS and an SNDR of 86.0 dB (85.0 dB at 1.62 V). `modulator_dc_negative` at tt reads
0.023 % FS with no decision error (run before the taps moved), and every row of `switches` at tt is
met. Other corners and the low threshold have not been run with the drawn adder.

With those taps the high threshold lay beyond the sweep's 0.55 FS at ss (no decision change from
0.45 to 0.55 FS) and at 0.544 FS at ff. R4 and R5 are now 5.19 um and R3 and R6 68.25 um, so h is
0.00997 VDDA and the high threshold reads 0.51, 0.5175 and 0.52 FS at tt, ss and ff (3.25, 8.25 and
4.75 % by the row's worst path and approach) and the low one -0.505 FS at ss (5.75 %). The same runs
read a path gap of 0.98, 3.42 and 0.62 mV and a kick of 1.37, 3.87 and 0.68 mV, so the kick rows and
the path gap at ss miss and are listed; quantizer_low was run at ss only.

The benches read the adder's capacitors from the netlist, schematic or extracted, through
`measure/bank_capacitors.py`, which now knows the adder and counts a schematic device's units from
its multiplier. For that the two quantizer benches became commands (`benches/quantizer.sh`), like
the switches bench, which now renames the adder's switch probes as well.

**The first drawing used the banks' unit.** The script started from `layout/int2_bank.tcl` with its
12.72 um unit, and LVS found every adder capacitor ten times too large. The unit's size and the
offsets of its two plate stubs now follow from one `unit` value.

**Minimum-width switches had no room for two vias.** Most adder switches are 0.5 um NMOS, where the
source and drain vias of the banks' script sit 0.12 um apart on metal1. The adder's script takes
each via out onto a metal1 tab beside the device and moves the gate strap further left.

## Wiring budget

The first drawing of the banks and the adder loaded the shared OTA with far more wiring than the
schematic estimated. Every top-plate track ran the array's full width between vssa shields, and
every switch sat in rows below the array, so in the first hold the virtual ground carried about
264 fF a side and the output about 594 fF, against 25 and 178 fF in the estimate. The same drawing
coupled clock and data lines into one side only: p12_b reached holdp_r with 14.5 fF and holdn_r with
1.1 fF, and dac1n reached holdn_r with 21.3 fF where dac1p reached holdp_r with 0.8 fF. The OTA's
first hold then slewed for most of its length, and `ota_step_int1` read 0.846 % at tt against 0.2 %.

The `wiring` bench now reads the extracted netlists of int1_bank, int2_bank and the adder
(`measure/wiring.py`). Per side it sums every extracted capacitor from a net that the first hold
joins to the OTA's virtual ground or output to any other net, leaving out the capacitors' own devices
and the capacitance across their plates, and it takes the largest p/n difference of coupling from
any phase line, or between mirrored DAC lines, to a pair of plate nets. The extraction does not
depend on the corner, so tt, ss and ff read alike.

| figure (fF) | first drawing | redrawn | row |
|---|---|---|---|
| virtual ground, int1_bank (p / n) | 215.7 / 231.2 | 60.0 / 63.6 | |
| virtual ground, int2_bank | 35.1 / 32.5 | 10.8 / 11.1 | |
| virtual ground, worse side | 263.8 | 74.7 | at most 90 |
| output, int1_bank | 264.9 / 252.6 | 105.6 / 104.5 | |
| output, int2_bank | 143.8 / 86.8 | 35.2 / 34.6 | |
| output, adder | 185.3 / 198.1 | 74.5 / 79.5 | |
| output, worse side | 594.0 | 218.6 | at most 350 |
| largest p/n coupling difference | 20.4 | 0.28 | at most 0.5 |

In the redrawn cells the switches stand at the array's edge beside the units they serve and each
plate leaves its unit on a short stub, as described under each cell above. In int1_bank side n is
side p turned 180 degrees, so switches, buses and straps match exactly, and each side's two
virtual-ground nets run side by side on metal4 so that they share their inner edges. p12_b now
reaches holdp_r and holdn_r with 0.150 fF each, rst1 with 0.033 fF each, and p12 reaches p34e with
0.47 fF against 14.6 fF. The largest remaining difference is dac1p to holdn_l against dac1n to
holdp_l (0 against 0.28 fF), where cd2n's metal5 route crosses side p's bundle with no layer left
for a shield.

**Stacked metal does not shield in Magic's model.** A narrow metal4 strap over a metal3 strap still
extracts about 72 aF per micron to the substrate, against 76 aF alone. Running each side's two
virtual-ground nets side by side, so that they share their inner edges, took the virtual ground from
72.7 / 79.7 to 61.1 / 68.5 fF.

**Neighbouring units couple across the array.** At the old 1.5 um column gap two units couple
0.56 fF, and because cd1p and cd2p sit in the middle row and cd1n and cd2n in the middle column,
that alone put the p/n difference above 0.5 fF. int1_bank's columns are now 3.5 um apart.

**Port buses of unequal reach.** Buses that reached the trunk at one end only let side n's p12 run
beside von further than side p's ran beside vop (0.745 fF difference). The shared buses now run from
the trunk past the whole switch column on both sides.

**A device on its own copy.** Magic refuses to place a generated device exactly on a copy of itself,
and the following `select cell` then returns the whole layout's box, so the turned side n landed off
its place. The script places the turned copy far away first to learn its size, deletes it, and then
places it at the turned centre. A layout procedure named `switch` also replaced Tcl's own `switch`,
which the kit's generators use; it is `place_switch` now.

**MIM clearances.** Metal3 via pads 1.0 um into a gap broke capm.11 and capm.2b (1.34 um from the
capm and 1.2 um from the bottom plate), and a via2 under a MIM breaks capm.8. Tracks start 1.5 um
into each gap, column gaps carry no metal3, and 0.8 um via4 squares, which wrote no cut to GDS, are
1.18 um now.

Two small couplings are left unshielded and are counted in the table. The vgp and vgn jumpers of
int2_bank's Q4 shorts cross the vop, von and vgn drops (about 1.0 fF from vgp to vop and von), and in
int1_bank's outer gaps the hold strap lies on the same capacitor's bottom-plate strap, which adds
about 7 fF across Ch1 and puts a1 at 0.3736 against 0.375. No row covers a1, and the model takes the
extracted Ch1 and Cs1.

**The OTA's tail for the drawn loads.** With the wiring inside its budget the first hold still reads
about 0.38 % with int1_bank alone redrawn (0.44 % with int2_bank and the adder alone), so the tail of
the OTA is now 13 uA in place of 10 uA (M3 and M4 of 104 um in five fingers, the fingers at most
21 um long for the latch-up rule), for about 3 uA more supply current. The sinks must then carry
11.5 uA, a top source and half the tail, at the gate voltage that the CMFB's reference gives. With
the sinks unchanged the output common mode sat 38 mV above VCM (`ota_ac` at tt). The sinks are now
five fingers of 5.75 um, the replica's current density, and their degeneration resistors are
59.6 um long, so that their drop at 11.5 uA equals the replica chain's at 2 uA, and the output
common mode reads 1.4 mV below VCM. The shorter resistors are drawn with their tops level with the
row's, because with their bottoms level their upper contacts missed the pins.

| corner | error_int1_pct, first drawing, 10 uA | redrawn, 13 uA | error_int2_pct, redrawn |
|---|---|---|---|
| tt | 0.902 | 0.0030 | 0.0197 |
| ss | not run | 0.0409 | 0.0168 |
| ff | not run | 0.0103 | 0.0254 |

The redrawn column comes from `ota_step` (`signoff sim`) with both feedback factors taken from the
drawn loads (1/beta of 1.77, 1.75 and 1.80 for the first hold at tt, ss and ff). The first column is
the same bench on the first drawing, where 1/beta was 1.84. Both columns of error_int1_pct are
read where p12t's gate has fallen to 90 %, when its edge already moves the virtual ground, so they
leave out most of the static error, which 1/(A beta) from `ota_ac`'s 72.8 dB and the 1/beta of 1.77
puts at about 0.04 % at tt.

**The OTA's own benches used the first cut's loads.** `ota_ac` loaded the first hold with lumped
capacitors (1.654 pF for Cs1 and both CD, 10 fF on the virtual ground and 173 fF on the output), and
`step_error.py` divided by a fixed 1/beta of 1.73. Each stage of `ota_ac` is now closed around the
drawn banks and adder themselves, held in the quarter's switch state by static gates
(`benches/hold_loads.inc`), and it prints both feedback factors. `ota_step` takes its 1/beta from a
small AC run over the same loads (`benches/ota_beta.sp`), and the model takes the OTA's input and
wiring capacitance of each hold from those factors and the extracted capacitors. A virtual ground
held at VCMI through 1 Tohm sat at 78 mV, because the drawn switches leak far more than that
resistor carries, so a 1 TH inductor holds it at DC now. The sampler bench drives the drawn
int1_bank itself.

**The trapezoidal rule read a ringing gate line as a phase edge.** At ss the switches bench read
`switch_dac_park_residual` at 437.6 mV and `switch_cs1_top_residual` at 8.7 mV, 1 ns before the first
fall of p34e through 0.95 VDDA after the read window. That fall came 10 ns after p34e rose: with
ngspice stepping about 10 ns, p34e, p12 and d1n_b alternated from one time point to the next, the
trapezoidal rule's numerical ringing on lines that the first drawing coupled (p34e to p12 14.6 fF).
`measure/switch_residuals.py` now takes a gate's end as the first fall through half of VDDA after
it has been high for 60 ns, and the last fall through 95 % before that (p4 stays high only about
100 ns at ss). With the right instant the trapezoidal rule read the park residual at 0.012 mV, but
second-order Gear and the trapezoidal rule at a tenth of the tolerance agreed on 1.0 to 1.1 mV, so
the ringing had also moved the plates. The project's options now use second-order Gear, which shows
no point-to-point alternation over 10 mV on any gate line of the ss run (against up to 109 mV with
the trapezoidal rule), for about the same run time (`ota_step` at tt, 7 minutes either way, 0.147
against 0.138 % before the redraw). The park switches, whose gate drive is only 0.8 V at ss when a
plate starts at VDDA, are now 1.5 um wide in place of 1 um.

| switches at ss (mV) | first drawing, trapezoidal | 13 uA tail, trapezoidal | 13 uA tail, Gear | redrawn, Gear | row |
|---|---|---|---|---|---|
| cs1_short_residual | 0.286 | 0.041 | 0.029 | 0.059 | at most 0.26 |
| cs1_top_residual | 8.7 | 0.00038 | 0.020 | 0.000023 | at most 0.26 |
| dac_park_residual | 437.6 | 0.012 | 1.109 | 0.000045 | at most 0.81 |
| sum_reset_residual | 0.951 | 0.337 | 0.302 | 0.225 | at most 0.4 |

The first column was read at the old instant. The middle columns are the first drawing with the
13 uA tail (`signoff sim switches --corner ss`, the gate lines written out), and the last one the
redrawn cells with 1.5 um park switches.

**Loop check after the redraw.** `make plot-loop-nodes` runs `modulator_dc_negative` (-0.5 FS, 160
periods) with the summing node, both hold capacitors and the common modes written out, and plots
them at each strobe against the decision (`doc/loop_nodes_tt.png`, `doc/loop_nodes_ss.png`). At tt
every decision lies on the side of the threshold (37.6 mV at the node) that its sum gives, the
weighted mean reads -0.50000 (0.0013 % FS), and from period 20 on VCM stays within 0.897 to 0.905 V,
the OTA output common mode 0.7 to 12 mV under it, the input common mode at 0.53 to 0.59 V against
VCMI's 0.54 V, and the summing node's at 1.12 V, VSUM's level. At -0.5 FS the input sits midway
between two levels, so the sum walks slowly through a limit cycle: from period 20 to 90 the zero
decisions climb towards the upper threshold until one +1 decision (sum 40 mV) resets the walk, and
the first integrator then reaches 0.44 V, which `integrator1_peak_negative` reads as 0.366 FS
against 0.217 FS in a run before the redraw whose walk held no +1 decision. At ss the mean reads
-0.49952 (0.049 % FS) with every decision after start-up on its sum's side, VCM at 0.809 to 0.823 V
and the output common mode 9 to 23 mV under it.

The release of reset disturbs every common mode at both corners. In the first periods after it the
OTA's input and output common modes fall to 0.14 to 0.29 V, VCM itself dips to 0.64 V at ss (0.73 V
at tt) and the summing node's common mode to 0.69 V, and they return over about ten periods, as the
CMFB refreshes once a period in Q4. At ss one decision there reads 0 on a sum of about -80 mV, which
is the listed start-up decision error; at tt the same dip passes with every decision right.

**The 13 uA tail took back VCM's start from the upper rail.** In the clean-clone CI run after the
redraw, `vcm_startup_upper_16` read 16.6, 42.6 and 5.9 mV at tt, ss and ff against 13 mV, where the
10 uA OTA on the same banks reads 6.6 mV at tt and 9.5 mV at ss. A run with VCM, cmc and both OTA
common modes written out at ss shows why. About eight periods after the supply ramp the loop starts,
the OTA's common modes collapse to about 0.22 V and drag VCM to 0.59 V through the switched plates,
and VCM follows the output common mode back. With the stronger sinks the output common mode stays
pinned about one period longer (0.27 against 0.58 V at 15 us), and the 16th period falls on VCM's
recovery. A VCM capacitor of 8 pF in place of 4 pF made it worse (23.4 mV at tt). The ladder of the
references is now drawn 1.38 um wide at the same lengths, which halves every resistance, keeps
every tap ratio and doubles its current to about 12 uA (about 11 uW more at 1.8 V), and the same
bench then reads 1.8 mV at tt and 4.8 mV at ss (`signoff sim ota_startup_upper` on a scratch copy of
the netlists). The 10 uA tail is no way back: with the redrawn cells it reads ota_step_int1 0.166,
0.356 and 0.088 % at tt, ss and ff.

## Sampler and comparator

**The sampler's THD read -87 dBc at ff when the sample was taken after p34 fell.** The main switch's
turn-off charge moves both plates, and the top-plate junction charge then differs between the sides.
The bench reads the held charge after p34e opens and before p34 falls, which is what Cs1 keeps.

**Numerical harmonics near -85 dBc.** The default `reltol` of 1e-3 left an 80 dB floor in the sampler
record, so the sampler deck sets `reltol=1e-4`.

**The comparator pulsed q at tiny overdrive.** Both StrongARM outputs fell together, set both NAND
inputs low and pulsed q high before the latch resolved. A low-threshold first buffer fixed it, and
the bench reads q at the end of each period, as the controller does.

**Kickback gave 1 to 2 mV of systematic offset.** The input pair (on the 1.17 pF summing node) and the
reference pair (on 2 pF of decoupling) see different common-mode kicks, so their gm differs during
the decision. Matching the reference capacitance to the summing node made it worse (2.2 mV), so the
threshold taps keep stiff decoupling.

**Comparator mismatch was over its budget in the first cut.** With 12 um2 inputs and 2/0.5 latch
devices on the summing node, sigma over 30 seeds was 2.84 mV, and inputs of 14/1 with latch devices
of 4/1 brought it to 2.15 mV (`comparator_offset` in CI), still over 2 mV. The rebuilt quantizer (see
"Quantizer input") puts a preamplifier in front of each latch and splits the budget as DR19 says;
`comparator_offset` now reads 1.68 mV over the same 30 seeds.

## Benches

**ota_startup gave no value.** A `.meas` with `par()` builds its own vectors (`pa_00`), which the
bench's `.save` list leaves out, so ngspice reported missing vectors. The figures are now taken in the
control block from `let` vectors.

**The comparators' kickback moved the output common mode by 20 mV.** The strobe came at the Q3/Q4
edge, while Ca2 still joined the summing node to the OTA output and Cr of the CMFB still sat on VCM.
The kick reached Ch2 through Ca2 (the second integrator's step error read 4.9 % at tt in `ota_step`)
and pulled VCM down by about 22 mV just as Cr sampled it, so the output common mode sat 21 mV low
(`ota_startup` at tt). The strobe then moved to `p4`, after Ca2 and the CMFB charge phase had
opened, and the figures were 0.002 % and 0.5 mV. Since the preamplifiers came in front of the
latches the kick at the summing node is below 1 mV, so the strobe is back at the start of Q4 with
Ca2 and Ch2 still on the OTA (Model below). With that timing `ota_step` reads
0.014 % for the second hold at tt and `ota_startup` 3.1 mV, against 2.9 mV in the CI run of commit
b68e517 (OTA extracted).

**Larger CMFB capacitors were tried against the common-mode error at ff and rejected.** Cc and Cr of
200 and 100 fF moved the error from 7.6 to 6.5 mV, and 300 and 150 fF cost the Q4 common-mode phase
margin (59.6 degrees at ff), so they stayed at 100 and 50 fF then. Most of the remaining error at
ff was the OTA's static common-mode offset and a 0.75 uA current out of `int1_bank` into VCM during
the first hold, which lifted VCM between refreshes. That current was the leakage of the DAC parking
switches, now fixed, and the start-up work below changed Cc and Cr to 50 and 100 fF.

**ota_ac's loop gain had a shelf near 40 dB.** The bench injected the common-mode probe at cmc in
the same two AC runs as the differential probe at the OTA inputs. The extracted OTA's fold nodes
are unequal (38 against 18 fF), so the common-mode drive turned into differential drive, and the
first hold's loop gain read 45 dB at 1 kHz and 40 dB at 10 kHz. With the two loops probed in runs of
their own it reads 65.8 and 51.5 dB at tt (`ota_ac`, OTA extracted).

**ota_step started from too small a step.** The first hold went from the Q4 short to 0.22 V a side,
while the swing budget is 0.30 V a side and the model's y1 reaches 0.253 V a side at ff. The input
is now set from the supply so that the first hold ends at 0.30 V a side, and a second modulator in
the same deck takes the steps with the opposite sign. `measure/step_error.py` reports the worse of
the two records.

**Every bench tied VCCD to VDDA.** The phase driver's first stage runs from VCCD and drives gates
whose PMOS sources sit on VDDA, and the controller reads the comparators' VDDA-level outputs. The
modulator benches' logic bridge read the comparators at half of VDDA, and now reads them at half of
VCCD, as the controller would.

## Measurements

**The quantizer bench gave no value in CI after the merge.** Under reset the phase driver now
strobes in Q2 as well (the CMFB start-up change below), so in the CI run of commit 14cfbe1 the first
period after the supply ramp held two strobes and `measure/quantizer.py` stopped with an error (a
local run of the same commit at tt did not show the second strobe in that period). It now reads only the swept and
kick periods; a test with doubled strobes in the reset periods reads the nominal thresholds, and a
doubled strobe in a swept period is still an error.

**The step error read 10 % at tt after the OTA was resized.** A gate glitch on p3 during the reset
reached 2.02 V, so 90 % of the record's highest level lay above the settled gate, and the hold was
taken to end right after its first edge. `ota_step` now records only the last two periods.

**The step error reads zero when the OTA inputs are shorted.** It is the virtual-ground residual over
the feedback factor, so a slip that wired the Q4 input short to p3 still read 0 % in `ota_step` at
every corner. The planted fault for `ota_step` therefore breaks the feedback path instead (Ch2p's
output switch on the wrong phase), and the modulator benches are what catches a shorted input. Once int2_bank
and the adder were drawn, the benches simulate their extractions, so a fault in their schematics no
longer reaches a simulation. Both circuit faults are now planted in the layout scripts: Ch2p's output
switches on p12t in int2_bank's switch table, and Ca2 with three units in the adder's array table.

**The step was read on the wrong instants.** Taking both ends of a hold at half the gate swing put the
start after Ch2 had already shared its charge with the output, and the end after the switch had begun
to inject its turn-off charge, so the second hold read 14 %. The hold now starts where its gate
reaches 10 % and ends where it falls below 90 %.

## Corners, start-up and mid-rail switches

All figures in this section come from the schematics, through `signoff sim signoff/carvox.toml BENCH
--corner C` unless a scratch run is named.

**VCM sat 53 mV high at ff.** `ota_startup` at ff read VCM at 1.043 V against 0.99 V. A scratch copy of
that run with a 0 V probe on every VCM connection of `int1_bank` showed 250 to 265 nA flowing into VCM
through each of the four PMOS halves of the DAC parking switches during the first hold. They were
pfet_01v8_lvt 2/0.35 with source and well on VDDA while the plate sat at VDDA, and a scratch DC run
gives 0.42 uA of leakage for that device at ff and 85 C (4.6 nA at L = 1 um, 0.13 nA for the NMOS
half). The parking switches are now the LVT NMOS alone. Its worst on-resistance is 31 kohm at ss in
`switches`, and VCM reads 0.993 V at ff 32 periods after the ramp.

**From a rail, the CMFB needed most of the start-up window.** With cmc held at one rail until rst_n
rises (`ota_startup` and `ota_startup_upper`), the first cut (Cc 100 fF, Cr 50 fF) still left the output
common mode 50 mV off after 32 periods from the upper rail at ff, and VCM 130 to 250 mV off at
period 16. Each Q4 share moves cmc by Cr/(Cr + Cc + Cg), about 3 %, because the sinks put 1.7 pF of
gate on cmc, and while the outputs sit at a rail Cs2, Ca1, Ca2 and Cr pump VCM toward them. A larger
Cr is limited by the Q4 common-mode phase margin, which is lowest with ss devices and low
capacitors. Attempts, scratch runs at ss unless named:

| attempt | VCM error at period 16, upper start | Q4 CM margin | kept |
|---|---|---|---|
| Cc 100, Cr 50 fF (first cut) | 165 mV | 67.6 deg at ss, 64.2 at ss with low R and C | no |
| Cc 100, Cr 100 to 200 fF | 101 to 16 mV | 62.4 deg at ss with 200 fF, 58.8 at ff with 300 fF | no |
| Cc 50, Cr 200 fF | 9.2 mV (`ota_startup_upper`) | 60.3 deg at ss, 55.4 at ss with low R and C (`make crossings`) | no |
| 20 to 100 kohm in series with the share switches (Cc 50, Cr 250 fF) | | 58.3 deg at ss and less | no |
| Cs1, Cs2 and DAC plates shorted to each other instead of switched to VCM (Cc 50, Cr 200 fF) | 19.5 mV (`ota_startup_upper`) | | no |
| Cc 50, Cr 100 fF, Cr shared in Q2 as well as Q4 while reset is asserted | 8.6 mV (`ota_startup_upper`) | 64.3 deg at ss (`ota_ac`), 61.4 at ss with low R and C (`make crossings`) | yes |

The plate shorts were tried because they take no charge from VCM, but the switches to VCM also pull
VCM toward VDDA/2 through the input common mode and the DAC rails, and without them VCM drifted
further with the outputs. The kept design changes the phase driver: under reset, p123 now covers Q1
and Q3 only, and p4 closes a second time in Q2, one tap (Td) after Q2 starts, from a new q2 delay
tap. p4 also closes the Q4 shorts and strobes the comparators, which under reset only zeroes Ch1
once more and gives a decision the controller ignores. The gaps between p123 and p4 are at least
16 ns at ss and 8.4 ns at ff (a scratch copy of `switches`). Outside reset both phases are as before.
Back to back on one machine, 20 periods of `modulator_cpu` cost 33.6 s with the new phase driver and
35.4 s with the old one.

**From the upper rail, VCM was dragged down after the quantizer rebuild.** With the rebuilt quantizer
and the extracted OTA, `ota_startup_upper` read VCM 35.2 mV below VDDA/2 in period 16 at ss, and all
three corners missed the 13 mV row (14.5 to 35.2 mV, CI run of commit 14cfbe1). A 33 us record at ss
(a scratch copy of `ota_startup_upper` with VCM, VCMI, the OTA inputs and outputs, cmc and the reset
lines saved) shows the cause. Under reset Ch1 sits in the OTA's feedback in Q12 and is reset between
VCMI and VCM in Q34. About five periods after rst_n rose the output common mode fell from 1.0 V to
0.4 V within a Q12, and at the next Q34 edge VCM stepped down by 0.13 V as the reset joined Ch1's
output plate to it; VCM and VCMI then sat 250 mV low for four periods, and the CMFB, which aims at
VCM, held the outputs there. The ladder's 150 kohm at the VCM tap could not pull it back in time.
Attempts, period-16 VCM error from the upper rail (scratch runs unless named):

| attempt | ss | tt | ff | kept |
|---|---|---|---|---|
| none: ladder of 600 kohm, 3 uA (`ota_startup_upper`) | 35.2 mV | | | |
| a switch from cmc to vbcm while rst2 is high | 24.0 mV | 14.9 mV | 1.4 mV | no |
| that switch and 4 pF more on VCM and VCMI | 37.4 mV | 26.5 mV | | no |
| that switch and an ideal second ladder in parallel | 1.9 mV | 0.28 mV | 2.2 mV | no |
| the second ladder alone | 4.1 mV | 1.3 mV | 3.0 mV | as below |

More capacitance only slows VCM's return; a stiffer ladder is what holds it. The ladder's resistors
are now drawn 0.69 um wide instead of 0.35 um at the same lengths, which halves each resistance,
keeps every tap ratio and doubles the ladder current to about 6 uA (about 5 uW more at 1.8 V).
`ota_startup_upper` then reads 6.2, 2.8 and 1.1 mV in period 16 at ss, tt and ff, and `ota_startup`
1.3, 1.5 and 0.75 mV (`signoff sim` of each bench at each corner, extracted OTA, commit 547f99c).

**The bootstrap's gate cascode saw 2.13 V.** At ff, 85 C and 1.98 V, gatelow floated at VDDA - Vt while
the switch tracked, so Mcascode carried the boosted gate less that (`sampler` stress figures). Over the
1000-period record, leakage then walked gatelow itself up to 2.27 V, above VDDA across Mgateoff.
Attempts:

1. A second cascode with its gate on the top plate. At turn-off the top plate follows the gate down
   through Mtop, the second cascode lost its drive, and at ff the switch stayed on (THD -109 dBc,
   switch Vgs 1.37 V). Rejected.
2. A diode plus a VDDA-gated device in parallel above Mcascode. The tracking stress fell to 1.4 V, but
   gatelow still crept to 2.22 V. Rejected.
3. Mkeep, a PMOS that holds gatelow at VDDA while p34_b is low. The tracking stress went away, but at
   the edges gatelow moved faster than the gate and Mcascode still saw 2.16 V at ff and 2.06 V at ss.
4. Mgateoff now ends on the bottom plate instead of VSSA, so the gate can lead gatelow by no more than
   the boost. At ss this latched on: Mbottom, gated by the still-high gate, held the bottom plate at the
   input against Mdischarge, so the gate never came down and VCM was pulled 31 mV low in
   `ota_startup`. Mdischarge is now 8 um, twice Mbottom, which breaks the latch. gatelow also got 2 fF
   of estimated wire, since the 2 ns steps of the sampler record put a numerical 84 mV overshoot on the
   bare node at ss.

With 3 and 4 the worst device sees VDDA + 18 mV at ff, + 21 mV at ss and + 23 mV at tt, against
VDDA + 50 mV. Sampler THD is -124.0, -140.4 and -123.6 dBc.

**Switch residuals were first read inside the edge.** `switches` first read each switch where its
gate had fallen to 90 % of VDDA. By then the NMOS half was already injecting, and the Cs1 plates read
4.5 mV apart at tt. It now reads 1 ns before the gate falls through 95 %. It also first read period 13,
where VCM was still 170 mV high from start-up, and now reads period 25 after 24 periods of reset, as
`ota_step` does.

**The summing-node reset misses its residual at ss.** The adder's reset switch (LVT, 0.5 and 1 um) is
36 kohm at ss, and at the end of p12e the summing nodes are still 2.29 mV apart against 0.4 mV,
while y1 settles through Ca1 and the node recovers from the 0.6 V common mode that the strobe left on
it. The adder is being rebuilt with the quantizer, so this stays in `signoff/pending`.

**Whole loop after these changes.** A 60-period copy of `modulator_cpu` at tt with the summing nodes,
both integrators, the common modes and the decisions saved shows the output common mode within 2 mV of
VCM and the input common mode at 0.544 V. The quantizer fault of the first cut (second review round,
DR14) is still there: after reset the high comparator often stays low with the sum several hundred
millivolts above its threshold, and 19 to 33 of the 50 decisions disagree with the sampled sum by more
than 10 mV. The integrator peaks follow that fault rather than these changes. The first cut gives
0.75 FS for y1 and 0.55 FS for y2, and with the changes of this section y1 reaches 0.66 to 1.12 FS and
y2 0.51 to 1.17 FS, depending on small shifts of the summing node's common mode (the old and the new
phase driver and the three CMFB sizes above were each run). The same loop still meets the DC rows,
for example 0.023 % FS at -0.5 FS (`modulator_dc_negative` at tt).

**Overload recovery.** `overload` at ss runs 32 start-up periods, 64 periods of a 1.8 Vpp 4 kHz tone
ending on its negative peak (0.85 FS, codes averaging -0.88 over the last 16 periods of the tone), and
then +0.25 FS. The weighted mean of the 128 codes after 32 recovery periods is 0.24 % FS from the
input, at 1.53 s of CPU a period (392 s in all). With the quantizer being rebuilt, the figure is
provisional.

## Quantizer input

**The decisions did not follow the sum.** A 60-period run of the whole first-cut circuit at tt and
+0.25 FS, with the summing nodes, both hold capacitors and the comparator outputs saved, showed the
summing node's common mode falling from 0.907 V to about 0.60 V within 5 ns of each strobe and its
differential shrinking by about 45 %. A sum of -59 mV gave +1 on both comparators, -297 mV gave a 0
and +302 mV gave a 0, against thresholds of +-45 mV. Over periods 30 to 54 the first integrator
reached 0.94 FS and the second 0.67 FS, where the difference equations give 0.19 and 0.06 FS, and a
4096-period run of a -6 dBFS tone gave 61.4 dB in band against 86.4 dB for the ideal loop's codes.
The DC rows averaged over this and still passed. The cause was the two four-input StrongARMs sitting
directly on the floating summing node: their tails switched at the strobe and moved the charge that
the node holds.

Each comparator now has a continuously biased preamplifier in front of a small StrongARM. The signal
pair (inp, inn) and the threshold pair (refp, refn) are equal 11/2 devices (22 um2), each pair with
its own tail, a copy of the OTA's degenerated M13 mirrored from `ibias` (2 uA). Sharing one tail
would make the trip depend exponentially on the difference between the two pairs' common modes. The
pairs drive 380 k res_high_po loads through cascodes, for a gain of 7.3 at tt (5.9 at ff, 9.1 at
ss). Nothing on the summing node or the threshold taps changes its operating point at the strobe.
Each comparator draws 4.1 uA at tt (4.3 uA at ff), so the pair takes 8.2 uA against the 8 uA
budget. The adder capacitors are now built from equal 33.3 fF units (3, 8 and 24), which keeps c1
and c2 exact at every corner, where the three squares of the first cut gave c1 = 2.685 and c2 = 8.06.

| figure | tt | ss | ff |
|---|---|---|---|
| Cp (node's own capacitance in Q3) | 256 fF | 274 fF | 245 fF |
| Ga | 0.0703 | 0.0714 | 0.0687 |
| high threshold, four trips | 0.496 to 0.501 FS | 0.491 FS | 0.506 to 0.514 FS |
| low threshold, four trips | -0.501 to -0.496 FS | -0.491 FS | -0.514 to -0.506 FS |
| input path against Ca2 path, at the node | 0.41 mV | below 0.19 mV | 0.67 mV |
| kick at the node in 50 ns, differential | 0.58 mV | 0.67 mV | 0.46 mV |
| kick at the node in 50 ns, common mode | 0.87 mV | 0.99 mV | 0.71 mV |

These come from `signoff sim signoff/carvox.toml quantizer --corner tt` (and ss, ff) on the
schematics. The sweeps step 0.0025 FS, about 0.2 mV at the node, and no trip depends on the side it
is approached from. The ladder puts the thresholds at VSUM +- 0.01149 VDDA, which is Ga FS/4 with the
tt value of Ga. The comparator offset at the summing node is 1.68 mV sigma over 30 seeds at tt
(`comparator`), against 2 mV.

Since the reference ladder's resistors were widened to 0.69 um (see "From the upper rail, VCM was
dragged down"), the trips have moved: the high threshold reads 0.506 to 0.509 FS at tt, 0.499 to
0.501 FS at ss and 0.516 to 0.524 FS at ff (1.75, 0.25 and 4.75 % from 0.5 FS), the two paths
differ by 0.21, 0.19 and 0.67 mV at the node, and the kick is 0.57, 0.68 and 0.45 mV (`quantizer_high`
and `quantizer_low`, CI run of commit 92230c1; the low threshold mirrors the high one within 0.02
mV). The likely cause is the resistors' end resistance, a larger share of the two short threshold
resistors than of the long ones, which changes with the width; the tap voltages themselves were not
read apart. The thresholds stay within the rows' 10 %.

**The NMOS pair had no room for its tail at ss.** At -40 C an 11/2 nfet_01v8 carrying 1 uA needs
0.62 V of gate-source voltage, so with its gate at VCM (0.81 V) its source sat at 0.19 V, while the
copy of M13 needs 0.3 V to deliver its 2 uA (1.75 uA at 0.2 V). A PMOS pair is worse (its source
would sit above the supply) and the low-threshold NMOS matches twice as badly (1.54 mV against
0.91 mV of pair offset at 22 um2, scratch runs of 20 seeds). The summing node is therefore reset to
a new ladder tap VSUM = 0.625 VDDA instead of VCM, and the threshold taps sit at VSUM +- h. The
capacitors do not care about the top plates' DC level, and the tails now see 0.33 V at ss.

**The latch's kick reached the inputs.** With the pair drains driving the latch directly, the
StrongARM tail pulled the preamplifier outputs down by 0.6 V at each strobe, and the resulting
common-mode kick on the signal gates (fast, through the node) and on the threshold gates (slow,
through the ladder) left a systematic offset of -1.1 mV at ss and -1.7 mV at ff (comparator bench).
Cascodes at a VCASC tap (0.75 VDDA) removed it.

**The latch decided against its input at small overdrive.** With only about 15 fF on the
preamplifier outputs, the drain swing of the latch input pair coupled back through its gate-drain
capacitance and reversed pp - pn within 2 ns, so +8.6 mV on the latch inputs came out low. A 40 fF
MIM on each output holds pp - pn through the decision.

**The simulator skipped the regeneration.** With the project's trapezoidal settings (reltol 2e-3)
and a 1 ns maximum step, ngspice took a 0.8 ns step across the whole decision and picked the wrong
state even with -88 mV on the latch inputs (scratch deck with a constant input). A weak latch tail
(0.5/1) and 18 fF more on op and on make the decision take 5 to 25 ns, and the same deck then
decides every strobe correctly at +-3 mV at tt, ss and ff with a 25 ns maximum step. The quantizer
bench runs at reltol 1e-4, since at 2e-3 its decisions chattered within 0.3 mV of the trip.

**Far from balance the kick reached 1.1 mV.** At sums of 70 mV and more, one preamplifier output
fell to 0.57 V, its cascode and input device left saturation, and the strobe moved the node by
1.1 mV (a scratch copy of the quantizer bench held at 1.5 FS, tt). Two diode-connected low-threshold
devices between pp and pn now limit the swing. The bench takes the kick in the 50 ns after each
strobe, which covers the slowest decision. Later in Q4 the floating node droops through the off
switches (0.7 mV by the end of Q4 at 1.5 FS and tt), which is no kick and is reset in the next Q1.
A first try of the kick periods drove the input path at 1.5 FS, which puts the inputs at the rails
at ff, and the leakage of the input switches then moved the node by 28 mV. The loop never drives the
input there, so the kick periods now drive the Ca2 path.

**Loop check.** A copy of `modulator_cpu` run for 60 periods at +0.25 FS and tt, with the summing
nodes, both hold capacitors, the common modes and the decisions saved, shows every decision after
reset on the right side of the design threshold (Ga FS/2, 41.4 mV at the node) beyond the 10 mV band.
The largest wrong-side distance is 4.5 mV with the project's tolerances and 0.7 mV with reltol 1e-4
and a 5 ns step, so most of it is numerical. Before each strobe the node's common mode sits at 1.126
to 1.130 V, and the strobe moves it by at most 0.75 mV and the differential by at most 0.51 mV in
the next 50 ns. VSUM reads 1.123 V, VCM 0.899 V and the OTA output common mode 0.895 to 0.898 V. The
first integrator peaks at 0.286 FS and the second at 0.065 FS over periods 30 to 54.

The same run at ff gives no disagreement after reset, with 8.3 mV the largest wrong-side distance
at the project's tolerances and none at reltol 1e-4. At ss the comparators read a 72 mV and a 51 mV
sum low in periods 8 and 10, just after reset is released. There the OTA output common mode is still
0.3 V under VCM, which pulls the summing node's common mode down to 0.70 V in Q3 and starves the
preamplifier tails. From period 11 on the decisions follow the sum. The first integrator peaks at
0.30 FS at ss and 0.34 FS at ff over periods 30 to 54. `modulator_dc_negative` reads 0.193 % FS at
ss and 0.456 % FS at ff.

With this quantizer `modulator_dc` reads 0.024 % FS at tt and `modulator_sine` 0.128 % FS at tt,
with 72.2 uW of analog power against 58.7 uW for the first cut, most of the difference being the
two preamplifiers. No 4096-period tone run has been made with the new quantizer.

**ota_step_int2 now misreads at tt.** After this change `ota_step` at tt reads 11.4 % for the second
hold, while ss and ff read 0.0063 % and 0.021 %. The waveforms match the first cut's, but p3
overshoots to 2.02 V on one early edge (trapezoidal ringing in a single step), and `step_error.py`
takes its 10 % and 90 % levels from the column's maximum, so the 90 % level (1.81 V) lies above
p3's 1.80 V plateau and the hold is cut to a few nanoseconds. Taken at 10 % and 90 % of VDDA the
same record gives 0.013 %. The measurement, not the circuit, needs the fix.

## Model

**Icarus and Verilator gave different codes.** The first cut of the model ended the second hold on
the falling edge of q[3]'s neighbour, q[2], and strobed on the rising edge of q[3] in another block.
Both edges come from one clock edge, so the order of the two blocks was left to the simulator:
Icarus ran the hold first and Verilator the strobe, which then decided on last period's y2. A +0.25
FS run gave -1 codes in Verilator and none in Icarus. The hold and the strobe are now one block in
that order, and the input is refreshed 1 ps ahead of each clock edge, so no sampling edge races
it. With noise on, the two still differed from the 39th code: Icarus also treats the quarters' step
from X to 0 at power-up as a falling edge, and drew one kT/C and one flicker sample there. Noise is
now drawn only out of reset. The two simulators give the same 65,536 codes with every source on
(`tests/test_model_run.py` checks 4,096), and Verilator takes 0.3 to 0.6 s for a 65,536-sample run
where Icarus takes 20 s.

**The noise parts read 1 dB off their formulas.** Each part was first taken as the in-band noise
of a run with that source alone less that of the noiseless run. At tt the kT/C part read 1.73e-10
V² with seed 1 and 2.53e-10 V² with seed 2 against 2.12e-10 V² from the formula, so a single
65,536-sample record subtracted from another spreads by about 20 %. The model bench now writes the
noise that it injects, referred to the input, and takes each part from that record through the same
window and band. kT/C then reads within 0.2 dB, OTA thermal within 0.02 dB and flicker within
0.9 dB of its formula at every corner (the flicker record's lowest bins hold few cycles).

**The planted Ca2 fault stopped the model bench instead of failing its row.** With Ca2 drawn with
Ca's three units the summing node's capacitance halves, the adder's gain doubles and both
thresholds fall to about 0.27 FS, outside the first sweep's 0.42 to 0.58 FS, so `quantizer.py`
found no trip and the bench gave no value. The sweep now runs from 0.20 to 0.80 FS, in steps of
0.01 FS between 0.42 and 0.58 FS and 0.05 FS outside, and the fault reads 0.275 FS and an SNDR of
74.8 dB at tt against the row's 78 dB (model, Ca2 fault applied to a copy).

**Mismatch samples need the modulator's own draws.** ngspice draws each device's mismatch in the
order in which the instances are expanded, so a block bench at a given seed draws other values than
the modulator deck at that seed. The threshold deck therefore places the blocks in carvox_analog's
order and grounds the ones that carry no signal there (bootstrap pair, OTA, CMFB, int1_bank), and the
offset deck grounds the phase driver, references and bootstrap pair ahead of the OTA. A two-deck
check at seed 1 gave the same drain current for a device behind a grounded copy as behind a working
one, and another value without the copy. Moving the quantizer benches' bias master behind the blocks
left the corner figures of `quantizer_high` at tt the same except the kick, which read 0.583 mV
instead of 0.568 mV (a change of the matrix order).

**The zero-code shares of model and transistors parted in the second period.** The first
`modulator_dc` runs with the model read 55.5 % zero codes on transistors against 50.0 % on the model
at tt, and 54.7 % against 45.3 % at ss, while the weighted means agreed within 0.024 % FS. From rest
at +0.25 FS the ideal loop's second sum is exactly -0.5 FS (y1 = -0.1875, y2 = -0.031), on the low
threshold, so a fraction of a millivolt picks 0 or -1 there, and the two records then run through
different limit cycles: the model's threshold moved over 0.495 to 0.515 FS and its Cs2 over ±3 %
left its share between 40.6 and 45.3 % at ss. The ideal loop's share over the same window ranges from
25 to 75 % over 200 random start states (sigma 5 points), so a share taken from two records that
parted at the start says nothing of the quantizer. The model now starts from the transistors' Ch1 and
Ch2 states at the strobe before the window (period 31), and the modulator decks save Ch2's plates
for that.

At ss the transistors also decided wrongly just after reset (the `quantizer_startup` item): in a
60-period run at +0.25 FS with the inner nodes saved, VCM still read 0.687 V, the OTA output common
mode 0.32 V and the summing node's 0.67 V in period 8, the first period after an 8-period reset, and
period 9 read 0 on a sum of +72.8 mV. The common modes were settled by about period 16. A
reset of 16 periods was tried. The same run with it reads VCM 0.809 V, the output common mode
0.798 V, the input's 0.478 V and the summing node's 1.004 V in period 16, and every decision from
period 16 to 59 lies on the side of the tap threshold that the sampled sum gives (the closest,
period 35, 0.2 mV inside 37.7 mV); y1 stays within 0.30 FS and y2 within 0.061 FS. In the CI run
of commit 9f1e165 every start-up decision agreed with its sum at every corner and sample. But with
cmc started at VDDA, VCM's mean over period 16 read 16.7 mV from VDDA/2 at ss (`ota_startup_upper`,
row `vcm_startup_upper_16`, at most 13 mV), against 6.4 mV with the 8-period reset; 12 periods gave
16.3 mV. VCM comes back only once the loop runs, so a longer reset moves its recovery past period
16. The reset stays at 8 periods, and the start-up decisions at ss are listed with the rows that
hold them.

**Ca2 let go of the OTA output after its feedback had opened.** Started from the transistors' states,
the model at ss followed them for 43 periods and then parted at a sum 3 mV away from the
transistors' (zero codes 51.6 % against 43.8 %), and at ff after 26 periods (6.3 points). A
least-squares fit of the transistors' sums over the window at ss gave c2/c1 = 3.048 from the Ch1 and
Ch2 states, against 3.000 for the capacitors, while a2 matched to 0.1 %. In a 50-period run at ss
with the OTA's nodes saved, the output equalled Ch2's voltage at the end of Q3 within 2 uV, and 20
ns later, after p3 had fallen, it stood 1.3 mV (2 % of y2) higher, with the inputs 0.45 mV apart:
Ch2's switches release the OTA's feedback, and Ca2's switch to the output opened on the same p3
edge, so Ca2 kept part of the step. Ca2's output switches now open on p3e, a copy of p3 from the
phase driver that falls one tap earlier, with q3_buf in place of q3_d1, so the sum is held while the
OTA still has its feedback.

**The model's offset had the wrong sign.** In the first 8-sample run the model's weighted mean
differed from the transistors' by 0.12 to 0.55 % FS, and in samples 1 and 5 the two moved in
opposite directions (-0.07 % against +0.22 %, and +0.34 % against -0.22 %). A check of one input
device's threshold voltage (0.4640 V in the modulator deck and in the offset deck, 0.4687 V
without the grounded blocks) showed that the offset deck drew the modulator's devices, so the
sign was the model's: at the end of a hold the OTA input rests at the offset that `ota_offset`
prints, v(vgp) - v(vgn), and that charge adds to the input's. With the sign mended the same eight
records give gaps of 0 to 0.024 % FS (model rerun on the saved transistor records), and
`tests/test_model_run.py` now checks the sign.

**Ca2's switch charge still reached the decisions.** With p3e, Ca2's output switch (nfet_lvt 1/0.15
and pfet_lvt 2/0.35) opened at the signal potential of vop, where the last switches of Ca and Ca1
open at VCM. Its channel charge changes by about 7 fF per volt of vop, a third to a half of it lands
on secondp, which then floats, so the Ca2 path gained 0.5 to 0.9 % more than its capacitors and the
fit above read c2/c1 = 3.048 at ss. The charge on Ca and Ca1's plates does no harm, because those
plates are driven to VCM afterwards and the node's charge is fixed once the reset switch has opened.
We now strobe the comparators at the start of Q4 (cclk follows q4 through one inverter) and keep
Ca2 on the OTA output until p3 falls, five Td taps after q3_buf, so Ca2 and Ch2 let go together
after the slowest decision (57 ns after the strobe at ff, the fastest corner). p4, and with it the
Q4 shorts, follows one tap later, and p3e is gone. The fitted c2/c1 of the transistors now reads 2.998 at tt, 3.022 at ss
and 2.997 at ff (`modulator_dc`, schematic with the OTA extracted), and the quantizer bench at tt
finds the two paths' trips in the same 0.0025 FS step (`quantizer_high`, path gap 0 mV, kick 0.47
mV). The DC figures come from the four-tap version below, whose release differs only in coming one
tap earlier, after the decision as well.

**With four taps the release reached the kick window at ff.** Ca2 and Ch2 then let go about 47 ns
after the strobe at ff, inside the 50 ns in which the quantizer bench takes the kick, and Ca2's
switch charge moved the node by 4.5 mV at -1.5 FS (`quantizer_high` at ff, row `quantizer_kick_high`
at most 1 mV). A fifth tap moves the release to 57 ns, and the same run reads 0.25 mV, a path gap of
0 mV and a threshold error of 3.75 %. `ota_startup` at ss, where Q4's shorts now start six taps into
Q4, reads 5.2 mV against 20 mV. With five taps `modulator_dc` reads 0.047 % FS and c2/c1 = 2.997 at
tt, and 0.121 % FS and 3.024 at ss, and the model's zero share is 0.8 and 3.1 points from the
transistors'.

**The quantizer bench's own drive hid the Ca2 path's gain.** The model's threshold deck first read
the Ca2 path's gain against the input path's at 7.97 at tt and 7.81 at ss in units of c2. The
bench feeds vop and von through the 15 k closed-loop output resistance, with Ch2 and Cs2 on them,
and at ss the node was still rising by 0.6 mV in the last 20 ns before the strobe. The model takes
the OTA's settling from the step bench, so the threshold deck now drives vop and von through 1 k for
this reading, and at ff the node is then flat from 50 ns before the strobe.

