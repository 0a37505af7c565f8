v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM latch with NAND SR hold latch} 0 -260 0 0 0.4 0.4 {}
T {CLK high evaluates, CLK low resets. XP falls when INP > INN and sets Q.} 0 -220 0 0 0.25 0.25 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -90 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=CLK}
C {opin.sym} 0 -30 0 0 {name=p4 lab=Q}
C {opin.sym} 0 0 0 0 {name=p5 lab=QB}
C {iopin.sym} 0 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 60 0 0 {name=p7 lab=VSS}
T {MT 4/0.15: clocked tail, minimum length for a fast start of integration} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 280 -60 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l4 lab=VSS}
T {MINP 16/0.5: 8 um2 per side, about 3 mV offset sigma with the latch} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MINP L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {MINN 16/0.5: matched to MINP} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MINN L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 280 260 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 290 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 260 0 1 {name=l12 lab=VSS}
T {MNP 2/0.15: latch NMOS, minimum length for regeneration speed} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 280 420 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 320 450 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 320 420 0 1 {name=l16 lab=VSS}
T {MNN 2/0.15: matched to MNP} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 280 580 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 320 610 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 320 580 0 1 {name=l20 lab=VSS}
T {MPP 2/0.15: latch PMOS, restores the losing output to VDD} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 710 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 740 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 320 770 0 1 {name=l23 lab=XP}
C {lab_pin.sym} 320 740 0 1 {name=l24 lab=VDD}
T {MPN 2/0.15: matched to MPP} 960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MPN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 920 -30 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 920 -60 0 1 {name=l28 lab=VDD}
T {MRXP 1/0.15: output reset, small to keep the latch nodes light} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRXP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=VDD}
T {MRXN 1/0.15: output reset} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MRXN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=VDD}
T {MRDP 1/0.15: input-pair drain reset, clears memory of the last decision} 960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MRDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 420 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 920 450 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 920 420 0 1 {name=l40 lab=VDD}
T {MRDN 1/0.15: input-pair drain reset} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=MRDN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 580 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 920 610 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 920 580 0 1 {name=l44 lab=VDD}
T {MB1PP 1/0.15: buffer, keeps the load on XP independent of the held state} 960 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=MB1PP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 880 740 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 920 770 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 920 740 0 1 {name=l48 lab=VDD}
T {MB1PN 0.5/0.15: buffer input} 1560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MB1PN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l49 lab=SP}
C {lab_pin.sym} 1480 -60 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -60 0 1 {name=l52 lab=VSS}
T {MB2PP 1/0.15: active-low set for the latch} 1560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MB2PP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 1520 130 0 1 {name=l55 lab=SB}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=VDD}
T {MB2PN 0.5/0.15: active-low set} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MB2PN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l57 lab=SB}
C {lab_pin.sym} 1480 260 0 0 {name=l58 lab=SP}
C {lab_pin.sym} 1520 290 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l60 lab=VSS}
T {MB1NP 1/0.15: matched to MB1PP} 1560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=MB1NP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 420 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1520 450 0 1 {name=l63 lab=RP}
C {lab_pin.sym} 1520 420 0 1 {name=l64 lab=VDD}
T {MB1NN 0.5/0.15: matched to MB1PN} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 580 0 0 {name=MB1NN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l65 lab=RP}
C {lab_pin.sym} 1480 580 0 0 {name=l66 lab=XN}
C {lab_pin.sym} 1520 610 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 580 0 1 {name=l68 lab=VSS}
T {MB2NP 1/0.15: active-low reset for the latch} 1560 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MB2NP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 740 0 0 {name=l70 lab=RP}
C {lab_pin.sym} 1520 770 0 1 {name=l71 lab=RB}
C {lab_pin.sym} 1520 740 0 1 {name=l72 lab=VDD}
T {MB2NN 0.5/0.15: active-low reset} 2160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MB2NN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 1 {name=l73 lab=RB}
C {lab_pin.sym} 2080 -60 0 0 {name=l74 lab=RP}
C {lab_pin.sym} 2120 -30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 -60 0 1 {name=l76 lab=VSS}
T {MQP1 1/0.15: set pull-up, drives 60 fF on Q in about 0.2 ns} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MQP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 2120 130 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 2120 100 0 1 {name=l80 lab=VDD}
T {MQP2 1/0.15: hold pull-up} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MQP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2120 290 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 2120 260 0 1 {name=l84 lab=VDD}
T {MQN1 1/0.15: feedback input on top, the stack middle is already low} 2160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=MQN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 2080 420 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 2120 450 0 1 {name=l87 lab=NQ}
C {lab_pin.sym} 2120 420 0 1 {name=l88 lab=VSS}
T {MQN2 1/0.15: set input at the rail} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 580 0 0 {name=MQN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l89 lab=NQ}
C {lab_pin.sym} 2080 580 0 0 {name=l90 lab=SB}
C {lab_pin.sym} 2120 610 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 580 0 1 {name=l92 lab=VSS}
T {MQBP1 1/0.15: same as MQP1, on the reset side} 2160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 740 0 0 {name=MQBP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 740 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 2120 770 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 2120 740 0 1 {name=l96 lab=VDD}
T {MQBP2 1/0.15: hold pull-up} 2760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -60 0 0 {name=MQBP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2680 -60 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 2720 -30 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 2720 -60 0 1 {name=l100 lab=VDD}
T {MQBN1 1/0.15: feedback input on top} 2760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MQBN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 2680 100 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 2720 130 0 1 {name=l103 lab=NQB}
C {lab_pin.sym} 2720 100 0 1 {name=l104 lab=VSS}
T {MQBN2 1/0.15: reset input at the rail} 2760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 260 0 0 {name=MQBN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l105 lab=NQB}
C {lab_pin.sym} 2680 260 0 0 {name=l106 lab=RB}
C {lab_pin.sym} 2720 290 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2720 260 0 1 {name=l108 lab=VSS}
