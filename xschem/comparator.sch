v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM latch with NAND SR hold latch} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -30 0 0 {name=p4 lab=Q}
C {opin.sym} -300 0 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p7 lab=VSS}
T {CLK high evaluates, CLK low resets. XP falls when INP > INN and sets Q.} 0 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
T {MT 4/0.15: clocked tail, minimum length for a fast start of integration} 80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MINP L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=DP}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {MINP 16/0.5: 8 um2 per side, about 3 mV offset sigma with the latch} 80 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MINN L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=DN}
C {lab_pin.sym} -20 380 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 380 0 1 {name=l12 lab=VSS}
T {MINN 16/0.5: matched to MINP} 80 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=XP}
C {lab_pin.sym} -20 540 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 20 540 0 1 {name=l16 lab=VSS}
T {MNP 2/0.15: latch NMOS, minimum length for regeneration speed} 80 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=XN}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=VSS}
T {MNN 2/0.15: matched to MNP} 80 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 860 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 20 890 0 1 {name=l23 lab=XP}
C {lab_pin.sym} 20 860 0 1 {name=l24 lab=VDD}
T {MPP 2/0.15: latch PMOS, restores the losing output to VDD} 80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MPN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 60 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 820 90 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 820 60 0 1 {name=l28 lab=VDD}
T {MPN 2/0.15: matched to MPP} 880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=MRXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l29 lab=SRXP}
C {lab_pin.sym} 780 220 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 820 250 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 820 220 0 1 {name=l32 lab=VDD}
T {MRXP 0.42/0.15: output reset switch, minimum width to keep XP light} 880 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 380 0 0 {name=MRXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l33 lab=SRXN}
C {lab_pin.sym} 780 380 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 820 410 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 820 380 0 1 {name=l36 lab=VDD}
T {MRXN 0.42/0.15: matched to MRXP} 880 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 540 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l37 lab=SRDP}
C {lab_pin.sym} 780 540 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 820 570 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 820 540 0 1 {name=l40 lab=VDD}
T {MRDP 0.42/0.15: input-pair drain reset, clears memory of the last decision} 880 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l41 lab=SRDN}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 820 730 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=VDD}
T {MRDN 0.42/0.15: matched to MRDP} 880 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 860 0 0 {name=MB1PP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 780 860 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 820 890 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 820 860 0 1 {name=l48 lab=VDD}
T {MB1PP 1/0.15: buffer, keeps the load on XP independent of the held state} 880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MB1PN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l49 lab=SP}
C {lab_pin.sym} 1580 60 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 1620 90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 60 0 1 {name=l52 lab=VSS}
T {MB1PN 0.5/0.15: buffer input} 1680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MB2PP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 220 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 1620 250 0 1 {name=l55 lab=SB}
C {lab_pin.sym} 1620 220 0 1 {name=l56 lab=VDD}
T {MB2PP 1/0.15: active-low set for the latch} 1680 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 380 0 0 {name=MB2PN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=l57 lab=SB}
C {lab_pin.sym} 1580 380 0 0 {name=l58 lab=SP}
C {lab_pin.sym} 1620 410 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 380 0 1 {name=l60 lab=VSS}
T {MB2PN 0.5/0.15: active-low set} 1680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 540 0 0 {name=MB1NP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 540 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=RP}
C {lab_pin.sym} 1620 540 0 1 {name=l64 lab=VDD}
T {MB1NP 1/0.15: matched to MB1PP} 1680 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MB1NN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l65 lab=RP}
C {lab_pin.sym} 1580 700 0 0 {name=l66 lab=XN}
C {lab_pin.sym} 1620 730 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l68 lab=VSS}
T {MB1NN 0.5/0.15: matched to MB1PN} 1680 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MB2NP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1580 860 0 0 {name=l70 lab=RP}
C {lab_pin.sym} 1620 890 0 1 {name=l71 lab=RB}
C {lab_pin.sym} 1620 860 0 1 {name=l72 lab=VDD}
T {MB2NP 1/0.15: active-low reset for the latch} 1680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=MB2NN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l73 lab=RB}
C {lab_pin.sym} 2380 60 0 0 {name=l74 lab=RP}
C {lab_pin.sym} 2420 90 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 60 0 1 {name=l76 lab=VSS}
T {MB2NN 0.5/0.15: active-low reset} 2480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=MQP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2380 220 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 2420 250 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 2420 220 0 1 {name=l80 lab=VDD}
T {MQP1 1/0.15: set pull-up, drives 60 fF on Q in about 0.2 ns} 2480 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 380 0 0 {name=MQP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 350 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2380 380 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2420 410 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 2420 380 0 1 {name=l84 lab=VDD}
T {MQP2 1/0.15: hold pull-up} 2480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 540 0 0 {name=MQN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 510 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 2380 540 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 2420 570 0 1 {name=l87 lab=NQ}
C {lab_pin.sym} 2420 540 0 1 {name=l88 lab=VSS}
T {MQN1 1/0.15: feedback input on top, the stack middle is already low} 2480 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MQN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l89 lab=NQ}
C {lab_pin.sym} 2380 700 0 0 {name=l90 lab=SB}
C {lab_pin.sym} 2420 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 700 0 1 {name=l92 lab=VSS}
T {MQN2 1/0.15: set input at the rail} 2480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 860 0 0 {name=MQBP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 860 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 2420 890 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 2420 860 0 1 {name=l96 lab=VDD}
T {MQBP1 1/0.15: same as MQP1, on the reset side} 2480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 60 0 0 {name=MQBP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3180 60 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 3220 90 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 3220 60 0 1 {name=l100 lab=VDD}
T {MQBP2 1/0.15: hold pull-up} 3280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 220 0 0 {name=MQBN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 190 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 3180 220 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 3220 250 0 1 {name=l103 lab=NQB}
C {lab_pin.sym} 3220 220 0 1 {name=l104 lab=VSS}
T {MQBN1 1/0.15: feedback input on top} 3280 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 380 0 0 {name=MQBN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 350 0 1 {name=l105 lab=NQB}
C {lab_pin.sym} 3180 380 0 0 {name=l106 lab=RB}
C {lab_pin.sym} 3220 410 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3220 380 0 1 {name=l108 lab=VSS}
T {MQBN2 1/0.15: reset input at the rail} 3280 370 0 0 0.2 0.2 {}
T {Reset limiters. The reset switches draw from long-L PMOS, so the input pair returns its channel charge} 4000 160 0 0 0.25 0.25 {}
T {to INP and INN over tens of ns, slowly enough for the second integrator's CMFB to follow.} 4000 190 0 0 0.25 0.25 {}
T {The last node is within 20 mV of VDD about 46 ns after CLK falls at ss_hot, ahead of the next rise at 78 ns.} 4000 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 540 0 0 {name=MLXP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 510 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 3180 540 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 3220 570 0 1 {name=l111 lab=SRXP}
C {lab_pin.sym} 3220 540 0 1 {name=l112 lab=VDD}
T {MLXP 0.42/4: reset current limit, gate on VSS} 3280 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=MLXN L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3180 700 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 3220 730 0 1 {name=l115 lab=SRXN}
C {lab_pin.sym} 3220 700 0 1 {name=l116 lab=VDD}
T {MLXN 0.42/4: matched to MLXP} 3280 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 860 0 0 {name=MLDP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 830 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 3180 860 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3220 890 0 1 {name=l119 lab=SRDP}
C {lab_pin.sym} 3220 860 0 1 {name=l120 lab=VDD}
T {MLDP 0.42/4: same limit on the input-pair drain} 3280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 60 0 0 {name=MLDN L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 3980 60 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 4020 90 0 1 {name=l123 lab=SRDN}
C {lab_pin.sym} 4020 60 0 1 {name=l124 lab=VDD}
T {MLDN 0.42/4: matched to MLDP} 4080 50 0 0 0.2 0.2 {}
