v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  cascode bias lines from IREF} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=IREF}
C {opin.sym} -300 -90 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -60 0 0 {name=p3 lab=VBP}
C {opin.sym} -300 -30 0 0 {name=p4 lab=VCASN}
C {opin.sym} -300 0 0 0 {name=p5 lab=VCASP}
C {iopin.sym} -300 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p7 lab=VSS}
T {Reference} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MRC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 140 0 0 {name=l2 lab=VCASN}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=nr}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=VSS}
T {cascode unit: holds MR at the users' 0.25 V} 80 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=nr}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {IREF unit, same Vds as every VBN sink} 80 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 140 0 0 {name=MRS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 110 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} -280 140 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} -240 170 0 1 {name=l11 lab=nr}
C {lab_pin.sym} -240 140 0 1 {name=l12 lab=VSS}
T {clamp: carries IREF while VCASN is still low} -180 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 460 0 0 {name=RL L=1.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 0 490 0 1 {name=l14 lab=VBN}
T {2 kOhm link, IREF pin to VBN line} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 460 0 0 {name=l15 lab=VSS}
T {VCASN feed} 520 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=MXP1 L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 500 140 0 0 {name=l17 lab=vx}
C {lab_pin.sym} 540 170 0 1 {name=l18 lab=xp}
C {lab_pin.sym} 540 140 0 1 {name=l19 lab=VDD}
T {PMOS diode, two units in series: half of MNP} 600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MXP2 L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l20 lab=xp}
C {lab_pin.sym} 500 300 0 0 {name=l21 lab=vx}
C {lab_pin.sym} 540 330 0 1 {name=l22 lab=vx}
C {lab_pin.sym} 540 300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MXN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l24 lab=vx}
C {lab_pin.sym} 500 460 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 540 490 0 1 {name=l26 lab=xn}
C {lab_pin.sym} 540 460 0 1 {name=l27 lab=VSS}
T {two unit sinks in series: 5 uA feed} 600 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 620 0 0 {name=MXN1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l28 lab=xn}
C {lab_pin.sym} 500 620 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 540 650 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 540 620 0 1 {name=l31 lab=VSS}
T {VCASN} 1040 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=MNP L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 140 0 0 {name=l33 lab=vx}
C {lab_pin.sym} 1060 170 0 1 {name=l34 lab=VCASN}
C {lab_pin.sym} 1060 140 0 1 {name=l35 lab=VDD}
T {unit source, twice the feed} 1120 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MNT L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l36 lab=VCASN}
C {lab_pin.sym} 1020 300 0 0 {name=l37 lab=VCASN}
C {lab_pin.sym} 1060 330 0 1 {name=l38 lab=nm}
C {lab_pin.sym} 1060 300 0 1 {name=l39 lab=VSS}
T {unit diode: tracks the cascode Vgs} 1120 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNB L=1.8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l40 lab=nm}
C {lab_pin.sym} 1020 460 0 0 {name=l41 lab=VCASN}
C {lab_pin.sym} 1060 490 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l43 lab=VSS}
T {triode, sets 0.25 V under the cascode} 1120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 620 0 0 {name=CN1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 590 0 1 {name=l44 lab=VCASN}
C {lab_pin.sym} 1040 650 0 1 {name=l45 lab=VSS}
T {1 pF decoupling} 1100 610 0 0 0.2 0.2 {}
T {VBP} 1560 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 140 0 0 {name=MPR L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1540 140 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1580 170 0 1 {name=l48 lab=pp}
C {lab_pin.sym} 1580 140 0 1 {name=l49 lab=VDD}
T {unit source at the users' 0.25 V} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=MPC L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l50 lab=pp}
C {lab_pin.sym} 1540 300 0 0 {name=l51 lab=VCASP}
C {lab_pin.sym} 1580 330 0 1 {name=l52 lab=VBP}
C {lab_pin.sym} 1580 300 0 1 {name=l53 lab=VDD}
T {cascode unit} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 460 0 0 {name=MPNC L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 1540 460 0 0 {name=l55 lab=VCASN}
C {lab_pin.sym} 1580 490 0 1 {name=l56 lab=np}
C {lab_pin.sym} 1580 460 0 1 {name=l57 lab=VSS}
T {cascode unit} 1640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 620 0 0 {name=MPN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l58 lab=np}
C {lab_pin.sym} 1540 620 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 1580 650 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1580 620 0 1 {name=l61 lab=VSS}
T {unit sink, copy of IREF} 1640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=CP1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1560 810 0 1 {name=l63 lab=VBP}
T {1 pF decoupling to VDD} 1620 770 0 0 0.2 0.2 {}
T {VCASP} 2080 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 140 0 0 {name=MCB L=2 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2060 140 0 0 {name=l65 lab=VCASP}
C {lab_pin.sym} 2100 170 0 1 {name=l66 lab=pm}
C {lab_pin.sym} 2100 140 0 1 {name=l67 lab=VDD}
T {triode, sets 0.25 V over the cascode} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=MCT L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l68 lab=pm}
C {lab_pin.sym} 2060 300 0 0 {name=l69 lab=VCASP}
C {lab_pin.sym} 2100 330 0 1 {name=l70 lab=VCASP}
C {lab_pin.sym} 2100 300 0 1 {name=l71 lab=VDD}
T {unit diode: tracks the cascode Vsg} 2160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 460 0 0 {name=MCN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 430 0 1 {name=l72 lab=VCASP}
C {lab_pin.sym} 2060 460 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 2100 490 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2100 460 0 1 {name=l75 lab=VSS}
T {unit sink} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 620 0 0 {name=CC1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 590 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2080 650 0 1 {name=l77 lab=VCASP}
T {1 pF decoupling to VDD} 2140 610 0 0 0.2 0.2 {}
