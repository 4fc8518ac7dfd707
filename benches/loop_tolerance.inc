* Charge tolerance of the steady whole-loop runs
* The project's chgtol of 1e-13 C bounds each step by the truncation error of charges far smaller
* than any plate's, so the loop took about 580 time points a period and rejected a fifth of them
* (20 periods at +0.25 FS, tt). At 1e-12 C it takes about 280 and rejects a tenth, for a little over
* half the CPU, and its integrator states at the strobes sit closer to a run at reltol 1e-3 and
* chgtol 1e-14 (0.95 mV against 1.8 mV for the first integrator, largest over 19 strobes; that run
* and one at reltol 2e-4 agree within 0.07 mV). The start-up benches keep the project's tolerance:
* at ss ota_startup read 9.20 mV with 1e-12, 6.29 mV with 1e-13 and 6.03 mV at the tighter one
* (design notes, Simulation cost).
.option chgtol=1e-12
