* =============================================================================
* integrator1.spice                 first integrator, SVMA switched-opamp stage
* =============================================================================
* Side P: sampling capacitor Cs1P (10 units), integration capacitor Ci1P
* (30 units) from the summing node SP to OUTP, resonator capacitor CgP that
* samples Y2P and is dumped into the opposite summing node SN. Side N mirrors
* it. Each capacitor unit is a separate cap_mim_m3_1 instance. A switch of
* one unit is a tgate; a wider switch is the unit's two devices with m set to
* its number of units, so that ngspice evaluates each device once. The layout
* draws the units, which LVS merges.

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
xcisnn SN CHB AMPINP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xcisnp AMPINP CH SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xcispn SP CHB AMPINN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xcispp AMPINN CH SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xcicpn SP CH AMPINP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xcicpp AMPINP CHB SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xcicnn SN CH AMPINN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xcicnp AMPINN CHB SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3

* -----------------------------------------------------------------------------
* Output chopper, two units a switch (1.2 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
* CHO follows CH, so the output swap never overlaps the input swap. Wider
* switches settled worse, because their diffusion loads the amplifier
* outputs more than their resistance costs.
xcospn AMPOUTP CHOB OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xcospp OUTP CHO AMPOUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xcosnn AMPOUTN CHOB OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xcosnp OUTN CHO AMPOUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xcocpn AMPOUTP CHO OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xcocpp OUTN CHOB AMPOUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xcocnn AMPOUTN CHO OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xcocnp OUTP CHOB AMPOUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2

* -----------------------------------------------------------------------------
* Input sampling, Cs1 bottom plates (three units, 0.8 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
xsipn INP P1D BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xsipp BP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xsinn INN P1D BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xsinp BN P1DB INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3

* -----------------------------------------------------------------------------
* Feedback DAC, Cs1 bottom plates in phase 2
* -----------------------------------------------------------------------------
xdppn VREFP D1P BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xdppp BP D1PB VREFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xdpnn VREFN D1N BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xdpnp BP D1NB VREFN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xdnpn VREFN D1P BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xdnpp BN D1PB VREFN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xdnnn VREFP D1N BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xdnnp BN D1NB VREFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3

* -----------------------------------------------------------------------------
* Cs1 top plates: VCMI in phase 1, summing node in phase 2
* -----------------------------------------------------------------------------
xtcpn VCMI P1 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xtcpp TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
xtcnn VCMI P1 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=3 m=3
xtcnp TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=3 m=3
* five units keep the summing-node switch below 250 Ohm at 1.1 V
xtspn TP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=5 m=5
xtspp SP P2B TP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=5 m=5
xtsnn TN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=5 m=5
xtsnp SN P2B TN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=5 m=5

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
* Reset of Ci1
* -----------------------------------------------------------------------------
* Each plate goes to its own common mode, so Ci1 leaves reset holding
* VCMI - VCM and the summing nodes start at VCMI.
xrspn SP RSTI VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xrspp VCMI RSTB SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xrsnn SN RSTI VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xrsnp VCMI RSTB SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xropn OUTP RSTI VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xropp VCM RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xronn OUTN RSTI VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=2 m=2
xronp VCM RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2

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
