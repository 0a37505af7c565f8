* =============================================================================
* integrator1.spice                 first integrator, SVMA switched-opamp stage
* =============================================================================
* Side P: sampling capacitor Cs1P (10 units), integration capacitor Ci1P
* (30 units) from the summing node SP to OUTP, resonator capacitor CgP that
* samples Y2P and is dumped into the opposite summing node SN. Side N mirrors
* it. Each capacitor unit is a separate cap_mim_m3_1 instance; each wide switch
* is a row of unit tgates.

.subckt integrator1 INP INN OUTP OUTN Y2P Y2N VREFP VREFN VCM VCMI
+ VBN VCASN VCASP P1 P1B P1D P1DB P2 P2B P2D P2DB EN ENB
+ HOLD HOLDB D1P D1PB D1N D1NB RSTI RSTB CH CHB CHO CHOB VDD VSS

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
* SP drives the inverting side so that OUTP falls when SP rises, in either
* chop state.
xamp AMPINP AMPINN AMPOUTP AMPOUTN VCM VBN VCASN VCASP EN ENB HOLD HOLDB VDD VSS svma

* -----------------------------------------------------------------------------
* Input chopper, three units a switch
* -----------------------------------------------------------------------------
* CH low joins SN to AMPINP, CH high joins SP to it. CH must move after EN
* falls and before the hold, while SP and SN still sit together at VCMI,
* because the input gates carry their charge from one summing node to the
* other.
xcisn1 CHB CH SN AMPINP VDD VSS tgate
xcisn2 CHB CH SN AMPINP VDD VSS tgate
xcisn3 CHB CH SN AMPINP VDD VSS tgate
xcisp1 CHB CH SP AMPINN VDD VSS tgate
xcisp2 CHB CH SP AMPINN VDD VSS tgate
xcisp3 CHB CH SP AMPINN VDD VSS tgate
xcicp1 CH CHB SP AMPINP VDD VSS tgate
xcicp2 CH CHB SP AMPINP VDD VSS tgate
xcicp3 CH CHB SP AMPINP VDD VSS tgate
xcicn1 CH CHB SN AMPINN VDD VSS tgate
xcicn2 CH CHB SN AMPINN VDD VSS tgate
xcicn3 CH CHB SN AMPINN VDD VSS tgate

* -----------------------------------------------------------------------------
* Output chopper, two units a switch (1.2 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
* CHO follows CH, so the output swap never overlaps the input swap. Wider
* switches settled worse, because their diffusion loads the amplifier
* outputs more than their resistance costs.
xcosp1 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosp2 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosn1 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcosn2 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcocp1 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocp2 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocn1 CHO CHOB AMPOUTN OUTP VDD VSS tgate
xcocn2 CHO CHOB AMPOUTN OUTP VDD VSS tgate

* -----------------------------------------------------------------------------
* Input sampling, Cs1 bottom plates (three units, 0.8 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
xsip1 P1D P1DB INP BP VDD VSS tgate
xsip2 P1D P1DB INP BP VDD VSS tgate
xsip3 P1D P1DB INP BP VDD VSS tgate
xsin1 P1D P1DB INN BN VDD VSS tgate
xsin2 P1D P1DB INN BN VDD VSS tgate
xsin3 P1D P1DB INN BN VDD VSS tgate

* -----------------------------------------------------------------------------
* Feedback DAC, Cs1 bottom plates in phase 2
* -----------------------------------------------------------------------------
xdpp1 D1P D1PB VREFP BP VDD VSS tgate
xdpp2 D1P D1PB VREFP BP VDD VSS tgate
xdpp3 D1P D1PB VREFP BP VDD VSS tgate
xdpn1 D1N D1NB VREFN BP VDD VSS tgate
xdpn2 D1N D1NB VREFN BP VDD VSS tgate
xdpn3 D1N D1NB VREFN BP VDD VSS tgate
xdnp1 D1P D1PB VREFN BN VDD VSS tgate
xdnp2 D1P D1PB VREFN BN VDD VSS tgate
xdnp3 D1P D1PB VREFN BN VDD VSS tgate
xdnn1 D1N D1NB VREFP BN VDD VSS tgate
xdnn2 D1N D1NB VREFP BN VDD VSS tgate
xdnn3 D1N D1NB VREFP BN VDD VSS tgate

* -----------------------------------------------------------------------------
* Cs1 top plates: VCMI in phase 1, summing node in phase 2
* -----------------------------------------------------------------------------
xtcp1 P1 P1B VCMI TP VDD VSS tgate
xtcp2 P1 P1B VCMI TP VDD VSS tgate
xtcp3 P1 P1B VCMI TP VDD VSS tgate
xtcn1 P1 P1B VCMI TN VDD VSS tgate
xtcn2 P1 P1B VCMI TN VDD VSS tgate
xtcn3 P1 P1B VCMI TN VDD VSS tgate
* five units keep the summing-node switch below 250 Ohm at 1.1 V
xtsp1 P2 P2B TP SP VDD VSS tgate
xtsp2 P2 P2B TP SP VDD VSS tgate
xtsp3 P2 P2B TP SP VDD VSS tgate
xtsp4 P2 P2B TP SP VDD VSS tgate
xtsp5 P2 P2B TP SP VDD VSS tgate
xtsn1 P2 P2B TN SN VDD VSS tgate
xtsn2 P2 P2B TN SN VDD VSS tgate
xtsn3 P2 P2B TN SN VDD VSS tgate
xtsn4 P2 P2B TN SN VDD VSS tgate
xtsn5 P2 P2B TN SN VDD VSS tgate

* -----------------------------------------------------------------------------
* Cs1, 10 x 0.5 pF a side
* -----------------------------------------------------------------------------
xcsp0 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp1 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp2 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp3 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp4 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp5 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp6 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp7 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp8 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp9 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn0 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn1 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn2 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn3 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn4 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn5 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn6 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn7 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn8 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn9 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* -----------------------------------------------------------------------------
* Ci1, 30 x 0.5 pF a side, top plate on the summing node
* -----------------------------------------------------------------------------
xcip00 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip01 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip02 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip03 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip04 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip05 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip06 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip07 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip08 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip09 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip10 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip11 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip12 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip13 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip14 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip15 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip16 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip17 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip18 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip19 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip20 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip21 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip22 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip23 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip24 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip25 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip26 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip27 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip28 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip29 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin00 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin01 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin02 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin03 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin04 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin05 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin06 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin07 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin08 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin09 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin10 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin11 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin12 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin13 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin14 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin15 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin16 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin17 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin18 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin19 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin20 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin21 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin22 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin23 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin24 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin25 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin26 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin27 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin28 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin29 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* -----------------------------------------------------------------------------
* Resonator Cg, the smallest unit, cross-coupled into the summing nodes
* -----------------------------------------------------------------------------
* CgP samples Y2P against VCMI in phase 1 and is dumped into SN in phase 2;
* this gives -g*y2 in the first state, the sign that raises SQNR.
xcgp  GBP GAP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgn  GBN GAN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xgap1 P1D P1DB Y2P GAP VDD VSS tgate
xgbp1 P1 P1B VCMI GBP VDD VSS tgate
xgap2 P2D P2DB VCM GAP VDD VSS tgate
xgbp2 P2 P2B GBP SN VDD VSS tgate
xgan1 P1D P1DB Y2N GAN VDD VSS tgate
xgbn1 P1 P1B VCMI GBN VDD VSS tgate
xgan2 P2D P2DB VCM GAN VDD VSS tgate
xgbn2 P2 P2B GBN SP VDD VSS tgate

* -----------------------------------------------------------------------------
* Output hold at the integrator outputs, eight units a side
* -----------------------------------------------------------------------------
* The DAC step reaches the outputs through Ci1 while they are held. The hold
* inside the SVMA sits behind the output chopper, so these switches take the
* step current at OUTP and OUTN without it.
xhop1 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop2 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop3 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop4 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop5 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop6 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop7 HOLD HOLDB OUTP VCM VDD VSS tgate
xhop8 HOLD HOLDB OUTP VCM VDD VSS tgate
xhon1 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon2 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon3 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon4 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon5 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon6 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon7 HOLD HOLDB OUTN VCM VDD VSS tgate
xhon8 HOLD HOLDB OUTN VCM VDD VSS tgate

* -----------------------------------------------------------------------------
* Reset of Ci1
* -----------------------------------------------------------------------------
* Each plate goes to its own common mode, so Ci1 leaves reset holding
* VCMI - VCM and the summing nodes start at VCMI.
xrsp1 RSTI RSTB SP VCMI VDD VSS tgate
xrsp2 RSTI RSTB SP VCMI VDD VSS tgate
xrsn1 RSTI RSTB SN VCMI VDD VSS tgate
xrsn2 RSTI RSTB SN VCMI VDD VSS tgate
xrop1 RSTI RSTB OUTP VCM VDD VSS tgate
xrop2 RSTI RSTB OUTP VCM VDD VSS tgate
xron1 RSTI RSTB OUTN VCM VDD VSS tgate
xron2 RSTI RSTB OUTN VCM VDD VSS tgate

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* Summing nodes and top plates run across the capacitor array.
cwsp SP  VSS 60f
cwsn SN  VSS 60f
cwtp TP  VSS 40f
cwtn TN  VSS 40f
cwbp BP  VSS 40f
cwbn BN  VSS 40f
cwop OUTP VSS 50f
cwon OUTN VSS 50f
.ends
