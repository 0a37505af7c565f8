* =============================================================================
* svma_slew.sp                      SVMA peak output current over quiescent
* =============================================================================
.param vsup={vdd}
.param tph2=72n
.param tper=156.25n
.param e=0.5n
* EN rises at the hold release, not with P2 as in the modulator, so that the
* step windows see the SVMA's own peak and not its current into the hold.
.param ten=82n

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
vdd    vdd    0     {vsup}
* SVMA supply on its own source
vdda   vdda   0     {vsup}
vrp    vrefp  0     1.3
vrn    vrefn  0     0.5
vcm    vcm    0     0.9
vcmi   vcmi   0     1.1

iref   vdd    iref  10u
rref   vdd    iref  10meg
xbias  iref   vbn   vbp   vcasn vcasp vdd 0 bias

* -----------------------------------------------------------------------------
* Clocks, reset, decisions and input
* -----------------------------------------------------------------------------
.include $ROOT/benches/phases.inc

* reset through the first period, released after its P2D falls
vgrst  grst  0  pwl(0 {vsup} {tper-3n} {vsup} {tper-3n+e} 0)
vgrstb grstb 0  pwl(0 0 {tper-3n} 0 {tper-3n+e} {vsup})
rgrst  grst  rsti 50
rgrstb grstb rstb 50

* Period 1: u = +0.6 V with v = -1, a step of +0.47 V. Period 2: u = -0.6 V
* with v = +1, the step back. Period 3: u = +0.8 V with v = +1, which leaves
* no charge on either Cs1, for the quiescent current.
.param t1={tper+80n}
.param t2={2*tper+80n}
.param t3={3*tper+80n}
vgd1n  gd1n  0  pwl(0 0 {t1} 0 {t1+e} {vsup} {t1+tph2} {vsup} {t1+tph2+e} 0)
vgd1nb gd1nb 0  pwl(0 {vsup} {t1} {vsup} {t1+e} 0 {t1+tph2} 0 {t1+tph2+e} {vsup})
vgd1p  gd1p  0  pwl(0 0 {t2} 0 {t2+e} {vsup} {t3+tph2} {vsup} {t3+tph2+e} 0)
vgd1pb gd1pb 0  pwl(0 {vsup} {t2} {vsup} {t2+e} 0 {t3+tph2} 0 {t3+tph2+e} {vsup})
rgd1p  gd1p  d1p  50
rgd1pb gd1pb d1pb 50
rgd1n  gd1n  d1n  50
rgd1nb gd1nb d1nb 50

.param tu2={tper+100n}
.param tu3={2*tper+100n}
vgu    gu    0  pwl(0 0.6 {tu2} 0.6 {tu2+e} -0.6 {tu3} -0.6 {tu3+e} 0.8)
egip   gip   0  vol='0.9 + v(gu)/2'
egin   gin   0  vol='0.9 - v(gu)/2'
rgip   gip   inp  50
rgin   gin   inn  50

* resonator input held at VCM
vy2p   y2p   0  0.9
vy2n   y2n   0  0.9

* -----------------------------------------------------------------------------
* Amplifier and output ammeters
* -----------------------------------------------------------------------------
* SP drives the inverting side.
xdut   sn sp oap oan vcm vbn vcasn vcasp en enb hold holdb vdda 0 svma
vap    oap   outp  0
van    oan   outn  0

* -----------------------------------------------------------------------------
* Input sampling, Cs1 bottom plates (six units, 0.4 kOhm at 0.9 V, ss_cold)
* -----------------------------------------------------------------------------
xsip1 p1d p1db inp bp vdd 0 tgate
xsip2 p1d p1db inp bp vdd 0 tgate
xsip3 p1d p1db inp bp vdd 0 tgate
xsip4 p1d p1db inp bp vdd 0 tgate
xsip5 p1d p1db inp bp vdd 0 tgate
xsip6 p1d p1db inp bp vdd 0 tgate
xsin1 p1d p1db inn bn vdd 0 tgate
xsin2 p1d p1db inn bn vdd 0 tgate
xsin3 p1d p1db inn bn vdd 0 tgate
xsin4 p1d p1db inn bn vdd 0 tgate
xsin5 p1d p1db inn bn vdd 0 tgate
xsin6 p1d p1db inn bn vdd 0 tgate

* -----------------------------------------------------------------------------
* Feedback DAC, Cs1 bottom plates in phase 2
* -----------------------------------------------------------------------------
xdpp1 d1p d1pb vrefp bp vdd 0 tgate
xdpp2 d1p d1pb vrefp bp vdd 0 tgate
xdpp3 d1p d1pb vrefp bp vdd 0 tgate
xdpp4 d1p d1pb vrefp bp vdd 0 tgate
xdpp5 d1p d1pb vrefp bp vdd 0 tgate
xdpp6 d1p d1pb vrefp bp vdd 0 tgate
xdpn1 d1n d1nb vrefn bp vdd 0 tgate
xdpn2 d1n d1nb vrefn bp vdd 0 tgate
xdpn3 d1n d1nb vrefn bp vdd 0 tgate
xdpn4 d1n d1nb vrefn bp vdd 0 tgate
xdpn5 d1n d1nb vrefn bp vdd 0 tgate
xdpn6 d1n d1nb vrefn bp vdd 0 tgate
xdnp1 d1p d1pb vrefn bn vdd 0 tgate
xdnp2 d1p d1pb vrefn bn vdd 0 tgate
xdnp3 d1p d1pb vrefn bn vdd 0 tgate
xdnp4 d1p d1pb vrefn bn vdd 0 tgate
xdnp5 d1p d1pb vrefn bn vdd 0 tgate
xdnp6 d1p d1pb vrefn bn vdd 0 tgate
xdnn1 d1n d1nb vrefp bn vdd 0 tgate
xdnn2 d1n d1nb vrefp bn vdd 0 tgate
xdnn3 d1n d1nb vrefp bn vdd 0 tgate
xdnn4 d1n d1nb vrefp bn vdd 0 tgate
xdnn5 d1n d1nb vrefp bn vdd 0 tgate
xdnn6 d1n d1nb vrefp bn vdd 0 tgate

* -----------------------------------------------------------------------------
* Cs1 top plates: VCMI in phase 1, summing node in phase 2
* -----------------------------------------------------------------------------
xtcp1 p1 p1b vcmi tp vdd 0 tgate
xtcp2 p1 p1b vcmi tp vdd 0 tgate
xtcp3 p1 p1b vcmi tp vdd 0 tgate
xtcp4 p1 p1b vcmi tp vdd 0 tgate
xtcp5 p1 p1b vcmi tp vdd 0 tgate
xtcp6 p1 p1b vcmi tp vdd 0 tgate
xtcn1 p1 p1b vcmi tn vdd 0 tgate
xtcn2 p1 p1b vcmi tn vdd 0 tgate
xtcn3 p1 p1b vcmi tn vdd 0 tgate
xtcn4 p1 p1b vcmi tn vdd 0 tgate
xtcn5 p1 p1b vcmi tn vdd 0 tgate
xtcn6 p1 p1b vcmi tn vdd 0 tgate
* ten units keep the summing-node switch below 125 Ohm at 1.1 V, because Cs1
* is twice the size that the 250 Ohm rule was set for
xtsp1 p2 p2b tp sp vdd 0 tgate
xtsp2 p2 p2b tp sp vdd 0 tgate
xtsp3 p2 p2b tp sp vdd 0 tgate
xtsp4 p2 p2b tp sp vdd 0 tgate
xtsp5 p2 p2b tp sp vdd 0 tgate
xtsp6 p2 p2b tp sp vdd 0 tgate
xtsp7 p2 p2b tp sp vdd 0 tgate
xtsp8 p2 p2b tp sp vdd 0 tgate
xtsp9 p2 p2b tp sp vdd 0 tgate
xtsp10 p2 p2b tp sp vdd 0 tgate
xtsn1 p2 p2b tn sn vdd 0 tgate
xtsn2 p2 p2b tn sn vdd 0 tgate
xtsn3 p2 p2b tn sn vdd 0 tgate
xtsn4 p2 p2b tn sn vdd 0 tgate
xtsn5 p2 p2b tn sn vdd 0 tgate
xtsn6 p2 p2b tn sn vdd 0 tgate
xtsn7 p2 p2b tn sn vdd 0 tgate
xtsn8 p2 p2b tn sn vdd 0 tgate
xtsn9 p2 p2b tn sn vdd 0 tgate
xtsn10 p2 p2b tn sn vdd 0 tgate

* -----------------------------------------------------------------------------
* Cs1, 20 x 0.5 pF a side
* -----------------------------------------------------------------------------
xcsp0 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp5 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp6 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp7 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp8 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp9 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp10 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp11 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp12 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp13 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp14 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp15 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp16 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp17 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp18 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsp19 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn0 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn5 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn6 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn7 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn8 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn9 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn10 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn11 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn12 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn13 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn14 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn15 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn16 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn17 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn18 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcsn19 tn bn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1

* -----------------------------------------------------------------------------
* Ci1, 60 x 0.5 pF a side, top plate on the summing node
* -----------------------------------------------------------------------------
xcip00 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip01 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip02 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip03 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip04 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip05 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip06 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip07 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip08 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip09 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip10 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip11 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip12 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip13 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip14 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip15 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip16 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip17 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip18 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip19 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip20 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip21 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip22 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip23 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip24 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip25 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip26 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip27 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip28 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip29 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip30 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip31 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip32 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip33 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip34 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip35 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip36 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip37 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip38 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip39 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip40 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip41 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip42 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip43 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip44 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip45 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip46 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip47 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip48 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip49 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip50 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip51 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip52 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip53 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip54 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip55 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip56 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip57 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip58 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcip59 sp outp sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin00 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin01 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin02 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin03 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin04 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin05 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin06 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin07 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin08 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin09 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin10 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin11 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin12 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin13 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin14 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin15 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin16 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin17 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin18 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin19 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin20 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin21 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin22 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin23 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin24 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin25 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin26 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin27 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin28 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin29 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin30 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin31 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin32 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin33 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin34 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin35 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin36 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin37 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin38 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin39 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin40 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin41 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin42 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin43 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin44 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin45 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin46 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin47 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin48 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin49 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin50 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin51 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin52 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin53 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin54 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin55 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin56 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin57 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin58 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcin59 sn outn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1

* -----------------------------------------------------------------------------
* Resonator Cg, two of the smallest unit, cross-coupled into the summing nodes
* -----------------------------------------------------------------------------
* CgP samples Y2P against VCMI in phase 1 and is dumped into SN in phase 2;
* this gives -g*y2 in the first state, the sign that raises SQNR.
xcgp0 gbp gap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xcgp1 gbp gap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xcgn0 gbn gan sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xcgn1 gbn gan sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1
xgap1 p1 p1b y2p gap vdd 0 tgate
xgbp1 p1 p1b vcmi gbp vdd 0 tgate
xgap2 p2 p2b vcm gap vdd 0 tgate
xgbp2 p2 p2b gbp sn vdd 0 tgate
xgan1 p1 p1b y2n gan vdd 0 tgate
xgbn1 p1 p1b vcmi gbn vdd 0 tgate
xgan2 p2 p2b vcm gan vdd 0 tgate
xgbn2 p2 p2b gbn sp vdd 0 tgate

* -----------------------------------------------------------------------------
* Reset of Ci1
* -----------------------------------------------------------------------------
* Each plate goes to its own common mode, so Ci1 leaves reset holding
* VCMI - VCM and the summing nodes start at VCMI.
xrsp1 rsti rstb sp vcmi vdd 0 tgate
xrsp2 rsti rstb sp vcmi vdd 0 tgate
xrsp3 rsti rstb sp vcmi vdd 0 tgate
xrsp4 rsti rstb sp vcmi vdd 0 tgate
xrsn1 rsti rstb sn vcmi vdd 0 tgate
xrsn2 rsti rstb sn vcmi vdd 0 tgate
xrsn3 rsti rstb sn vcmi vdd 0 tgate
xrsn4 rsti rstb sn vcmi vdd 0 tgate
xrop1 rsti rstb outp vcm vdd 0 tgate
xrop2 rsti rstb outp vcm vdd 0 tgate
xrop3 rsti rstb outp vcm vdd 0 tgate
xrop4 rsti rstb outp vcm vdd 0 tgate
xron1 rsti rstb outn vcm vdd 0 tgate
xron2 rsti rstb outn vcm vdd 0 tgate
xron3 rsti rstb outn vcm vdd 0 tgate
xron4 rsti rstb outn vcm vdd 0 tgate

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* Summing nodes and top plates run across the capacitor array.
cwsp sp  0 120f
cwsn sn  0 120f
cwtp tp  0 80f
cwtn tn  0 80f
cwbp bp  0 80f
cwbn bn  0 80f
cwop outp 0 100f
cwon outn 0 100f

* -----------------------------------------------------------------------------
* Next-stage load
* -----------------------------------------------------------------------------
* Cs2 of the second integrator, 3 units a side, its far plate switched to VCM
* in phase 2 and to a 1 pF stand-in for the second summing node in phase 1
xcs2p0 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p1 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p2 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n0 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n1 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n2 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xl2p1  p2 p2b c2p vcm vdd 0 tgate
xl2n1  p2 p2b c2n vcm vdd 0 tgate
xl1p1  p1 p1b c2p s2p vdd 0 tgate
xl1n1  p1 p1b c2n s2n vdd 0 tgate
cs2p   s2p 0 1p
cs2n   s2n 0 1p
rs2p   s2p vcm 1k
rs2n   s2n vcm 1k

.save v(outp) v(outn) v(vdda) i(vap) i(van) i(vdda)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
.control
set num_threads=1
tran 0.1n 625n
let npts = length(time)
let ia = abs(i(vap))
let ib = abs(i(van))
let idd = -i(vdda)
let yd = v(outp) - v(outn)

* Step windows open 1 ns after the hold release, because until then the DAC
* step runs through the hold switches and is no SVMA current. The quiescent
* window is the last 10 ns of phase 2 in period 3.
let wstep = (time >= 239.25n) * (time <= 308.25n) + (time >= 395.5n) * (time <= 464.5n)
let wq = (time >= 608.75n) * (time <= 618.75n)
let peak_ua = 1e6 * vecmax(vecmax(ia * wstep), vecmax(ib * wstep))
let qint = integ(idd * wq)
let quiescent_ua = 1e6 * qint[npts - 1] / 10n
let peak_ratio = -1e9
if time[npts - 1] > 620n
  if quiescent_ua > 1
    let peak_ratio = peak_ua / quiescent_ua
  end
end

let wend = (time >= 304.5n) * (time <= 305.5n)
let y1 = vecmax(yd * wend)
echo "differential output after the first step (V): $&y1"
echo "peak_ua = $&peak_ua"
echo "quiescent_ua = $&quiescent_ua"
echo "peak_ratio = $&peak_ratio"

* average SVMA power over three periods, two of them with full-scale steps
let wavg = (time >= 156.25n) * (time <= 625n)
let qavg = integ(idd * v(vdda) * wavg)
let power_uw = 1e6 * qavg[npts - 1] / 468.75n
echo "power_uw = $&power_uw"
.endc
.end
