* Carvox analog core: loop filter, quantizer, references and phase driver

.subckt carvox_analog vinp vinn ibias q1 q2 q3 q4 dacpol1 dacpol2 reset cmphi cmplo vccd vdda vssa

* Phases
xphase q1 q2 q3 q4 dacpol1 dacpol2 reset p12 p12_b p12e p12e_b p12t p12t_b p34 p34_b p34e p34e_b
+ p3 p3_b p4 p4_b p123 p123_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b rst1 rst1_b rst2 rst2_b
+ cclk vccd vdda vssa phase_driver

* References
xref vcm vcmi vsum vthp vthn vcasc vdda vssa references

* Input switches
xswitchp vinp csp p34 p34_b vdda vssa bootstrap
xswitchn vinn csn p34 p34_b vdda vssa bootstrap

* Shared OTA
xota vgp vgn vop von cmc vbcm ibias vdda vssa ota
xcmfb vop von cmc vcm vbcm p4 p4_b p123 p123_b vdda vssa cmfb

* Integrator banks
xfirst csp csn vgp vgn vop von p12 p12_b p34e p34e_b p34 p34_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b
+ rst1 rst1_b vcm vcmi vdda vssa int1_bank
xsecond vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa int2_bank

* Feedforward adder and quantizer
xadder vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa adder
* The low comparator sees the references swapped, so it trips at minus the threshold
xhigh sump sumn vthp vthn cclk cmphi cmphi_b ibias vcasc vdda vssa comparator
xlow sump sumn vthn vthp cclk cmplo cmplo_b ibias vcasc vdda vssa comparator

.ends carvox_analog
