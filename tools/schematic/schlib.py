# =============================================================================
# schlib.py                          xschem leaf schematic writer
# =============================================================================
KIT = "sky130_fd_pr/"


class Sheet:
    def __init__(self, banner, note=None):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append("T {%s} 0 -260 0 0 0.4 0.4 {}" % banner)
        if note:
            self.lines.append("T {%s} 0 -220 0 0 0.25 0.25 {}" % note)
        self.body = []
        self.ports = []
        self.nlab = 0
        self.names = set()

    def text(self, s, x, y, size=0.2):
        self.body.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))

    def port(self, kind, name):
        y = -120 + 30 * len(self.ports)
        self.ports.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (kind, y, len(self.ports) + 1, name))

    def lab(self, x, y, net, right):
        self.nlab += 1
        flip = "0 1" if right else "0 0"
        self.body.append("C {lab_pin.sym} %d %d %s {name=l%d lab=%s}" % (x, y, flip, self.nlab, net))

    # -------------------------------------------------------------------------
    # Kit devices
    # -------------------------------------------------------------------------
    def place(self, name, symbol, x, y, attributes):
        assert name not in self.names, name
        self.names.add(name)
        self.body.append("C {%s%s.sym} %d %d 0 0 {name=%s %s}" % (KIT, symbol, x, y, name, attributes))

    def two_pin(self, x, y, top, bot, why):
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bot, True)
        if why:
            self.text(why, x + 60, y - 10)

    def mos(self, name, kind, x, y, d, g, s, b, W, L, why=None, lvt=False, nf=1, hvt=False):
        model = ("nfet_01v8" if kind == "n" else "pfet_01v8") + ("_lvt" if lvt else "") + ("_hvt" if hvt else "")
        self.place(name, model, x, y, "L=%s W=%s nf=%d mult=1 model=%s spiceprefix=X" % (L, W, nf, model))
        if kind == "n":
            top, bot = d, s
        else:
            top, bot = s, d
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)
        if why:
            self.text(why, x + 80, y - 10)

    def cap(self, name, x, y, top, bot, W, L, why=None):
        self.place(name, "cap_mim_m3_1", x, y, "model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (W, L))
        self.two_pin(x, y, top, bot, why)

    def res(self, name, x, y, p, m, b, L, model="res_high_po_0p35", why=None):
        self.place(name, model, x, y, "L=%s model=%s spiceprefix=X mult=1" % (L, model))
        self.two_pin(x, y, p, m, why)
        self.lab(x - 20, y, b, False)

    def metal(self, name, x, y, p, m, W, L, why=None):
        # The symbol writes the instance name as the element, so name must start with R.
        self.place(name, "res_generic_m1", x, y, "W=%s L=%s model=res_generic_m1 mult=1" % (W, L))
        self.two_pin(x, y, p, m, why)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines + self.ports + self.body) + "\n")
