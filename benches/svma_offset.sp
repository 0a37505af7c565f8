* =============================================================================
* svma_offset.sp                    SVMA input-referred offset
* =============================================================================
.param vsup={vdd}

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
vdd    vdd    0     {vsup}
vdda   vdda   0     {vsup}
vrp    vrefp  0     1.3
vrn    vrefn  0     0.5
vcm    vcm    0     0.9
vcmi   vcmi   0     1.1

iref   vdd    iref  10u
rref   vdd    iref  10meg
xbias  iref   vbn   vbp   vcasn vcasp vdd 0 bias

* -----------------------------------------------------------------------------
* Clocks held in the integration phase
* -----------------------------------------------------------------------------
ren    vdd    en    50
renb   enb    0     50
rhold  hold   0     50
rholdb vdd    holdb 50
rp2    vdd    p2    50
rp2b   p2b    0     50
rd1p   vdd    d1p   50
rd1pb  d1pb   0     50

* -----------------------------------------------------------------------------
* Input servo
* -----------------------------------------------------------------------------
* The outputs are held at VCM by ammeters, so the differential output is read
* as a short-circuit current. The servo drives the differential input until
* that current is zero. At 100 MOhm the servo loop gain is near 1e5.
bvd    gd     0     v = -1e8 * (i(vhop) - i(vhon))
egip   gip    0     vol='1.1 + v(gd)/2'
egin   gin    0     vol='1.1 - v(gd)/2'
rgip   gip    inp   50
rgin   gin    inn   50

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xdut   inp inn outp outn vcm vbn vcasn vcasp en enb hold holdb vdda 0 svma

* -----------------------------------------------------------------------------
* Integration-phase load, side P
* -----------------------------------------------------------------------------
* Ci1, 60 units from the summing node to the output
xcip00 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip01 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip02 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip03 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip04 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip05 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip06 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip07 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip08 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip09 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip10 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip11 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip12 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip13 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip14 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip15 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip16 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip17 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip18 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip19 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip20 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip21 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip22 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip23 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip24 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip25 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip26 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip27 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip28 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip29 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip30 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip31 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip32 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip33 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip34 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip35 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip36 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip37 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip38 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip39 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip40 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip41 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip42 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip43 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip44 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip45 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip46 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip47 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip48 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip49 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip50 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip51 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip52 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip53 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip54 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip55 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip56 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip57 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip58 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcip59 sp outp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* Cs1, 20 units, top plate through the summing-node switch, bottom plate on
* VREFP through the DAC switch
xcsp0  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp1  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp2  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp3  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp4  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp5  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp6  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp7  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp8  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp9  tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp10 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp11 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp12 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp13 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp14 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp15 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp16 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp17 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp18 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsp19 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xtsp1  p2 p2b tp sp vdd 0 tgate
xtsp2  p2 p2b tp sp vdd 0 tgate
xtsp3  p2 p2b tp sp vdd 0 tgate
xtsp4  p2 p2b tp sp vdd 0 tgate
xtsp5  p2 p2b tp sp vdd 0 tgate
xtsp6  p2 p2b tp sp vdd 0 tgate
xtsp7  p2 p2b tp sp vdd 0 tgate
xtsp8  p2 p2b tp sp vdd 0 tgate
xtsp9  p2 p2b tp sp vdd 0 tgate
xtsp10 p2 p2b tp sp vdd 0 tgate
xdpp1  d1p d1pb vrefp bp vdd 0 tgate
xdpp2  d1p d1pb vrefp bp vdd 0 tgate
xdpp3  d1p d1pb vrefp bp vdd 0 tgate
xdpp4  d1p d1pb vrefp bp vdd 0 tgate
xdpp5  d1p d1pb vrefp bp vdd 0 tgate
xdpp6  d1p d1pb vrefp bp vdd 0 tgate

* Cg, dumped from VCM into the opposite summing node
xcgn0  gan gbn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgn1  gan gbn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xgan2  p2 p2b vcm gan vdd 0 tgate
xgbn2  p2 p2b gbn sp vdd 0 tgate

* Cs2 of the second integrator, far plate to VCM
xc2p0  outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc2p1  outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc2p2  outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xl2p   p2 p2b c2p vcm vdd 0 tgate

* -----------------------------------------------------------------------------
* Integration-phase load, side N
* -----------------------------------------------------------------------------
xcin00 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin01 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin02 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin03 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin04 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin05 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin06 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin07 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin08 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin09 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin10 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin11 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin12 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin13 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin14 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin15 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin16 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin17 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin18 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin19 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin20 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin21 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin22 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin23 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin24 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin25 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin26 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin27 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin28 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin29 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin30 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin31 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin32 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin33 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin34 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin35 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin36 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin37 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin38 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin39 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin40 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin41 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin42 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin43 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin44 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin45 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin46 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin47 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin48 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin49 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin50 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin51 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin52 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin53 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin54 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin55 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin56 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin57 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin58 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcin59 sn outn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

xcsn0  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn1  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn2  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn3  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn4  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn5  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn6  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn7  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn8  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn9  tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn10 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn11 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn12 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn13 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn14 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn15 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn16 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn17 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn18 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcsn19 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xtsn1  p2 p2b tn sn vdd 0 tgate
xtsn2  p2 p2b tn sn vdd 0 tgate
xtsn3  p2 p2b tn sn vdd 0 tgate
xtsn4  p2 p2b tn sn vdd 0 tgate
xtsn5  p2 p2b tn sn vdd 0 tgate
xtsn6  p2 p2b tn sn vdd 0 tgate
xtsn7  p2 p2b tn sn vdd 0 tgate
xtsn8  p2 p2b tn sn vdd 0 tgate
xtsn9  p2 p2b tn sn vdd 0 tgate
xtsn10 p2 p2b tn sn vdd 0 tgate
xdnp1  d1p d1pb vrefn bn vdd 0 tgate
xdnp2  d1p d1pb vrefn bn vdd 0 tgate
xdnp3  d1p d1pb vrefn bn vdd 0 tgate
xdnp4  d1p d1pb vrefn bn vdd 0 tgate
xdnp5  d1p d1pb vrefn bn vdd 0 tgate
xdnp6  d1p d1pb vrefn bn vdd 0 tgate

xcgp0  gap gbp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgp1  gap gbp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xgap2  p2 p2b vcm gap vdd 0 tgate
xgbp2  p2 p2b gbp sn vdd 0 tgate

xc2n0  outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc2n1  outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc2n2  outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xl2n   p2 p2b c2n vcm vdd 0 tgate

* estimated wire loads, plain C
cwsp   sp   0  120f
cwsn   sn   0  120f
cwtp   tp   0  80f
cwtn   tn   0  80f
cwbp   bp   0  80f
cwbn   bn   0  80f
cwop   outp 0  100f
cwon   outn 0  100f

* -----------------------------------------------------------------------------
* Operating-point holds
* -----------------------------------------------------------------------------
vhop   outp      vcm   0
vhon   outn      vcm   0
lhcm   xdut.cmc  vbn   1e12
lhsp   sp        vcmi  1e12
lhsn   sn        vcmi  1e12

.save v(inp) v(inn) i(vhop) i(vhon)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* offset_mv is the differential input, INP minus INN, that nulls the output.
.control
set num_threads=1
op
let vin = v(inp) - v(inn)
let offset_mv = 1000 * vin
* a servo against its rail has lost the loop
if abs(vin) > 0.2
  let offset_mv = 1e9
end
echo "offset_mv = $&offset_mv"
.endc
.end
