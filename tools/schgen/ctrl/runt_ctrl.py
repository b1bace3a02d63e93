# ----------------------------------------------------------------------------
# runt_ctrl.py  writes the control block schematic
# ----------------------------------------------------------------------------
import sys
from schgen import Sheet
WP = float(sys.argv[1]) if len(sys.argv) > 1 else 2
WN = float(sys.argv[2]) if len(sys.argv) > 2 else 1.5
s = Sheet()
L = s.lines
s.text(40, -900, "--- ports ---", 0.25)
y = -860
for kind, name, net in [("iopin", "p1", "vin"), ("iopin", "p2", "vina"), ("iopin", "p3", "vinb"),
                        ("iopin", "p4", "vout"), ("ipin", "p5", "en"), ("ipin", "p6", "range"),
                        ("ipin", "p7", "stop"), ("opin", "p8", "run"), ("opin", "p9", "runb"),
                        ("iopin", "p10", "gnd")]:
    s.pin(kind, name, 60, y, net)
    y += 30
s.text(40, y + 10, "vout is not used: every gate runs from en,\nso the cell draws nothing from VOUT.")

# S_A
s.text(300, -900, "--- S_A, VIN to VIN_A ---", 0.25)
for k in range(3):
    s.mos(f"MA{k+1}", "nfet_01v8", 340 + 160 * k, -800, 100, 0.15, "vin", "en", "vina", "gnd")
s.text(300, -740, "3 x W 100 um: about 3 ohm at every corner,\n"
       "under 10 mV at a 2 mA ring edge. Gate on the en pin,\nso S_A closes and opens with EN itself.")

# S_B
s.text(300, -640, "--- S_B, VIN to VIN_B ---", 0.25)
for k in range(4):
    s.mos(f"MB{k+1}", "nfet_01v8", 340 + 160 * k, -540, 100, 0.15, "vin", "range_gate", "vinb_mid", "gnd")
s.res("R2", "res_high_po_0p35", 1000, -540, 160, "range", "range_gate", "gnd")
for k in range(4):
    s.mos(f"MB{k+5}", "nfet_01v8", 340 + 160 * k, -420, 100, 0.15, "vinb_mid", "en", "vinb", "gnd")
s.text(300, -360, "EN AND RANGE as two series switches, each gate on its own pin.\n"
       "Both gates are then driven hard to 0 with no supply present.\n"
       "The RANGE half sits on the VIN side: its channel then stays at VIN\n"
       "when EN switches, so no charge is kicked back into the range pin.\n"
       "2 x 4 x W 100 um: about 5 ohm in series.\n"
       "R2 (150 kohm) slows the RANGE gates to about 90 ns. Bank B then\n"
       "charges gently when RANGE is set while running, and its channel\n"
       "charge does not kick en above ven.")

# delay
s.text(1060, -900, "--- RUN delay ---", 0.25)
s.res("R1", "res_high_po_0p35", 1100, -800, 600, "en", "dly", "gnd")
s.mim("C1", 1220, -800, 28.3, 28.3, "dly", "gnd")
s.mos("MR1", "pfet_01v8_lvt", 1340, -800, 0.42, 1, "en", "en", "dly", "en")
s.text(1060, -740, "R 600 um of 0.35 um poly (about 0.56 Mohm) with 1.6 pF:\n"
       "RUN follows EN by about 1 us. MR1 dumps dly into en\n"
       "when EN falls, so a short low pulse still restarts the delay.\n"
       "C1 has its met3 plate on gnd, so it needs no bottom-plate estimate.")

# Schmitt trigger
s.text(1060, -640, "--- threshold ---", 0.25)
s.mos("MP1", "pfet_01v8", 1100, -480, WP, 0.5, "hold", "dly", "en", "en")
s.mos("MN2", "nfet_01v8", 1100, -380, 1, 0.5, "hold", "dly", "sn", "gnd")
s.mos("MN1", "nfet_01v8", 1100, -280, 1, 0.5, "sn", "dly", "gnd", "gnd")
s.mos("MN3", "nfet_01v8", 1260, -380, 0.42, 0.15, "en", "hold", "sn", "gnd")
s.text(1060, -220, "One inverting stage only: with dly at 0, MP1 pulls hold\n"
       "up with en at power-up, which keeps RUN low.\n"
       "MN3 feedback snaps hold low as dly ramps up. The PMOS side has\n"
       "no stack, because a floating stack node is pulled 0.7 V below\n"
       "ground by the n-well when EN falls.\n"
       "L 0.5 um limits the crowbar current through the threshold.")

# logic rail
s.text(1580, -1160, "--- logic rail, EN less one threshold ---", 0.25)
s.mos("ML1", "nfet_01v8", 1620, -1080, 4, 0.5, "en", "en", "vlog", "gnd")
s.mos("ML2", "nfet_01v8", 1780, -1080, 0.42, 8, "vlog", "vlog", "gnd", "gnd")
s.mim("C2", 1940, -1080, 31.6, 31.6, "vlog", "gnd")
s.text(1580, -1020, "ML1 drops one threshold from EN and the long ML2 bleeds it, so the\n"
       "rail sits at 0.84 V (ss_cold) to 1.18 V (ff_hot). A gate at RUN then\n"
       "never sees more than 1.98 V against a ring phase at -0.40 V.\n"
       "C2 (2 pF) supplies the edges of both lines.")
# RUN gate
s.text(1580, -900, "--- RUN = NOR(hold, stop) ---", 0.25)
s.mos("MP4", "pfet_01v8_lvt", 1620, -800, 8, 0.35, "run_mid", "hold", "vlog", "vlog")
s.mos("MP5", "pfet_01v8_lvt", 1620, -680, 8, 0.35, "run", "stop", "run_mid", "vlog")
s.mos("MN4", "nfet_01v8", 1620, -560, 4, 0.15, "run", "hold", "gnd", "gnd")
s.mos("MN5", "nfet_01v8", 1780, -560, 4, 0.15, "run", "stop", "gnd", "gnd")
s.mos("MR2", "pfet_01v8_lvt", 1780, -800, 1, 0.35, "vlog", "vlog", "run", "vlog")
s.text(1580, -480, "Lvt pfets of W 8 um: the rail is only about 1 V, and\n"
       "RUN and RUNB carry a few pF of ring gates and kick caps.\n"
       "MN5 takes stop straight to RUN, one gate delay.\n"
       "MR2 lets RUN follow the rail down when EN falls.")
# RUNB
s.text(1940, -900, "--- RUNB = NOT RUN ---", 0.25)
s.mos("MP6", "pfet_01v8_lvt", 1980, -800, 8, 0.35, "runb", "run", "vlog", "vlog")
s.mos("MN6", "nfet_01v8", 1980, -680, 4, 0.15, "runb", "run", "gnd", "gnd")
s.text(1940, -620, "RUNB is high only while the rail exists:\n"
       "with EN low the ring has no supply either.")
# parasitics
s.text(1580, -380, "--- wire load estimates ---", 0.25)
for k, net in enumerate(["dly", "range_gate", "sn", "hold", "run_mid", "vlog"]):
    s.capa(f"CW{k+1}", 1620 + 100 * k, -300, "3f", net, "gnd")
s.capa("CW7", 2220, -300, "10f", "vinb_mid", "gnd")
s.write(sys.argv[3] if len(sys.argv) > 3 else "/work/main/xschem/runt_ctrl.sch",
        "--------------------------------------------------------------\n"
        " runt_ctrl.sch   power gates and ring run logic\n"
        "--------------------------------------------------------------")
