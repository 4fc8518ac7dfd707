* DC input into the whole modulator

* Input through 200 ohm a side, common mode at VDDA/2
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*input_fs)
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*input_fs)
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias core_q1 core_q2 core_q3 core_q4 core_pol1 core_pol2 core_reset cmphi cmplo
+ vccd vdda vssa carvox_analog

.save v(vdda) v(q1) v(valid) v(code1) v(code0) v(vinp_src) v(vinn_src)
.save i(vdda_source) i(vccd_source)
.save v(xcore.cclk) v(xcore.sump) v(xcore.sumn) v(xcore.vthp) v(xcore.vthn)
.save v(xcore.xfirst.holdp_l) v(xcore.xfirst.holdp_r) v(xcore.xfirst.holdn_l) v(xcore.xfirst.holdn_r)
.save v(xcore.xsecond.holdp_l) v(xcore.xsecond.holdp_r) v(xcore.xsecond.holdn_l) v(xcore.xsecond.holdn_r)
.save v(xcore.vgp) v(xcore.vgn) v(xcore.vop) v(xcore.von) v(xcore.vcm) v(xcore.cmc)
