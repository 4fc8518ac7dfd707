OTA loop gain, common-mode loop, gain and noise with each hold's load

vsup vdda 0 {vdd}
vsupol vddol 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.3*vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* The OTA stage, and the drawn banks and adder that load every stage closed around them. The
* switches' leakage would pull a virtual ground held by a resistor far from VCMI, so a 1 TH inductor
* holds it there at DC and is open at 10 Hz.
.include hold_loads.inc

* first hold (Q1, Q2)
x1 g1p g1n o1p o1n c1x c1f vcm lo hi hi lo vdda 0 stage
vi1p g1p f1p dc 0 ac 1
vi1n g1n f1n dc 0 ac 1 180
ii1p 0 g1p dc 0 ac 0
ii1n 0 g1n dc 0 ac 0 180
vc1 c1x c1f dc 0 ac 0
ic1 0 c1x dc 0 ac 0
lb1p f1p vcmi 1e12
lb1n f1n vcmi 1e12
xload1 f1p f1n o1p o1n vcm vcmi vdda 0 first_hold_load

* second hold (Q3)
x2 g2p g2n o2p o2n c2x c2f vcm lo hi hi lo vdda 0 stage
vi2p g2p f2p dc 0 ac 1
vi2n g2n f2n dc 0 ac 1 180
ii2p 0 g2p dc 0 ac 0
ii2n 0 g2n dc 0 ac 0 180
vc2 c2x c2f dc 0 ac 0
ic2 0 c2x dc 0 ac 0
lb2p f2p vcmi 1e12
lb2n f2n vcmi 1e12
xload2 f2p f2n o2p o2n vcm vcmi vdda 0 second_hold_load

* second hold with Ca2 left out, lighter than any load that the OTA holds in feedback
x9 g9p g9n o9p o9n c9x c9f vcm lo hi hi lo vdda 0 stage
vi9p g9p f9p dc 0 ac 1
vi9n g9n f9n dc 0 ac 1 180
ii9p 0 g9p dc 0 ac 0
ii9n 0 g9n dc 0 ac 0 180
vc9 c9x c9f dc 0 ac 0
lb9p f9p vcmi 1e12
lb9n f9n vcmi 1e12
xload9 f9p f9n o9p o9n vcm vcmi vdda 0 second_hold_released_load

* Q4, Cr shared with Cc, inputs and outputs shorted by int2_bank
x3 g3p g3n o3p o3n c3x c3f vcm hi lo lo hi vdda 0 stage
vc3 c3x c3f dc 0 ac 0
ic3 0 c3x dc 0 ac 0
lb3p g3p vcmi 1e12
lb3n g3n vcmi 1e12
xload3 g3p g3n o3p o3n vcm vcmi vdda 0 short_load

* open loop for gain, noise and supply current
x4 g4p g4n o4p o4n c4 c4 vcm lo hi hi lo vddol 0 stage
vin din 0 dc 0 ac 1
ein4p e4p vcmi din 0 0.5
ein4n e4n vcmi din 0 -0.5
rin4p e4p a4p 200 noisy=0
rin4n e4n a4n 200 noisy=0
* Under mismatch the OTA's own offset times its gain drives an open loop to a rail, so a servo
* through 1 GH holds the outputs together at DC and the input arrives through 1 F, as at the swing
* edges below.
ca4p a4p g4p 1
ca4n a4n g4n 1
es4p s4p vcmi value={0.5*(v(o4p) - v(o4n))}
es4n s4n vcmi value={-0.5*(v(o4p) - v(o4n))}
ls4p s4p g4p 1e9
ls4n s4n g4n 1e9
cl4p o4p 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}
cl4n o4n 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}

* open loop at the swing edge, outputs held at VCM + 0.30 and VCM - 0.30 V a side (x7) and the
* reverse (x8). A servo through 1 GH sets the operating point and the input arrives through 1 F, so
* the servo's loop gain at 10 Hz is below 1e-8.
x7 g7p g7n o7p o7n c7 c7 vcm lo hi hi lo vdda 0 stage
vin7 d7 0 dc 0 ac 1
ea7p a7p vcmi d7 0 0.5
ea7n a7n vcmi d7 0 -0.5
ca7p a7p g7p 1
ca7n a7n g7n 1
es7p s7p vcmi value={0.5*(v(o7p) - v(o7n) - 0.6)}
es7n s7n vcmi value={-0.5*(v(o7p) - v(o7n) - 0.6)}
ls7p s7p g7p 1e9
ls7n s7n g7n 1e9
cl7p o7p 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}
cl7n o7n 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}

x8 g8p g8n o8p o8n c8 c8 vcm lo hi hi lo vdda 0 stage
vin8 d8 0 dc 0 ac 1
ea8p a8p vcmi d8 0 0.5
ea8n a8n vcmi d8 0 -0.5
ca8p a8p g8p 1
ca8n a8n g8n 1
es8p s8p vcmi value={0.5*(v(o8p) - v(o8n) + 0.6)}
es8n s8n vcmi value={-0.5*(v(o8p) - v(o8n) + 0.6)}
ls8p s8p g8p 1e9
ls8n s8n g8n 1e9
cl8p o8p 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}
cl8n o8n 0 {0.05*2.67p + 0.05*0.33p + 0.05*0.267p + 10f + 0.33p + 0.267p}

* feedback factors, outputs driven
x5 g5p g5n o5p o5n c5 c5 vcm lo hi hi lo vdda 0 stage
vo5 d5 0 dc 0 ac 1
eo5p o5p vcm d5 0 0.5
eo5n o5n vcm d5 0 -0.5
lb5p g5p vcmi 1e12
lb5n g5n vcmi 1e12
xload5 g5p g5n o5p o5n vcm vcmi vdda 0 first_hold_load

x6 g6p g6n o6p o6n c6 c6 vcm lo hi hi lo vdda 0 stage
vo6 d6 0 dc 0 ac 1
eo6p o6p vcm d6 0 0.5
eo6n o6n vcm d6 0 -0.5
lb6p g6p vcmi 1e12
lb6n g6n vcmi 1e12
xload6 g6p g6n o6p o6n vcm vcmi vdda 0 second_hold_load

.option sparse
.control
set num_threads=1
save i(vsupol) v(vcm) v(c1x) v(c2x) v(c3x) v(x1.vbcm) v(x1.xota.tail) v(x1.xota.foldp) v(x1.xota.topp)
save v(g1p) v(g1n) v(o1p) v(o1n) i(vi1p) i(vi1n) i(vc1)
save v(g2p) v(g2n) i(vi2p) i(vi2n) i(vc2) i(vc3) v(g9p) v(g9n) i(vi9p) i(vi9n)
save v(din) v(o4p) v(o4n) v(g5p) v(g5n) v(o5p) v(o5n) v(g6p) v(g6n) v(o6p) v(o6n)
save v(d7) v(o7p) v(o7n) v(d8) v(o8p) v(o8n) v(g7p) v(g8p)

* operating point
op
let ota_current_ua = -i(vsupol)*1e6
let vgp_v = v(g1p)
let vop_v = v(o1p)
let cmc_v = v(c1x)
let vbcm_v = v(x1.vbcm)
let tail_v = v(x1.xota.tail)
let foldp_v = v(x1.xota.foldp)
let topp_v = v(x1.xota.topp)
let cmc_vbcm_mv = (v(c1x) - v(x1.vbcm))*1e3
let swing_high_v = v(o7p) - v(vcm)
let swing_low_v = v(o8p) - v(vcm)
let vocm_error_mv = (0.5*(v(o1p) + v(o1n)) - v(vcm))*1e3
print ota_current_ua vgp_v vop_v cmc_v vbcm_v tail_v foldp_v topp_v cmc_vbcm_mv vocm_error_mv
print swing_high_v swing_low_v

* The loops are broken by Tian's double injection at the OTA inputs (DM) and at
* cmc (CM). The probes are a 0 V and a 0 A source, so the operating point stays.
* Runs 1 and 2 inject DM voltage and current, runs 3 and 4 CM voltage and current.
* The two loops are probed in runs of their own because the extracted OTA's fold
* nodes are unequal (38 against 18 fF), so a CM drive reaches the DM loop and hid
* its gain behind a shelf near 40 dB.
ac dec 20 1 1g
alter vi1p acmag=0
alter vi1n acmag=0
alter vi2p acmag=0
alter vi2n acmag=0
alter vi9p acmag=0
alter vi9n acmag=0
alter ii1p acmag=1
alter ii1n acmag=1
alter ii2p acmag=1
alter ii2n acmag=1
alter ii9p acmag=1
alter ii9n acmag=1
ac dec 20 1 1g
alter ii1p acmag=0
alter ii1n acmag=0
alter ii2p acmag=0
alter ii2n acmag=0
alter ii9p acmag=0
alter ii9n acmag=0
alter vc1 acmag=1
alter vc2 acmag=1
alter vc3 acmag=1
ac dec 20 1 1g
alter vc1 acmag=0
alter vc2 acmag=0
alter vc3 acmag=0
alter ic1 acmag=1
alter ic2 acmag=1
alter ic3 acmag=1
ac dec 20 1 1g

* loop gain T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), DM taken as half the p-n difference
let vx = (ac1.v(g1p) - ac1.v(g1n))/2
let ix = (ac1.i(vi1p) - ac1.i(vi1n))/2
let vy = (ac2.v(g1p) - ac2.v(g1n))/2
let iy = (ac2.i(vi1p) - ac2.i(vi1n))/2
let loop1 = -1/(1 - 1/(2*(ix*vy - vx*iy) + vx + iy))
let vx = (ac1.v(g2p) - ac1.v(g2n))/2
let ix = (ac1.i(vi2p) - ac1.i(vi2n))/2
let vy = (ac2.v(g2p) - ac2.v(g2n))/2
let iy = (ac2.i(vi2p) - ac2.i(vi2n))/2
let loop2 = -1/(1 - 1/(2*(ix*vy - vx*iy) + vx + iy))
let vx = (ac1.v(g9p) - ac1.v(g9n))/2
let ix = (ac1.i(vi9p) - ac1.i(vi9n))/2
let vy = (ac2.v(g9p) - ac2.v(g9n))/2
let iy = (ac2.i(vi9p) - ac2.i(vi9n))/2
let loop9 = -1/(1 - 1/(2*(ix*vy - vx*iy) + vx + iy))
let mag9 = abs(loop9)
let ph9 = cph(loop9)*180/pi
let cm1 = -1/(1 - 1/(2*(ac3.i(vc1)*ac4.v(c1x) - ac3.v(c1x)*ac4.i(vc1)) + ac3.v(c1x) + ac4.i(vc1)))
let cm2 = -1/(1 - 1/(2*(ac3.i(vc2)*ac4.v(c2x) - ac3.v(c2x)*ac4.i(vc2)) + ac3.v(c2x) + ac4.i(vc2)))
let cm3 = -1/(1 - 1/(2*(ac3.i(vc3)*ac4.v(c3x) - ac3.v(c3x)*ac4.i(vc3)) + ac3.v(c3x) + ac4.i(vc3)))
let mag1 = abs(loop1)
let mag2 = abs(loop2)
let ph1 = cph(loop1)*180/pi
let ph2 = cph(loop2)*180/pi
let cmmag1 = abs(cm1)
let cmmag2 = abs(cm2)
let cmmag3 = abs(cm3)
let cmph1 = cph(cm1)*180/pi
let cmph2 = cph(cm2)*180/pi
let cmph3 = cph(cm3)*180/pi
let gain = abs((ac1.v(o4p) - ac1.v(o4n))/ac1.v(din))
let gaindb = db(gain)
let beta1 = abs((ac1.v(g5p) - ac1.v(g5n))/(ac1.v(o5p) - ac1.v(o5n)))
let beta2 = abs((ac1.v(g6p) - ac1.v(g6n))/(ac1.v(o6p) - ac1.v(o6n)))
let gain_high = db(abs((ac1.v(o7p) - ac1.v(o7n))/ac1.v(d7)))
let gain_low = db(abs((ac1.v(o8p) - ac1.v(o8n))/ac1.v(d8)))

meas ac gain_db find gaindb at=10
meas ac beta_int1 find beta1 at=100k
meas ac beta_int2 find beta2 at=100k
meas ac gain_high_db find gain_high at=10
meas ac gain_low_db find gain_low at=10
meas ac ugf1 when mag1=1 fall=last
meas ac ugf2 when mag2=1 fall=last
meas ac phase1 find ph1 when mag1=1 fall=last
meas ac phase2 find ph2 when mag2=1 fall=last
meas ac phase9 find ph9 when mag9=1 fall=last
meas ac cmphase1 find cmph1 when cmmag1=1 fall=last
meas ac cmphase2 find cmph2 when cmmag2=1 fall=last
meas ac cmphase3 find cmph3 when cmmag3=1 fall=last
meas ac cmugf3 when cmmag3=1 fall=last
meas ac loop_int1_10hz find mag1 at=10
meas ac loop_int1_1khz find mag1 at=1k
meas ac loop_int1_10khz find mag1 at=10k
meas ac cm_loop_q4_10hz find cmmag3 at=10

let ugf_int1_mhz = ugf1/1e6
let ugf_int2_mhz = ugf2/1e6
let pm_int1_deg = 180 + phase1
let pm_int2_deg = 180 + phase2
let pm_int2_released_deg = 180 + phase9
let cm_pm_hold1_deg = 180 + cmphase1
let cm_pm_hold2_deg = 180 + cmphase2
let cm_pm_q4_deg = 180 + cmphase3
* CM margin is the worst of the two holds (Cc alone) and Q4 (Cr shared with Cc)
let cm_pm_deg = min(cm_pm_hold1_deg, min(cm_pm_hold2_deg, cm_pm_q4_deg))
let cm_ugf_q4_mhz = cmugf3/1e6
let loop_int1_1khz_db = db(loop_int1_1khz)
let loop_int1_10khz_db = db(loop_int1_10khz)
let gain_swing_db = min(gain_high_db, gain_low_db)
let inverse_beta_int1 = 1/beta_int1
let inverse_beta_int2 = 1/beta_int2
print gain_db gain_swing_db gain_high_db gain_low_db beta_int1 beta_int2 inverse_beta_int1 inverse_beta_int2
print ugf_int1_mhz ugf_int2_mhz pm_int1_deg pm_int2_deg pm_int2_released_deg
set beta1 = "$&beta_int1"
print cm_pm_deg cm_pm_hold1_deg cm_pm_hold2_deg cm_pm_q4_deg cm_ugf_q4_mhz
print loop_int1_1khz_db loop_int1_10khz_db

* Loop gain of each hold, for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata loop_int1.txt mag1 ph1
wrdata loop_int2.txt mag2 ph2

* Noise runs with the save list cleared, since it refuses to run under one.
* The spectrum is the plot before the integrated one.
delete all
save all
noise v(o4p, o4n) vin dec 1 1k 1meg
setplot previous
let noise_1k_nv = inoise_spectrum[0]*1e9
let noise_1meg_nv = inoise_spectrum[3]*1e9
print noise_1k_nv noise_1meg_nv
set floor_nv = "$&noise_1meg_nv"

* In-band flicker power, a .noise estimate. The whole input noise from 10 Hz to 4 kHz less the
* white floor read at 1 MHz, referred to the modulator input through the first hold's noise gain
* (Cs1 + 2 CD + Cin)/Cs1, which is (Ch1/Cs1)(1/beta - 1) with Cin the OTA's input and the wiring.
* 10 Hz lies below the first bin of a 65,536-sample record.
noise v(o4p, o4n) vin dec 20 10 4k
let band_v2 = inoise_total^2
let white_v2 = ($floor_nv*1e-9)^2*(4k - 10)
* Ch1 is eight units and Cs1 three
let noise_gain = 8/3*(1/$beta1 - 1)
let flicker_ota_v2 = band_v2 - white_v2
let flicker_v2 = flicker_ota_v2*noise_gain^2
print noise_gain flicker_ota_v2 flicker_v2
.endc
.end
