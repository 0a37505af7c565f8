v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fc_ota.sch  folded-cascode OTA with switched-capacitor CMFB} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -60 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -30 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 0 0 0 {name=p5 lab=VCM}
C {ipin.sym} -300 30 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 60 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 90 0 0 {name=p8 lab=VCASN}
C {ipin.sym} -300 120 0 0 {name=p9 lab=VCASP}
C {ipin.sym} -300 150 0 0 {name=p10 lab=P1}
C {ipin.sym} -300 180 0 0 {name=p11 lab=P1B}
C {ipin.sym} -300 210 0 0 {name=p12 lab=P2}
C {ipin.sym} -300 240 0 0 {name=p13 lab=P2B}
C {ipin.sym} -300 270 0 0 {name=p16 lab=RSTI}
C {iopin.sym} -300 300 0 0 {name=p14 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p15 lab=VSS}
T {Every current is a copy of the 10 uA bias units at L=1: NMOS 4/1, PMOS 12/1.} 0 -190 0 0 0.25 0.25 {}
T {CMC sets the 20 uA of each output sink MSP, MSN. At CMC = VBN the OTA is balanced.} 0 -160 0 0 0.25 0.25 {}
T {Cs sample VCM and VBN in P1 and sit across Cc in P2, so the output common mode settles to VCM.} 0 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MTP L=1 W=36 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=FOLDP}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VDD}
T {PMOS source 36/1: three 12/1 units, 30 uA} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=MTN L=1 W=36 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 440 70 0 1 {name=l7 lab=FOLDN}
C {lab_pin.sym} 440 40 0 1 {name=l8 lab=VDD}
T {PMOS source 36/1: three 12/1 units, 30 uA} 500 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCPP L=1 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=FOLDP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VCASP}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {PMOS cascode 24/1: two 12/1 units, 20 uA} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MCPN L=1 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l13 lab=FOLDN}
C {lab_pin.sym} 400 200 0 0 {name=l14 lab=VCASP}
C {lab_pin.sym} 440 230 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 440 200 0 1 {name=l16 lab=VDD}
T {PMOS cascode 24/1: two 12/1 units, 20 uA} 500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MCNP L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=VCASN}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=SINKP}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VSS}
T {NMOS cascode 8/1: two 4/1 units, 20 uA} 80 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MCNN L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 400 360 0 0 {name=l22 lab=VCASN}
C {lab_pin.sym} 440 390 0 1 {name=l23 lab=SINKN}
C {lab_pin.sym} 440 360 0 1 {name=l24 lab=VSS}
T {NMOS cascode 8/1: two 4/1 units, 20 uA} 500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSP L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=SINKP}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=CMG}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=VSS}
T {output sink 8/1: two 4/1 units, 20 uA at CMG = VBN} 80 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MSN L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l29 lab=SINKN}
C {lab_pin.sym} 400 520 0 0 {name=l30 lab=CMG}
C {lab_pin.sym} 440 550 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l32 lab=VSS}
T {output sink 8/1: two 4/1 units, 20 uA at CMG = VBN} 500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=MIP L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=FOLDN}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=VSS}
T {input 10/0.5 lvt: moderate inversion at 10 uA, headroom over the tail} 920 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 200 0 0 {name=MIN L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l37 lab=FOLDP}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=VSS}
T {input 10/0.5 lvt: moderate inversion at 10 uA, headroom over the tail} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MTAIL L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 860 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l44 lab=VSS}
T {tail 8/1: two 4/1 units, 20 uA} 920 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1260 520 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1260 490 0 1 {name=l45 lab=CMC}
C {lab_pin.sym} 1260 550 0 1 {name=l46 lab=CMG}
T {one square of metal 1 joining CMC to the sink gates, the CM loop break point} 1320 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CCP model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 1 {name=l47 lab=CMC}
C {lab_pin.sym} 0 870 0 1 {name=l48 lab=OUTP}
T {Cc 0.1 pF unit: sense divider against 90 fF of sink gates} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 840 0 0 {name=CCN model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l49 lab=CMC}
C {lab_pin.sym} 420 870 0 1 {name=l50 lab=OUTN}
T {Cc 0.1 pF unit: sense divider against 90 fF of sink gates} 480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=CSP model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 810 0 1 {name=l51 lab=CSCTLP}
C {lab_pin.sym} 840 870 0 1 {name=l52 lab=CSOUTP}
T {Cs 0.1 pF unit: halves the CM error every cycle} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 840 0 0 {name=CSN model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l53 lab=CSCTLN}
C {lab_pin.sym} 1260 870 0 1 {name=l54 lab=CSOUTN}
T {Cs 0.1 pF unit: halves the CM error every cycle} 1320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1160 0 0 {name=MS1P L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=CSOUTP}
C {lab_pin.sym} -20 1160 0 0 {name=l56 lab=P1}
C {lab_pin.sym} 20 1190 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 20 1160 0 1 {name=l58 lab=VSS}
T {switch 0.5/0.15 lvt: small charge, conducts for the lower outputs} 80 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=MS2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l59 lab=CSOUTP}
C {lab_pin.sym} -20 1320 0 0 {name=l60 lab=P1B}
C {lab_pin.sym} 20 1350 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} 20 1320 0 1 {name=l62 lab=VDD}
T {switch 2/0.35 lvt: about 13 kOhm at 0.9 V at ss_cold, 1.3 ns on Cs} 80 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1160 0 0 {name=MS3P L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l63 lab=CSOUTP}
C {lab_pin.sym} 400 1160 0 0 {name=l64 lab=P2}
C {lab_pin.sym} 440 1190 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 440 1160 0 1 {name=l66 lab=VSS}
T {switch 0.5/0.15 lvt: small charge, conducts for the lower outputs} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1320 0 0 {name=MS4P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l67 lab=CSOUTP}
C {lab_pin.sym} 400 1320 0 0 {name=l68 lab=P2B}
C {lab_pin.sym} 440 1350 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 440 1320 0 1 {name=l70 lab=VDD}
T {switch 2/0.35 lvt: about 13 kOhm at 0.9 V at ss_cold, 1.3 ns on Cs} 500 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1160 0 0 {name=MS1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l71 lab=CSOUTN}
C {lab_pin.sym} 820 1160 0 0 {name=l72 lab=P1}
C {lab_pin.sym} 860 1190 0 1 {name=l73 lab=VCM}
C {lab_pin.sym} 860 1160 0 1 {name=l74 lab=VSS}
T {switch 0.5/0.15 lvt: small charge, conducts for the lower outputs} 920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1320 0 0 {name=MS2N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l75 lab=CSOUTN}
C {lab_pin.sym} 820 1320 0 0 {name=l76 lab=P1B}
C {lab_pin.sym} 860 1350 0 1 {name=l77 lab=VCM}
C {lab_pin.sym} 860 1320 0 1 {name=l78 lab=VDD}
T {switch 2/0.35 lvt: about 13 kOhm at 0.9 V at ss_cold, 1.3 ns on Cs} 920 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1160 0 0 {name=MS3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l79 lab=CSOUTN}
C {lab_pin.sym} 1240 1160 0 0 {name=l80 lab=P2}
C {lab_pin.sym} 1280 1190 0 1 {name=l81 lab=OUTN}
C {lab_pin.sym} 1280 1160 0 1 {name=l82 lab=VSS}
T {switch 0.5/0.15 lvt: small charge, conducts for the lower outputs} 1340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1320 0 0 {name=MS4N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l83 lab=CSOUTN}
C {lab_pin.sym} 1240 1320 0 0 {name=l84 lab=P2B}
C {lab_pin.sym} 1280 1350 0 1 {name=l85 lab=OUTN}
C {lab_pin.sym} 1280 1320 0 1 {name=l86 lab=VDD}
T {switch 2/0.35 lvt: about 13 kOhm at 0.9 V at ss_cold, 1.3 ns on Cs} 1340 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1640 0 0 {name=MS5P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l87 lab=CSCTLP}
C {lab_pin.sym} -20 1640 0 0 {name=l88 lab=P1}
C {lab_pin.sym} 20 1670 0 1 {name=l89 lab=VBN}
C {lab_pin.sym} 20 1640 0 1 {name=l90 lab=VSS}
T {switch 1/0.15 lvt: the regular-Vt device is nearly off at VBN at ss_cold} 80 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1640 0 0 {name=MS6P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1610 0 1 {name=l91 lab=CSCTLP}
C {lab_pin.sym} 400 1640 0 0 {name=l92 lab=P2}
C {lab_pin.sym} 440 1670 0 1 {name=l93 lab=CMC}
C {lab_pin.sym} 440 1640 0 1 {name=l94 lab=VSS}
T {switch 1/0.15 lvt: the regular-Vt device is nearly off at VBN at ss_cold} 500 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1640 0 0 {name=MS5N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1610 0 1 {name=l95 lab=CSCTLN}
C {lab_pin.sym} 820 1640 0 0 {name=l96 lab=P1}
C {lab_pin.sym} 860 1670 0 1 {name=l97 lab=VBN}
C {lab_pin.sym} 860 1640 0 1 {name=l98 lab=VSS}
T {switch 1/0.15 lvt: the regular-Vt device is nearly off at VBN at ss_cold} 920 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1640 0 0 {name=MS6N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1610 0 1 {name=l99 lab=CSCTLN}
C {lab_pin.sym} 1240 1640 0 0 {name=l100 lab=P2}
C {lab_pin.sym} 1280 1670 0 1 {name=l101 lab=CMC}
C {lab_pin.sym} 1280 1640 0 1 {name=l102 lab=VSS}
T {switch 1/0.15 lvt: the regular-Vt device is nearly off at VBN at ss_cold} 1340 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1640 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1610 0 1 {name=l103 lab=CMC}
C {lab_pin.sym} 1660 1640 0 0 {name=l104 lab=RSTI}
C {lab_pin.sym} 1700 1670 0 1 {name=l105 lab=VBN}
C {lab_pin.sym} 1700 1640 0 1 {name=l106 lab=VSS}
T {reset 1/0.15 lvt: CMC has no DC path, so reset sets Cc to VBN - VCM with the outputs at VCM} 1760 1630 0 0 0.2 0.2 {}
