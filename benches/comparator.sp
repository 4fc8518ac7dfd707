* Comparator trip point at the summing node, decision time and supply current

.param tperiod=976.5625n
.param threshold={0.0229*vdd}
* Two ramps about the threshold, each from 20 us, when the bias has settled. The coarse one climbs
* 1 mV per strobe from 8 mV below the threshold, about twice the widest offsets of the 30 seeds (-2.8
* and +4.3 mV, at tt); the fine one climbs 0.1 mV per strobe from 1.2 mV below the level at which the
* coarse one first read high, on the levels of one 0.1 mV ramp over the whole range. That single
* ramp took 190 us of transient; the two take 38 us each, and the 30 seeds' sigma read 1.530087 mV
* against 1.530086 mV (tt), the drawn comparator's offset 0.41678 against 0.41679 mV (ff).
.param start={threshold-8m}
.param coarse_step=1m
.param ramp_start=20u
.csparam ramp_low={start}

* Supplies, with the comparator on its own source
vdda vdda 0 pwl(0 0 2u {vdd})
vcomp vcomp 0 pwl(0 0 2u {vdd})
vground vssa 0 0

* Threshold taps from the reference ladder
xref vcm vcmi vsum vthp vthn vcasc vdda vssa references

* Bias master as in the OTA, fed by the bench current
ireference vdda ibias 2u
xmaster ibias ibias master0 vssa sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster1 master0 master1 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster2 master1 master2 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster3 master2 master3 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster4 master3 master4 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster5 master4 vssa vssa sky130_fd_pr__res_high_po W=1.38 L=67

* Input ramp about VSUM, the coarse one; the control section sets the fine one
vramp ramp 0 pwl(0 {start} {ramp_start} {start} {ramp_start+18*tperiod} {start+18*coarse_step})
binp inp_s 0 v = v(vsum) + v(ramp)/2
binn inn_s 0 v = v(vsum) - v(ramp)/2
rinp inp_s inp 200
rinn inn_s inn 200

* Summing-node capacitance of the adder
xsump inp vssa sky130_fd_pr__cap_mim_m3_1 W=24.2 L=24.2 MF=1
xsumn inn vssa sky130_fd_pr__cap_mim_m3_1 W=24.2 L=24.2 MF=1

* Strobe in the fourth quarter, rising at 3 us + k*tperiod
vclk clk_s 0 pulse(0 {vdd} 3u 2n 2n 242n {tperiod})
rclk clk_s clk 100

xdut inp inn vthp vthn clk q qb ibias vcasc vcomp vssa comparator

* Controller input load
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save v(q) v(inp) v(inn) v(vthp) v(vthn) v(vdda) v(ramp) i(vcomp) v(xdut.pp) v(xdut.pn)

* Output starts where q is read for the first strobe, at the end of its period, so that
* linearize puts one point on each read. Strobe k rises at 3 us + k*tperiod and is read at index k;
* strobe 18 is the first after the ramp starts.
* Coarse ramp
tran 976.5625n 38.2u 3.971u 1n

meas tran supply find v(vdda) at=19u
let half = supply / 2
let settled = 0.9 * supply
let vin = v(inp) - v(inn)
let vref = v(vthp) - v(vthn)
let vpre = v(xdut.pp) - v(xdut.pn)
* Supply current over strobes 18 to 34, whole periods
meas tran current avg i(vcomp) from=20.578125u to=37.1796875u

* Preamplifier gain over 10 mV of the ramp, just before strobes 20 and 30
meas tran vin_low find vin at=22.529375u
meas tran vin_high find vin at=32.294999u
meas tran vpre_low find vpre at=22.529375u
meas tran vpre_high find vpre at=32.294999u
let preamp_gain = (vpre_high - vpre_low) / (vin_high - vin_low)
let comparator_current_ua = abs(current) * 1e6
set current_ua = "$&comparator_current_ua"
set settled_level = "$&settled"
set gain = "$&preamp_gain"

* Coarse trip strobe: the first after the ramp starts whose decision reads high. The ramp's level
* there sets the fine ramp, which starts 1.2 mV lower, rounded so that its strobes see the levels of
* one 0.1 mV ramp from the coarse ramp's start, and climbs 0.1 mV per strobe.
set limit = "$&half"
set coarse = $curplot
linearize v(q)
let k = 18
let trip = -1
while trip < 0
  if v(q)[k] > $limit
    let trip = k
  end
  let k = k + 1
  if k >= length(v(q))
    let trip = 0
  end
end
set coarse_trip = "$&trip"
setplot $coarse
let trip = $coarse_trip
if trip = 0
  echo "comparator.sp: the coarse ramp never tripped the comparator"
end
let t_coarse = 3u + 1n + trip * 976.5625n - 1.5n
meas tran ramp_coarse find v(ramp) at=$&t_coarse
let fine_start = ramp_low + 0.1m*(floor((ramp_coarse - ramp_low)/0.1m + 0.5) - 12)
let fine_end = fine_start + 18*0.1m
let t_end = 20u + 18*976.5625n
set fine_start = "$&fine_start"
set fine_end = "$&fine_end"
set t_end = "$&t_end"
alter @vramp[pwl] = [ 0 $fine_start 20u $fine_start $t_end $fine_end ]

* Fine ramp
tran 976.5625n 38.2u 3.971u 1n
let vin = v(inp) - v(inn)
let vref = v(vthp) - v(vthn)
set main = $curplot
linearize v(q)
let k = 18
let trip = -1
while trip < 0
  if v(q)[k] > $limit
    let trip = k
  end
  let k = k + 1
  if k >= length(v(q))
    let trip = 0
  end
end
set trip_index = "$&trip"
setplot $main

* With no trip in either ramp the figures stay undefined and the run fails.
let trip = $trip_index
if trip > 0
  let strobe = 3u + 1n + trip * 976.5625n
  let t_before = strobe - 1.5n
  meas tran vin_trip find vin at=$&t_before
  meas tran vref_trip find vref at=$&t_before
  meas tran t_settled when v(q)=$settled_level rise=1 from=$&strobe

* The strobe before the trip saw 0.1 mV less, so the trip point sits halfway.
  let offset_signed_mv = (vin_trip - 0.05m - vref_trip) * 1000
  let offset_mv = abs(offset_signed_mv)
  let resolve_ns = (t_settled - strobe) * 1e9
end

let comparator_current_ua = $current_ua
let preamp_gain = $gain
print offset_mv offset_signed_mv resolve_ns comparator_current_ua preamp_gain
.endc

.end
