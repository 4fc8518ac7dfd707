* Supplies, bias, clock and controller around the analog core

.include supplies.inc

* Clock and reset
* rst_n rises at trelease. The first rising clock edge after it starts Q1 of period 0.
vclock clock_source 0 pulse(0 {vccd} {tfirst - 4*tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod/2})
rclock clock_source clock 100
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vccd})
rreset reset_source reset_n 100

* Time points through each decision
* The strobe comes within a few ns of the start of Q4 at 732 ns, and the latch regenerates within
* 30 ns of it. With the loop's 25 ns maximum step and reltol 2e-3, ngspice once stepped across a
* regeneration at ff and took the wrong state against 45 mV of preamplifier output. This source has
* a corner every 4 ns from 732 to 804 ns after the start of each period, so a time point falls
* there; it drives nothing but its own resistor.
vdecision decision_points 0 pwl(0 0 732n 0 736n 1 740n 0 744n 1 748n 0 752n 1 756n 0 760n 1 764n 0 768n 1 772n 0 776n 1 780n 0 784n 1 788n 0 792n 1 796n 0 800n 1 804n 0
+ {tperiod} 0) r=0
+ td={tfirst}
rdecision decision_points 0 1meg

* Controller
aincoming [clock reset_n cmphi cmplo] [d_clock d_reset_n d_high d_low] to_logic
actrl [d_clock d_reset_n d_high d_low] [d_q4 d_q3 d_q2 d_q1 d_pol2 d_pol1 d_reset d_code1 d_code0 d_valid] ctrl
aoutgoing [d_q1 d_q2 d_q3 d_q4 d_pol1 d_pol2 d_reset d_code1 d_code0 d_valid]
+ [q1 q2 q3 q4 pol1 pol2 reset code1 code0 valid] to_analog
* The controller runs from VCCD, so it reads the comparators at half of VCCD.
.model to_logic adc_bridge(in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=100p fall_delay=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/carvox_ctrl.vvp"] delay=100p
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=2n t_fall=2n)

* Controller output stage
* The bridges give 0 to 1 V, so each output is scaled to VCCD and leaves through a gate's resistance.
bq1 core_q1_drive 0 v = v(vccd)*v(q1)
rq1 core_q1_drive core_q1 200
bq2 core_q2_drive 0 v = v(vccd)*v(q2)
rq2 core_q2_drive core_q2 200
bq3 core_q3_drive 0 v = v(vccd)*v(q3)
rq3 core_q3_drive core_q3 200
bq4 core_q4_drive 0 v = v(vccd)*v(q4)
rq4 core_q4_drive core_q4 200
bpol1 core_pol1_drive 0 v = v(vccd)*v(pol1)
rpol1 core_pol1_drive core_pol1 200
bpol2 core_pol2_drive 0 v = v(vccd)*v(pol2)
rpol2 core_pol2_drive core_pol2 200
breset core_reset_drive 0 v = v(vccd)*v(reset)
rreset_out core_reset_drive core_reset 200
