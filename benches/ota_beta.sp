OTA feedback factor of each hold over the drawn loads

vsup vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.3*vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* The OTA stage and the drawn loads, the virtual ground held at VCMI at DC by a 1 TH inductor
.include hold_loads.inc

* First hold, outputs driven
x1 g1p g1n o1p o1n c1 c1 vcm lo hi hi lo vdda 0 stage
vo1 d1 0 dc 0 ac 1
eo1p o1p vcm d1 0 0.5
eo1n o1n vcm d1 0 -0.5
lb1p g1p vcmi 1e12
lb1n g1n vcmi 1e12
xload1 g1p g1n o1p o1n vcm vcmi vdda 0 first_hold_load

* Second hold, outputs driven
x2 g2p g2n o2p o2n c2 c2 vcm lo hi hi lo vdda 0 stage
vo2 d2 0 dc 0 ac 1
eo2p o2p vcm d2 0 0.5
eo2n o2n vcm d2 0 -0.5
lb2p g2p vcmi 1e12
lb2n g2n vcmi 1e12
xload2 g2p g2n o2p o2n vcm vcmi vdda 0 second_hold_load

.option sparse
.control
set num_threads=1
ac lin 1 100k 100k
let beta_int1 = abs((v(g1p) - v(g1n))/(v(o1p) - v(o1n)))
let beta_int2 = abs((v(g2p) - v(g2n))/(v(o2p) - v(o2n)))
let inverse_beta_int1 = 1/beta_int1
let inverse_beta_int2 = 1/beta_int2
print beta_int1 beta_int2 inverse_beta_int1 inverse_beta_int2
.endc
.end
