#!/usr/bin/env python3
# writes xschem/fc_ota.sch
import sys

out = []
lab_count = [0]

def label(x, y, net, flip):
    lab_count[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab_count[0]} lab={net}}}")

def mos(kind, name, x, y, d, g, s, b, W, L, nf, why):
    model = kind
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 "
               f"{{name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X}}")
    top, bot = (d, s) if kind.startswith("nfet") else (s, d)
    label(x + 20, y - 30, top, 1)
    label(x - 20, y, g, 0)
    label(x + 20, y + 30, bot, 1)
    label(x + 20, y, b, 1)
    out.append(f"T {{{why}}} {x + 80} {y - 10} 0 0 0.2 0.2 {{}}")

def cap(name, x, y, c0, c1, W, L, why):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
               f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    label(x, y - 30, c0, 1)
    label(x, y + 30, c1, 1)
    out.append(f"T {{{why}}} {x + 80} {y - 10} 0 0 0.2 0.2 {{}}")

def res(name, x, y, p, m, W, L, why):
    out.append(f"C {{sky130_fd_pr/res_generic_m1.sym}} {x} {y} 0 0 "
               f"{{name={name} W={W} L={L} model=res_generic_m1 mult=1}}")
    label(x, y - 30, p, 1)
    label(x, y + 30, m, 1)
    out.append(f"T {{{why}}} {x + 80} {y - 10} 0 0 0.2 0.2 {{}}")

P = dict(
    win="10", lin="0.5",
)

out.append("v {xschem version=3.4.5 file_version=1.2}")
out += ["G {}", "K {}", "V {}", "S {}", "E {}"]
out.append("T {fc_ota.sch  folded-cascode OTA with switched-capacitor CMFB} 0 -360 0 0 0.4 0.4 {}")
out.append("T {Every current is a copy of the 10 uA bias units at L=1: NMOS 4/1, PMOS 12/1.} 0 -320 0 0 0.25 0.25 {}")
out.append("T {CMC sets the 20 uA of each output sink MSP, MSN. At CMC = VBN the OTA is balanced.} 0 -290 0 0 0.25 0.25 {}")
out.append("T {Cs sample VCM and VBN in P1 and sit across Cc in P2, so the output common mode settles to VCM.} 0 -260 0 0 0.25 0.25 {}")

ports = [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"),
         ("ipin", "VCM"), ("ipin", "VBN"), ("ipin", "VBP"), ("ipin", "VCASN"),
         ("ipin", "VCASP"), ("ipin", "P1"), ("ipin", "P1B"), ("ipin", "P2"),
         ("ipin", "P2B"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (kind, name) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} 0 {-200 + 30 * i} 0 0 {{name=p{i + 1} lab={name}}}")

# core, column pitch 420, row pitch 160
X0 = 300
col = lambda c: X0 + 420 * c
row = lambda r: -200 + 160 * r

why_top = "PMOS source 36/1: three 12/1 units, 30 uA"
mos("pfet_01v8", "MTP", col(0), row(0), "FOLDP", "VBP", "VDD", "VDD", 36, 1, 3, why_top)
mos("pfet_01v8", "MTN", col(1), row(0), "FOLDN", "VBP", "VDD", "VDD", 36, 1, 3, why_top)
why_cp = "PMOS cascode 24/1: two 12/1 units, 20 uA"
mos("pfet_01v8", "MCPP", col(0), row(1), "OUTP", "VCASP", "FOLDP", "VDD", 24, 1, 2, why_cp)
mos("pfet_01v8", "MCPN", col(1), row(1), "OUTN", "VCASP", "FOLDN", "VDD", 24, 1, 2, why_cp)
why_cn = "NMOS cascode 8/1: two 4/1 units, 20 uA"
mos("nfet_01v8", "MCNP", col(0), row(2), "OUTP", "VCASN", "SINKP", "VSS", 8, 1, 2, why_cn)
mos("nfet_01v8", "MCNN", col(1), row(2), "OUTN", "VCASN", "SINKN", "VSS", 8, 1, 2, why_cn)
why_s = "output sink 8/1: two 4/1 units, 20 uA at CMG = VBN"
mos("nfet_01v8", "MSP", col(0), row(3), "SINKP", "CMG", "VSS", "VSS", 8, 1, 2, why_s)
mos("nfet_01v8", "MSN", col(1), row(3), "SINKN", "CMG", "VSS", "VSS", 8, 1, 2, why_s)
why_in = f"input {P['win']}/{P['lin']} lvt: moderate inversion at 10 uA, headroom over the tail"
mos("nfet_01v8_lvt", "MIP", col(2), row(1), "FOLDN", "INP", "TAIL", "VSS", P["win"], P["lin"], 1, why_in)
mos("nfet_01v8_lvt", "MIN", col(3), row(1), "FOLDP", "INN", "TAIL", "VSS", P["win"], P["lin"], 1, why_in)
mos("nfet_01v8", "MTAIL", col(2), row(3), "TAIL", "VBN", "VSS", "VSS", 8, 1, 2,
    "tail 8/1: two 4/1 units, 20 uA")
res("RTIE", col(3), row(3), "CMC", "CMG", 1, 1,
    "one square of metal 1 joining CMC to the sink gates, the CM loop break point")

# CMFB, rows below
why_cc = "Cc 0.1 pF unit: sense divider against 90 fF of sink gates"
cap("CCP", col(0), row(5), "CMC", "OUTP", 6.88, 6.88, why_cc)
cap("CCN", col(1), row(5), "CMC", "OUTN", 6.88, 6.88, why_cc)
why_cs = "Cs 0.1 pF unit: halves the CM error every cycle"
cap("CSP", col(2), row(5), "CSCTLP", "CSOUTP", 6.88, 6.88, why_cs)
cap("CSN", col(3), row(5), "CSCTLN", "CSOUTN", 6.88, 6.88, why_cs)

why_swn = "switch 0.5/0.15 lvt: small charge, settles 0.1 pF well within a phase"
why_swp = "switch 1/0.15: carries the upper half of the output swing"
why_swb = "switch 0.5/0.15: gate drive over 1 V at the VBN level"
# top plates: VCM in P1, output in P2
mos("nfet_01v8_lvt", "MS1P", col(0), row(7), "CSOUTP", "P1", "VCM", "VSS", 0.5, 0.15, 1, why_swn)
mos("pfet_01v8", "MS2P", col(0), row(8), "VCM", "P1B", "CSOUTP", "VDD", 1, 0.15, 1, why_swp)
mos("nfet_01v8_lvt", "MS3P", col(1), row(7), "CSOUTP", "P2", "OUTP", "VSS", 0.5, 0.15, 1, why_swn)
mos("pfet_01v8", "MS4P", col(1), row(8), "OUTP", "P2B", "CSOUTP", "VDD", 1, 0.15, 1, why_swp)
mos("nfet_01v8_lvt", "MS1N", col(2), row(7), "CSOUTN", "P1", "VCM", "VSS", 0.5, 0.15, 1, why_swn)
mos("pfet_01v8", "MS2N", col(2), row(8), "VCM", "P1B", "CSOUTN", "VDD", 1, 0.15, 1, why_swp)
mos("nfet_01v8_lvt", "MS3N", col(3), row(7), "CSOUTN", "P2", "OUTN", "VSS", 0.5, 0.15, 1, why_swn)
mos("pfet_01v8", "MS4N", col(3), row(8), "OUTN", "P2B", "CSOUTN", "VDD", 1, 0.15, 1, why_swp)
# bottom plates: VBN in P1, CMC in P2
mos("nfet_01v8", "MS5P", col(0), row(10), "CSCTLP", "P1", "VBN", "VSS", 0.5, 0.15, 1, why_swb)
mos("nfet_01v8", "MS6P", col(1), row(10), "CSCTLP", "P2", "CMC", "VSS", 0.5, 0.15, 1, why_swb)
mos("nfet_01v8", "MS5N", col(2), row(10), "CSCTLN", "P1", "VBN", "VSS", 0.5, 0.15, 1, why_swb)
mos("nfet_01v8", "MS6N", col(3), row(10), "CSCTLN", "P2", "CMC", "VSS", 0.5, 0.15, 1, why_swb)

open(sys.argv[1], "w").write("\n".join(out) + "\n")
