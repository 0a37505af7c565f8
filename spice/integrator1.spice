* =============================================================================
* integrator1.spice                 first integrator, SVMA switched-opamp stage
* =============================================================================
* Side P: sampling capacitor Cs1P (20 units), integration capacitor Ci1P
* (60 units) from the summing node SP to OUTP, resonator capacitor CgP that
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
* Input chopper, six units a switch
* -----------------------------------------------------------------------------
* CH low joins SN to AMPINP, CH high joins SP to it. CH must move after EN
* falls and before the hold, while SP and SN still sit together at VCMI,
* because the input gates carry their charge from one summing node to the
* other.
xcisn1 CHB CH SN AMPINP VDD VSS tgate
xcisn2 CHB CH SN AMPINP VDD VSS tgate
xcisn3 CHB CH SN AMPINP VDD VSS tgate
xcisn4 CHB CH SN AMPINP VDD VSS tgate
xcisn5 CHB CH SN AMPINP VDD VSS tgate
xcisn6 CHB CH SN AMPINP VDD VSS tgate
xcisp1 CHB CH SP AMPINN VDD VSS tgate
xcisp2 CHB CH SP AMPINN VDD VSS tgate
xcisp3 CHB CH SP AMPINN VDD VSS tgate
xcisp4 CHB CH SP AMPINN VDD VSS tgate
xcisp5 CHB CH SP AMPINN VDD VSS tgate
xcisp6 CHB CH SP AMPINN VDD VSS tgate
xcicp1 CH CHB SP AMPINP VDD VSS tgate
xcicp2 CH CHB SP AMPINP VDD VSS tgate
xcicp3 CH CHB SP AMPINP VDD VSS tgate
xcicp4 CH CHB SP AMPINP VDD VSS tgate
xcicp5 CH CHB SP AMPINP VDD VSS tgate
xcicp6 CH CHB SP AMPINP VDD VSS tgate
xcicn1 CH CHB SN AMPINN VDD VSS tgate
xcicn2 CH CHB SN AMPINN VDD VSS tgate
xcicn3 CH CHB SN AMPINN VDD VSS tgate
xcicn4 CH CHB SN AMPINN VDD VSS tgate
xcicn5 CH CHB SN AMPINN VDD VSS tgate
xcicn6 CH CHB SN AMPINN VDD VSS tgate

* -----------------------------------------------------------------------------
* Output chopper, four units a switch (0.6 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
* CHO follows CH, so the output swap never overlaps the input swap. Wider
* switches settled worse, because their diffusion loads the amplifier
* outputs more than their resistance costs.
xcosp1 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosp2 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosp3 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosp4 CHOB CHO AMPOUTP OUTP VDD VSS tgate
xcosn1 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcosn2 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcosn3 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcosn4 CHOB CHO AMPOUTN OUTN VDD VSS tgate
xcocp1 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocp2 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocp3 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocp4 CHO CHOB AMPOUTP OUTN VDD VSS tgate
xcocn1 CHO CHOB AMPOUTN OUTP VDD VSS tgate
xcocn2 CHO CHOB AMPOUTN OUTP VDD VSS tgate
xcocn3 CHO CHOB AMPOUTN OUTP VDD VSS tgate
xcocn4 CHO CHOB AMPOUTN OUTP VDD VSS tgate

* -----------------------------------------------------------------------------
* Input sampling, Cs1 bottom plates (six units, 0.4 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
xsip1 P1D P1DB INP BP VDD VSS tgate
xsip2 P1D P1DB INP BP VDD VSS tgate
xsip3 P1D P1DB INP BP VDD VSS tgate
xsip4 P1D P1DB INP BP VDD VSS tgate
xsip5 P1D P1DB INP BP VDD VSS tgate
xsip6 P1D P1DB INP BP VDD VSS tgate
xsin1 P1D P1DB INN BN VDD VSS tgate
xsin2 P1D P1DB INN BN VDD VSS tgate
xsin3 P1D P1DB INN BN VDD VSS tgate
xsin4 P1D P1DB INN BN VDD VSS tgate
xsin5 P1D P1DB INN BN VDD VSS tgate
xsin6 P1D P1DB INN BN VDD VSS tgate

* -----------------------------------------------------------------------------
* Feedback DAC, Cs1 bottom plates in phase 2
* -----------------------------------------------------------------------------
xdpp1 D1P D1PB VREFP BP VDD VSS tgate
xdpp2 D1P D1PB VREFP BP VDD VSS tgate
xdpp3 D1P D1PB VREFP BP VDD VSS tgate
xdpp4 D1P D1PB VREFP BP VDD VSS tgate
xdpp5 D1P D1PB VREFP BP VDD VSS tgate
xdpp6 D1P D1PB VREFP BP VDD VSS tgate
xdpn1 D1N D1NB VREFN BP VDD VSS tgate
xdpn2 D1N D1NB VREFN BP VDD VSS tgate
xdpn3 D1N D1NB VREFN BP VDD VSS tgate
xdpn4 D1N D1NB VREFN BP VDD VSS tgate
xdpn5 D1N D1NB VREFN BP VDD VSS tgate
xdpn6 D1N D1NB VREFN BP VDD VSS tgate
xdnp1 D1P D1PB VREFN BN VDD VSS tgate
xdnp2 D1P D1PB VREFN BN VDD VSS tgate
xdnp3 D1P D1PB VREFN BN VDD VSS tgate
xdnp4 D1P D1PB VREFN BN VDD VSS tgate
xdnp5 D1P D1PB VREFN BN VDD VSS tgate
xdnp6 D1P D1PB VREFN BN VDD VSS tgate
xdnn1 D1N D1NB VREFP BN VDD VSS tgate
xdnn2 D1N D1NB VREFP BN VDD VSS tgate
xdnn3 D1N D1NB VREFP BN VDD VSS tgate
xdnn4 D1N D1NB VREFP BN VDD VSS tgate
xdnn5 D1N D1NB VREFP BN VDD VSS tgate
xdnn6 D1N D1NB VREFP BN VDD VSS tgate

* -----------------------------------------------------------------------------
* Cs1 top plates: VCMI in phase 1, summing node in phase 2
* -----------------------------------------------------------------------------
xtcp1 P1 P1B VCMI TP VDD VSS tgate
xtcp2 P1 P1B VCMI TP VDD VSS tgate
xtcp3 P1 P1B VCMI TP VDD VSS tgate
xtcp4 P1 P1B VCMI TP VDD VSS tgate
xtcp5 P1 P1B VCMI TP VDD VSS tgate
xtcp6 P1 P1B VCMI TP VDD VSS tgate
xtcn1 P1 P1B VCMI TN VDD VSS tgate
xtcn2 P1 P1B VCMI TN VDD VSS tgate
xtcn3 P1 P1B VCMI TN VDD VSS tgate
xtcn4 P1 P1B VCMI TN VDD VSS tgate
xtcn5 P1 P1B VCMI TN VDD VSS tgate
xtcn6 P1 P1B VCMI TN VDD VSS tgate
* ten units keep the summing-node switch below 125 Ohm at 1.1 V, because Cs1
* is twice the size that the 250 Ohm rule was set for
xtsp1 P2 P2B TP SP VDD VSS tgate
xtsp2 P2 P2B TP SP VDD VSS tgate
xtsp3 P2 P2B TP SP VDD VSS tgate
xtsp4 P2 P2B TP SP VDD VSS tgate
xtsp5 P2 P2B TP SP VDD VSS tgate
xtsp6 P2 P2B TP SP VDD VSS tgate
xtsp7 P2 P2B TP SP VDD VSS tgate
xtsp8 P2 P2B TP SP VDD VSS tgate
xtsp9 P2 P2B TP SP VDD VSS tgate
xtsp10 P2 P2B TP SP VDD VSS tgate
xtsn1 P2 P2B TN SN VDD VSS tgate
xtsn2 P2 P2B TN SN VDD VSS tgate
xtsn3 P2 P2B TN SN VDD VSS tgate
xtsn4 P2 P2B TN SN VDD VSS tgate
xtsn5 P2 P2B TN SN VDD VSS tgate
xtsn6 P2 P2B TN SN VDD VSS tgate
xtsn7 P2 P2B TN SN VDD VSS tgate
xtsn8 P2 P2B TN SN VDD VSS tgate
xtsn9 P2 P2B TN SN VDD VSS tgate
xtsn10 P2 P2B TN SN VDD VSS tgate

* -----------------------------------------------------------------------------
* Cs1, 20 x 0.5 pF a side
* -----------------------------------------------------------------------------
xcsp00 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp01 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp02 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp03 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp04 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp05 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp06 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp07 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp08 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp09 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp10 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp11 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp12 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp13 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp14 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp15 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp16 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp17 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp18 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp19 TP BP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn00 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn01 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn02 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn03 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn04 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn05 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn06 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn07 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn08 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn09 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn10 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn11 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn12 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn13 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn14 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn15 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn16 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn17 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn18 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn19 TN BN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* -----------------------------------------------------------------------------
* Ci1, 60 x 0.5 pF a side, top plate on the summing node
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
xcip30 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip31 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip32 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip33 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip34 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip35 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip36 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip37 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip38 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip39 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip40 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip41 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip42 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip43 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip44 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip45 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip46 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip47 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip48 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip49 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip50 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip51 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip52 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip53 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip54 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip55 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip56 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip57 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip58 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip59 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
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
xcin30 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin31 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin32 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin33 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin34 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin35 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin36 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin37 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin38 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin39 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin40 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin41 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin42 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin43 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin44 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin45 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin46 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin47 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin48 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin49 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin50 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin51 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin52 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin53 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin54 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin55 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin56 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin57 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin58 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin59 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* -----------------------------------------------------------------------------
* Resonator Cg, two of the smallest unit, cross-coupled into the summing nodes
* -----------------------------------------------------------------------------
* CgP samples Y2P against VCMI in phase 1 and is dumped into SN in phase 2;
* this gives -g*y2 in the first state, the sign that raises SQNR.
xcgp0 GBP GAP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgp1 GBP GAP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgn0 GBN GAN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgn1 GBN GAN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xgap1 P1D P1DB Y2P GAP VDD VSS tgate
xgbp1 P1 P1B VCMI GBP VDD VSS tgate
xgap2 P2D P2DB VCM GAP VDD VSS tgate
xgbp2 P2 P2B GBP SN VDD VSS tgate
xgan1 P1D P1DB Y2N GAN VDD VSS tgate
xgbn1 P1 P1B VCMI GBN VDD VSS tgate
xgan2 P2D P2DB VCM GAN VDD VSS tgate
xgbn2 P2 P2B GBN SP VDD VSS tgate

* -----------------------------------------------------------------------------
* Reset of Ci1
* -----------------------------------------------------------------------------
* Each plate goes to its own common mode, so Ci1 leaves reset holding
* VCMI - VCM and the summing nodes start at VCMI.
xrsp1 RSTI RSTB SP VCMI VDD VSS tgate
xrsp2 RSTI RSTB SP VCMI VDD VSS tgate
xrsp3 RSTI RSTB SP VCMI VDD VSS tgate
xrsp4 RSTI RSTB SP VCMI VDD VSS tgate
xrsn1 RSTI RSTB SN VCMI VDD VSS tgate
xrsn2 RSTI RSTB SN VCMI VDD VSS tgate
xrsn3 RSTI RSTB SN VCMI VDD VSS tgate
xrsn4 RSTI RSTB SN VCMI VDD VSS tgate
xrop1 RSTI RSTB OUTP VCM VDD VSS tgate
xrop2 RSTI RSTB OUTP VCM VDD VSS tgate
xrop3 RSTI RSTB OUTP VCM VDD VSS tgate
xrop4 RSTI RSTB OUTP VCM VDD VSS tgate
xron1 RSTI RSTB OUTN VCM VDD VSS tgate
xron2 RSTI RSTB OUTN VCM VDD VSS tgate
xron3 RSTI RSTB OUTN VCM VDD VSS tgate
xron4 RSTI RSTB OUTN VCM VDD VSS tgate

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* Summing nodes and top plates run across the capacitor array.
cwsp SP  VSS 120f
cwsn SN  VSS 120f
cwtp TP  VSS 80f
cwtn TN  VSS 80f
cwbp BP  VSS 80f
cwbn BN  VSS 80f
cwop OUTP VSS 100f
cwon OUTN VSS 100f
.ends
