# ----------------------------------------------------------------------------
# runt_comp.py  writes the comparator schematic
# ----------------------------------------------------------------------------
import sys
from schgen import *

s = Sheet("runt_comp", "Self-biased hysteretic comparator with supply mask")
s.ports([("io", "vout"), ("in", "tap"), ("in", "vref"), ("in", "en"), ("out", "stop"), ("io", "gnd")])

s.group("Bias core", [
    nmos("M1", "nb", "nb", "vgnd", 1, 2),
    nmos("M2", "pb", "nb", "rs", 8, 2),
    res("R1", "rs", "vgnd", 0.35, 6600),
    pmos("M3", "pb", "pb", "vout", 4, 2),
    pmos("M4", "nb", "pb", "vout", 4, 2),
], note="Beta multiplier in weak inversion, M2 eight times M1, R1 6.6 Mohm: one unit is 11 nA at tt. "
        "nfet W 1 L 2 and pfet W 4 L 2 carry one unit below")

s.group("Start-up", [
    nmos("M5", "pb", "kick", "vgnd", 0.42, 1),
    nmos("M6", "kick", "nb", "vgnd", 0.42, 1),
    pmos("M7", "kick", "en", "vout", 0.42, 1),
    mim("C1", "kick", "vout", 5, 5),
], note="kick is set to vout while en is low and follows a vout ramp through C1 (50 fF), so M5 starts "
        "the bias on either event. M6 clears kick once nb is up, and the mask waits for that")

s.group("Input stage", [
    nmos("M8", "d", "tap", "t", 16, 1),
    nmos("M9", "a", "vref", "t", 16, 1),
    pmos("M10", "d", "d", "vout", 4, 4),
    pmos("M11", "a", "d", "vout", 4, 4),
    nmos("M12", "t", "nb", "vgnd", 6, 2),
    nmos("M13", "t", "bb", "tb", 0.42, 0.15),
    nmos("M14", "tb", "nb", "vgnd", 15, 2),
    nmos("M15", "a", "a", "t", 1, 0.5),
    nmos("M16", "d", "stop", "hs", 0.42, 0.15),
    nmos("M17", "hs", "nb", "vgnd", 0.42, 12),
], note="M8-M9 W 16 L 1, wide so the tail keeps 0.1 V at ss_cold. M10-M11 W 4 L 4 set most of the "
        "offset (pfet mismatch is 5.9 mV um). M12 six units idle, M14 fifteen more while bb is high "
        "(ring running). M15 limits a to about 0.75 V so a restart needs a short swing. Hysteresis comes "
        "from the boost turning off and from M16-M17 while stop is high")

s.group("Second stage and output", [
    nmos("M18", "b", "a", "vgnd", 1, 0.5),
    pmos("M19", "b", "pb", "vout", 1.5, 1),
    pmos("M20", "c", "b", "vout", 0.42, 0.5),
    nmos("M21", "c", "b", "gnd", 1, 0.15),
    pmos("M22", "bb", "c", "vout", 0.42, 0.15),
    nmos("M23", "bb", "c", "gnd", 0.42, 0.15),
    pmos("M24", "x1", "bb", "vout", 2, 0.15),
    pmos("M25", "stop", "nok", "x1", 2, 0.15),
    nmos("M26", "stop", "bb", "gnd", 0.42, 0.15),
    nmos("M27", "stop", "nok", "gnd", 0.42, 0.15),
], note="M19 about two units (22 nA at tt). M20-M21 switch low so b travels little on a restart. "
        "M24-M27 form stop = not bb and not nok, sized for 20 fF of gate load")

s.group("Supply-valid detector", [
    pmos("M28", "v1", "v1", "vout", 1, 4),
    nmos("M29", "v1", "vref", "tv", 4, 1),
    nmos("M30", "tv", "nb", "vgnd", 0.42, 3.4),
    pmos("M31", "v", "v1", "vout", 1, 4),
    pmos("M32", "v", "v1", "vout", 1, 4),
    nmos("M33", "v", "nb", "vgnd", 0.42, 13.6),
    nmos("M34", "tv", "nok", "tw", 0.42, 0.15),
    nmos("M35", "tw", "nb", "vgnd", 3, 2),
], note="Replica of one input branch at about its running density, compared with M33 through M31-M32. "
        "M34-M35 run the replica at full current until the mask opens, so v rises quickly on a fast "
        "ramp, and then drop out. The detector costs 4 nA idle")

s.group("Mask and enable", [
    pmos("M36", "kickb", "kick", "vout", 0.42, 0.15),
    nmos("M37", "kickb", "kick", "gnd", 0.42, 0.15),
    pmos("M38", "nok", "v", "vout", 0.42, 1),
    pmos("M39", "nok", "kickb", "vout", 0.42, 0.15),
    pmos("M40", "nok", "en", "vout", 0.42, 0.15),
    nmos("M41", "nok", "v", "n1", 1, 0.15),
    nmos("M42", "n1", "kickb", "n2", 0.42, 0.15),
    nmos("M43", "n2", "en", "gnd", 0.42, 0.15),
    nmos("M44", "vgnd", "en", "gnd", 2, 0.5),
], note="nok is low only with v high, the bias up and en high. M44 cuts every analog branch when en is low, "
        "and the gates that drive stop sit on gnd so stop stays low")

nodes = ["nb", "pb", "rs", "kick", "d", "a", "t", "tb", "hs", "b", "c", "bb", "x1",
         "v1", "tv", "tw", "v", "kickb", "nok", "n1", "n2", "vgnd"]
s.group("Parasitic estimates", [
    cap("C2", "vout", f"{bottom_plate(5, 5):.2f}f"),
] + [cap(f"C{3 + i}", n, "2f") for i, n in enumerate(nodes)],
    note="C2 is the met3 bottom plate of C1, the others are wire loads")

s.write(sys.argv[1] if len(sys.argv) > 1 else "runt_comp.sch", "comp/runt_comp.py")
