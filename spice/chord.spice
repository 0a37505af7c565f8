* =============================================================================
* chord.spice                        CHORD second-order delta-sigma modulator
* =============================================================================
* Decks include integrator1.spice and integrator2.spice ahead of this file.

.subckt chord INP INN VREFP VREFN VCM VCMI IREF CLK RST DOUT VDD VSS

* -----------------------------------------------------------------------------
* Bias and phases
* -----------------------------------------------------------------------------
xbias IREF VBN VBP VCASN VCASP VDD VSS bias
xphase CLK RST DOUT P1 P1B P1D P1DB P2 P2B P2D P2DB EN ENB HOLD HOLDB CKC
+ D1P D1PB D1N D1NB D2P D2PB D2N D2NB RSTI RSTB CH CHB CHO CHOB VDD VSS phase_gen

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
xint1 INP INN Y1P Y1N Y2P Y2N VREFP VREFN VCM VCMI VBN VCASN VCASP
+ P1 P1B P1D P1DB P2 P2B P2D P2DB EN ENB HOLD HOLDB D1P D1PB D1N D1NB
+ RSTI RSTB CH CHB CHO CHOB VDD VSS integrator1
xint2 Y1P Y1N Y2P Y2N VREFP VREFN VCM VBN VBP VCASN VCASP
+ P1 P1B P1D P1DB P2 P2B P2D P2DB D2P D2PB D2N D2NB RSTI RSTB VDD VSS
+ integrator2
xquant Y2P Y2N CKC DOUT DOUTB VDD VSS comparator

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* Phase lines cross both integrators.
cwp1  P1   VSS 40f
cwp1b P1B  VSS 40f
cwp2  P2   VSS 40f
cwp2b P2B  VSS 40f
cwy2p Y2P  VSS 20f
cwy2n Y2N  VSS 20f
.ends
