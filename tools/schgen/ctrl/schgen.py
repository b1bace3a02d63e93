# ----------------------------------------------------------------------------
# schgen.py  schematic writer for the control block
# ----------------------------------------------------------------------------

PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "b": (20, 0), "s": (20, 30)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "b": (20, 0), "d": (20, 30)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "diode": {"d1": (0, -30), "d0": (0, 30)},
}
SYM = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
       "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym", "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym"}

class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def lab(self, x, y, net, right=True):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlab} lab={net}}}")

    def mos(self, name, model, x, y, w, l, d, g, s, b):
        kind = "nfet" if model.startswith("n") else "pfet"
        ad = round(w * 0.29, 4)
        pd = round(2 * (w + 0.29), 4)
        self.lines.append(f"C {{{SYM[model]}}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 "
                          f"ad={ad} as={ad} pd={pd} ps={pd} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PINS[kind][pin]
            self.lab(x + dx, y + dy, net, right=(pin != "g"))

    def mim(self, name, x, y, w, l, c0, c1):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self.lab(x, y - 30, c0, False)
        self.lab(x, y + 30, c1, False)

    def capa(self, name, x, y, value, p, m):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} lvs_ignore=open}}")
        self.lab(x, y - 30, p, False)
        self.lab(x, y + 30, m, False)

    def res(self, name, model, x, y, l, p, m, b):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} model={model} mult=1 spiceprefix=X}}")
        self.lab(x, y - 30, p, False)
        self.lab(x, y + 30, m, False)
        self.lab(x - 20, y, b, False)

    def pin(self, kind, name, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def blank(self):
        self.lines.append("")

    def write(self, path, banner):
        self.text(40, -1100, "Written by tools/schgen/ctrl/runt_ctrl.py. Change the script, then rerun make schematics.")
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                f"T {{{banner}}} 40 -1000 0 0 0.3 0.3 {{}}"]
        open(path, "w").write("\n".join(head + self.lines) + "\n")
