import sys
from schlib import Sheet

P = dict(
    lead_c=2.7, gap1_c=3.5, gap2_c=6.5,                      # delay capacitors (um side)
    dl_wn=0.42, dl_wp=0.84, dl_l=1.5, l2_lp=1.2,         # slow delay inverters
)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = float(v)

s = Sheet("phase_gen.sch  non-overlap phases, switch drivers, DAC selects")
ports = [("ipin", "CLK"), ("ipin", "RST"), ("ipin", "V")] + \
        [("opin", n) for n in "P1 P1B P1D P1DB P2 P2B P2D P2DB EN ENB CKC D1P D1PB D1N D1NB D2P D2PB D2N D2NB RSTI RSTB".split()] + \
        [("iopin", "VDD"), ("iopin", "VSS")]
for kind, name in ports:
    s.port(kind, name)

col = [0]
row = [0]
DX, DY = 560, 180


def at():
    x = col[0] * DX
    y = 60 + row[0] * DY
    row[0] += 1
    if row[0] >= 12:
        row[0] = 0
        col[0] += 1
    return x, y


def section(title):
    if row[0] > 0:
        row[0] = 0
        col[0] += 1
    s.text(title, col[0] * DX, -40, 0.3)


def fmt(w):
    return ("%.2f" % w).rstrip("0").rstrip(".")


def inv(name, a, y, wn, wp, why_n, why_p, l=0.15):
    x0, y0 = at()
    s.mos("MN" + name, "n", x0, y0, y, a, "VSS", "VSS", W=fmt(wn), L=l, why=why_n)
    x0, y0 = at()
    s.mos("MP" + name, "p", x0, y0, "VDD", a, y, "VDD", W=fmt(wp), L=l, why=why_p)


def nand(name, a, b, y, wn, wp, why_n, why_p):
    mid = "x" + name.lower()
    x0, y0 = at()
    s.mos("MN" + name + "A", "n", x0, y0, y, a, mid, "VSS", W=fmt(wn), L=0.15, why=why_n)
    x0, y0 = at()
    s.mos("MN" + name + "B", "n", x0, y0, mid, b, "VSS", "VSS", W=fmt(wn), L=0.15, why="series pair, same width")
    x0, y0 = at()
    s.mos("MP" + name + "A", "p", x0, y0, "VDD", a, y, "VDD", W=fmt(wp), L=0.15, why=why_p)
    x0, y0 = at()
    s.mos("MP" + name + "B", "p", x0, y0, "VDD", b, y, "VDD", W=fmt(wp), L=0.15, why="parallel pull-up, same width")


def nor(name, a, b, y, wn, wp, why_n, why_p):
    mid = "x" + name.lower()
    x0, y0 = at()
    s.mos("MN" + name + "A", "n", x0, y0, y, a, "VSS", "VSS", W=fmt(wn), L=0.15, why=why_n)
    x0, y0 = at()
    s.mos("MN" + name + "B", "n", x0, y0, y, b, "VSS", "VSS", W=fmt(wn), L=0.15, why="parallel pull-down, same width")
    x0, y0 = at()
    s.mos("MP" + name + "A", "p", x0, y0, "VDD", a, mid, "VDD", W=fmt(wp), L=0.15, why=why_p)
    x0, y0 = at()
    s.mos("MP" + name + "B", "p", x0, y0, mid, b, y, "VDD", W=fmt(wp), L=0.15, why="series pair, same width")


def logic_inv(name, a, y):
    inv(name, a, y, 0.42, 1, "minimum logic NMOS", "PMOS for balanced edges")


def delay(name, a, y, cap, why, lp=None):
    mid = "s" + name.lower()
    lp = lp or P["dl_l"]
    x0, y0 = at()
    s.mos("MN" + name + "S", "n", x0, y0, mid, a, "VSS", "VSS", W=fmt(P["dl_wn"]), L=fmt(P["dl_l"]),
          why="long L: slow discharge of the delay node")
    x0, y0 = at()
    s.mos("MP" + name + "S", "p", x0, y0, "VDD", a, mid, "VDD", W=fmt(P["dl_wp"]), L=fmt(lp),
          why="long L: slow charge of the delay node" if lp == P["dl_l"] else "L 1.2: P2D rises about 6 ns after CKC at tt")
    x0, y0 = at()
    s.cap("C" + name, x0, y0, mid, "VSS", W=fmt(cap), L=fmt(cap), why=why)
    logic_inv(name + "R", mid, y)


def driver(name, a, y, wn, wp, load):
    inv(name, a, y, wn, wp, "%s um: 1 ns fall into %s fF at ss_cold" % (fmt(wn), load),
        "%s um: 1 ns rise into %s fF at ss_cold" % (fmt(wp), load))


def predriver(name, a, y, wn, wp):
    inv(name, a, y, wn, wp, "predriver, fanout about 4", "predriver, fanout about 4")


# -----------------------------------------------------------------------------
section("Inputs")
logic_inv("CK1", "CLK", "ckb")
inv("CK2", "ckb", "ck", 0.84, 2, "clock buffer for both cores", "clock buffer for both cores")
logic_inv("V1", "V", "vn")
logic_inv("V2", "vn", "vp")
logic_inv("R1", "RST", "rn")

# -----------------------------------------------------------------------------
section("Phase 1 core")
nand("A1", "ck", "q2n", "a1", 1, 1.5, "phase 1 start: CLK and P2D gone", "parallel pull-up")
delay("L1A", "a1", "l1a", P["lead_c"], "P1 to P1D lead, 1 ns at ff_cold")
delay("L1B", "l1a", "a1d", P["lead_c"], "P1 to P1D lead, 1 ns at ff_cold")
nand("D1", "a1", "a1d", "d1", 1, 1.5, "P1D: rises with P1, falls late", "parallel pull-up")

section("Phase 2 core")
nand("A2", "ckb", "q1n", "a2", 1, 1.5, "phase 2 start: CLK low and P1D gone", "parallel pull-up")
delay("L2A", "a2", "l2a", P["lead_c"], "P2 to P2D lead, 1 ns at ff_cold", lp=P["l2_lp"])
delay("L2B", "l2a", "a2d", P["lead_c"], "P2 to P2D lead, 1 ns at ff_cold", lp=P["l2_lp"])
nand("E2", "a2", "a2d", "e2", 0.84, 1, "EN: P2 rise to P2D fall", "parallel pull-up")

section("Non-overlap feedback")
delay("G1", "P1D", "g1", P["gap1_c"], "P1D to P2 gap, 2 ns at ff_cold")
logic_inv("G1B", "g1", "q1n")
delay("G2", "P2DB", "q2n", P["gap2_c"], "P2D to P1 gap, 2 ns at ff_cold")

# -----------------------------------------------------------------------------
section("Phase drivers")
driver("P1", "a1", "P1", 2.5, 8, 330)
predriver("P1BP", "a1", "p1n", 1.5, 4)
driver("P1B", "p1n", "P1B", 6, 20, 880)
driver("P1DB", "d1", "P1DB", 2, 6, 240)
predriver("P1DP", "d1", "p1dn", 0.42, 1)
driver("P1D", "p1dn", "P1D", 1, 3, 90)
driver("P2", "a2", "P2", 2.5, 8, 330)
predriver("P2BP", "a2", "p2n", 1.5, 4)
driver("P2B", "p2n", "P2B", 6, 20, 880)
driver("P2D", "a2d", "P2D", 1, 3, 60)
predriver("P2DBP", "a2d", "p2dn", 0.5, 1.5)
driver("P2DB", "p2dn", "P2DB", 1.5, 4.5, 160)
driver("ENB", "e2", "ENB", 2, 6, 200)
predriver("ENP", "e2", "enn", 0.42, 1)
driver("EN", "enn", "EN", 1, 3, 75)

# -----------------------------------------------------------------------------
section("Comparator clock")
nor("CR", "ckb", "P2D", "ckr", 0.42, 2, "CLK high and P2D gone", "series pull-up, doubled")
nor("CC", "P1D", "ckr", "ckc1", 0.42, 2, "CKC: P1D fall to P2D fall", "series pull-up, doubled")
logic_inv("CK3", "ckc1", "ckc2")
driver("CKC", "ckc2", "CKC", 0.5, 1.5, 30)

section("DAC selects")
nor("S1P", "a2d", "vn", "s1p", 0.42, 2, "D1P: P2D and V", "series pull-up, doubled")
nor("S1N", "a2d", "vp", "s1n", 0.42, 2, "D1N: P2D and not V", "series pull-up, doubled")
driver("D1PB", "s1p", "D1PB", 1.5, 4.5, 160)
predriver("D1PP", "s1p", "d1pn", 0.42, 1)
driver("D1P", "d1pn", "D1P", 1, 3, 60)
driver("D1NB", "s1n", "D1NB", 1.5, 4.5, 160)
predriver("D1NP", "s1n", "d1nn", 0.42, 1)
driver("D1N", "d1nn", "D1N", 1, 3, 60)
nand("S2P", "d1", "vp", "s2p", 0.84, 1, "D2P: P1D and V", "parallel pull-up")
nand("S2N", "d1", "vn", "s2n", 0.84, 1, "D2N: P1D and not V", "parallel pull-up")
driver("D2P", "s2p", "D2P", 0.5, 1.5, 30)
predriver("D2PBP", "s2p", "d2pp", 0.42, 1)
driver("D2PB", "d2pp", "D2PB", 1, 3, 80)
driver("D2N", "s2n", "D2N", 0.5, 1.5, 30)
predriver("D2NBP", "s2n", "d2np", 0.42, 1)
driver("D2NB", "d2np", "D2NB", 1, 3, 80)

section("Reset drivers")
driver("RSTI", "rn", "RSTI", 1, 3, 90)
predriver("RSTBP", "rn", "rsp", 0.5, 1.5)
driver("RSTB", "rsp", "RSTB", 2, 6, 240)

s.write("/work/main/xschem/phase_gen.sch")
