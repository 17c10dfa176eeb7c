"""Small writer for xschem schematics built from kit symbols and lab_pin labels."""

PR = "sg13g2_pr/"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def text(self, body, x, y, size=0.3, layer=None):
        props = "{}" if layer is None else "{layer=%d}" % layer
        self.lines.append("T {%s} %g %g 0 0 %g %g %s" % (body, x, y, size, size, props))

    def label(self, net, x, y, right=False):
        self.count += 1
        rot = 2 if right else 0
        self.lines.append("C {devices/lab_pin.sym} %g %g %d 0 {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, rot, self.count, net))

    def port(self, net, x, y, kind="iopin"):
        self.count += 1
        self.lines.append("C {devices/%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, self.count, net))

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, m=1, note=""):
        model = "sg13_hv_%s" % kind
        self.lines.append("C {%s%s.sym} %g %g 0 0 {name=%s\nl=%s\nw=%s\nng=%d\nm=%d\nmodel=%s\nspiceprefix=X\n}"
                          % (PR, model, x, y, name, l, w, ng, m, model))
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(top, x + 20, y - 30, right=True)
        self.label(bottom, x + 20, y + 30, right=True)
        self.label(g, x - 20, y)
        self.label(b, x + 20, y, right=True)
        if note:
            self.text(note, x - 40, y + 45, 0.2, layer=8)

    def rppd(self, name, x, y, p, n, w, l, body="vss", note=""):
        self.lines.append("C {%srppd.sym} %g %g 0 0 {name=%s\nw=%s\nl=%s\nmodel=rppd\nbody=%s\nspiceprefix=X\nb=0\nm=1\n}"
                          % (PR, x, y, name, w, l, body))
        self.label(p, x, y - 30, right=True)
        self.label(n, x, y + 30, right=True)
        if note:
            self.text(note, x - 40, y + 45, 0.2, layer=8)

    def cmim(self, name, x, y, p, n, w, l, note=""):
        self.lines.append("C {%scap_cmim.sym} %g %g 0 0 {name=%s\nmodel=cap_cmim\nw=%s\nl=%s\nm=1\nspiceprefix=X}"
                          % (PR, x, y, name, w, l))
        self.label(p, x, y - 30, right=True)
        self.label(n, x, y + 30, right=True)
        if note:
            self.text(note, x - 40, y + 45, 0.2, layer=8)

    def wire_load(self, name, x, y, net, ground, value):
        self.lines.append("C {%scap_cpara.sym} %g %g 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}"
                          % (PR, x, y, name, value))
        self.label(net, x, y - 30, right=True)
        self.label(ground, x, y + 30, right=True)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            handle.write("\n".join(self.lines) + "\n")
