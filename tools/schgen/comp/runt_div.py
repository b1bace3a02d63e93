# ----------------------------------------------------------------------------
# runt_div.py  writes the divider schematic
# ----------------------------------------------------------------------------
import sys
from schgen import *

ct_side = float(sys.argv[1]) if len(sys.argv) > 1 else 29.0
cb_side = float(sys.argv[2]) if len(sys.argv) > 2 else 38.7
r_len = float(sys.argv[3]) if len(sys.argv) > 3 else 8000
SW_W = float(sys.argv[4]) if len(sys.argv) > 4 else 8.0

s = Sheet("runt_div", "One-third divider for the comparator tap")
s.ports([("io", "vout"), ("out", "tap"), ("in", "en"), ("io", "gnd")])

s.group("Resistive leg", [
    res("R1", "vout", "tap", 0.35, 2 * r_len, body="vout"),
    res("R2", "tap", "sw", 0.35, r_len),
], note=f"24 Mohm at tt, 75 nA at 1.8 V. R1 lies over an n-well tied to vout, so its poly "
        "capacitance adds to C1 instead of making the tap lag")

s.group("Speed-up capacitors", [
    mim("C1", "tap", "vout", ct_side, ct_side),
    mim("C2", "tap", "sw", cb_side, cb_side),
], note="C1 1.2 pF and C2 3 pF give a top share of 0.348 at tt (0.341 to 0.353 over corners), "
        "so the tap leads on a fast rise. C2 sits across R2 rather than to gnd, so the tap is mostly "
        "restored by charge sharing when en rises")

s.group("Enable switch", [
    nmos("M1", "sw", "en", "gnd", SW_W, 0.25),
], note=f"W {SW_W:g} um, about 100 ohm, so the switch adds no pole below 100 MHz")

s.group("Parasitic estimates", [
    cap("C3", "vout", f"{bottom_plate(ct_side, ct_side):.1f}f"),
    cap("C4", "sw", f"{bottom_plate(cb_side, cb_side):.1f}f"),
    cap("C5", "tap", "3f"),
    cap("C7", "sw", "2f"),
], note="MIM bottom plates on met3 and wire loads")

s.write(sys.argv[5] if len(sys.argv) > 5 else "runt_div.sch", "comp/runt_div.py")
