* Start-up from a supply ramp with cmc held at one rail, shared by the two start-up benches

* rst_n stays low through the ramp and 3 us beyond, so the quarters start late.
.include modulator.inc
.param input_fs = 0
.include modulator_dc.inc

* cmc preset
* Both devices sit on cmc in either bench, and start_level picks the one whose gate holds it on
* until rst_n rises. Long standard devices keep their leakage off the floating cmc node.
vpreset_low preset_low_drive 0 pwl(0 0 {tramp} {vdd*(1 - start_level)} {trelease} {vdd*(1 - start_level)}
+ {trelease + 2n} 0)
rpreset_low preset_low_drive preset_low 200
xpreset_low xcore.cmc preset_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpreset_high preset_high_drive 0 pwl(0 0 {tramp} {vdd*(1 - start_level)} {trelease} {vdd*(1 - start_level)}
+ {trelease + 2n} {vdd})
rpreset_high preset_high_drive preset_high 200
xpreset_high xcore.cmc preset_high vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(xcore.vop) v(xcore.von) v(xcore.vcm) v(xcore.cmc) v(xcore.vgp) v(xcore.vgn)

.control
set num_threads=1
tran 1n 33.35u 0 25n

* End of the first hold in the period that ends 32 periods after the ramp
let output_cm = 0.5*(v(xcore.vop) + v(xcore.von))
let input_cm = 0.5*(v(xcore.vgp) + v(xcore.vgn))
meas tran output_cm_v find output_cm at=33.28u
meas tran vcm_v find v(xcore.vcm) at=33.28u
meas tran input_cm_v find input_cm at=33.28u
meas tran cmc_v find v(xcore.cmc) at=33.28u
let cm_error_mv = abs(output_cm_v - vcm_v)*1000
print cm_error_mv
print vcm_v
print input_cm_v
print cmc_v

* VCM against VDDA/2, averaged over the 16th and the 32nd period after the ramp
* The switches kick VCM for a few nanoseconds at each edge, which the mean leaves out.
let vcm_offset = v(xcore.vcm) - 0.5*v(vdda)
meas tran vcm_offset_16 avg vcm_offset from=16.648u to=17.625u
meas tran vcm_offset_32 avg vcm_offset from=32.273u to=33.25u
let vcm_error_16_mv = abs(vcm_offset_16)*1000
let vcm_error_32_mv = abs(vcm_offset_32)*1000
print vcm_error_16_mv
print vcm_error_32_mv
.endc
