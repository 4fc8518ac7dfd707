* Bootstrapped input sampler with bottom-plate sampling onto Cs1

.param tperiod=976.5625n
.param fin={47*1.024e6/1024}
.param amplitude={0.2915*vdd}

* Default tolerances leave numerical harmonics near -85 dBc.
.options reltol=1e-4

* Supply and common mode
vdda vdda 0 pwl(0 0 2u {vdd})
rcmi_top vdda vcmi 7k
rcmi_bottom vcmi 0 3k
ccmi vcmi 0 10p

* Differential tone, 47 cycles in 1024 samples
vinp sinp 0 sin({vdd/2} {amplitude} {fin})
vinn sinn 0 sin({vdd/2} {-amplitude} {fin})
rinp sinp inp 200
rinn sinn inn 200

* Phases from 3 us: p12 in the first half period, p34 in the second, p34e opening 4 ns before p34
vp12 p12_s 0 pulse(0 {vdd} {3u+4n} 2n 2n {tperiod/2-10n} {tperiod})
vp12b p12b_s 0 pulse({vdd} 0 {3u+4n} 2n 2n {tperiod/2-10n} {tperiod})
vp34 p34_s 0 pulse(0 {vdd} {3u+tperiod/2+4n} 2n 2n {tperiod/2-10n} {tperiod})
vp34b p34b_s 0 pulse({vdd} 0 {3u+tperiod/2+4n} 2n 2n {tperiod/2-10n} {tperiod})
vp34e p34e_s 0 pulse(0 {vdd} {3u+tperiod/2+4n} 2n 2n {tperiod/2-14n} {tperiod})
vp34eb p34eb_s 0 pulse({vdd} 0 {3u+tperiod/2+4n} 2n 2n {tperiod/2-14n} {tperiod})
rp12 p12_s p12 100
rp12b p12b_s p12_b 100
rp34 p34_s p34 100
rp34b p34b_s p34_b 100
rp34e p34e_s p34e 100
rp34eb p34eb_s p34e_b 100

* Switch pair
xsamplep inp outp p34 p34_b vdda 0 bootstrap
xsamplen inn outn p34 p34_b vdda 0 bootstrap

* The drawn int1_bank: Cs1's bottom plates on the switches, its top plates opened to VCMI by p34e,
* and in p12 the bottom plates on VCM and the top plates on a virtual ground held at VCMI. The DAC
* elements park on VCM with Cs1 and float in p12, and Ch1 stays in reset.
vcm vcm 0 {vdd/2}
xfirst outp outn vcmi vcmi vcm vcm p12 p12_b p34e p34e_b p34 p34_b 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 vcm vcmi vdda 0 int1_bank

.control
set num_threads=1
save v(outp) v(outn) v(xfirst.topp) v(xfirst.topn) v(inp) v(inn) v(vdda) v(p34) v(p34_b)
save v(xsamplep.gate) v(xsamplep.bottom) v(xsamplep.top) v(xsamplep.gtop) v(xsamplep.gatelow)
save v(xsamplen.gate) v(xsamplen.bottom) v(xsamplen.top) v(xsamplen.gtop) v(xsamplen.gatelow)

* One sample per period from the eighth sampling phase on, read 4.5 ns before each period ends.
* By then p34e has opened the top plate and the bottom plate still follows the input, so the
* charge on the top-plate node is held and no switch injection has yet shifted the plates.
tran 976.5625n 1009.8314375u 10.808u 2n

* Device stress
* Largest |Vgs|, |Vgd| and |Vds| of each bootstrap device over the record, either switch
let stress_worst_v = 0
let switch_vgs_v = vecmax(max(abs(v(xsamplep.gate) - v(outp)), abs(v(xsamplen.gate) - v(outn))))
let switch_vgd_v = vecmax(max(abs(v(xsamplep.gate) - v(inp)), abs(v(xsamplen.gate) - v(inn))))
let switch_vds_v = vecmax(max(abs(v(inp) - v(outp)), abs(v(inn) - v(outn))))
let stress_worst_v = max(stress_worst_v, max(switch_vgs_v, max(switch_vgd_v, switch_vds_v)))
let bottom_vgs_v = vecmax(max(abs(v(xsamplep.gate) - v(inp)), abs(v(xsamplen.gate) - v(inn))))
let bottom_vgd_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.bottom)), abs(v(xsamplen.gate) - v(xsamplen.bottom))))
let bottom_vds_v = vecmax(max(abs(v(xsamplep.bottom) - v(inp)), abs(v(xsamplen.bottom) - v(inn))))
let stress_worst_v = max(stress_worst_v, max(bottom_vgs_v, max(bottom_vgd_v, bottom_vds_v)))
let discharge_vgs_v = vecmax(max(abs(v(p34_b)), abs(v(p34_b))))
let discharge_vgd_v = vecmax(max(abs(v(p34_b) - v(xsamplep.bottom)), abs(v(p34_b) - v(xsamplen.bottom))))
let discharge_vds_v = vecmax(max(abs(v(xsamplep.bottom)), abs(v(xsamplen.bottom))))
let stress_worst_v = max(stress_worst_v, max(discharge_vgs_v, max(discharge_vgd_v, discharge_vds_v)))
let charge_vgs_v = vecmax(max(abs(v(xsamplep.gate) - v(vdda)), abs(v(xsamplen.gate) - v(vdda))))
let charge_vgd_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.top)), abs(v(xsamplen.gate) - v(xsamplen.top))))
let charge_vds_v = vecmax(max(abs(v(xsamplep.top) - v(vdda)), abs(v(xsamplen.top) - v(vdda))))
let stress_worst_v = max(stress_worst_v, max(charge_vgs_v, max(charge_vgd_v, charge_vds_v)))
let top_vgs_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.top)), abs(v(xsamplen.gtop) - v(xsamplen.top))))
let top_vgd_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.gate)), abs(v(xsamplen.gtop) - v(xsamplen.gate))))
let top_vds_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.top)), abs(v(xsamplen.gate) - v(xsamplen.top))))
let stress_worst_v = max(stress_worst_v, max(top_vgs_v, max(top_vgd_v, top_vds_v)))
let topoff_vgs_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.top)), abs(v(xsamplen.gate) - v(xsamplen.top))))
let topoff_vgd_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.gtop)), abs(v(xsamplen.gate) - v(xsamplen.gtop))))
let topoff_vds_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.top)), abs(v(xsamplen.gtop) - v(xsamplen.top))))
let stress_worst_v = max(stress_worst_v, max(topoff_vgs_v, max(topoff_vgd_v, topoff_vds_v)))
let topon_vgs_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.bottom)), abs(v(xsamplen.gate) - v(xsamplen.bottom))))
let topon_vgd_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.gtop)), abs(v(xsamplen.gate) - v(xsamplen.gtop))))
let topon_vds_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.bottom)), abs(v(xsamplen.gtop) - v(xsamplen.bottom))))
let stress_worst_v = max(stress_worst_v, max(topon_vgs_v, max(topon_vgd_v, topon_vds_v)))
let kick_vgs_v = vecmax(max(abs(v(p34) - v(xsamplep.bottom)), abs(v(p34) - v(xsamplen.bottom))))
let kick_vgd_v = vecmax(max(abs(v(p34) - v(xsamplep.gtop)), abs(v(p34) - v(xsamplen.gtop))))
let kick_vds_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.bottom)), abs(v(xsamplen.gtop) - v(xsamplen.bottom))))
let stress_worst_v = max(stress_worst_v, max(kick_vgs_v, max(kick_vgd_v, kick_vds_v)))
let cascode_vgs_v = vecmax(max(abs(v(vdda) - v(xsamplep.gatelow)), abs(v(vdda) - v(xsamplen.gatelow))))
let cascode_vgd_v = vecmax(max(abs(v(vdda) - v(xsamplep.gate)), abs(v(vdda) - v(xsamplen.gate))))
let cascode_vds_v = vecmax(max(abs(v(xsamplep.gate) - v(xsamplep.gatelow)), abs(v(xsamplen.gate) - v(xsamplen.gatelow))))
let stress_worst_v = max(stress_worst_v, max(cascode_vgs_v, max(cascode_vgd_v, cascode_vds_v)))
let keep_vgs_v = vecmax(max(abs(v(p34_b) - v(vdda)), abs(v(p34_b) - v(vdda))))
let keep_vgd_v = vecmax(max(abs(v(p34_b) - v(xsamplep.gatelow)), abs(v(p34_b) - v(xsamplen.gatelow))))
let keep_vds_v = vecmax(max(abs(v(xsamplep.gatelow) - v(vdda)), abs(v(xsamplen.gatelow) - v(vdda))))
let stress_worst_v = max(stress_worst_v, max(keep_vgs_v, max(keep_vgd_v, keep_vds_v)))
let gateoff_vgs_v = vecmax(max(abs(v(p34_b) - v(xsamplep.bottom)), abs(v(p34_b) - v(xsamplen.bottom))))
let gateoff_vgd_v = vecmax(max(abs(v(p34_b) - v(xsamplep.gatelow)), abs(v(p34_b) - v(xsamplen.gatelow))))
let gateoff_vds_v = vecmax(max(abs(v(xsamplep.gatelow) - v(xsamplep.bottom)), abs(v(xsamplen.gatelow) - v(xsamplen.bottom))))
let stress_worst_v = max(stress_worst_v, max(gateoff_vgs_v, max(gateoff_vgd_v, gateoff_vds_v)))
let stress_excess_mv = (stress_worst_v - vecmax(v(vdda)))*1000
print switch_vgs_v switch_vgd_v switch_vds_v bottom_vgs_v bottom_vgd_v bottom_vds_v discharge_vgs_v discharge_vgd_v discharge_vds_v charge_vgs_v
print charge_vgd_v charge_vds_v top_vgs_v top_vgd_v top_vds_v topoff_vgs_v topoff_vgd_v topoff_vds_v topon_vgs_v topon_vgd_v
print topon_vds_v kick_vgs_v kick_vgd_v kick_vds_v cascode_vgs_v cascode_vgd_v cascode_vds_v
print keep_vgs_v keep_vgd_v keep_vds_v
print gateoff_vgs_v gateoff_vgd_v gateoff_vds_v
print stress_worst_v stress_excess_mv

* Gate-body stress while the channel is off
* A device counts as off where its gate leads neither channel end by more than off_drive. The
* switch, Mbottom and Mtopon see the boosted gate against the substrate while on, which is no oxide
* stress, so only the off samples are kept. The PMOS bodies sit on the top plate.
let off_drive = 0.3
let gate_p = v(xsamplep.gate)
let gate_n = v(xsamplen.gate)
let switch_off_p = max(gate_p - v(inp), gate_p - v(outp)) lt off_drive
let switch_off_n = max(gate_n - v(inn), gate_n - v(outn)) lt off_drive
let switch_vgb_off_v = vecmax(max(abs(gate_p) * switch_off_p, abs(gate_n) * switch_off_n))
let bottom_off_p = max(gate_p - v(inp), gate_p - v(xsamplep.bottom)) lt off_drive
let bottom_off_n = max(gate_n - v(inn), gate_n - v(xsamplen.bottom)) lt off_drive
let bottom_vgb_off_v = vecmax(max(abs(gate_p) * bottom_off_p, abs(gate_n) * bottom_off_n))
let topon_off_p = max(gate_p - v(xsamplep.gtop), gate_p - v(xsamplep.bottom)) lt off_drive
let topon_off_n = max(gate_n - v(xsamplen.gtop), gate_n - v(xsamplen.bottom)) lt off_drive
let topon_vgb_off_v = vecmax(max(abs(gate_p) * topon_off_p, abs(gate_n) * topon_off_n))
let charge_off_p = max(v(xsamplep.top) - gate_p, v(vdda) - gate_p) lt off_drive
let charge_off_n = max(v(xsamplen.top) - gate_n, v(vdda) - gate_n) lt off_drive
let charge_vgb_off_v = vecmax(max(abs(gate_p - v(xsamplep.top)) * charge_off_p, abs(gate_n - v(xsamplen.top)) * charge_off_n))
let topoff_off_p = max(v(xsamplep.top) - gate_p, v(xsamplep.gtop) - gate_p) lt off_drive
let topoff_off_n = max(v(xsamplen.top) - gate_n, v(xsamplen.gtop) - gate_n) lt off_drive
let topoff_vgb_off_v = vecmax(max(abs(gate_p - v(xsamplep.top)) * topoff_off_p, abs(gate_n - v(xsamplen.top)) * topoff_off_n))
let top_off_p = max(v(xsamplep.top) - v(xsamplep.gtop), gate_p - v(xsamplep.gtop)) lt off_drive
let top_off_n = max(v(xsamplen.top) - v(xsamplen.gtop), gate_n - v(xsamplen.gtop)) lt off_drive
let top_vgb_off_v = vecmax(max(abs(v(xsamplep.gtop) - v(xsamplep.top)) * top_off_p, abs(v(xsamplen.gtop) - v(xsamplen.top)) * top_off_n))
let kick_vgb_v = vecmax(abs(v(p34)))
let cascode_vgb_v = vecmax(abs(v(vdda)))
let gateoff_vgb_v = vecmax(abs(v(p34_b)))
let keep_vgb_v = vecmax(abs(v(p34_b) - v(vdda)))
let stress_off_v = max(switch_vgb_off_v, max(bottom_vgb_off_v, topon_vgb_off_v))
let stress_off_v = max(stress_off_v, max(charge_vgb_off_v, max(topoff_vgb_off_v, top_vgb_off_v)))
let stress_off_v = max(stress_off_v, max(kick_vgb_v, max(cascode_vgb_v, max(gateoff_vgb_v, keep_vgb_v))))
let stress_off_excess_mv = (stress_off_v - vecmax(v(vdda)))*1000
print switch_vgb_off_v bottom_vgb_off_v topon_vgb_off_v charge_vgb_off_v topoff_vgb_off_v top_vgb_off_v
print kick_vgb_v cascode_vgb_v gateoff_vgb_v keep_vgb_v
print stress_off_v stress_off_excess_mv

let sample = (v(outp) - v(xfirst.topp)) - (v(outn) - v(xfirst.topn))
linearize sample
set wr_vecnames
set wr_singlescale
wrdata samples.txt sample
.endc

.end
