#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_cells.py  writes the ring cell and bank B schematics
# ----------------------------------------------------------------------------
import sys

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN = {"nfet": {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)},
       "pfet": {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)}}
OUT = sys.argv[1] if len(sys.argv) > 1 else "."


class Sheet:
    def __init__(self, name, title):
        self.out = [HEAD.rstrip("\n")]
        self.lab = 0
        self.text(f"{'-' * 62}\n {name}.sch   {title}\n{'-' * 62}", 40, -1500, 0.3)

    def text(self, s, x, y, size=0.2):
        self.out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip):
        self.lab += 1
        self.out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.lab} lab={net}}}")

    def port(self, kind, n, x, y, net):
        self.out.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}")

    def mos(self, kind, name, x, y, w, d, g, s, b):
        ad = round(w * 0.29, 4)
        pd = round(2 * (w + 0.29), 4)
        model = f"{kind}_01v8_lvt"
        self.out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L=0.35 W={w} nf=1 mult=1 "
                        f"ad={ad} as={ad} pd={pd} ps={pd} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net, 1 if dx > 0 else 0)

    def mim(self, name, x, y, side, top, bottom):
        self.out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={side} L={side} MF=1 "
                        f"model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top, 0)
        self.label(x, y + 30, bottom, 0)

    def capa(self, name, x, y, value, a, b="gnd"):
        self.out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 "
                        f"device=\"parasitic estimate\" lvs_ignore=open}}")
        self.label(x, y - 30, a, 0)
        self.label(x, y + 30, b, 0)

    def diode(self, name, x, y, anode, cathode, area, perim):
        self.out.append(f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name} "
                        f"model=model__parasitic__diode_ps2dn area={area} perim={perim} spiceprefix=X lvs_ignore=open}}")
        self.label(x, y + 30, anode, 0)
        self.label(x, y - 30, cathode, 0)

    def save(self, path):
        self.text("Written by tools/schgen/ring/ring_cells.py. Change the script, then rerun make schematics.", 40, -1500)
        open(path, "w").write("\n".join(self.out) + "\n")


def bottom_plate(side, count=1):
    # met3 to substrate, 12.4 aF/um2 and 41 aF/um
    return f"{round(count * (12.4e-3 * side * side + 41e-3 * 4 * side), 1)}f"


# ---- sizes (um) ----
W = dict(
    d1p=1, d1n=1, rp1=2, rn1=3, rnq=2, riu=2, rid=4, riq=2,
    d2p=6, d2n=4, dp1=2, dn1=3, dnq=2, diu=4, did=8, diq=4,
    kp=0.42, kn=1, stack=1, rcl=10, dcl=10, hp=1, hn=1, rsn=1, rsp=1, drs=1,
)
BODY = dict(p="", n="")
SIDE = dict(ring=31.6, drive=38.7, kick=20.0)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    if key.startswith("body"):
        BODY[key[4:]] = value
        continue
    (SIDE if key in SIDE else W)[key] = float(value)


def ring_tripler(sh, x0, y0, tag, a, b, out, vin):
    """Own bootstrap of D1, so the pump load never reaches the ring rails."""
    bp, bn, bot = f"rbp_{tag}", f"rbn_{tag}", f"rbot_{tag}"
    t = tag.upper()
    sh.text("D1 and its own bootstrap", x0, y0 - 130, 0.25)
    stack = int(W["stack"])
    for k in range(stack):
        top = bp if k == 0 else f"d1p{k}_{tag}"
        bottom = out if k == stack - 1 else f"d1p{k + 1}_{tag}"
        sh.mos("pfet", f"MD1P{k}_{t}", x0 + 40 - 60 * k, y0 - 40 - 160 * k, W["d1p"], bottom, a, top, bp)
        low = bn if k == 0 else f"d1n{k}_{tag}"
        high = out if k == stack - 1 else f"d1n{k + 1}_{tag}"
        sh.mos("nfet", f"MD1N{k}_{t}", x0 + 40 - 60 * k, y0 + 80 + 160 * k, W["d1n"], high, a, low, bn)
        if k:
            sh.capa(f"CWS{k}P_{t}", x0 - 200 - 60 * k, y0 - 40, "1f", f"d1p{k}_{tag}")
            sh.capa(f"CWS{k}N_{t}", x0 - 200 - 60 * k, y0 + 80, "1f", f"d1n{k}_{tag}")
    sh.mos("pfet", f"MRP1_{t}", x0 + 200, y0 - 40, W["rp1"], bp, b, vin, bp)
    sh.mos("nfet", f"MRN1_{t}", x0 + 200, y0 + 80, W["rn1"], bn, b, "gnd", bn)
    sh.mos("pfet", f"MRNQ_{t}", x0 + 360, y0 + 80, W["rnq"], bn, a, "gnd", "gnd")
    sh.mos("pfet", f"MRIU_{t}", x0 + 520, y0 - 40, W["riu"], bot, a, vin, BODY["p"] or vin)
    sh.mos("nfet", f"MRID_{t}", x0 + 520, y0 + 80, W["rid"], bot, a, "gnd", vin if BODY["n"] else "gnd")
    sh.mos("pfet", f"MRIQ_{t}", x0 + 680, y0 + 80, W["riq"], "gnd", b, bot, BODY["p"] or vin)
    sh.mim(f"CRBP_{t}", x0 + 840, y0 - 40, SIDE["ring"], bp, bot)
    sh.mim(f"CRBN_{t}", x0 + 940, y0 - 40, SIDE["ring"], bn, bot)
    sh.text(f"D1 {W['d1p']:g}/{W['d1n']:g} um: sets the edge rate, nmos doubled so falling edges keep up\n"
            f"Mp1 {W['rp1']:g}, Mn1 {W['rn1']:g}, pmos assist {W['rnq']:g} um: rail precharge\n"
            f"inverter {W['riu']:g} p, {W['rid']:g} n, {W['riq']:g} p pull-down: moves the bottom plate within an edge\n"
            "inverter bodies forward biased by VIN (nmos p-well at vina, pmos n-well at gnd),\n"
            "because the lvt nmos at a 0.6 V gate cannot pull 6 pF down in time\n"
            f"C {cap(SIDE['ring'])} pF: own rails, so the pump never loads the ring.\n"
            "With 3 pF the ring decays at tt 0.30 V, the phase load eats the boost", x0, y0 + 150)
    return bp, bn, bot


def drive_tripler(sh, x0, y0, tag, a, b, cp, vin, reset):
    bp, bn, bot = f"dbp_{tag}", f"dbn_{tag}", f"dbot_{tag}"
    t = tag.upper()
    sh.text("D2 replica driver and pump bootstrap", x0, y0 - 130, 0.25)
    sh.mos("pfet", f"MD2P_{t}", x0 + 40, y0 - 40, W["d2p"], cp, a, bp, bp)
    sh.mos("nfet", f"MD2N_{t}", x0 + 40, y0 + 80, W["d2n"], cp, a, bn, bn)
    sh.mos("pfet", f"MDP1_{t}", x0 + 200, y0 - 40, W["dp1"], bp, b, vin, bp)
    sh.mos("nfet", f"MDN1_{t}", x0 + 200, y0 + 80, W["dn1"], bn, b, "gnd", bn)
    sh.mos("pfet", f"MDNQ_{t}", x0 + 360, y0 + 80, W["dnq"], bn, a, "gnd", "gnd")
    sh.mos("pfet", f"MDIU_{t}", x0 + 520, y0 - 40, W["diu"], bot, a, vin, BODY["p"] or vin)
    sh.mos("nfet", f"MDID_{t}", x0 + 520, y0 + 80, W["did"], bot, a, "gnd", vin if BODY["n"] else "gnd")
    sh.mos("pfet", f"MDIQ_{t}", x0 + 680, y0 + 80, W["diq"], "gnd", b, bot, BODY["p"] or vin)
    sh.mim(f"CDBP_{t}", x0 + 840, y0 - 40, SIDE["drive"], bp, bot)
    sh.mim(f"CDBN_{t}", x0 + 940, y0 - 40, SIDE["drive"], bn, bot)
    sh.text(f"D2 {W['d2p']:g}/{W['d2n']:g} um: drives a 3 pF flying cap\n"
            f"Mp1 {W['dp1']:g}, Mn1 {W['dn1']:g}, pmos assist {W['dnq']:g} um: rail precharge\n"
            f"inverter {W['diu']:g} p, {W['did']:g} n, {W['diq']:g} p pull-down: carries the pump charge, bodies forward biased by VIN\n"
            f"C {cap(SIDE['drive'])} pF: matches the flying caps", x0, y0 + 150)
    if reset:
        sh.mos("nfet", f"MDRS_{t}", x0 + 1080, y0 + 80, W["drs"], bn, "runb", "gnd", bn)
    return bp, bn, bot


def parasitics(sh, x0, y0, tag, nodes, bottoms):
    t = tag.upper()
    sh.text("parasitic estimates", x0, y0 - 130, 0.25)
    x = x0
    for k, (node, value) in enumerate(bottoms):
        sh.capa(f"CPB{k}_{t}", x, y0 - 40, value, node)
        x += 60
    for k, node in enumerate(nodes):
        sh.capa(f"CW{k}_{t}", x, y0 - 40, "3f", node)
        x += 60


def cap(side):
    return round(2e-3 * side * side, 2)


def clamps(sh, x, y, tag, bn_p, bn_n, bp_p, bp_n, w):
    sh.text("cross-coupled N_bn clamps", x, y - 130, 0.25)
    sh.mos("pfet", f"MCL{tag}_P", x + 40, y - 40, w, bn_p, bn_n, "gnd", "gnd")
    sh.mos("pfet", f"MCL{tag}_N", x + 200, y - 40, w, bn_n, bn_p, "gnd", "gnd")
    sh.text(f"{w:g} um: gated by a rail, so no phase load. N-well at gnd for a lower threshold", x, y + 60)


def btro():
    sh = Sheet("runt_btro_cell", "bootstrapped ring delay cell")
    ports = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("opin", "cpp"),
             ("opin", "cpn"), ("ipin", "run"), ("ipin", "runb"), ("iopin", "vina"), ("iopin", "gnd")]
    for n, (kind, net) in enumerate(ports, 1):
        sh.port(kind, n, 60, -1300 + 30 * n, net)
    rails = {}
    for k, (tag, a, b, out, cp) in enumerate((("p", "inn", "inp", "outp", "cpp"), ("n", "inp", "inn", "outn", "cpn"))):
        y = -1100 + 700 * k
        sh.text(f"---- {out} half (input {a}, precharge {b}) ----", 300, y - 200, 0.3)
        rails[tag] = ring_tripler(sh, 300, y, tag, a, b, out, "vina")
        dr = drive_tripler(sh, 300, y + 300, tag, a, b, cp, "vina", True)
        bp, bn, bot = rails[tag]
        x = 1500
        sh.text("hold and kick-start", x, y - 130, 0.25)
        sh.mos("nfet", f"MRSN_{tag.upper()}", x + 40, y + 80, W["rsn"], bn, "runb", "gnd", bn)
        sh.mos("pfet", f"MRSP_{tag.upper()}", x + 200, y - 40, W["rsp"], bp, "run", "vina", bp)
        sh.mim(f"CKN_{tag.upper()}", x + 340, y - 40, SIDE["kick"], bn, "runb")
        sh.mim(f"CKP_{tag.upper()}", x + 440, y - 40, SIDE["kick"], bp, "run")
        sh.text(f"resets {W['rsn']:g}/{W['rsp']:g} um: rails at 0 and VIN while run is low\n"
                f"kick {cap(SIDE['kick'])} pF: release edges boost the rails for the first edges", x, y + 150)
        parasitics(sh, 1500, y + 300, tag, [bp, bn, out, cp, dr[0], dr[1]],
                   [(bot, bottom_plate(SIDE["ring"], 2)), (dr[2], bottom_plate(SIDE["drive"], 2))])
        sh.diode(f"DDNW_{tag.upper()}", 1500, y + 450, "gnd", bp, 200, 60)
        sh.diode(f"DDNWD_{tag.upper()}", 1600, y + 450, "gnd", dr[0], 200, 60)
    y = 400
    clamps(sh, 1200, y, "R", "rbn_p", "rbn_n", "rbp_p", "rbp_n", W["rcl"])
    clamps(sh, 1500, y, "D", "dbn_p", "dbn_n", "dbp_p", "dbp_n", W["dcl"])
    sh.text("---- keeper and hold ----", 300, y - 200, 0.3)
    sh.mos("pfet", "MKP_P", 340, y - 40, W["kp"], "outp", "outn", rails["p"][0], rails["p"][0])
    sh.mos("nfet", "MKN_P", 340, y + 80, W["kn"], "outp", "outn", rails["p"][1], rails["p"][1])
    sh.mos("pfet", "MKP_N", 500, y - 40, W["kp"], "outn", "outp", rails["n"][0], rails["n"][0])
    sh.mos("nfet", "MKN_N", 500, y + 80, W["kn"], "outn", "outp", rails["n"][1], rails["n"][1])
    sh.mos("pfet", "MHP", 700, y - 40, W["hp"], "outp", "run", rails["p"][0], rails["p"][0])
    sh.mos("nfet", "MHN", 700, y + 80, W["hn"], "outn", "runb", rails["n"][1], rails["n"][1])
    sh.text(f"keeper {W['kp']:g}/{W['kn']:g} um: locks the two single-ended rings in anti-phase.\n"
            "At 0.42/1 and 2/4 um they drifted together and the boost was lost\n"
            f"hold {W['hp']:g}/{W['hn']:g} um: Out+ high, Out- low while run is low", 300, y + 150)
    # the kick caps have their met3 plates on run and runb, two on each line
    kick_plates = 12.4e-3 * SIDE["kick"] ** 2 + 41e-3 * 4 * SIDE["kick"]
    sh.capa("CW_RUN", 900, y - 40, f"{2 + 2 * kick_plates:.1f}f", "run")
    sh.capa("CW_RUNB", 960, y - 40, f"{2 + 2 * kick_plates:.1f}f", "runb")
    sh.save(f"{OUT}/runt_btro_cell.sch")


def bankb():
    sh = Sheet("runt_bankb_cell", "bank B replica drivers and bootstrap")
    ports = [("ipin", "inp"), ("ipin", "inn"), ("opin", "cpp"), ("opin", "cpn"), ("iopin", "vinb"), ("iopin", "gnd")]
    for n, (kind, net) in enumerate(ports, 1):
        sh.port(kind, n, 60, -1300 + 30 * n, net)
    for k, (tag, a, b, cp) in enumerate((("p", "inn", "inp", "cpp"), ("n", "inp", "inn", "cpn"))):
        y = -1100 + 500 * k
        sh.text(f"---- {cp} half (input {a}, precharge {b}) ----", 300, y - 200, 0.3)
        dr = drive_tripler(sh, 300, y, tag, a, b, cp, "vinb", False)
        parasitics(sh, 1500, y, tag, [cp, dr[0], dr[1]], [(dr[2], bottom_plate(SIDE["drive"], 2))])
        sh.diode(f"DDNWD_{tag.upper()}", 1500, y + 150, "gnd", dr[0], 200, 60)
    clamps(sh, 300, 200, "D", "dbn_p", "dbn_n", "dbp_p", "dbp_n", W["dcl"])
    sh.save(f"{OUT}/runt_bankb_cell.sch")


btro()
bankb()
