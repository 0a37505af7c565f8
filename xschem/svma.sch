v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {svma.sch  class-AB switched variable-mirror amplifier} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -60 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -30 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 0 0 0 {name=p5 lab=VCM}
C {ipin.sym} -300 30 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 60 0 0 {name=p7 lab=VCASN}
C {ipin.sym} -300 90 0 0 {name=p8 lab=VCASP}
C {ipin.sym} -300 120 0 0 {name=p9 lab=EN}
C {ipin.sym} -300 150 0 0 {name=p10 lab=ENB}
T {ENB drives nothing inside: the off clamps are gone, so the mirrors wake from near their own levels} -200 140 0 0 0.2 0.2 {}
C {ipin.sym} -300 180 0 0 {name=p11 lab=HOLD}
C {ipin.sym} -300 210 0 0 {name=p12 lab=HOLDB}
C {iopin.sym} -300 240 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 270 0 0 {name=p14 lab=VSS}
T {Input pair 1 (source side) and its tail} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MI1 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=XPP}
C {lab_pin.sym} -20 140 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=TS1}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=VSS}
T {96/0.5 lvt near weak inversion at 15 uA: a high gm against the core's keeps the core's noise small at the input} 80 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 140 0 0 {name=MI2 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 110 0 1 {name=l5 lab=XPN}
C {lab_pin.sym} 540 140 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 580 170 0 1 {name=l7 lab=TS1}
C {lab_pin.sym} 580 140 0 1 {name=l8 lab=VSS}
T {matched to MI1} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MS1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=TS1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=TT1}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {tail switch: on from the rise of P2 to the fall of P2D, 20/0.15 keeps its drop small beside MT1 at 60 uA} 80 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT1 L=1 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=TT1}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=VSS}
T {It = 60 uA, 6 bias units: the tail current charges the mirror nodes, so it sets the large-signal recovery} 80 490 0 0 0.2 0.2 {}
T {Input pair 2 (sink side) and the CMFB tail} 1120 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 140 0 0 {name=MI3 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 110 0 1 {name=l17 lab=FN}
C {lab_pin.sym} 1100 140 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1140 170 0 1 {name=l19 lab=TS2}
C {lab_pin.sym} 1140 140 0 1 {name=l20 lab=VSS}
T {matched to MI1} 1200 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 140 0 0 {name=MI4 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 1660 140 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1700 170 0 1 {name=l23 lab=TS2}
C {lab_pin.sym} 1700 140 0 1 {name=l24 lab=VSS}
T {matched to MI1} 1760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 320 0 0 {name=MS2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l25 lab=TS2}
C {lab_pin.sym} 1100 320 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1140 350 0 1 {name=l27 lab=TT2}
C {lab_pin.sym} 1140 320 0 1 {name=l28 lab=VSS}
T {as MS1} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=MT2 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l29 lab=TT2}
C {lab_pin.sym} 1100 500 0 0 {name=l30 lab=CMG}
C {lab_pin.sym} 1140 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 500 0 1 {name=l32 lab=VSS}
T {Icmfb = 40 uA at CMG = VBN, two thirds of It: the NMOS output K is 1.25 times the PMOS K, so the common mode ends at VCM} 1200 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1680 500 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1680 470 0 1 {name=l33 lab=CMC}
C {lab_pin.sym} 1680 530 0 1 {name=l34 lab=CMG}
T {metal tie: the CM loop bench breaks the loop here} 1760 490 0 0 0.2 0.2 {}
T {Current flip} 2240 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 140 0 0 {name=MF1 L=2 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 110 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2220 140 0 0 {name=l36 lab=FP}
C {lab_pin.sym} 2260 170 0 1 {name=l37 lab=FP}
C {lab_pin.sym} 2260 140 0 1 {name=l38 lab=VDD}
T {30/2: low gm/Id for noise, and L = 2 holds the flip ratio over the X swing, which raises the peak} 2320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 140 0 0 {name=MF2 L=2 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2780 140 0 0 {name=l40 lab=FP}
C {lab_pin.sym} 2820 170 0 1 {name=l41 lab=XNP}
C {lab_pin.sym} 2820 140 0 1 {name=l42 lab=VDD}
T {matched to MF1} 2880 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 320 0 0 {name=MF3 L=2 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2220 320 0 0 {name=l44 lab=FN}
C {lab_pin.sym} 2260 350 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 2260 320 0 1 {name=l46 lab=VDD}
T {matched to MF1} 2320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 320 0 0 {name=MF4 L=2 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2780 320 0 0 {name=l48 lab=FN}
C {lab_pin.sym} 2820 350 0 1 {name=l49 lab=XNN}
C {lab_pin.sym} 2820 320 0 1 {name=l50 lab=VDD}
T {matched to MF1} 2880 310 0 0 0.2 0.2 {}
T {NMOS variable mirror (sink side)} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MNAP L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=XNP}
C {lab_pin.sym} -20 860 0 0 {name=l52 lab=XNP}
C {lab_pin.sym} 20 890 0 1 {name=l53 lab=SNP}
C {lab_pin.sym} 20 860 0 1 {name=l54 lab=VSS}
T {A = 16/0.5: mirror input, L = 0.5 for gate area against its flicker, the largest flicker share} 80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNBP L=0.5 W=63 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l55 lab=SNP}
C {lab_pin.sym} -20 1040 0 0 {name=l56 lab=XNN}
C {lab_pin.sym} 20 1070 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l58 lab=VSS}
T {B = 63/0.5: cross-coupled at the length of A, with A well below B + C for a boost near 1.3} 80 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1040 0 0 {name=MNCP L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1010 0 1 {name=l59 lab=SNP}
C {lab_pin.sym} 540 1040 0 0 {name=l60 lab=XNP}
C {lab_pin.sym} 580 1070 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 580 1040 0 1 {name=l62 lab=VSS}
T {C = 2/1: twice the length of A and B, so B/C = 63 in W/L sets the peak} 640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 860 0 0 {name=MNOP L=0.5 W=33 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l63 lab=DNP}
C {lab_pin.sym} 540 860 0 0 {name=l64 lab=XNP}
C {lab_pin.sym} 580 890 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 580 860 0 1 {name=l66 lab=VSS}
T {output, K = 2.06 against A: the peak ratio at twice It, the noise still under its line} 640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 860 0 0 {name=MNAN L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 830 0 1 {name=l67 lab=XNN}
C {lab_pin.sym} 1100 860 0 0 {name=l68 lab=XNN}
C {lab_pin.sym} 1140 890 0 1 {name=l69 lab=SNN}
C {lab_pin.sym} 1140 860 0 1 {name=l70 lab=VSS}
T {matched to MNAP} 1200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1040 0 0 {name=MNBN L=0.5 W=63 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=l71 lab=SNN}
C {lab_pin.sym} 1100 1040 0 0 {name=l72 lab=XNP}
C {lab_pin.sym} 1140 1070 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1140 1040 0 1 {name=l74 lab=VSS}
T {matched to MNBP} 1200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MNCN L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l75 lab=SNN}
C {lab_pin.sym} 1660 1040 0 0 {name=l76 lab=XNN}
C {lab_pin.sym} 1700 1070 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l78 lab=VSS}
T {matched to MNCP} 1760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=MNON L=0.5 W=33 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l79 lab=DNN}
C {lab_pin.sym} 1660 860 0 0 {name=l80 lab=XNN}
C {lab_pin.sym} 1700 890 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1700 860 0 1 {name=l82 lab=VSS}
T {matched to MNOP} 1760 850 0 0 0.2 0.2 {}
T {PMOS variable mirror (source side), three times the NMOS W/L at L = 0.35, the shortest lvt length} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPAP L=0.35 W=33.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l83 lab=SPP}
C {lab_pin.sym} -20 1400 0 0 {name=l84 lab=XPP}
C {lab_pin.sym} 20 1430 0 1 {name=l85 lab=XPP}
C {lab_pin.sym} 20 1400 0 1 {name=l86 lab=VDD}
T {A: lvt keeps XP above 0.6 V at 1.62 V for the input pair} 80 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1580 0 0 {name=MPBP L=0.35 W=132.3 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} -20 1580 0 0 {name=l88 lab=XPN}
C {lab_pin.sym} 20 1610 0 1 {name=l89 lab=SPP}
C {lab_pin.sym} 20 1580 0 1 {name=l90 lab=VDD}
T {B, cross-coupled} 80 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1580 0 0 {name=MPCP L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1550 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 540 1580 0 0 {name=l92 lab=XPP}
C {lab_pin.sym} 580 1610 0 1 {name=l93 lab=SPP}
C {lab_pin.sym} 580 1580 0 1 {name=l94 lab=VDD}
T {C} 640 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1400 0 0 {name=MPOP L=0.35 W=55.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 540 1400 0 0 {name=l96 lab=XPP}
C {lab_pin.sym} 580 1430 0 1 {name=l97 lab=DPP}
C {lab_pin.sym} 580 1400 0 1 {name=l98 lab=VDD}
T {output, K = 1.65 against A: sets the rest current of both outputs} 640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1400 0 0 {name=MPAN L=0.35 W=33.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 1 {name=l99 lab=SPN}
C {lab_pin.sym} 1100 1400 0 0 {name=l100 lab=XPN}
C {lab_pin.sym} 1140 1430 0 1 {name=l101 lab=XPN}
C {lab_pin.sym} 1140 1400 0 1 {name=l102 lab=VDD}
T {matched to MPAP} 1200 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1580 0 0 {name=MPBN L=0.35 W=132.3 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1550 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1100 1580 0 0 {name=l104 lab=XPP}
C {lab_pin.sym} 1140 1610 0 1 {name=l105 lab=SPN}
C {lab_pin.sym} 1140 1580 0 1 {name=l106 lab=VDD}
T {matched to MPBP} 1200 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1580 0 0 {name=MPCN L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1660 1580 0 0 {name=l108 lab=XPN}
C {lab_pin.sym} 1700 1610 0 1 {name=l109 lab=SPN}
C {lab_pin.sym} 1700 1580 0 1 {name=l110 lab=VDD}
T {matched to MPCP} 1760 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1400 0 0 {name=MPON L=0.35 W=55.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1660 1400 0 0 {name=l112 lab=XPN}
C {lab_pin.sym} 1700 1430 0 1 {name=l113 lab=DPN}
C {lab_pin.sym} 1700 1400 0 1 {name=l114 lab=VDD}
T {matched to MPOP} 1760 1390 0 0 0.2 0.2 {}
T {Mirror equalizers} 3360 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 860 0 0 {name=MEQN L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 830 0 1 {name=l167 lab=XNP}
C {lab_pin.sym} 3340 860 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 3380 890 0 1 {name=l169 lab=XNN}
C {lab_pin.sym} 3380 860 0 1 {name=l170 lab=VSS}
T {0.42/2, always on: no current at rest, pulls the boosted NMOS mirror node back to its partner once the error reverses} 3440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 1040 0 0 {name=MEQP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1010 0 1 {name=l171 lab=FP}
C {lab_pin.sym} 3340 1040 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 3380 1070 0 1 {name=l173 lab=FN}
C {lab_pin.sym} 3380 1040 0 1 {name=l174 lab=VDD}
T {0.42/2 lvt, always on: damps the flip pole of the sink half; a wider one costs peak ratio} 3440 1030 0 0 0.2 0.2 {}
T {Output cascodes} 2240 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 860 0 0 {name=MCPP L=0.5 W=288 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 830 0 1 {name=l115 lab=OUTP}
C {lab_pin.sym} 2220 860 0 0 {name=l116 lab=VCASP}
C {lab_pin.sym} 2260 890 0 1 {name=l117 lab=DPP}
C {lab_pin.sym} 2260 860 0 1 {name=l118 lab=VDD}
T {288/0.5: the source peak of the doubled core without squeezing DP to VDD} 2320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1040 0 0 {name=MCNP L=0.25 W=300 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 2220 1040 0 0 {name=l120 lab=VCASN}
C {lab_pin.sym} 2260 1070 0 1 {name=l121 lab=DNP}
C {lab_pin.sym} 2260 1040 0 1 {name=l122 lab=VSS}
T {300/0.25 lvt: the sink peak of the doubled core with DN above 0.2 V} 2320 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 860 0 0 {name=MCPN L=0.5 W=288 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 830 0 1 {name=l127 lab=OUTN}
C {lab_pin.sym} 2780 860 0 0 {name=l128 lab=VCASP}
C {lab_pin.sym} 2820 890 0 1 {name=l129 lab=DPN}
C {lab_pin.sym} 2820 860 0 1 {name=l130 lab=VDD}
T {matched to MCPP} 2880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1040 0 0 {name=MCNN L=0.25 W=300 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l131 lab=OUTN}
C {lab_pin.sym} 2780 1040 0 0 {name=l132 lab=VCASN}
C {lab_pin.sym} 2820 1070 0 1 {name=l133 lab=DNN}
C {lab_pin.sym} 2820 1040 0 1 {name=l134 lab=VSS}
T {matched to MCNP} 2880 1030 0 0 0.2 0.2 {}
T {CMFB divider and precharge} 2240 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1580 0 0 {name=CCP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 1550 0 1 {name=l139 lab=OUTP}
C {lab_pin.sym} 2240 1610 0 1 {name=l140 lab=CMC}
T {0.5 pF: divider gain 0.75 onto the doubled MT2 gate} 2300 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1580 0 0 {name=CCN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1550 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 2800 1610 0 1 {name=l142 lab=CMC}
T {matched to CCP} 2860 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1760 0 0 {name=MQNP L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1730 0 1 {name=l143 lab=OUTP}
C {lab_pin.sym} 2220 1760 0 0 {name=l144 lab=HOLD}
C {lab_pin.sym} 2260 1790 0 1 {name=l145 lab=VCM}
C {lab_pin.sym} 2260 1760 0 1 {name=l146 lab=VSS}
T {output to VCM in HOLD} 2320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1940 0 0 {name=MQPP L=0.35 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1910 0 1 {name=l147 lab=VCM}
C {lab_pin.sym} 2220 1940 0 0 {name=l148 lab=HOLDB}
C {lab_pin.sym} 2260 1970 0 1 {name=l149 lab=OUTP}
C {lab_pin.sym} 2260 1940 0 1 {name=l150 lab=VDD}
T {0.6 kOhm at 0.9 V, ss_cold: twice as wide for the doubled DAC charge through Ci1} 2320 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1760 0 0 {name=MQNN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l151 lab=OUTN}
C {lab_pin.sym} 2780 1760 0 0 {name=l152 lab=HOLD}
C {lab_pin.sym} 2820 1790 0 1 {name=l153 lab=VCM}
C {lab_pin.sym} 2820 1760 0 1 {name=l154 lab=VSS}
T {as MQNP} 2880 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1940 0 0 {name=MQPN L=0.35 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1910 0 1 {name=l155 lab=VCM}
C {lab_pin.sym} 2780 1940 0 0 {name=l156 lab=HOLDB}
C {lab_pin.sym} 2820 1970 0 1 {name=l157 lab=OUTN}
C {lab_pin.sym} 2820 1940 0 1 {name=l158 lab=VDD}
T {as MQPP} 2880 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 1760 0 0 {name=MQN3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1730 0 1 {name=l159 lab=CMC}
C {lab_pin.sym} 3340 1760 0 0 {name=l160 lab=HOLD}
C {lab_pin.sym} 3380 1790 0 1 {name=l161 lab=VBN}
C {lab_pin.sym} 3380 1760 0 1 {name=l162 lab=VSS}
T {divider node to VBN in HOLD} 3440 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 1940 0 0 {name=MQP3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1910 0 1 {name=l163 lab=VBN}
C {lab_pin.sym} 3340 1940 0 0 {name=l164 lab=HOLDB}
C {lab_pin.sym} 3380 1970 0 1 {name=l165 lab=CMC}
C {lab_pin.sym} 3380 1940 0 1 {name=l166 lab=VDD}
T {as MQN3} 3440 1930 0 0 0.2 0.2 {}
