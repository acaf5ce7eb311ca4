# ----------------------------------------------------------------------------
# schematic.py - lab_pin style xschem sheet writer
# ----------------------------------------------------------------------------
HEADER = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
JUNCTION = 0.34
MOS_FORMAT = "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\""


def number(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self, banner, x=-400, y=-1000):
        self.lines = list(HEADER)
        self.labels = 0
        self.lines.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (banner, x, y))

    def text(self, x, y, text, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (text, x, y, size, size))

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.labels, net))

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    # kind is nmos or pmos. The junction of every finger is W/ng by 0.34 um.
    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        kind = kind.replace("sg13_lv_", "")
        model = "sg13_lv_" + kind
        area = number(w * JUNCTION)
        perimeter = number(2 * (w + JUNCTION * ng))
        self.lines.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X"
                          % (model, x, y, name, number(l), number(w), ng, model))
        self.lines.append(MOS_FORMAT)
        self.lines.append("as=%sp ad=%sp ps=%su pd=%su}" % (area, area, perimeter, perimeter))
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y, b, 1)

    def res(self, model, name, x, y, a, b, w, l):
        self.lines.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%su l=%su model=%s body=vss spiceprefix=X b=0 m=1}"
                          % (model, x, y, name, number(w), number(l), model))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)

    def cap(self, name, x, y, a, b, w, l):
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}"
                          % (x, y, name, number(w), number(l)))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)

    # ------------------------------------------------------------------------
    # Ports and output
    # ------------------------------------------------------------------------
    # entries are (ipin, opin or iopin, net) in the order of the subcircuit
    def ports(self, entries, x=-500, y=200):
        for index, (kind, net) in enumerate(entries):
            self.lines.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y + 20 * index, index + 1, net))

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
