from schlib import Sheet

s = Sheet("bias.sch  cascode bias lines from IREF")
for kind, name in [("ipin", "IREF"), ("opin", "VBN"), ("opin", "VBP"), ("opin", "VCASN"),
                   ("opin", "VCASP"), ("iopin", "VDD"), ("iopin", "VSS")]:
    s.port(kind, name)

U_N = dict(W=4, L=1)
U_P = dict(W=12, L=1)
x0, dx, dy = 0, 520, 160

# reference
s.text("Reference", x0, 40, 0.3)
s.mos("MRC", "n", x0, 140, "IREF", "VCASN", "nr", "VSS", why="cascode unit: holds MR at the users' 0.25 V", **U_N)
s.mos("MR", "n", x0, 140 + dy, "nr", "VBN", "VSS", "VSS", why="IREF unit, same Vds as every VBN sink", **U_N)
s.mos("MRS", "n", x0 - 260, 140, "IREF", "IREF", "nr", "VSS", W=1, L=4,
      why="clamp: carries IREF while VCASN is still low")
s.res("RL", x0, 140 + 2 * dy, "IREF", "VBN", "VSS", L=1.05, why="2 kOhm link, IREF pin to VBN line")

# feeder for the VCASN generator
x = x0 + dx
s.text("VCASN feed", x, 40, 0.3)
s.mos("MXP1", "p", x, 140, "xp", "vx", "VDD", "VDD", why="PMOS diode, two units in series: half of MNP", **U_P)
s.mos("MXP2", "p", x, 140 + dy, "vx", "vx", "xp", "VDD", **U_P)
s.mos("MXN2", "n", x, 140 + 2 * dy, "vx", "VBN", "xn", "VSS", why="two unit sinks in series: 5 uA feed", **U_N)
s.mos("MXN1", "n", x, 140 + 3 * dy, "xn", "VBN", "VSS", "VSS", **U_N)

# VCASN
x = x0 + 2 * dx
s.text("VCASN", x, 40, 0.3)
s.mos("MNP", "p", x, 140, "VCASN", "vx", "VDD", "VDD", why="unit source, twice the feed", **U_P)
s.mos("MNT", "n", x, 140 + dy, "VCASN", "VCASN", "nm", "VSS", why="unit diode: tracks the cascode Vgs", **U_N)
s.mos("MNB", "n", x, 140 + 2 * dy, "nm", "VCASN", "VSS", "VSS", W=1, L=1.8,
      why="triode, sets 0.25 V under the cascode")
s.cap("CN1", x, 140 + 3 * dy, "VCASN", "VSS", W=22.2, L=22.2, why="1 pF decoupling")

# VBP
x = x0 + 3 * dx
s.text("VBP", x, 40, 0.3)
s.mos("MPR", "p", x, 140, "pp", "VBP", "VDD", "VDD", why="unit source at the users' 0.25 V", **U_P)
s.mos("MPC", "p", x, 140 + dy, "VBP", "VCASP", "pp", "VDD", why="cascode unit", **U_P)
s.mos("MPNC", "n", x, 140 + 2 * dy, "VBP", "VCASN", "np", "VSS", why="cascode unit", **U_N)
s.mos("MPN", "n", x, 140 + 3 * dy, "np", "VBN", "VSS", "VSS", why="unit sink, copy of IREF", **U_N)
s.cap("CP1", x, 140 + 4 * dy, "VDD", "VBP", W=22.2, L=22.2, why="1 pF decoupling to VDD")

# VCASP
x = x0 + 4 * dx
s.text("VCASP", x, 40, 0.3)
s.mos("MCB", "p", x, 140, "pm", "VCASP", "VDD", "VDD", W=3.5, L=2,
      why="triode, sets 0.25 V over the cascode")
s.mos("MCT", "p", x, 140 + dy, "VCASP", "VCASP", "pm", "VDD", why="unit diode: tracks the cascode Vsg", **U_P)
s.mos("MCN", "n", x, 140 + 2 * dy, "VCASP", "VBN", "VSS", "VSS", why="unit sink", **U_N)
s.cap("CC1", x, 140 + 3 * dy, "VDD", "VCASP", W=22.2, L=22.2, why="1 pF decoupling to VDD")

s.write("/work/main/xschem/bias.sch")
