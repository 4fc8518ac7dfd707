Carvox modulator, CPU cost of 20 sample periods at +0.25 FS
.include ../spice/carvox_analog.spice
.param trelease = 2u
.include modulator.inc
.include loop_tolerance.inc
.param input_fs = 0.25
.include modulator_dc.inc

* 20 sample periods after the ramp
.control
set num_threads=1
tran 1n 21.58u 0 25n
rusage trantime
.endc
.end
