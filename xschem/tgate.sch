v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch  unit low-Vt transmission gate} 0 -260 0 0 0.4 0.4 {}
T {Unit switch. Wider switches are parallel instances of this cell.} 0 -220 0 0 0.25 0.25 {}
T {MN  5/0.15 lvt: conducts below 0.7 V, 130 Ohm at 0.5 V for 10 um at ss_cold} 200 -60 0 0 0.2 0.2 {}
T {MP 10/0.35 lvt: shortest lvt PMOS with a model, carries the 0.9 to 1.3 V range} 200 100 0 0 0.2 0.2 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 -90 0 0 {name=p2 lab=CKB}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=A}
C {iopin.sym} 0 -30 0 0 {name=p4 lab=B}
C {iopin.sym} 0 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 30 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -40 0 0 {name=MN L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 120 -40 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 160 -10 0 1 {name=l3 lab=B}
C {lab_pin.sym} 160 -40 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 120 0 0 {name=MP L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 90 0 1 {name=l5 lab=A}
C {lab_pin.sym} 120 120 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 160 150 0 1 {name=l7 lab=B}
C {lab_pin.sym} 160 120 0 1 {name=l8 lab=VDD}
