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
tran 1n 27.6u 0 10n

* Each switch is read 1 ns before its gate falls through 95 % of VDDA, before the edge injects any
* charge. The on-resistance is that of the weakest side, from the devices' conductance at that
* instant, and the residual is the largest difference left across the switch or between its plates.

* cs1 short
let gate_level = v(xcore.p12)/v(vdda)
meas tran cs1_short_fall when gate_level=0.95 fall=1 td=26.7081u
let cs1_short_end = cs1_short_fall - 1n
let difference = abs(v(xcore.csp) - v(xcore.csn))
meas tran cs1_short_residual_0 find difference at=cs1_short_end
let cs1_short_residual_mv = cs1_short_residual_0*1000
let conductance = @m.xcore.xfirst.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cs1_short_conductance_0 find conductance at=cs1_short_end
let conductance = @m.xcore.xfirst.xm21.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cs1_short_conductance_1 find conductance at=cs1_short_end
let cs1_short_ron_kohm = 1/(min(cs1_short_conductance_0, cs1_short_conductance_1))/1000
print cs1_short_ron_kohm cs1_short_residual_mv

* cs1 top
let gate_level = v(xcore.p34e)/v(vdda)
meas tran cs1_top_fall when gate_level=0.95 fall=1 td=26.7081u
let cs1_top_end = cs1_top_fall - 1n
let difference = abs(v(xcore.xfirst.topp) - v(xcore.xfirst.topn))
meas tran cs1_top_residual_0 find difference at=cs1_top_end
let cs1_top_residual_mv = cs1_top_residual_0*1000
let conductance = @m.xcore.xfirst.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran cs1_top_conductance_0 find conductance at=cs1_top_end
let conductance = @m.xcore.xfirst.xm19.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran cs1_top_conductance_1 find conductance at=cs1_top_end
let cs1_top_ron_kohm = 1/(min(cs1_top_conductance_0, cs1_top_conductance_1))/1000
print cs1_top_ron_kohm cs1_top_residual_mv

* dac park
let gate_level = v(xcore.p34e)/v(vdda)
meas tran dac_park_fall when gate_level=0.95 fall=1 td=26.7081u
let dac_park_end = dac_park_fall - 1n
let difference = abs(v(xcore.xfirst.dac1p) - v(xcore.xfirst.dac1n))
meas tran dac_park_residual_0 find difference at=dac_park_end
let difference = abs(v(xcore.xfirst.dac2p) - v(xcore.xfirst.dac2n))
meas tran dac_park_residual_1 find difference at=dac_park_end
let dac_park_residual_mv = max(dac_park_residual_0, dac_park_residual_1)*1000
let conductance = @m.xcore.xfirst.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran dac_park_conductance_0 find conductance at=dac_park_end
let conductance = @m.xcore.xfirst.xm17.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran dac_park_conductance_1 find conductance at=dac_park_end
let conductance = @m.xcore.xfirst.xm31.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran dac_park_conductance_2 find conductance at=dac_park_end
let conductance = @m.xcore.xfirst.xm35.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran dac_park_conductance_3 find conductance at=dac_park_end
let dac_park_ron_kohm = 1/(min(min(min(dac_park_conductance_0, dac_park_conductance_1), dac_park_conductance_2), dac_park_conductance_3))/1000
print dac_park_ron_kohm dac_park_residual_mv

* cs2 bottom
let gate_level = v(xcore.p3)/v(vdda)
meas tran cs2_bottom_fall when gate_level=0.95 fall=1 td=26.7081u
let cs2_bottom_end = cs2_bottom_fall - 1n
let difference = abs(v(xcore.xsecond.botp) - v(xcore.xsecond.botn))
meas tran cs2_bottom_residual_0 find difference at=cs2_bottom_end
let cs2_bottom_residual_mv = cs2_bottom_residual_0*1000
let conductance = @m.xcore.xsecond.xm5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cs2_bottom_conductance_0 find conductance at=cs2_bottom_end
let conductance = @m.xcore.xsecond.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cs2_bottom_conductance_1 find conductance at=cs2_bottom_end
let cs2_bottom_ron_kohm = 1/(min(cs2_bottom_conductance_0, cs2_bottom_conductance_1))/1000
print cs2_bottom_ron_kohm cs2_bottom_residual_mv

* cs2 top
let gate_level = v(xcore.p12e)/v(vdda)
meas tran cs2_top_fall when gate_level=0.95 fall=1 td=26.7081u
let cs2_top_end = cs2_top_fall - 1n
let difference = abs(v(xcore.xsecond.topp) - v(xcore.xsecond.topn))
meas tran cs2_top_residual_0 find difference at=cs2_top_end
let cs2_top_residual_mv = cs2_top_residual_0*1000
let conductance = @m.xcore.xsecond.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran cs2_top_conductance_0 find conductance at=cs2_top_end
let conductance = @m.xcore.xsecond.xm15.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran cs2_top_conductance_1 find conductance at=cs2_top_end
let cs2_top_ron_kohm = 1/(min(cs2_top_conductance_0, cs2_top_conductance_1))/1000
print cs2_top_ron_kohm cs2_top_residual_mv

* q4 input
let gate_level = v(xcore.p4)/v(vdda)
meas tran q4_input_fall when gate_level=0.95 fall=1 td=26.7081u
let q4_input_end = q4_input_fall - 1n
let difference = abs(v(xcore.vgp) - v(xcore.vgn))
meas tran q4_input_residual_0 find difference at=q4_input_end
let q4_input_residual_mv = q4_input_residual_0*1000
let conductance = @m.xcore.xsecond.xm25.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran q4_input_conductance_0 find conductance at=q4_input_end
let q4_input_ron_kohm = 1/(q4_input_conductance_0)/1000
print q4_input_ron_kohm q4_input_residual_mv

* q4 output
let gate_level = v(xcore.p4)/v(vdda)
meas tran q4_output_fall when gate_level=0.95 fall=1 td=26.7081u
let q4_output_end = q4_output_fall - 1n
let difference = abs(v(xcore.vop) - v(xcore.von))
meas tran q4_output_residual_0 find difference at=q4_output_end
let q4_output_residual_mv = q4_output_residual_0*1000
let conductance = @m.xcore.xsecond.xm26.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm27.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran q4_output_conductance_0 find conductance at=q4_output_end
let q4_output_ron_kohm = 1/(q4_output_conductance_0)/1000
print q4_output_ron_kohm q4_output_residual_mv

* sum reset
let gate_level = v(xcore.p12e)/v(vdda)
meas tran sum_reset_fall when gate_level=0.95 fall=1 td=26.7081u
let sum_reset_end = sum_reset_fall - 1n
let difference = abs(v(xcore.sump) - v(xcore.sumn))
meas tran sum_reset_residual_0 find difference at=sum_reset_end
let sum_reset_residual_mv = sum_reset_residual_0*1000
let conductance = @m.xcore.xadder.xm13.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran sum_reset_conductance_0 find conductance at=sum_reset_end
let conductance = @m.xcore.xadder.xm27.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran sum_reset_conductance_1 find conductance at=sum_reset_end
let sum_reset_ron_kohm = 1/(min(sum_reset_conductance_0, sum_reset_conductance_1))/1000
print sum_reset_ron_kohm sum_reset_residual_mv

* adder input
let gate_level = v(xcore.p3)/v(vdda)
meas tran adder_input_fall when gate_level=0.95 fall=1 td=26.7081u
let adder_input_end = adder_input_fall - 1n
let difference = abs(v(xcore.xadder.inputp) - v(xcore.xadder.inputn))
meas tran adder_input_residual_0 find difference at=adder_input_end
let adder_input_residual_mv = adder_input_residual_0*1000
let conductance = @m.xcore.xadder.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_input_conductance_0 find conductance at=adder_input_end
let conductance = @m.xcore.xadder.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_input_conductance_1 find conductance at=adder_input_end
let adder_input_ron_kohm = 1/(min(adder_input_conductance_0, adder_input_conductance_1))/1000
print adder_input_ron_kohm adder_input_residual_mv

* adder first
let gate_level = v(xcore.p3)/v(vdda)
meas tran adder_first_fall when gate_level=0.95 fall=1 td=26.7081u
let adder_first_end = adder_first_fall - 1n
let difference = abs(v(xcore.xadder.firstp) - v(xcore.xadder.firstn))
meas tran adder_first_residual_0 find difference at=adder_first_end
let adder_first_residual_mv = adder_first_residual_0*1000
let conductance = @m.xcore.xadder.xm7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_first_conductance_0 find conductance at=adder_first_end
let conductance = @m.xcore.xadder.xm21.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm22.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_first_conductance_1 find conductance at=adder_first_end
let adder_first_ron_kohm = 1/(min(adder_first_conductance_0, adder_first_conductance_1))/1000
print adder_first_ron_kohm adder_first_residual_mv

* adder second
let gate_level = v(xcore.p12t)/v(vdda)
meas tran adder_second_fall when gate_level=0.95 fall=1 td=26.7081u
let adder_second_end = adder_second_fall - 1n
let difference = abs(v(xcore.xadder.secondp) - v(xcore.xadder.secondn))
meas tran adder_second_residual_0 find difference at=adder_second_end
let adder_second_residual_mv = adder_second_residual_0*1000
let conductance = @m.xcore.xadder.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_second_conductance_0 find conductance at=adder_second_end
let conductance = @m.xcore.xadder.xm23.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xadder.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran adder_second_conductance_1 find conductance at=adder_second_end
let adder_second_ron_kohm = 1/(min(adder_second_conductance_0, adder_second_conductance_1))/1000
print adder_second_ron_kohm adder_second_residual_mv

* cmfb charge
let gate_level = v(xcore.p123)/v(vdda)
meas tran cmfb_charge_fall when gate_level=0.95 fall=1 td=26.7081u
let cmfb_charge_end = cmfb_charge_fall - 1n
let difference = abs(v(xcore.xcmfb.crbp) - v(xcore.vcm))
meas tran cmfb_charge_residual_0 find difference at=cmfb_charge_end
let difference = abs(v(xcore.xcmfb.crbn) - v(xcore.vcm))
meas tran cmfb_charge_residual_1 find difference at=cmfb_charge_end
let difference = abs(v(xcore.xcmfb.crtp) - v(xcore.vbcm))
meas tran cmfb_charge_residual_2 find difference at=cmfb_charge_end
let difference = abs(v(xcore.xcmfb.crtn) - v(xcore.vbcm))
meas tran cmfb_charge_residual_3 find difference at=cmfb_charge_end
let cmfb_charge_residual_mv = max(max(max(cmfb_charge_residual_0, cmfb_charge_residual_1), cmfb_charge_residual_2), cmfb_charge_residual_3)*1000
let conductance = @m.xcore.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_charge_conductance_0 find conductance at=cmfb_charge_end
let conductance = @m.xcore.xcmfb.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_charge_conductance_1 find conductance at=cmfb_charge_end
let conductance = @m.xcore.xcmfb.xm5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_charge_conductance_2 find conductance at=cmfb_charge_end
let conductance = @m.xcore.xcmfb.xm7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_charge_conductance_3 find conductance at=cmfb_charge_end
let cmfb_charge_ron_kohm = 1/(min(min(min(cmfb_charge_conductance_0, cmfb_charge_conductance_1), cmfb_charge_conductance_2), cmfb_charge_conductance_3))/1000
print cmfb_charge_ron_kohm cmfb_charge_residual_mv

* cmfb share
let gate_level = v(xcore.p4)/v(vdda)
meas tran cmfb_share_fall when gate_level=0.95 fall=1 td=26.7081u
let cmfb_share_end = cmfb_share_fall - 1n
let difference = abs(v(xcore.xcmfb.crbp) - v(xcore.vop))
meas tran cmfb_share_residual_0 find difference at=cmfb_share_end
let difference = abs(v(xcore.xcmfb.crbn) - v(xcore.von))
meas tran cmfb_share_residual_1 find difference at=cmfb_share_end
let difference = abs(v(xcore.xcmfb.crtp) - v(xcore.cmc))
meas tran cmfb_share_residual_2 find difference at=cmfb_share_end
let difference = abs(v(xcore.xcmfb.crtn) - v(xcore.cmc))
meas tran cmfb_share_residual_3 find difference at=cmfb_share_end
let cmfb_share_residual_mv = max(max(max(cmfb_share_residual_0, cmfb_share_residual_1), cmfb_share_residual_2), cmfb_share_residual_3)*1000
let conductance = @m.xcore.xcmfb.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_share_conductance_0 find conductance at=cmfb_share_end
let conductance = @m.xcore.xcmfb.xm11.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_share_conductance_1 find conductance at=cmfb_share_end
let conductance = @m.xcore.xcmfb.xm13.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_share_conductance_2 find conductance at=cmfb_share_end
let conductance = @m.xcore.xcmfb.xm15.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xcmfb.xm16.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran cmfb_share_conductance_3 find conductance at=cmfb_share_end
let cmfb_share_ron_kohm = 1/(min(min(min(cmfb_share_conductance_0, cmfb_share_conductance_1), cmfb_share_conductance_2), cmfb_share_conductance_3))/1000
print cmfb_share_ron_kohm cmfb_share_residual_mv

* ch1 reset
let gate_level = v(xcore.rst1)/v(vdda)
meas tran ch1_reset_fall when gate_level=0.95 fall=1 td=24.7551u
let ch1_reset_end = ch1_reset_fall - 1n
let difference = abs(v(xcore.xfirst.holdp_l) - v(xcore.vcmi))
meas tran ch1_reset_residual_0 find difference at=ch1_reset_end
let difference = abs(v(xcore.xfirst.holdn_l) - v(xcore.vcmi))
meas tran ch1_reset_residual_1 find difference at=ch1_reset_end
let difference = abs(v(xcore.xfirst.holdp_r) - v(xcore.vcm))
meas tran ch1_reset_residual_2 find difference at=ch1_reset_end
let difference = abs(v(xcore.xfirst.holdn_r) - v(xcore.vcm))
meas tran ch1_reset_residual_3 find difference at=ch1_reset_end
let ch1_reset_residual_mv = max(max(max(ch1_reset_residual_0, ch1_reset_residual_1), ch1_reset_residual_2), ch1_reset_residual_3)*1000
let conductance = @m.xcore.xfirst.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran ch1_reset_conductance_0 find conductance at=ch1_reset_end
let conductance = @m.xcore.xfirst.xm26.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran ch1_reset_conductance_1 find conductance at=ch1_reset_end
let conductance = @m.xcore.xfirst.xm9.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran ch1_reset_conductance_2 find conductance at=ch1_reset_end
let conductance = @m.xcore.xfirst.xm27.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xfirst.xm28.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran ch1_reset_conductance_3 find conductance at=ch1_reset_end
let ch1_reset_ron_kohm = 1/(min(min(min(ch1_reset_conductance_0, ch1_reset_conductance_1), ch1_reset_conductance_2), ch1_reset_conductance_3))/1000
print ch1_reset_ron_kohm ch1_reset_residual_mv

* ch2 reset
let gate_level = v(xcore.rst2)/v(vdda)
meas tran ch2_reset_fall when gate_level=0.95 fall=1 td=24.7551u
let ch2_reset_end = ch2_reset_fall - 1n
let difference = abs(v(xcore.xsecond.holdp_l) - v(xcore.vcmi))
meas tran ch2_reset_residual_0 find difference at=ch2_reset_end
let difference = abs(v(xcore.xsecond.holdn_l) - v(xcore.vcmi))
meas tran ch2_reset_residual_1 find difference at=ch2_reset_end
let difference = abs(v(xcore.xsecond.holdp_r) - v(xcore.vcm))
meas tran ch2_reset_residual_2 find difference at=ch2_reset_end
let difference = abs(v(xcore.xsecond.holdn_r) - v(xcore.vcm))
meas tran ch2_reset_residual_3 find difference at=ch2_reset_end
let ch2_reset_residual_mv = max(max(max(ch2_reset_residual_0, ch2_reset_residual_1), ch2_reset_residual_2), ch2_reset_residual_3)*1000
let conductance = @m.xcore.xsecond.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran ch2_reset_conductance_0 find conductance at=ch2_reset_end
let conductance = @m.xcore.xsecond.xm22.msky130_fd_pr__nfet_01v8_lvt[gds]
meas tran ch2_reset_conductance_1 find conductance at=ch2_reset_end
let conductance = @m.xcore.xsecond.xm11.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm12.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran ch2_reset_conductance_2 find conductance at=ch2_reset_end
let conductance = @m.xcore.xsecond.xm23.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xcore.xsecond.xm24.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran ch2_reset_conductance_3 find conductance at=ch2_reset_end
let ch2_reset_ron_kohm = 1/(min(min(min(ch2_reset_conductance_0, ch2_reset_conductance_1), ch2_reset_conductance_2), ch2_reset_conductance_3))/1000
print ch2_reset_ron_kohm ch2_reset_residual_mv

.endc
.end
