# ----------------------------------------------------------------------------
# schgen.py  schematic writer for the comparator and divider
# ----------------------------------------------------------------------------


PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}
SYMS = {
    "nfet_01v8": ("nfet", "sky130_fd_pr/nfet_01v8.sym"),
    "pfet_01v8": ("pfet", "sky130_fd_pr/pfet_01v8.sym"),
    "mim": ("mim", "sky130_fd_pr/cap_mim_m3_1.sym"),
    "res": ("res", "sky130_fd_pr/res_high_po.sym"),
    "cap": ("cap", "capa.sym"),
}


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


class Sheet:
    def __init__(self, name, title):
        self.name = name
        self.lines = []
        self.label_count = 0
        self.x = 0
        self.y = 0
        self.col_width = 260
        self.row_height = 160
        self.lines.append(
            "T {" + "-" * 56 + "\n" + f"{name}.sch  {title}\n" + "-" * 56
            + "} -40 -300 0 0 0.4 0.4 {}")

    def ports(self, ports):
        x = -200
        for i, (kind, net) in enumerate(ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
            self.lines.append(f"C {{{sym}}} {x} {-200 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")
            self.label(x + 60, -200 + 30 * i, net)

    def label(self, x, y, net, rot=0):
        self.label_count += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, s, size=0.25):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def group(self, title, devices, note=None, per_row=6):
        """Place a row of devices under a ruled group title and an optional reason."""
        x0, y0 = 0, self.y
        self.text(x0 - 40, y0 - 80, title, 0.35)
        if note:
            self.text(x0 - 40, y0 - 50, note, 0.22)
        for i, dev in enumerate(devices):
            col, row = i % per_row, i // per_row
            self.place(dev, x0 + col * self.col_width, y0 + 60 + row * self.row_height)
        rows = (len(devices) + per_row - 1) // per_row
        self.y = y0 + 60 + rows * self.row_height + 120

    def place(self, dev, x, y):
        kind, sym = SYMS[dev["type"]]
        p = dev.get("p", {})
        if kind in ("nfet", "pfet"):
            w, l = p["W"], p["L"]
            ad = fmt(w * 0.29)
            pd = fmt(2 * (w + 0.29))
            model = dev["type"]
            attrs = (f"name={dev['name']} L={fmt(l)} W={fmt(w)} nf=1 mult=1 ad={ad} as={ad} pd={pd} ps={pd} "
                     f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        elif kind == "mim":
            attrs = f"name={dev['name']} model=cap_mim_m3_1 W={fmt(p['W'])} L={fmt(p['L'])} MF=1 spiceprefix=X"
        elif kind == "res":
            attrs = f"name={dev['name']} W={fmt(p['W'])} L={fmt(p['L'])} model=res_high_po spiceprefix=X mult=1"
        else:
            attrs = f"name={dev['name']} m=1 value={p['value']} lvs_ignore=open"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in dev["pins"].items():
            dx, dy = PINS[kind][pin]
            rot = 2 if dx < 0 else 0
            self.label(x + dx, y + dy, net, rot)

    def write(self, path, source=None):
        if source:
            self.text(40, -1500, "Written by tools/schgen/" + source + ". Change the script, then rerun make schematics.")
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as f:
            f.write("\n".join(head + self.lines) + "\n")


def nmos(name, d, g, s, w, l, b="gnd"):
    return {"type": "nfet_01v8", "name": name, "pins": {"D": d, "G": g, "S": s, "B": b}, "p": {"W": w, "L": l}}


def pmos(name, d, g, s, w, l, b="vout"):
    return {"type": "pfet_01v8", "name": name, "pins": {"D": d, "G": g, "S": s, "B": b}, "p": {"W": w, "L": l}}


def mim(name, top, bottom, w, l):
    return {"type": "mim", "name": name, "pins": {"c0": top, "c1": bottom}, "p": {"W": w, "L": l}}


def res(name, plus, minus, w, l, body="gnd"):
    return {"type": "res", "name": name, "pins": {"P": plus, "M": minus, "B": body}, "p": {"W": w, "L": l}}


def cap(name, node, value, ref="gnd"):
    return {"type": "cap", "name": name, "pins": {"p": node, "m": ref}, "p": {"value": value}}


def bottom_plate(w, l):
    """met3 bottom plate to substrate for one MIM, in fF."""
    return 12.4e-3 * w * l + 41e-3 * 2 * (w + l)
