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

## OTA and common-mode feedback

**A standard PMOS input pair does not fit under VCMI at ss.** At -40 C it needs about 1.2 V of
source-gate voltage, so with the inputs at 0.49 V its source would sit above the 1.62 V supply. The
pair is on pfet_01v8_lvt (0.66 V at ss), which leaves 0.48 V across the tail.

**The LVT pair misses the offset budget.** Its matching constant is nearly twice that of the standard
device, and the 0.3 pF input capacitance allowance holds its area to 120 um2. The first cut gave
1.78 mV of offset sigma. Wider degeneration and 320 um2 top sources bring it to 1.58 mV over 24 seeds
at tt (a scratch run, no CI bench), still above 1.5 mV, so it is listed.

**The NMOS cascode left saturation at the low end of the swing at ss.** With the folding nodes at
0.50 V, gain fell to 51 dB at VCM - 0.26 V. A smaller vbnc resistor and wider sinks put the folding
nodes at 0.33 to 0.37 V, and gain at the swing edge is now 71.6 dB at ss. The cost is the gain at ff,
71.2 dB against the 72 dB aim.

**Flicker noise is four times the allowance.** The 1 kHz density (78.5 nV/rtHz at tt in `ota_ac`)
comes about equally from the input pair, the top sources and the sinks, found by enlarging each group
in turn. A variant with larger sources and sinks reached 64 nV/rtHz but cost 11 degrees of phase
margin in the second hold and 2 dB of gain at ff. This is a .noise estimate and is listed.

**The SC CMFB has no DC path for the AC bench.** A 1 Tohm helper on cmc let switch leakage move the
output common mode by 65 mV, so the AC bench holds cmc through 1 Gohm at the level the refresh settles
to. The summing-node series capacitors also floated and made the matrix singular, so each has 1 Tohm
to VCM in that bench. `.noise` aborts while a save list is set, so the bench clears it first.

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

**Comparator mismatch is over its budget.** With 12 um2 inputs and 2/0.5 latch devices, sigma over 30
seeds was 2.84 mV. Inputs of 14/1 and latch devices of 4/1 bring it to 2.15 mV (`comparator_offset`
in CI), still over 2 mV. About 20 um2 per input device would be needed, which adds to Cp and lowers
Ga, so it is listed for the next change of the adder.

## Benches

**ota_startup gave no value.** A `.meas` with `par()` builds its own vectors (`pa_00`), which the
bench's `.save` list leaves out, so ngspice reported missing vectors. The figures are now taken in the
control block from `let` vectors.

**The comparators' kickback moved the output common mode by 20 mV.** The strobe came at the Q3/Q4
edge, while Ca2 still joined the summing node to the OTA output and Cr of the CMFB still sat on VCM.
The kick reached Ch2 through Ca2 (the second integrator's step error read 4.9 % at tt in `ota_step`)
and pulled VCM down by about 22 mV just as Cr sampled it, so the output common mode sat 21 mV low
(`ota_startup` at tt). The strobe now comes with `p4`, after Ca2 and the CMFB charge phase have
opened, and the figures are 0.002 % and 0.5 mV.

**Larger CMFB capacitors were tried against the common-mode error at ff and rejected.** Cc and Cr of
200 and 100 fF moved the error from 7.6 to 6.5 mV, and 300 and 150 fF cost the Q4 common-mode phase
margin (59.6 degrees at ff), so they stay at 100 and 50 fF. Most of the remaining error at ff is the
OTA's static common-mode offset and a 0.75 uA current out of `int1_bank` into VCM during the first
hold, which lifts VCM between refreshes.

## Measurements

**The step error reads zero when the OTA inputs are shorted.** It is the virtual-ground residual over
the feedback factor, so a slip that wired the Q4 input short to p3 still read 0 % in `ota_step` at
every corner. The planted fault for `ota_step` therefore breaks the feedback path instead (Ch2p's
output switch on the wrong phase), and the modulator benches are what catches a shorted input.

**The step was read on the wrong instants.** Taking both ends of a hold at half the gate swing put the
start after Ch2 had already shared its charge with the output, and the end after the switch had begun
to inject its turn-off charge, so the second hold read 14 %. The hold now starts where its gate
reaches 10 % and ends where it falls below 90 %.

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
