#!/usr/bin/env python3
"""Write xschem/comparator.sch from a device table."""
import sys

# name, kind, D, G, S, B, W, L, nf, note
N, P = "nfet_01v8", "pfet_01v8"
S = dict(
    wt=4, lt=0.15,      # tail
    wi=16, li=0.5, nfi=8, # input pair
    wn=2, ln=0.15,      # latch nmos
    wp=2, lp=0.15,      # latch pmos
    wr=1, lr=0.15,      # reset
    wgn=1, wgp=1,       # nand
    wbn=0.5, wbp=1,     # buffers
)
if len(sys.argv) > 1:
    for a in sys.argv[1:]:
        k, v = a.split("=")
        S[k] = float(v) if "." in v else int(v)

dev = [
    # StrongARM
    ("MT",   N, "TAIL", "CLK", "VSS", "VSS", S["wt"], S["lt"], 1,
     "MT {wt}/{lt}: clocked tail, minimum length for a fast start of integration"),
    ("MINP", N, "DP", "INP", "TAIL", "VSS", S["wi"], S["li"], S["nfi"],
     "MINP {wi}/{li}: 8 um2 per side, about 3 mV offset sigma with the latch"),
    ("MINN", N, "DN", "INN", "TAIL", "VSS", S["wi"], S["li"], S["nfi"],
     "MINN {wi}/{li}: matched to MINP"),
    ("MNP",  N, "XP", "XN", "DP", "VSS", S["wn"], S["ln"], 1,
     "MNP {wn}/{ln}: latch NMOS, minimum length for regeneration speed"),
    ("MNN",  N, "XN", "XP", "DN", "VSS", S["wn"], S["ln"], 1,
     "MNN {wn}/{ln}: matched to MNP"),
    ("MPP",  P, "XP", "XN", "VDD", "VDD", S["wp"], S["lp"], 1,
     "MPP {wp}/{lp}: latch PMOS, restores the losing output to VDD"),
    ("MPN",  P, "XN", "XP", "VDD", "VDD", S["wp"], S["lp"], 1,
     "MPN {wp}/{lp}: matched to MPP"),
    ("MRXP", P, "XP", "CLK", "VDD", "VDD", S["wr"], S["lr"], 1,
     "MRXP {wr}/{lr}: output reset, small to keep the latch nodes light"),
    ("MRXN", P, "XN", "CLK", "VDD", "VDD", S["wr"], S["lr"], 1,
     "MRXN {wr}/{lr}: output reset"),
    ("MRDP", P, "DP", "CLK", "VDD", "VDD", S["wr"], S["lr"], 1,
     "MRDP {wr}/{lr}: input-pair drain reset, clears memory of the last decision"),
    ("MRDN", P, "DN", "CLK", "VDD", "VDD", S["wr"], S["lr"], 1,
     "MRDN {wr}/{lr}: input-pair drain reset"),
    # output buffers
    ("MB1PP", P, "SP", "XP", "VDD", "VDD", S["wbp"], 0.15, 1,
     "MB1PP {wbp}/0.15: buffer, keeps the load on XP independent of the held state"),
    ("MB1PN", N, "SP", "XP", "VSS", "VSS", S["wbn"], 0.15, 1,
     "MB1PN {wbn}/0.15: buffer input"),
    ("MB2PP", P, "SB", "SP", "VDD", "VDD", S["wbp"], 0.15, 1,
     "MB2PP {wbp}/0.15: active-low set for the latch"),
    ("MB2PN", N, "SB", "SP", "VSS", "VSS", S["wbn"], 0.15, 1,
     "MB2PN {wbn}/0.15: active-low set"),
    ("MB1NP", P, "RP", "XN", "VDD", "VDD", S["wbp"], 0.15, 1,
     "MB1NP {wbp}/0.15: matched to MB1PP"),
    ("MB1NN", N, "RP", "XN", "VSS", "VSS", S["wbn"], 0.15, 1,
     "MB1NN {wbn}/0.15: matched to MB1PN"),
    ("MB2NP", P, "RB", "RP", "VDD", "VDD", S["wbp"], 0.15, 1,
     "MB2NP {wbp}/0.15: active-low reset for the latch"),
    ("MB2NN", N, "RB", "RP", "VSS", "VSS", S["wbn"], 0.15, 1,
     "MB2NN {wbn}/0.15: active-low reset"),
    # NAND SR latch
    ("MQP1", P, "Q", "SB", "VDD", "VDD", S["wgp"], 0.15, 1,
     "MQP1 {wgp}/0.15: set pull-up, drives 60 fF on Q in about 0.2 ns"),
    ("MQP2", P, "Q", "QB", "VDD", "VDD", S["wgp"], 0.15, 1,
     "MQP2 {wgp}/0.15: hold pull-up"),
    ("MQN1", N, "Q", "QB", "NQ", "VSS", S["wgn"], 0.15, 1,
     "MQN1 {wgn}/0.15: feedback input on top, the stack middle is already low"),
    ("MQN2", N, "NQ", "SB", "VSS", "VSS", S["wgn"], 0.15, 1,
     "MQN2 {wgn}/0.15: set input at the rail"),
    ("MQBP1", P, "QB", "RB", "VDD", "VDD", S["wgp"], 0.15, 1,
     "MQBP1 {wgp}/0.15: same as MQP1, on the reset side"),
    ("MQBP2", P, "QB", "Q", "VDD", "VDD", S["wgp"], 0.15, 1,
     "MQBP2 {wgp}/0.15: hold pull-up"),
    ("MQBN1", N, "QB", "Q", "NQB", "VSS", S["wgn"], 0.15, 1,
     "MQBN1 {wgn}/0.15: feedback input on top"),
    ("MQBN2", N, "NQB", "RB", "VSS", "VSS", S["wgn"], 0.15, 1,
     "MQBN2 {wgn}/0.15: reset input at the rail"),
]

def fmt(x):
    return ("%g" % x)

out = []
out.append("v {xschem version=3.4.5 file_version=1.2}")
out += ["G {}", "K {}", "V {}", "S {}", "E {}"]
out.append("T {comparator.sch  StrongARM latch with NAND SR hold latch} 0 -260 0 0 0.4 0.4 {}")
out.append("T {CLK high evaluates, CLK low resets. XP falls when INP > INN and sets Q.} 0 -220 0 0 0.25 0.25 {}")
ports = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("opin", "Q"),
         ("opin", "QB"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (kind, lab) in enumerate(ports):
    out.append("C {%s.sym} 0 %d 0 0 {name=p%d lab=%s}" % (kind, -120 + 30 * i, i + 1, lab))

lab = 1
for i, (name, model, d, g, s, b, w, l, nf, note) in enumerate(dev):
    col, row = divmod(i, 6)
    x = 300 + 600 * col
    y = -60 + 160 * row
    note = note.format(**{k: fmt(v) for k, v in S.items()})
    out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 60, y - 20))
    out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 model=%s spiceprefix=X}"
               % (model, x, y, name, fmt(l), fmt(w), nf, model))
    if model == N:
        pins = [(x + 20, y - 30, d, 1), (x - 20, y, g, 0), (x + 20, y + 30, s, 1), (x + 20, y, b, 1)]
    else:
        pins = [(x + 20, y - 30, s, 1), (x - 20, y, g, 0), (x + 20, y + 30, d, 1), (x + 20, y, b, 1)]
    for px, py, net, flip in pins:
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (px, py, flip, lab, net))
        lab += 1

open("/work/main/xschem/comparator.sch", "w").write("\n".join(out) + "\n")
