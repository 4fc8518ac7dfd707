Carvox mid-rail switches, on-resistance and residual at the end of each phase
.include ../spice/carvox_analog.spice

* 24 periods of reset, in which the common mode settles, then the DAC at +FS in period 24 and
* at -FS in period 25 with the input at +0.5 FS, so the first integrator moves about 0.56 FS and
* every switch below has a step to settle. The Ch1 and Ch2 resets are read in period 23, the last
* one under reset, and everything else in period 25.

.include supplies.inc
.param input_fs = 0.5

* Quarters, polarity and reset as the controller would drive them
vq1 q1_drive 0 pulse(0 {vccd} {tfirst} 2n 2n {tperiod/4 - 2n} {tperiod})
vq2 q2_drive 0 pulse(0 {vccd} {tfirst + tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
vq3 q3_drive 0 pulse(0 {vccd} {tfirst + tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod})
vq4 q4_drive 0 pulse(0 {vccd} {tfirst + 3*tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
rq1 q1_drive q1 200
rq2 q2_drive q2 200
rq3 q3_drive q3 200
rq4 q4_drive q4 200
vpol1 pol1_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
vpol2 pol2_drive 0 pwl(0 0 {tfirst + 24*tperiod} 0 {tfirst + 24*tperiod + 2n} {vccd}
+ {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
rpol1 pol1_drive pol1 200
rpol2 pol2_drive pol2 200
vreset reset_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 24*tperiod} {vccd} {tfirst + 24*tperiod + 2n} 0)
rreset reset_drive reset 200

* Input through 200 ohm a side
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*input_fs)
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*input_fs)
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias q1 q2 q3 q4 pol1 pol2 reset cmphi cmplo vccd vdda vssa carvox_analog

* Nodes around each switch, its phase, and the conductance of its devices
* The devices are read by their schematic names; benches/switches.sh renames those of the drawn banks.
.save v(vdda) @m.xcore.xadder.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm17.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm21.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm23.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm27.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xadder.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm11.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm15.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm16.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm5.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xcmfb.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm17.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm19.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm21.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm26.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm27.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm31.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm35.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xfirst.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm11.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm15.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm17.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm22.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm23.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm25.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm26.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm27.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm5.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xcore.xsecond.xm6.msky130_fd_pr__pfet_01v8_lvt[gds] v(xcore.cmc) v(xcore.csn) v(xcore.csp)
.save v(xcore.p12) v(xcore.p123) v(xcore.p12e) v(xcore.p12t) v(xcore.p3) v(xcore.p34e) v(xcore.p4)
.save v(xcore.rst1) v(xcore.rst2) v(xcore.sumn) v(xcore.sump) v(xcore.vbcm) v(xcore.vcm) v(xcore.vcmi)
.save v(xcore.vgn) v(xcore.vgp) v(xcore.von) v(xcore.vop) v(xcore.xadder.firstn) v(xcore.xadder.firstp)
.save v(xcore.xadder.inputn) v(xcore.xadder.inputp) v(xcore.xadder.secondn) v(xcore.xadder.secondp)
.save v(xcore.xcmfb.crbn) v(xcore.xcmfb.crbp) v(xcore.xcmfb.crtn) v(xcore.xcmfb.crtp) v(xcore.xfirst.dac1n)
.save v(xcore.xfirst.dac1p) v(xcore.xfirst.dac2n) v(xcore.xfirst.dac2p) v(xcore.xfirst.holdn_l)
.save v(xcore.xfirst.holdn_r) v(xcore.xfirst.holdp_l) v(xcore.xfirst.holdp_r) v(xcore.xfirst.topn)
.save v(xcore.xfirst.topp) v(xcore.xsecond.botn) v(xcore.xsecond.botp) v(xcore.xsecond.holdn_l)
.save v(xcore.xsecond.holdn_r) v(xcore.xsecond.holdp_l) v(xcore.xsecond.holdp_r) v(xcore.xsecond.topn)
.save v(xcore.xsecond.topp)

.control
set num_threads=1
* Only the last three periods are kept: the Ch1 and Ch2 resets end in period 23, the rest in 25.
tran 1n 27.6u 24.7u 10n

* Each switch's gate, the differences left across it or between its plates, and the conductance of
* its devices a side, one file a switch. measure/switch_residuals.py finds where each gate ends.
set wr_singlescale
set wr_vecnames

* cs1 short
let cs1_short_gate = v(xcore.p12)/v(vdda)
let cs1_short_residual_0 = abs(v(xcore.csp) - v(xcore.csn))
let cs1_short_conductance_0 = @m.xcore.xfirst.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
let cs1_short_conductance_1 = @m.xcore.xfirst.xm21.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_cs1_short.txt cs1_short_gate cs1_short_residual_0 cs1_short_conductance_0 cs1_short_conductance_1

* cs1 top
let cs1_top_gate = v(xcore.p34e)/v(vdda)
let cs1_top_residual_0 = abs(v(xcore.xfirst.topp) - v(xcore.xfirst.topn))
let cs1_top_conductance_0 = @m.xcore.xfirst.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let cs1_top_conductance_1 = @m.xcore.xfirst.xm19.msky130_fd_pr__nfet_01v8_lvt[gds]
wrdata switch_cs1_top.txt cs1_top_gate cs1_top_residual_0 cs1_top_conductance_0 cs1_top_conductance_1

* dac park
let dac_park_gate = v(xcore.p34e)/v(vdda)
let dac_park_residual_0 = abs(v(xcore.xfirst.dac1p) - v(xcore.xfirst.dac1n))
let dac_park_residual_1 = abs(v(xcore.xfirst.dac2p) - v(xcore.xfirst.dac2n))
let dac_park_conductance_0 = @m.xcore.xfirst.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
let dac_park_conductance_1 = @m.xcore.xfirst.xm17.msky130_fd_pr__nfet_01v8_lvt[gds]
let dac_park_conductance_2 = @m.xcore.xfirst.xm31.msky130_fd_pr__nfet_01v8_lvt[gds]
let dac_park_conductance_3 = @m.xcore.xfirst.xm35.msky130_fd_pr__nfet_01v8_lvt[gds]
wrdata switch_dac_park.txt dac_park_gate dac_park_residual_0 dac_park_residual_1 dac_park_conductance_0 dac_park_conductance_1 dac_park_conductance_2 dac_park_conductance_3

* cs2 bottom
let cs2_bottom_gate = v(xcore.p3)/v(vdda)
let cs2_bottom_residual_0 = abs(v(xcore.xsecond.botp) - v(xcore.xsecond.botn))
let cs2_bottom_conductance_0 = @m.xcore.xsecond.xm5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
let cs2_bottom_conductance_1 = @m.xcore.xsecond.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_cs2_bottom.txt cs2_bottom_gate cs2_bottom_residual_0 cs2_bottom_conductance_0 cs2_bottom_conductance_1

* cs2 top
let cs2_top_gate = v(xcore.p12e)/v(vdda)
let cs2_top_residual_0 = abs(v(xcore.xsecond.topp) - v(xcore.xsecond.topn))
let cs2_top_conductance_0 = @m.xcore.xsecond.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
let cs2_top_conductance_1 = @m.xcore.xsecond.xm15.msky130_fd_pr__nfet_01v8_lvt[gds]
wrdata switch_cs2_top.txt cs2_top_gate cs2_top_residual_0 cs2_top_conductance_0 cs2_top_conductance_1

* q4 input
let q4_input_gate = v(xcore.p4)/v(vdda)
let q4_input_residual_0 = abs(v(xcore.vgp) - v(xcore.vgn))
let q4_input_conductance_0 = @m.xcore.xsecond.xm25.msky130_fd_pr__nfet_01v8_lvt[gds]
wrdata switch_q4_input.txt q4_input_gate q4_input_residual_0 q4_input_conductance_0

* q4 output
let q4_output_gate = v(xcore.p4)/v(vdda)
let q4_output_residual_0 = abs(v(xcore.vop) - v(xcore.von))
let q4_output_conductance_0 = @m.xcore.xsecond.xm26.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm27.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_q4_output.txt q4_output_gate q4_output_residual_0 q4_output_conductance_0

* sum reset
let sum_reset_gate = v(xcore.p12e)/v(vdda)
let sum_reset_residual_0 = abs(v(xcore.sump) - v(xcore.sumn))
let sum_reset_conductance_0 = @m.xcore.xadder.xm13.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
let sum_reset_conductance_1 = @m.xcore.xadder.xm27.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_sum_reset.txt sum_reset_gate sum_reset_residual_0 sum_reset_conductance_0 sum_reset_conductance_1

* adder input
let adder_input_gate = v(xcore.p3)/v(vdda)
let adder_input_residual_0 = abs(v(xcore.xadder.inputp) - v(xcore.xadder.inputn))
let adder_input_conductance_0 = @m.xcore.xadder.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
let adder_input_conductance_1 = @m.xcore.xadder.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_adder_input.txt adder_input_gate adder_input_residual_0 adder_input_conductance_0 adder_input_conductance_1

* adder first
let adder_first_gate = v(xcore.p3)/v(vdda)
let adder_first_residual_0 = abs(v(xcore.xadder.firstp) - v(xcore.xadder.firstn))
let adder_first_conductance_0 = @m.xcore.xadder.xm7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
let adder_first_conductance_1 = @m.xcore.xadder.xm21.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_adder_first.txt adder_first_gate adder_first_residual_0 adder_first_conductance_0 adder_first_conductance_1

* adder second
let adder_second_gate = v(xcore.p12t)/v(vdda)
let adder_second_residual_0 = abs(v(xcore.xadder.secondp) - v(xcore.xadder.secondn))
let adder_second_conductance_0 = @m.xcore.xadder.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
let adder_second_conductance_1 = @m.xcore.xadder.xm23.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_adder_second.txt adder_second_gate adder_second_residual_0 adder_second_conductance_0 adder_second_conductance_1

* cmfb charge
let cmfb_charge_gate = v(xcore.p123)/v(vdda)
let cmfb_charge_residual_0 = abs(v(xcore.xcmfb.crbp) - v(xcore.vcm))
let cmfb_charge_residual_1 = abs(v(xcore.xcmfb.crbn) - v(xcore.vcm))
let cmfb_charge_residual_2 = abs(v(xcore.xcmfb.crtp) - v(xcore.vbcm))
let cmfb_charge_residual_3 = abs(v(xcore.xcmfb.crtn) - v(xcore.vbcm))
let cmfb_charge_conductance_0 = @m.xcore.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_charge_conductance_1 = @m.xcore.xcmfb.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_charge_conductance_2 = @m.xcore.xcmfb.xm5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_charge_conductance_3 = @m.xcore.xcmfb.xm7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_cmfb_charge.txt cmfb_charge_gate cmfb_charge_residual_0 cmfb_charge_residual_1 cmfb_charge_residual_2 cmfb_charge_residual_3 cmfb_charge_conductance_0 cmfb_charge_conductance_1 cmfb_charge_conductance_2 cmfb_charge_conductance_3

* cmfb share
let cmfb_share_gate = v(xcore.p4)/v(vdda)
let cmfb_share_residual_0 = abs(v(xcore.xcmfb.crbp) - v(xcore.vop))
let cmfb_share_residual_1 = abs(v(xcore.xcmfb.crbn) - v(xcore.von))
let cmfb_share_residual_2 = abs(v(xcore.xcmfb.crtp) - v(xcore.cmc))
let cmfb_share_residual_3 = abs(v(xcore.xcmfb.crtn) - v(xcore.cmc))
let cmfb_share_conductance_0 = @m.xcore.xcmfb.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_share_conductance_1 = @m.xcore.xcmfb.xm11.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_share_conductance_2 = @m.xcore.xcmfb.xm13.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_share_conductance_3 = @m.xcore.xcmfb.xm15.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm16.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_cmfb_share.txt cmfb_share_gate cmfb_share_residual_0 cmfb_share_residual_1 cmfb_share_residual_2 cmfb_share_residual_3 cmfb_share_conductance_0 cmfb_share_conductance_1 cmfb_share_conductance_2 cmfb_share_conductance_3

* ch1 reset
let ch1_reset_gate = v(xcore.rst1)/v(vdda)
let ch1_reset_residual_0 = abs(v(xcore.xfirst.holdp_l) - v(xcore.vcmi))
let ch1_reset_residual_1 = abs(v(xcore.xfirst.holdn_l) - v(xcore.vcmi))
let ch1_reset_residual_2 = abs(v(xcore.xfirst.holdp_r) - v(xcore.vcm))
let ch1_reset_residual_3 = abs(v(xcore.xfirst.holdn_r) - v(xcore.vcm))
let ch1_reset_conductance_0 = @m.xcore.xfirst.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
let ch1_reset_conductance_1 = @m.xcore.xfirst.xm26.msky130_fd_pr__nfet_01v8_lvt[gds]
let ch1_reset_conductance_2 = @m.xcore.xfirst.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
let ch1_reset_conductance_3 = @m.xcore.xfirst.xm27.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_ch1_reset.txt ch1_reset_gate ch1_reset_residual_0 ch1_reset_residual_1 ch1_reset_residual_2 ch1_reset_residual_3 ch1_reset_conductance_0 ch1_reset_conductance_1 ch1_reset_conductance_2 ch1_reset_conductance_3

* ch2 reset
let ch2_reset_gate = v(xcore.rst2)/v(vdda)
let ch2_reset_residual_0 = abs(v(xcore.xsecond.holdp_l) - v(xcore.vcmi))
let ch2_reset_residual_1 = abs(v(xcore.xsecond.holdn_l) - v(xcore.vcmi))
let ch2_reset_residual_2 = abs(v(xcore.xsecond.holdp_r) - v(xcore.vcm))
let ch2_reset_residual_3 = abs(v(xcore.xsecond.holdn_r) - v(xcore.vcm))
let ch2_reset_conductance_0 = @m.xcore.xsecond.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
let ch2_reset_conductance_1 = @m.xcore.xsecond.xm22.msky130_fd_pr__nfet_01v8_lvt[gds]
let ch2_reset_conductance_2 = @m.xcore.xsecond.xm11.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
let ch2_reset_conductance_3 = @m.xcore.xsecond.xm23.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata switch_ch2_reset.txt ch2_reset_gate ch2_reset_residual_0 ch2_reset_residual_1 ch2_reset_residual_2 ch2_reset_residual_3 ch2_reset_conductance_0 ch2_reset_conductance_1 ch2_reset_conductance_2 ch2_reset_conductance_3
.endc
.end
