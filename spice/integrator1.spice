* =============================================================================
* integrator1.spice                 first integrator, SVMA switched-opamp stage
* =============================================================================
* Side P: sampling capacitor Cs1P (20 units), integration capacitor Ci1P
* (60 units) from the summing node SP to OUTP, resonator capacitor CgP that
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
* Input chopper, six units a switch
* -----------------------------------------------------------------------------
* CH low joins SN to AMPINP, CH high joins SP to it. CH must move after EN
* falls and before the hold, while SP and SN still sit together at VCMI,
* because the input gates carry their charge from one summing node to the
* other.
xcisnn SN CHB AMPINP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xcisnp AMPINP CH SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xcispn SP CHB AMPINN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xcispp AMPINN CH SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xcicpn SP CH AMPINP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xcicpp AMPINP CHB SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xcicnn SN CH AMPINN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xcicnp AMPINN CHB SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6

* -----------------------------------------------------------------------------
* Output chopper, four units a switch (0.6 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
* CHO follows CH, so the output swap never overlaps the input swap. Wider
* switches settled worse, because their diffusion loads the amplifier
* outputs more than their resistance costs.
xcospn AMPOUTP CHOB OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xcospp OUTP CHO AMPOUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xcosnn AMPOUTN CHOB OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xcosnp OUTN CHO AMPOUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xcocpn AMPOUTP CHO OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xcocpp OUTN CHOB AMPOUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xcocnn AMPOUTN CHO OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xcocnp OUTP CHOB AMPOUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4

* -----------------------------------------------------------------------------
* Input sampling, Cs1 bottom plates (six units, 0.4 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
xsipn INP P1D BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xsipp BP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xsinn INN P1D BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xsinp BN P1DB INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6

* -----------------------------------------------------------------------------
* Feedback DAC, Cs1 bottom plates in phase 2
* -----------------------------------------------------------------------------
xdppn VREFP D1P BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xdppp BP D1PB VREFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xdpnn VREFN D1N BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xdpnp BP D1NB VREFN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xdnpn VREFN D1P BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xdnpp BN D1PB VREFN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xdnnn VREFP D1N BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xdnnp BN D1NB VREFP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6

* -----------------------------------------------------------------------------
* Cs1 top plates: VCMI in phase 1, summing node in phase 2
* -----------------------------------------------------------------------------
xtcpn VCMI P1 TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xtcpp TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
xtcnn VCMI P1 TN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=6 m=6
xtcnp TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=6 m=6
* ten units keep the summing-node switch below 125 Ohm at 1.1 V, because Cs1
* is twice the size that the 250 Ohm rule was set for
xtspn TP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=10 m=10
xtspp SP P2B TP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=10 m=10
xtsnn TN P2 SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=10 m=10
xtsnp SN P2B TN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=10 m=10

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
* Output hold at the integrator outputs, sixteen units a side
* -----------------------------------------------------------------------------
* The DAC step reaches the outputs through Ci1 while they are held. The hold
* inside the SVMA sits behind the output chopper, so these switches take the
* step current at OUTP and OUTN without it.
xhopn OUTP HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=16 m=16
xhopp VCM HOLDB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=16 m=16
xhonn OUTN HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=16 m=16
xhonp VCM HOLDB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=16 m=16

* -----------------------------------------------------------------------------
* Reset of Ci1
* -----------------------------------------------------------------------------
* Each plate goes to its own common mode, so Ci1 leaves reset holding
* VCMI - VCM and the summing nodes start at VCMI.
xrspn SP RSTI VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xrspp VCMI RSTB SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xrsnn SN RSTI VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xrsnp VCMI RSTB SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xropn OUTP RSTI VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xropp VCM RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4
xronn OUTN RSTI VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 mult=4 m=4
xronp VCM RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=4 m=4

* -----------------------------------------------------------------------------
* Wire loads of the drawn integrator1
* -----------------------------------------------------------------------------
* Taken from the extracted integrator1 (CHORD design notes, Section 7.10.1).
* Couplings of 20 fF and more keep their nets, smaller ones are added to the
* VSS element. The amplifier ports carry only what lies outside the svma cell,
* whose own wiring comes with its extraction. The Cs1 and Ci1 strays sit
* across their plates.

* summing nodes
cwspvss          SP       VSS      524f
cwsptn           SP       TN       55f
cwsptp           SP       TP       49f
cwspvcm          SP       VCM      32f
cwspvdd          SP       VDD      30f
cwspvbn          SP       VBN      29f
cwspvcmi         SP       VCMI     20f
cwsnvss          SN       VSS      545f
cwsnsp           SN       SP       147f
cwsntn           SN       TN       45f
cwsnp2b          SN       P2B      38f
cwsnrsti         SN       RSTI     34f
cwsnholdb        SN       HOLDB    32f
cwsnvdd          SN       VDD      29f

* Cs1 top plates
cwtpvss          TP       VSS      152f
cwtpvcmi         TP       VCMI     57f
cwtpvdd          TP       VDD      49f
cwtnvss          TN       VSS      128f
cwtntp           TN       TP       82f
cwtnp1b          TN       P1B      32f
cwtnvcmi         TN       VCMI     25f
cwtnvdd          TN       VDD      17f

* Cs1 bottom plates
cwbptp           BP       TP       550f
cwbpvss          BP       VSS      344f
cwbpd1n          BP       D1N      32f
cwbpinn          BP       INN      28f
cwbpvrefp        BP       VREFP    24f
cwbpinp          BP       INP      24f
cwbpvrefn        BP       VREFN    23f
cwbpvdd          BP       VDD      20f
cwbntn           BN       TN       550f
cwbnvss          BN       VSS      316f
cwbnbp           BN       BP       89f
cwbnvrefn        BN       VREFN    23f
cwbninn          BN       INN      22f
cwbnvrefp        BN       VREFP    22f
cwbnvdd          BN       VDD      20f

* outputs
cwoutpsp         OUTP     SP       1563f
cwoutpvss        OUTP     VSS      684f
cwoutpvcm        OUTP     VCM      148f
cwoutptp         OUTP     TP       104f
cwoutpvdd        OUTP     VDD      62f
cwoutpsn         OUTP     SN       37f
cwoutprstb       OUTP     RSTB     30f
cwoutnsn         OUTN     SN       1564f
cwoutnvss        OUTN     VSS      606f
cwoutnoutp       OUTN     OUTP     228f
cwoutntn         OUTN     TN       107f
cwoutnvcm        OUTN     VCM      78f
cwoutnholdb      OUTN     HOLDB    66f
cwoutnsp         OUTN     SP       38f
cwoutnchob       OUTN     CHOB     36f
cwoutnvdd        OUTN     VDD      31f

* amplifier ports outside the svma cell
cwampinpvss      AMPINP   VSS      52f
cwampinpsp       AMPINP   SP       24f
cwampinpsn       AMPINP   SN       23f
cwampinpvdd      AMPINP   VDD      13f
cwampinnvss      AMPINN   VSS      48f
cwampinnsp       AMPINN   SP       24f
cwampinnsn       AMPINN   SN       24f
cwampinnvdd      AMPINN   VDD      14f
cwampoutpvss     AMPOUTP  VSS      66f
cwampoutpcho     AMPOUTP  CHO      36f
cwampoutpch      AMPOUTP  CH       31f
cwampoutpvdd     AMPOUTP  VDD      9f
cwampoutnvss     AMPOUTN  VSS      101f
cwampoutnampoutp AMPOUTN  AMPOUTP  62f
cwampoutnvdd     AMPOUTN  VDD      9f
.ends
