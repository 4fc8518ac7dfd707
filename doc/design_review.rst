Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements and the plan and by
difference-equation runs of the loop. Every finding below was worked as a concrete failing case, and
the plan was changed where it held. No limit of the specification was eased. The right-hand column
names the test or run that covers each case, or says plainly that it is not built yet. Rows marked
R1 to R4 come from a second reading of the plan, made after the first cut was drawn, and DR14 to DR19
from a third, made after the first cut had been simulated as a whole loop. DR20 to DR35 come from a
fourth reading, before the banks and the adder were drawn, and DR36 to DR39 from a fifth, made on the
first extraction of all six drawn cells. Figures quoted in the last
column name their run; the README's results table holds the current figure of every row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 255-code sinc² window cut to 128 codes reads 1.5 % FS at +0.25 FS on an ideal loop, and two
       start states disagree by up to 2.3 %.
     - high
     - The weights are the 128-tap sinc² window, a 64-code box convolved with a 65-code box, over 4160.
     - ``tests/test_dc_error.py``: ideal-loop codes from 50 start states at 0.24 to 0.26 FS and -0.5 FS
       read at most 0.048 % FS; ramp and box windows read 1.0 to 1.5 % and fail; 127 codes raise an
       error.
   * - DR2
     - 1.8 Vpp is 1.11 times a full scale of VDDA/2 at 1.62 V, so the loop overloads.
     - high
     - Full scale is the DAC level, 0.654·VDDA (CD = 0.327 pF a side), with a1 = 3/8, a2 = 1/3,
       c1 = 8/3, c2 = 8.
     - Built into ``int1_bank`` and the adder. The ``overload`` bench drives 1.8 Vpp at ss, -40 C and
       1.62 V for 64 periods, then +0.25 FS, and the row ``overload_recovery`` holds the weighted mean
       after 32 recovery periods within 1 % FS. The ``model`` bench runs a 1.8 Vpp tone at 297 Hz at each
       corner's supply (0.85 FS at ss, 1.62 V) and prints its SNDR and both integrator swings
       (``full_swing_*``).
   * - DR3
     - 5 mV of inward comparator offset at ss and 0.8 FS pushes y2 beyond the OTA swing.
     - high
     - Comparator sigma at most 2 mV at the summing node (input devices of at least 10 µm²), a2 = 1/3,
       OTA swing of ±0.26 V a side at ss.
     - The project row ``comparator_offset`` takes the sigma of the ``comparator`` bench's trip offset
       at the summing node, through the preamplifier, over 30 fixed-seed samples at tt; with the
       rebuilt quantizer of DR14 it is met. The ``model`` bench pulls both measured thresholds in by
       6 mV at the summing node (three times the 2 mV bound) with the same 1.8 Vpp tone, and the rows
       ``model_swing_first`` and ``model_swing_second`` hold both integrator swings to 0.30 V a side
       at every corner.
   * - DR4
     - OTA offset enters unshaped as about 1.8·Vos, so 8 mismatch seeds need sigma(Vos) below 2 mV.
     - medium
     - Budget sigma(Vos) ≤ 1.5 mV, large degenerated devices.
     - ``modulator_dc`` prints the error of each of the 8 mismatch seeds, and ``ota_offset`` prints the
       input-referred offset of the extracted OTA with its bias over 30 fixed seeds, with the row
       ``ota_offset`` at sigma 1.5 mV.
   * - DR5
     - A one-sample misalignment of codes and input reads 1 % FS in the sine bench.
     - high
     - Code n is paired with the input at the Cs1 sampling edge that ends period n, and both are
       filtered with the same window.
     - ``tests/test_sine_error.py``: correct pairing reads 0.039 % FS, a one-period shift either way
       reads 1.02 %.
   * - DR6
     - Starting from the Q4 short, the first hold's output moves up to 0.75 FS and the step error
       reaches 0.17 % with the original bias.
     - medium
     - Tail of 10 µA, gain of 72 dB at ff and 85 C, budget from the reset state.
     - ``ota_step`` at every corner, through the real phase driver and gaps, in the second period after
       a reset with the DAC forced to +FS and then -FS, so the output slews 0.56 FS from the Q4 short.
   * - DR7
     - In the second hold the feedback factor falls to 0.39 with a 0.5 pF input capacitance, and the
       error reaches 0.27 % at ff.
     - medium
     - Ch2 = 1.0 pF, Cs2 = 0.33 pF, OTA input capacitance at most 0.3 pF a side.
     - ``ota_step`` at ff with the real Q3 load; ``ota_ac`` prints both feedback factors.
   * - DR8
     - Parking the controller in Q4 under reset stops the CMFB refresh, and clamping the outputs to VCM
       loads a ladder tap.
     - medium
     - The quarters keep running under reset, a reset line charges Ch1 and Ch2, and the Q4 shorts are
       differential.
     - ``ota_startup`` and ``ota_startup_upper`` at every corner, rst_n released 3 µs after the ramp
       with cmc held at the lower or the upper rail until then. Each prints the output common-mode error
       after 32 periods and VCM's error against VDDA/2 in periods 16 and 32, with a row on each.
   * - DR9
     - At ss, -40 C and 1.62 V standard switches at VCM are near cut-off.
     - medium
     - Every mid-rail switch is a low-threshold transmission gate.
     - Built into the banks, the adder and the CMFB. The ``switches`` bench runs the whole circuit and
       prints the on-resistance of the Cs1 short and the residual of each mid-rail switch at the end of
       its phase, with a row on each; ``make crossings`` runs it at ss and ff with 1.62 V and with the
       passives against the transistors.
   * - DR10
     - The CI time rested on an unmeasured 2 s of CPU per period.
     - medium
     - Measure 20 periods at tt and ss first, and set ``minutes`` from it.
     - ``modulator_cpu`` at every corner prints the CPU per period (1.4 to 1.8 s in CI), and the long
       benches print theirs. The figure gates nothing, because it depends on the machine's load.
   * - DR11
     - OTA thermal noise fills the whole OTA allowance, and a model spreading the .noise density over
       fs/2 reads 10 dB low.
     - medium
     - Budget thermal and flicker noise apart; build the sampled OTA noise from gm, feedback factor and
       load.
     - The model draws each hold's OTA noise with the .noise white density of ``ota_ac`` over pi/2
       times that hold's measured closed-loop bandwidth, which is (4/3)(1 + nf) kT beta/CL, about
       10 dB above the density spread over fs/2. The ``model`` bench prints the noise it injected,
       referred to the input, against that formula, and the row ``model_ota_thermal_noise`` holds
       the two within 1 dB. The formula uses the same density and bandwidth, so the row checks how the
       model draws, refers and measures the noise, not the .noise estimate itself.
   * - DR12
     - kT/C noise (2.6e-10 V²) exceeds quantization noise (1.1e-10 V²).
     - medium
     - The datasheet says SNDR is thermal-noise limited; 2 pF is the route to the stretch.
     - The ``model`` bench prints kT/C, OTA thermal, OTA flicker and quantization noise apart, each
       with its formula, at every corner, and the datasheet quotes them.
   * - DR13
     - The power row read VDDA alone, but the phase driver's input stage sits on VCCD.
     - low
     - Power is the sum of both supplies.
     - ``modulator_sine`` prints ``analog_power_uw`` from VDDA and VCCD.
   * - R1
     - With no VCM or VCMI in the banks, nothing sets the OTA input common mode in the second
       integrator, and shorting Ch2 in reset leaves the pair starved at ss, -40 C, 1.62 V.
     - high
     - Both banks take VCM and VCMI. Cs2 samples against VCMI and dumps against VCM, the DAC plates sit
       at VCM while Cs1 samples, and reset charges Ch1 and Ch2 to VCM - VCMI.
     - Built. ``ota_startup`` prints the input common mode after 32 periods at every corner. The lifted
       VCM at ff of the first cut came from the leakage of the DAC parking switches, which are now
       NMOS alone.
   * - R2
     - A signed DC error passes any negative error against a lone maximum.
     - high
     - ``error_pct_fs``, ``model_gap_pct_fs`` and ``cm_error_mv`` are absolute values.
     - ``tests/test_dc_error.py`` and ``tests/test_sine_error.py`` feed a known negative error that must
       read positive; ``ota_startup`` prints an absolute value, and ``measure/model_gap.py`` gives the
       absolute gap, tested with the two records in both orders.
   * - R3
     - Rows that the specification requires on the extracted OTA can pass on its schematic.
     - high
     - Extract the OTA in the build and use that netlist in ``ota_ac``, ``ota_step``, both DC benches
       and the model.
     - ``layout/ota.tcl`` draws the OTA core with its bias, and the sign-off configuration simulates its
       capacitance extraction in every bench that holds the OTA, at every corner and seed.
       ``signoff/ota.toml`` checks DRC and LVS of the drawn OTA and holds one row on it alone.
   * - R4
     - The model leaves out flicker noise and the current sources' noise.
     - medium
     - ``ota_ac`` runs .noise on the whole OTA, and the model takes its flicker spectrum and thermal
       excess factor.
     - ``ota_ac`` prints the input-referred density at 1 kHz and 1 MHz and the in-band flicker power
       (a .noise estimate), with the row ``ota_flicker``, which is missed and listed. The model takes
       the white density at 1 MHz and the in-band flicker power as a 1/f spectrum.
   * - DR14
     - The four-input StrongARMs sat directly on the floating summing node. Their tails switched at the
       strobe, pulled the node's common mode from 0.91 V to 0.60 V and cut its differential by about
       45 %, so the decisions stopped following the sum. The first integrator reached 0.94 FS at
       +0.25 FS, and a 4096-period tone run gave 61.4 dB in band against 86.4 dB for the ideal loop.
       The DC and tone rows still passed.
     - high
     - A continuously biased four-input preamplifier in front of each latch, so that no device on the
       summing node or the threshold taps switches at the strobe.
     - The ``quantizer_high`` and ``quantizer_low`` benches find each threshold through the input
       path and through the Ca2 path, approached from both sides, and the kick at the summing node,
       with rows on each at every corner. ``modulator_dc`` and ``modulator_dc_negative`` count decisions against the sampled sum
       (DR15).
   * - DR15
     - An integrator peak limit of 0.3 FS fails a working quantizer, because a noiseless loop at
       -0.5 FS locks onto a -1, -1, +1 pattern with \|y1\| = 0.375 FS.
     - high
     - The DC runs hold \|y1\| to 0.45 FS, and the quantizer is checked by counting decisions that
       disagree with the sampled sum beyond a 10 mV band.
     - ``measure/decisions.py`` in ``modulator_dc`` and ``modulator_dc_negative``, with the rows
       ``decision_errors`` and ``integrator1_peak`` at every corner and over the 8 mismatch seeds.
       ``tests/test_decisions.py`` checks the count and the peak on ideal-loop records with planted
       errors, a 5 mV and a 15 mV excursion past a threshold, a kick after the strobe and a swapped
       sign.
   * - DR16
     - ±10 % of a 0.5 FS threshold is only two sigma of the comparator offset budget at 1.62 V, so a
       mismatch seed would miss it one time in ten.
     - medium
     - The ±10 % window holds on the corners without mismatch. Under mismatch the offset row holds.
     - ``quantizer_threshold_high`` and ``quantizer_threshold_low`` at every corner, and
       ``comparator_offset`` over 30 seeds.
   * - DR17
     - A threshold bench without the Q4 shorts and the Ca2 path cannot see Ca2 still joined when the
       shorts close, or its charge injection.
     - medium
     - The quantizer bench has int2_bank's shorts, an OTA-like output impedance on vop and von, and
       finds each trip through both paths.
     - ``quantizer_high`` and ``quantizer_low`` benches, rows ``quantizer_path_gap_high`` and
       ``quantizer_path_gap_low``.
   * - DR18
     - With 0.85 FS at 1.62 V and three-sigma comparator offsets, \|y2\| reaches 0.29 V a side, above
       the ±0.26 V swing of the first plan.
     - medium
     - OTA swing of ±0.30 V a side at ss, -40 C and 1.62 V.
     - ``ota_ac`` prints the gain with the outputs at VCM ± 0.30 V, row ``ota_gain_swing``. The
       rows ``model_swing_first`` and ``model_swing_second`` hold the model's integrator swings, 1.8
       Vpp with the thresholds pulled in, to 0.30 V a side at every corner.
   * - DR19
     - If the preamplifier inputs take the whole 2 mV, the latch's own offset through a gain of 5
       brings the total to 2.8 mV.
     - low
     - 1.6 mV for the preamplifier inputs and 1.2 mV for the latch referred through the preamplifier.
     - ``comparator_offset``, taken at the summing node through the preamplifier over 30 seeds.

Third round, after the model
----------------------------

Two changes came out of the model's comparison with the transistors: a reset stretch of 16 periods
in place of 8, and an early copy of p3 (p3e) on which Ca2 lets go of the OTA output. One reviewer
who had no part in them read the specification, the plan and a description of the two changes, and
worked cases by arithmetic and difference-equation runs. Its findings and their answers are below.
The longer reset was later taken back, because it moved VCM's recovery from a start at VDDA past
period 16 (design notes, Model), so the reset stretch is 8 periods as in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - If reset shorts each hold capacitor plate to plate, it wipes the VCM - VCMI that Ch1 and Ch2
       hold in operation, the input common mode recovers only after release (about 0.69 of the error
       left per period), and a longer reset leaves fewer settled periods before the window.
     - medium
     - None needed for the charge: the reset (R1) ties each hold capacitor's input plate to VCMI and
       its output plate to VCM, so they leave reset with the operating charge.
     - A 60-period run at ss with a 16-period reset read the OTA input common mode at 0.478 V and the
       output's at 0.798 V in period 16, the first after release (design notes, Model). The reset is
       back at 8 periods, and ``decision_errors_startup`` holds every decision from release to the
       window.
   * - R6
     - The decision count does not say where it starts, so it either counts the strobes under reset
       or misses the start-up decisions that the longer reset is for.
     - medium
     - Count from the first period with a code, which is the first decision the controller
       registers after reset, and report the start-up periods apart from the window.
     - ``measure/decisions.py`` prints ``startup_decision_errors`` from the first coded period to
       period 31, with the rows ``decision_errors_startup`` and ``decision_errors_startup_mismatch``;
       ``tests/test_decisions.py`` plants errors before the window and after it.
   * - R7
     - Between p3e and p3 the OTA holds Ch2 with Ca2 detached, the lightest closed-loop load, which
       ``pm_int2_deg`` does not measure (about 10 degrees less on a two-pole estimate).
     - low
     - Measure the second hold's margin without Ca2, or show the interval too short to matter.
     - ``ota_ac`` holds the second hold with Ca2 released as well, and the row ``ota_pm_int2_released``
       holds its margin to 60 degrees at every corner (72.9 degrees at ss against 76.7 with Ca2,
       ``signoff sim`` of ``ota_ac`` with the OTA extracted). Since DR21 Ca2 and Ch2 let go together,
       so the case stays only as a bound lighter than any load that the OTA now holds.
   * - R8
     - The plan's bench paragraph says reset is held for 8 periods, and the changed plan held it for 16.
     - low
     - The reset is back at 8 periods, as in the plan, and the model runs on the same controller.
     - The datasheet's timing table and ``doc/controller.md``.


Fourth and fifth rounds, after the first release and on the extension
----------------------------------------------------------------------

One reviewer read the built schematics, benches and sign-off figures and ran one short AC deck, and a
second read the plan's extension (capacitor units, drawn blocks, the sinc³ decimator and the
eight-channel multiplexer) and worked cases by arithmetic, CIC runs in wrapping arithmetic on
ideal-loop codes and difference-equation runs. The decimator and the multiplexer are not built yet,
so their rows name the test that will cover them and say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - Cs1 was one 22.2 um MIM square and each CD one 12.6 um square. Squares of different sizes
       carry different shares of perimeter capacitance, so 2CD/Cs1, which is full scale, read 0.6526
       at tt, 0.6568 at ss and 0.6484 at ff against 0.654. At ff that alone gave 0.21 % FS of the
       +0.25 FS error and 0.42 % of the -0.5 FS error.
     - medium
     - Every bank capacitor is built from one 333 fF unit (Cs1 3, each CD 1, Ch1 8, Cs2 1, Ch2 3),
       so a1 = 3/8, a2 = 1/3 and full scale 2CD/Cs1 = 2/3 hold at every corner. The threshold taps
       moved with the new full scale.
     - The model bench prints ``full_scale_ratio`` from each corner's capacitors, and the row
       ``full_scale_extracted`` holds it within 0.2 % of 2/3 on the extracted int1_bank. The drawn
       banks' own configurations hold 2CD/Cs1 and Cs2/Ch2 of the extraction
       (``full_scale_drawn``, ``a2_drawn``). ``modulator_dc_negative`` at ff read 0.0024 % FS with
       the schematic banks, against 0.454 % before.
   * - DR21
     - Ca2's output switch opened on p3e at the signal potential of vop, where Ca's and Ca1's last
       switches open at VCM. About 7 fF per volt of vop of channel charge, a third to a half of it on
       secondp, made the Ca2 path gain 0.5 to 0.9 % more than its capacitors, and the transistors'
       sums fitted c2/c1 = 3.048 at ss against 3.000, where the model and the transistors part.
     - medium
     - The comparators strobe at the start of Q4, and Ca2 stays on the OTA output until p3 falls
       with Ch2, five Td taps later, so its switch charge lands after the decision. p3e is gone. The
       model takes an effective c2 from the Ca2 path's gain against the input path's at the strobe,
       read in its threshold deck.
     - ``modulator_dc`` prints ``c2_c1_fit`` (``measure/adder_fit.py``, ``tests/test_adder_fit.py``):
       2.998 at tt, 3.022 at ss, 2.997 at ff (four-tap release). ``quantizer_high`` at tt and ff finds
       both paths' trips in the same step, with a kick of 0.47 and 0.25 mV. The rows ``model_zero_codes`` and ``model_zero_codes_mismatch`` (signoff/pending).
   * - DR22
     - ``ota_ac`` injected the common-mode probe in the same runs as the differential probe, and the
       extracted OTA's unequal fold nodes (38 against 18 fF) turned it into differential drive. The
       loop gain read 45 dB at 1 kHz and 40 dB at 10 kHz.
     - low
     - The differential and common-mode loops are probed in runs of their own.
     - ``ota_ac`` at tt prints 65.8 dB at 1 kHz and 51.5 dB at 10 kHz (``loop_int1_1khz_db``,
       ``loop_int1_10khz_db``); ``doc/ota_loop_gain.png`` is redrawn from that deck.
   * - DR23
     - The bootstrap's worst pair at ff read VDDA + 15.5 mV, an edge overshoot inside the
       ``bootstrap_stress`` bound of VDDA + 50 mV, and the gate-body voltages of the switch and
       Mbottom reach about 3.4 V by construction, which is no oxide stress while the channel is on
       but was checked nowhere while it is off.
     - low
     - ``bootstrap_stress`` keeps VDDA + 50 mV for gate-source, gate-drain and drain-source, and
       ``bootstrap_stress_off`` holds gate-body to the same bound while the channel is off (the gate
       leads neither channel end by more than 0.3 V). The overshoot is the gate falling below vssa at
       turn-off (design notes, Comparator and bootstrap layout). ff at -40 C and 1.98 V is a
       crossing of its own.
     - ``sampler`` on the extracted bootstrap (``signoff run signoff/bootstrap.toml``): stress 23.0,
       40.5 and 2.5 mV past VDDA at tt, ss and ff, gate-body while off 1.0, 1.3 and 1.0 mV. The
       crossing ``ff_cold`` in ``make crossings``, where a first ``sampler`` run read 6.8 and 1.1 mV.
   * - DR24
     - Signal power falls with VDDA² while kT/C noise rises with temperature, so 85 C at 1.62 V is the
       worst SNDR case, and no corner ran it.
     - low
     - A model row at ff with VDDA at 1.62 V, at least 78 dB, and a stretch row at 84 dB beside it.
     - Rows ``sndr_hot_low_supply`` and ``sndr_hot_low_supply_stretch``. The model bench at ff and
       1.62 V read 83.9 dB, so the stretch is met at the three corners and missed there.
   * - DR25
     - ``ota_step`` started the first hold 0.22 V a side from its final value, while the swing budget
       is 0.30 V a side and the model's y1 reaches 0.253 V a side at ff.
     - low
     - The input is set from the supply so that the first hold ends at 0.30 V a side, and a second
       modulator in the deck takes the steps with the opposite sign. The rows hold the worse.
     - ``ota_step`` at every corner (rows ``ota_step_int1`` and ``ota_step_int2``): 0.057 and 0.014 %
       at tt, 0.184 and 0.013 % at ss, 0.024 and 0.018 % at ff, with the first hold ending at 0.299 V
       a side (tt and ff with the four-tap release). ``tests/test_step_error.py`` takes the worse of
       two records in both orders.
   * - DR26
     - rst_n is released straight into flops on both clock edges, so a release near either edge can
       start the quarters in any state or leave a flop metastable.
     - medium
     - A two-flop synchronizer, asserted asynchronously and released on the edge that starts Q1.
     - Not built yet. The reset test is to release rst_n at sixteen phases across one clock period
       and check the first quarters and that no output is unknown.
   * - DR27
     - Every bench tied VCCD to VDDA, while VCCD-level signals drive PMOS devices whose sources sit on
       VDDA in the phase driver and the comparators' VDDA-level outputs drive the VCCD controller.
     - low
     - Runs with the supplies apart, and the benches' logic bridge reads the comparators at half of
       VCCD. The phase driver's first stage still has no level shifter (signoff/pending).
     - Rows ``dc_accuracy_vccd_low``, ``decision_errors_vccd_low`` (ff, VCCD 1.62 V) and
       ``dc_accuracy_vccd_high``, ``decision_errors_vccd_high`` (ss, VCCD 1.98 V); ``modulator_dc``
       prints the VDDA and VCCD currents.
   * - DR28
     - ``ota_ac_loop_gain_shelf`` was listed as an open item although it is the bench artefact of
       DR22.
     - low
     - Closed by DR22 and taken off the open items.
     - ``ota_ac``.
   * - DR29
     - A decimator that only restarts its word count keeps the old word grid in its combs. At
       R = 128 a channel change from -0.5 to +0.25 FS 37 codes after a word gives wrapped words of
       +10.4, +8.1 and +13.4 FS, and a ratio change from 128 to 64 a third word of -123.6 FS.
     - high
     - Clear all six registers and restart the word count at reset and at every ratio or channel
       change, with ratio and channel through two-flop synchronizers.
     - Not built yet. The decimator's bench is to change ratio and channel at every code offset in a
       word and compare the third word with an independent reference.
   * - DR30
     - The multiplexer's switches carry VCM ± 0.54 V and rest at VCM, where standard devices are near
       cut-off at ss, -40 C and 1.62 V, and a low-threshold 2/0.35 PMOS leaks about 0.4 uA at ff and
       85 C against the 13 nA that the leakage row allows.
     - high
     - Low-threshold NMOS, a standard-threshold PMOS or a low-threshold one with L of at least 1 um,
       and an on-resistance row of 5 kΩ over 0.27 to 1.35 V a side.
     - Not built yet. The multiplexer bench is to print on-resistance, THD through the sampler and
       leakage at ff and 85 C.
   * - DR31
     - With VDDA up and VCCD still down a cross-coupled level shifter can settle either way, so
       several channels can be on together.
     - medium
     - Select shifters that resolve to every channel off while VCCD is absent.
     - Not built yet. A power-up run with VCCD ramped after VDDA is to print the largest number of
       channels on at once.
   * - DR32
     - A crosstalk row at 4 kHz misses off-channel content near the sampling rate, whose coupling is
       about 48 dB stronger at 1.02 MHz and which folds into the band.
     - medium
     - The crosstalk row holds in the band and from 1.020 to 1.028 MHz.
     - Not built yet. An AC run of the static switch states.
   * - DR33
     - A capacitor of an odd number of units can be centred only in an odd-by-odd array, and a
       single unit only on the centre cell, so both sides' CDs and Cs2 cannot all sit on the centre.
     - low
     - Odd-by-odd arrays with a ring of dummy units. Each side's Ch1 and CD pair are centred on the
       array's centre, which is a dummy, each side's Cs1 mirrors the other side's, and the two Cs2
       units are a mirror pair. In the adder every group, each side's three Ca units included, has
       its centroid on the centre dummy of a 9 by 9 core.
     - LVS of both banks and the adder, the extracted ratios above and the adder's c1 row in
       ``signoff/adder.toml``, and the faults ``tests/faults/ch1_unit_in_cs1.patch`` and
       ``tests/faults/ca1_unit_in_ca2.patch``, which LVS catches.
   * - DR34
     - Full scale was typed as 0.654 or 0.327 in about a dozen benches, measurements, the model
       and tests. A stimulus changed without its measurement reads -0.49 % FS at +0.25 FS and
       +0.97 % at -0.5 FS.
     - low
     - Full scale is written once, in ``benches/full_scale.inc``, which the transistor benches
       include, ``measure/codes.py`` reads and the Makefile passes to the model as a define.
     - The DC rows, and ``tests/test_codes.py``, which reads the value and fails on a missing,
       garbled or doubled line.
   * - DR35
     - A channel switch inside the start-up periods says nothing of a change in steady operation, and
       a source with capacitance at the pin sees the 1.2 pF switched load as a gain error and a slow
       settling.
     - low
     - Switch channels after 48 periods of steady operation, and give the source the input needs in
       the datasheet.
     - Not built yet. A channel-switch run at every corner and the datasheet's input section.
   * - DR36
     - The first drawing of the banks and the adder put about 264 fF a side on the OTA's virtual
       ground and 594 fF on its output in the first hold, against 25 and 178 fF in the schematic's
       estimate, and ``ota_step_int1`` read 0.846 % at tt against 0.2 %.
     - high
     - A wiring budget of 90 fF on the virtual ground and 350 fF on the output a side, summed over
       the three cells. The banks and the adder are redrawn with their switches at the array's edge
       and every plate on a short stub. The OTA's tail is 13 uA, with the sinks sized to keep the
       output common mode on VCM.
     - The ``wiring`` bench and its rows ``wiring_virtual_ground`` and ``wiring_output`` (74.7 and
       218.6 fF, extracted cells), ``ota_step_int1`` and the 0.1 % row ``ota_step_int1_margin``
       at every corner, and ``tests/test_wiring.py``.
   * - DR37
     - The first drawing coupled phase and DAC lines into one side of a pair: p12_b reached holdp_r
       with 14.5 fF and holdn_r with 1.1 fF, and dac1n reached holdn_r with 21.3 fF where dac1p
       reached holdp_r with 0.8 fF.
     - medium
     - Every p and n pair is drawn as a mirror with the same neighbours.
     - The row ``wiring_coupling``, at most 0.5 fF between the two sides' couplings from any phase
       line, or between mirrored DAC lines, to a pair of plate nets (0.28 fF, extracted cells).
   * - DR38
     - The switches bench read ``switch_dac_park_residual`` at 437.6 mV at ss, at a fall of p34e
       that was the trapezoidal rule's ringing 10 ns after its rise. Read at the real end, the
       trapezoidal rule gave 0.012 mV where second-order Gear and the trapezoidal rule at a tenth
       of the tolerance agree on 1.0 to 1.1 mV.
     - medium
     - A gate's end is the first fall through half of VDDA after 60 ns high. The project
       integrates with second-order Gear, and the park switches are 1.5 um wide.
     - ``tests/test_switch_residuals.py`` (a record with the ringing, a short phase, a missing
       fall) and the switches bench at every corner; its ss run shows no point-to-point alternation
       over 10 mV on a gate line.
   * - DR39
     - ``ota_ac`` loaded the first hold with the first cut's lumped capacitors and ``step_error.py``
       divided by a fixed 1/beta of 1.73 where the first drawing had 1.84, so ``ota_step_int1``
       read about 6 % low and the OTA rows and the model's OTA figures rested on the wrong loads.
     - medium
     - The OTA benches close each stage around the drawn banks and adder in the quarter's switch
       state (``benches/hold_loads.inc``), ``ota_ac`` prints both feedback factors, ``ota_step``
       takes them from a small AC run over the same loads, and the sampler drives the drawn
       int1_bank.
     - ``ota_ac`` and ``ota_step`` at every corner, which print ``beta_int1`` and ``beta_int2``,
       and ``tests/test_step_error.py`` (1/beta read from a log, a missing figure).
