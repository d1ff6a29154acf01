#!/usr/bin/env python3
"""Writes xschem schematics from a device list."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_PARAMS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
              'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
              'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


class Cell:
    def __init__(self, name, ports, title=""):
        self.title = title
        self.name = name
        self.ports = ports
        self.items = []   # ("mos", name, model, d, g, s, b, W, L, nf) or ("cap", name, value, p, m) or ("text", str)

    def mos(self, name, model, d, g, s, b, W, L, nf=1):
        self.items.append(("mos", name, model, d, g, s, b, W, L, nf))

    def cap(self, name, value, p, m):
        self.items.append(("cap", name, value, p, m))

    def text(self, s):
        self.items.append(("text", s))

    def row(self):
        self.items.append(("row",))

    def write(self, path):
        with open(path, "w") as file:
            file.write(self.render())

    def render(self):
        out = [HEADER.rstrip("\n")]
        label = [0]

        def lab(x, y, net):
            label[0] += 1
            out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label[0]} lab={net}}}")

        if self.title:
            out.append(f"T {{{self.title}}} -400 -1000 0 0 0.4 0.4 {{}}")
        for i, p in enumerate(self.ports):
            out.append(f"C {{iopin.sym}} -400 {-800 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}")
        x, y = 0, -600
        pending = None
        stagger = 0
        for it in self.items:
            if it[0] == "row":
                x, y = 0, y + 250 + 20 * stagger
                stagger = 0
                continue
            if it[0] == "text":
                pending = it[1]
                continue
            if pending is not None:
                out.append(f"T {{{pending}}} {x - 20} {y - 90 - 20 * stagger} 0 0 0.2 0.2 {{}}")
                pending = None
                stagger += 1
            if it[0] == "mos":
                _, name, model, d, g, s, b, W, L, nf = it
                out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={fmt(L)} W={fmt(W)} nf={nf} mult=1 "
                           f"{MOS_PARAMS} model={model} spiceprefix=X}}")
                if model.startswith("n"):
                    lab(x + 20, y - 30, d); lab(x - 20, y, g); lab(x + 20, y + 30, s); lab(x + 20, y, b)
                else:
                    lab(x + 20, y - 30, s); lab(x - 20, y, g); lab(x + 20, y + 30, d); lab(x + 20, y, b)
            elif it[0] == "cap":
                _, name, value, p, m = it
                out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}")
                lab(x, y - 30, p); lab(x, y + 30, m)
            x += 160
        out.append("")
        return "\n".join(out)
