* Timing, supplies and bias shared by the transistor benches

.include full_scale.inc

.param tperiod = 976.5625n
.param tramp = 2u
.param tfirst = 2.05u

* Supplies from a ramp, through their source resistance
vdda_source vdda_ideal 0 pwl(0 0 {tramp} {vdd})
rdda vdda_ideal vdda 1
vccd_source vccd_ideal 0 pwl(0 0 {tramp} {vccd})
rccd vccd_ideal vccd 1
vground vssa 0 0
ireference vdda ibias 2u
