* =============================================================================
* integrator2.spice                 second integrator, folded-cascode stage
* =============================================================================
* Cs2's input plate sits on the first integrator's output with no switch;
* its charge moves into Ci2 in phase 1 while the SVMA outputs are precharged
* to VCM. Cd2 is the second DAC. S2P feeds the inverting input, so OUTP
* rises with the first integrator's OUTP.

.subckt integrator2 INP INN OUTP OUTN VREFP VREFN VCM VBN VBP VCASN VCASP
+ P1 P1B P1D P1DB P2 P2B P2D P2DB D2P D2PB D2N D2NB RSTI RSTB VDD VSS

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
xamp S2N S2P OUTP OUTN VCM VBN VBP VCASN VCASP P1 P1B P2 P2B RSTI VDD VSS
+ fc_ota

* -----------------------------------------------------------------------------
* Cs2, 3 x 0.1 pF a side
* -----------------------------------------------------------------------------
xcsP0 CP INP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcsP1 CP INP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcsP2 CP INP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcsN0 CN INN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcsN1 CN INN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcsN2 CN INN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xtcp1 P2 P2B CP VCM VDD VSS tgate
xtcn1 P2 P2B CN VCM VDD VSS tgate
xtsp1 P1 P1B CP S2P VDD VSS tgate
xtsn1 P1 P1B CN S2N VDD VSS tgate

* -----------------------------------------------------------------------------
* Cd2, 1 x 0.1 pF a side, references in phase 1
* -----------------------------------------------------------------------------
xcdp DP BDP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcdn DN BDN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xdcp P2D P2DB VCM BDP VDD VSS tgate
xdcn P2D P2DB VCM BDN VDD VSS tgate
xdpp D2P D2PB VREFP BDP VDD VSS tgate
xdpn D2N D2NB VREFN BDP VDD VSS tgate
xdnp D2P D2PB VREFN BDN VDD VSS tgate
xdnn D2N D2NB VREFP BDN VDD VSS tgate
xttp P2 P2B DP VCM VDD VSS tgate
xttn P2 P2B DN VCM VDD VSS tgate
xtdp P1 P1B DP S2P VDD VSS tgate
xtdn P1 P1B DN S2N VDD VSS tgate

* -----------------------------------------------------------------------------
* Ci2, 10 x 0.1 pF a side
* -----------------------------------------------------------------------------
xciP0 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP1 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP2 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP3 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP4 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP5 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP6 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP7 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP8 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciP9 S2P OUTP sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN0 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN1 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN2 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN3 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN4 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN5 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN6 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN7 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN8 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xciN9 S2N OUTN sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1

* -----------------------------------------------------------------------------
* Reset of Ci2
* -----------------------------------------------------------------------------
xrsp RSTI RSTB S2P VCM VDD VSS tgate
xrsn RSTI RSTB S2N VCM VDD VSS tgate
xrop RSTI RSTB OUTP VCM VDD VSS tgate
xron RSTI RSTB OUTN VCM VDD VSS tgate

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cws2p S2P  VSS 20f
cws2n S2N  VSS 20f
cwop  OUTP VSS 30f
cwon  OUTN VSS 30f
.ends
