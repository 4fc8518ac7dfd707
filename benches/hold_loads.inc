* OTA with its CMFB and bias current. The SC CMFB has no DC path, so an ideal
* helper drives its cmc node through 1 Gohm to vbcm + (output CM - vcm), which
* is the level the refresh reaches. 1 Gohm still swamps the switch leakage, and
* its pole stays below 1 kHz.
.subckt stage gp gn op on cmx cmf vcm p4 p4b p123 p123b vdda vssa
xota gp gn op on cmx vbcm ibias vdda vssa ota
xcmfb op on cmf vcm vbcm p4 p4b p123 p123b vdda vssa cmfb
iib vdda ibias 2u
ehelp cmdc 0 value={v(vbcm) + 0.5*(v(op) + v(on)) - v(vcm)}
rhelp cmdc cmf 1e9
.ends

* The banks and the adder as the OTA sees them in each quarter, their switches held by static gates.
* Each instance is the drawn cell, so its capacitors, switches and wiring load the OTA as in the loop.
* The DAC takes its zero level (one element to each rail), and the inputs and Cs1's bottom plates sit
* on VCM through the sources that drive them.

* Q1 and Q2: Cs1 and the DAC dump into Ch1, Cs2 and Ca1 track the output, Ca tracks the input
.subckt first_hold_load vgp vgn vop von vcm vcmi vdda vssa
xfirst vcm vcm vgp vgn vop von vdda vssa vssa vdda vssa vdda vdda vssa vssa vdda vssa vdda vdda vssa
+ vssa vdda vcm vcmi vdda vssa int1_bank
xsecond vgp vgn vop von vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vcm vcmi vdda vssa int2_bank
xadder vcm vcm vop von sump sumn vdda vssa vdda vssa vssa vdda vcm vcm vdda vssa adder
.ends

* Q3: Cs2 dumps into Ch2, Ca2 follows the output, Cs1 and the DAC sample
.subckt second_hold_load vgp vgn vop von vcm vcmi vdda vssa
xfirst vcm vcm vgp vgn vop von vssa vdda vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vssa vdda
+ vssa vdda vcm vcmi vdda vssa int1_bank
xsecond vgp vgn vop von vssa vdda vssa vdda vdda vssa vssa vdda vssa vdda vcm vcmi vdda vssa int2_bank
xadder vcm vcm vop von sump sumn vssa vdda vssa vdda vdda vssa vcm vcm vdda vssa adder
.ends

* Q3 with Ca2's switches open, lighter than any load that the OTA holds in feedback
.subckt second_hold_released_load vgp vgn vop von vcm vcmi vdda vssa
xfirst vcm vcm vgp vgn vop von vssa vdda vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vssa vdda
+ vssa vdda vcm vcmi vdda vssa int1_bank
xsecond vgp vgn vop von vssa vdda vssa vdda vdda vssa vssa vdda vssa vdda vcm vcmi vdda vssa int2_bank
xadder vcm vcm vop von sump sumn vssa vdda vssa vdda vssa vdda vcm vcm vdda vssa adder
.ends

* Q4: the OTA's inputs and outputs shorted by int2_bank, Cs1 still sampling
.subckt short_load vgp vgn vop von vcm vcmi vdda vssa
xfirst vcm vcm vgp vgn vop von vssa vdda vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vssa vdda
+ vssa vdda vcm vcmi vdda vssa int1_bank
xsecond vgp vgn vop von vssa vdda vssa vdda vssa vdda vdda vssa vssa vdda vcm vcmi vdda vssa int2_bank
xadder vcm vcm vop von sump sumn vssa vdda vssa vdda vssa vdda vcm vcm vdda vssa adder
.ends
