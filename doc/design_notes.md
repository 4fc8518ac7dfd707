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
