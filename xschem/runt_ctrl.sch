v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_ctrl.sch   input switches, output switch, start and hold
--------------------------------------------------------------} 40 -1400 0 0 0.3 0.3 {}
T {Ports} 40 -1260 0 0 0.3 0.3 {}
C {iopin.sym} 60 -1200 0 0 {name=p1 lab=vin}
C {iopin.sym} 60 -1170 0 0 {name=p2 lab=vina}
C {iopin.sym} 60 -1140 0 0 {name=p3 lab=vinb}
C {iopin.sym} 60 -1110 0 0 {name=p4 lab=vout}
C {iopin.sym} 60 -1080 0 0 {name=p5 lab=vout_p}
C {ipin.sym} 60 -1050 0 0 {name=p6 lab=en}
C {ipin.sym} 60 -1020 0 0 {name=p7 lab=range}
C {ipin.sym} 60 -990 0 0 {name=p8 lab=stop}
C {ipin.sym} 60 -975 0 0 {name=p12 lab=ready}
C {opin.sym} 60 -960 0 0 {name=p9 lab=hold}
C {opin.sym} 60 -930 0 0 {name=p10 lab=start}
C {iopin.sym} 60 -900 0 0 {name=p11 lab=gnd}
T {EN and RANGE drive gates only. The start delay
charges once from EN on its rising edge, and
everything that switches in regulation runs from VOUT.} 40 -840 0 0 0.2 0.2 {}

T {S_A, VIN to VIN_A} 300 -1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -1160 0 0 {name=MA1 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1160 0 0 {name=MA2 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -1160 0 0 {name=MA3 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -1190 680 -1190 {lab=vin}
N 360 -1130 680 -1130 {lab=vina}
N 320 -1160 320 -1120 {lab=en_gate}
N 480 -1160 480 -1120 {lab=en_gate}
N 640 -1160 640 -1120 {lab=en_gate}
N 320 -1120 640 -1120 {lab=en_gate}
C {lab_pin.sym} 360 -1190 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 680 -1130 0 1 {name=l2 lab=vina}
C {lab_pin.sym} 320 -1120 0 0 {name=l3 lab=en_gate}
C {lab_pin.sym} 360 -1160 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 520 -1160 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 680 -1160 0 1 {name=l6 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -1160 0 0 {name=R3 L=400 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 800 -1190 0 0 {name=l81 lab=en}
C {lab_pin.sym} 800 -1130 0 0 {name=l82 lab=en_gate}
C {lab_pin.sym} 780 -1160 0 0 {name=l83 lab=gnd}
T {3 x W 100 um, about 3 ohm: under 10 mV
at the largest ring edge current. R3 (about
370 kohm) feeds the S_A and S_B gates from EN,
so the VIN_A ripple that couples into their
gates is not drawn from the EN pin (14 nA of
mean current at ff_hot without it, 1.4 nA with).} 300 -1080 0 0 0.2 0.2 {}

T {S_B, VIN to VIN_B} 300 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -880 0 0 {name=MB1 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -880 0 0 {name=MB2 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -880 0 0 {name=MB3 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -880 0 0 {name=MB4 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -910 840 -910 {lab=vin}
N 360 -850 840 -850 {lab=vinb_mid}
N 320 -880 320 -840 {lab=range_gate}
N 480 -880 480 -840 {lab=range_gate}
N 640 -880 640 -840 {lab=range_gate}
N 800 -880 800 -840 {lab=range_gate}
N 320 -840 800 -840 {lab=range_gate}
C {lab_pin.sym} 360 -910 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 840 -850 0 1 {name=l8 lab=vinb_mid}
C {lab_pin.sym} 320 -840 0 0 {name=l9 lab=range_gate}
C {lab_pin.sym} 360 -880 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 520 -880 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 680 -880 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 840 -880 0 1 {name=l13 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -740 0 0 {name=MB5 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -740 0 0 {name=MB6 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -740 0 0 {name=MB7 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -740 0 0 {name=MB8 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 360 -770 840 -770 {lab=vinb_mid}
N 360 -710 840 -710 {lab=vinb}
N 320 -740 320 -700 {lab=en_gate}
N 480 -740 480 -700 {lab=en_gate}
N 640 -740 640 -700 {lab=en_gate}
N 800 -740 800 -700 {lab=en_gate}
N 320 -700 800 -700 {lab=en_gate}
C {lab_pin.sym} 360 -770 0 0 {name=l14 lab=vinb_mid}
C {lab_pin.sym} 840 -710 0 1 {name=l15 lab=vinb}
C {lab_pin.sym} 320 -700 0 0 {name=l16 lab=en_gate}
C {lab_pin.sym} 360 -740 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 520 -740 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 680 -740 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 840 -740 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -880 0 0 {name=R2 L=160 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 960 -910 0 0 {name=l21 lab=range}
C {lab_pin.sym} 960 -850 0 0 {name=l22 lab=range_gate}
C {lab_pin.sym} 940 -880 0 0 {name=l23 lab=gnd}
T {EN and RANGE as two series switches, each with its gate on
its own pin, so both are driven hard to 0 when no supply exists.
The RANGE half sits on the VIN side, where its channel stays at
VIN while EN switches. R2 (150 kohm) slows the RANGE gates to
about 90 ns, so bank B charges gently when RANGE changes in use.} 300 -660 0 0 0.2 0.2 {}

T {Output switch} 1060 -1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1160 0 0 {name=MO1 L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1190 0 1 {name=l24 lab=vout_p}
C {lab_pin.sym} 1120 -1130 0 1 {name=l25 lab=vout}
C {lab_pin.sym} 1080 -1160 0 0 {name=l26 lab=swg}
C {lab_pin.sym} 1120 -1160 0 1 {name=l27 lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1160 0 0 {name=MW1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -1190 0 1 {name=l28 lab=vout}
C {lab_pin.sym} 1240 -1160 0 0 {name=l29 lab=vout_p}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -1160 0 0 {name=MW2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -1190 0 1 {name=l30 lab=vout_p}
C {lab_pin.sym} 1360 -1160 0 0 {name=l31 lab=vout}
N 1280 -1130 1400 -1130 {lab=nw}
N 1280 -1160 1280 -1130 {lab=nw}
N 1400 -1160 1400 -1130 {lab=nw}
C {lab_pin.sym} 1340 -1130 0 0 {name=l32 lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -1190 0 0 {name=MG1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -1110 0 0 {name=MG2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 -1160 1540 -1150 {lab=swg}
N 1500 -1190 1500 -1150 {lab=en}
N 1500 -1150 1500 -1110 {lab=en}
C {lab_pin.sym} 1540 -1220 0 1 {name=l33 lab=vout}
C {lab_pin.sym} 1540 -1190 0 1 {name=l34 lab=nw}
C {lab_pin.sym} 1500 -1150 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1540 -1150 0 1 {name=l36 lab=swg}
C {lab_pin.sym} 1540 -1140 0 1 {name=l283 lab=gm}
C {lab_pin.sym} 1540 -1080 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 1540 -1110 0 1 {name=l38 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1190 0 0 {name=MG3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -1220 0 1 {name=l180 lab=nw}
C {lab_pin.sym} 1620 -1190 0 0 {name=l181 lab=ok}
C {lab_pin.sym} 1660 -1160 0 1 {name=l182 lab=swg}
C {lab_pin.sym} 1660 -1190 0 1 {name=l183 lab=nw}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -1080 0 0 {name=MG4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -1110 0 1 {name=l184 lab=swg}
C {lab_pin.sym} 1620 -1080 0 0 {name=l185 lab=ok}
C {lab_pin.sym} 1660 -1050 0 1 {name=l186 lab=gm}
C {lab_pin.sym} 1660 -1080 0 1 {name=l187 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1190 0 0 {name=MG5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1220 0 1 {name=l188 lab=nw}
C {lab_pin.sym} 1740 -1190 0 0 {name=l189 lab=clb}
C {lab_pin.sym} 1780 -1160 0 1 {name=l250 lab=ok}
C {lab_pin.sym} 1780 -1190 0 1 {name=l251 lab=nw}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1080 0 0 {name=MG6 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1110 0 1 {name=l252 lab=ok}
C {lab_pin.sym} 1740 -1080 0 0 {name=l253 lab=clb}
C {lab_pin.sym} 1780 -1050 0 1 {name=l254 lab=gnd}
C {lab_pin.sym} 1780 -1080 0 1 {name=l255 lab=gnd}
T {MO1 opens with EN low and keeps a charged VOUT from draining
back through the stopped pump. Its n-well (nw) follows the higher
of VOUT and VOUT_P through MW1 and MW2, and the gate NAND runs
from nw, so the switch is off with VGS = 0 whichever side is high.
MW1 and MW2 are standard devices at L 1 um: with EN low the pump lets
VOUT_P fall to about 0.5 V, and lvt ones leaked 200 nA from a held
VOUT into it at ff_hot. MO1 closes only with EN high and ok high, and
ok (from nw) is high unless clb asks to keep the switch open, so it is
high from cold, when VOUT and clb are 0. MG1 (W 2 um) charges MO1's
gate (about 85 fF) from VOUT as EN falls, and MG3 then takes it to nw,
late because MG6 is weak (L 4 um). From nw alone, with VOUT and VOUT_P
equal and neither selector on, nw fell 0.57 V below them and forward
biased the well.} 1060 -1060 0 0 0.2 0.2 {}

T {Catch-up detector, from VOUT} 1880 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1180 0 0 {name=MC1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1210 0 1 {name=l190 lab=vout}
C {lab_pin.sym} 1880 -1180 0 0 {name=l191 lab=cg}
C {lab_pin.sym} 1920 -1150 0 1 {name=l192 lab=cg}
C {lab_pin.sym} 1920 -1180 0 1 {name=l193 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1080 0 0 {name=MC3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1110 0 1 {name=l194 lab=cg}
C {lab_pin.sym} 1880 -1080 0 0 {name=l195 lab=cg}
C {lab_pin.sym} 1920 -1050 0 1 {name=l196 lab=cs}
C {lab_pin.sym} 1920 -1080 0 1 {name=l197 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -1180 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2050 -1210 0 1 {name=l198 lab=vout_p}
C {lab_pin.sym} 2010 -1180 0 0 {name=l199 lab=cg}
C {lab_pin.sym} 2050 -1150 0 1 {name=l200 lab=cu}
C {lab_pin.sym} 2050 -1180 0 1 {name=l201 lab=vout_p}
C {sky130_fd_pr/nfet_01v8.sym} 2030 -1080 0 0 {name=MC4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2050 -1110 0 1 {name=l202 lab=cu}
C {lab_pin.sym} 2010 -1080 0 0 {name=l203 lab=cg}
C {lab_pin.sym} 2050 -1050 0 1 {name=l204 lab=cs4}
C {lab_pin.sym} 2050 -1080 0 1 {name=l205 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -1080 0 0 {name=MC9 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -1110 0 1 {name=l206 lab=cs}
C {lab_pin.sym} 2140 -1080 0 0 {name=l207 lab=sb}
C {lab_pin.sym} 2180 -1050 0 1 {name=l208 lab=cs2}
C {lab_pin.sym} 2180 -1080 0 1 {name=l209 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2290 -1080 0 0 {name=MC10 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 -1110 0 1 {name=l210 lab=cs2}
C {lab_pin.sym} 2270 -1080 0 0 {name=l211 lab=clb}
C {lab_pin.sym} 2310 -1050 0 1 {name=l212 lab=gnd}
C {lab_pin.sym} 2310 -1080 0 1 {name=l213 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -1180 0 0 {name=MC5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -1210 0 1 {name=l214 lab=cx}
C {lab_pin.sym} 2140 -1180 0 0 {name=l215 lab=cu}
C {lab_pin.sym} 2180 -1150 0 1 {name=l216 lab=gnd}
C {lab_pin.sym} 2180 -1180 0 1 {name=l217 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2290 -1180 0 0 {name=MC6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 -1210 0 1 {name=l218 lab=clb}
C {lab_pin.sym} 2270 -1180 0 0 {name=l219 lab=sb}
C {lab_pin.sym} 2310 -1150 0 1 {name=l220 lab=cx}
C {lab_pin.sym} 2310 -1180 0 1 {name=l221 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -1180 0 0 {name=MK1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -1210 0 1 {name=l222 lab=vout}
C {lab_pin.sym} 2400 -1180 0 0 {name=l223 lab=cl}
C {lab_pin.sym} 2440 -1150 0 1 {name=l224 lab=clb}
C {lab_pin.sym} 2440 -1180 0 1 {name=l225 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -1080 0 0 {name=MK2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -1110 0 1 {name=l226 lab=clb}
C {lab_pin.sym} 2400 -1080 0 0 {name=l227 lab=cl}
C {lab_pin.sym} 2440 -1050 0 1 {name=l228 lab=gnd}
C {lab_pin.sym} 2440 -1080 0 1 {name=l229 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -1180 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -1210 0 1 {name=l230 lab=vout}
C {lab_pin.sym} 2530 -1180 0 0 {name=l231 lab=clb}
C {lab_pin.sym} 2570 -1150 0 1 {name=l232 lab=cl}
C {lab_pin.sym} 2570 -1180 0 1 {name=l233 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -1080 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -1110 0 1 {name=l234 lab=cl}
C {lab_pin.sym} 2530 -1080 0 0 {name=l235 lab=clb}
C {lab_pin.sym} 2570 -1050 0 1 {name=l236 lab=gnd}
C {lab_pin.sym} 2570 -1080 0 1 {name=l237 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -1180 0 0 {name=MQ1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -1210 0 1 {name=l238 lab=vout}
C {lab_pin.sym} 2660 -1180 0 0 {name=l239 lab=en}
C {lab_pin.sym} 2700 -1150 0 1 {name=l240 lab=clb}
C {lab_pin.sym} 2700 -1180 0 1 {name=l241 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -1080 0 0 {name=MK3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -1110 0 1 {name=l284 lab=clb}
C {lab_pin.sym} 2660 -1080 0 0 {name=l285 lab=ok}
C {lab_pin.sym} 2700 -1050 0 1 {name=l286 lab=gnd}
C {lab_pin.sym} 2700 -1080 0 1 {name=l287 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 3070 -1080 0 0 {name=MC12 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3090 -1110 0 1 {name=l288 lab=cs4}
C {lab_pin.sym} 3050 -1080 0 0 {name=l289 lab=sb}
C {lab_pin.sym} 3090 -1050 0 1 {name=l290 lab=cs5}
C {lab_pin.sym} 3090 -1080 0 1 {name=l291 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1080 0 0 {name=MC13 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -1110 0 1 {name=l292 lab=cs5}
C {lab_pin.sym} 3180 -1080 0 0 {name=l293 lab=clb}
C {lab_pin.sym} 3220 -1050 0 1 {name=l294 lab=gnd}
C {lab_pin.sym} 3220 -1080 0 1 {name=l295 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2810 -1080 0 0 {name=MC7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2830 -1110 0 1 {name=l264 lab=cu}
C {lab_pin.sym} 2790 -1080 0 0 {name=l265 lab=start}
C {lab_pin.sym} 2830 -1050 0 1 {name=l266 lab=gnd}
C {lab_pin.sym} 2830 -1080 0 1 {name=l267 lab=gnd}
T {The switch stays open through start, whose precharge moves every
pump clock, and until the pump has refilled VOUT_P, which a held pump
leaks down by up to 0.9 V in 20 us at ff_hot. MC1 and MC3 are diodes
from VOUT and MC2 and MC4 copy them from VOUT_P, a common-gate
comparator, so cu rises once VOUT_P has caught up with VOUT. It draws
under 1 uA (MC3 and MC4 at L 8 um), only after start (sb) and until cl
is set (clb), so never in a steady state. From cold VOUT is 0, cu rises
with VOUT_P and the switch closes as before.

MC7 clears cu through start. MC5 sits at the ground end of the set
pair, because clb rising as EN falls lifted cu to 2.3 V through MC5's
channel when it was on top. MC5 and MC6 are W 0.42 um: MC6's gate edge
at the end of start lifts clb, still unpowered from cold. MK1 and MK2
keep cl, weak at L 4 um, and MQ1 (W 2 um) overrides both them and MK3
as EN falls (at W 0.42 um clb stuck midway and drew 5 uA). MK3 holds
clb at 0 from ok while VOUT is absent.

No detector node may be clamped to ground while EN is low, because
MC1, MC3 and MC4 would then draw from VOUT. For the same reason MC4
has its own enable pair (MC12, MC13): with a source shared with MC3,
10 nA ran from VOUT through MC2 into the discharged VOUT_P.} 1880 -1000 0 0 0.2 0.2 {}

T {Start one-shot} 1060 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -840 0 0 {name=R1 L=800 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 -870 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1100 -810 0 0 {name=l40 lab=dly}
C {lab_pin.sym} 1080 -840 0 0 {name=l41 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -840 0 0 {name=C1 model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l42 lab=dly}
C {lab_pin.sym} 1220 -810 0 0 {name=l43 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -840 0 0 {name=MD1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1320 -840 1320 -870 {lab=dly}
N 1320 -870 1360 -870 {lab=dly}
C {lab_pin.sym} 1320 -870 0 0 {name=l44 lab=dly}
C {lab_pin.sym} 1360 -810 0 1 {name=l45 lab=en}
C {lab_pin.sym} 1360 -840 0 1 {name=l46 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -880 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -800 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1500 -850 1500 -840 {lab=sa}
N 1500 -840 1500 -830 {lab=sa}
N 1460 -880 1460 -840 {lab=dly}
N 1460 -840 1460 -800 {lab=dly}
C {lab_pin.sym} 1500 -910 0 1 {name=l47 lab=en}
C {lab_pin.sym} 1500 -880 0 1 {name=l48 lab=en}
C {lab_pin.sym} 1460 -840 0 0 {name=l49 lab=dly}
C {lab_pin.sym} 1500 -840 0 1 {name=l50 lab=sa}
C {lab_pin.sym} 1500 -770 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 1500 -800 0 1 {name=l52 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -880 1580 -840 {lab=sa}
N 1580 -840 1580 -800 {lab=sa}
N 1500 -840 1580 -840 {lab=sa}
N 1620 -850 1620 -840 {lab=sb}
N 1620 -840 1620 -830 {lab=sb}
C {lab_pin.sym} 1620 -840 0 1 {name=l86 lab=sb}
C {lab_pin.sym} 1620 -910 0 1 {name=l87 lab=en}
C {lab_pin.sym} 1620 -880 0 1 {name=l88 lab=en}
C {lab_pin.sym} 1620 -770 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 1620 -800 0 1 {name=l90 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -880 0 0 {name=MS5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -800 0 0 {name=MS6 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 -880 1700 -840 {lab=sb}
N 1700 -840 1700 -800 {lab=sb}
N 1620 -840 1700 -840 {lab=sb}
N 1740 -850 1740 -840 {lab=start}
N 1740 -840 1740 -830 {lab=start}
C {lab_pin.sym} 1740 -840 0 1 {name=l91 lab=start}
C {lab_pin.sym} 1740 -910 0 1 {name=l92 lab=en}
C {lab_pin.sym} 1740 -880 0 1 {name=l93 lab=en}
C {lab_pin.sym} 1740 -770 0 1 {name=l94 lab=gnd}
C {lab_pin.sym} 1740 -800 0 1 {name=l95 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -740 0 0 {name=MS7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -770 0 1 {name=l256 lab=sb}
C {lab_pin.sym} 1980 -740 0 0 {name=l257 lab=enb}
C {lab_pin.sym} 2020 -710 0 1 {name=l258 lab=gnd}
C {lab_pin.sym} 2020 -740 0 1 {name=l259 lab=gnd}
T {MS7 holds sb at 0 while EN is low,
where it would float at about 0.5 V,
because the latch and the detector use it.
W 2 um so that sb, which carries the large
last stage, follows a 1 ns fall of EN rather
than discharging through MS3's well (0.58 V
forward without MS7). A wider MS3 would do
it too, but its gate couples sa below 0.} 2060 -760 0 0 0.2 0.2 {}
T {R1 (about 0.74 Mohm) and C1 (1.6 pF) hold start at EN's level for
about 0.8 us after EN rises, long after VIN_A has settled. The only
charge EN delivers is C1's and the three stages' gates, once. MD1 (lvt)
dumps dly into EN when EN falls, leaving about 0.5 V, so start lasts
0.34 us even after 0.2 us low. When EN falls in 1 ns, dly is still
at EN's level while sa is already at 0, and sa dips below 0 through
MS1's well. MD1 is W 4 um so that dly follows EN within a few ns
(2.04 V across MS1 and MS2 at W 1 um, 2.03 V at W 4 um). Three
stages give start a fall of a few ns, which the ring's release kick
needs: with one stage it fell in
0.5 us and the ring crept for 14 us at ss_cold. Each pfet sits on EN,
so its node follows a falling EN through its channel.} 1060 -740 0 0 0.2 0.2 {}

T {Hold, stop shifted down from VOUT} 1060 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MH1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MH2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -500 0 0 {name=MH3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=MH4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -500 1080 -460 {lab=stop}
N 1080 -460 1080 -420 {lab=stop}
N 1120 -470 1120 -460 {lab=holdb}
N 1120 -460 1120 -450 {lab=holdb}
N 1120 -460 1220 -460 {lab=holdb}
C {lab_pin.sym} 1220 -500 0 0 {name=l76 lab=stop}
N 1220 -460 1220 -420 {lab=holdb}
N 1260 -470 1260 -460 {lab=hold}
N 1260 -460 1260 -450 {lab=hold}
C {lab_pin.sym} 1080 -460 0 0 {name=l53 lab=stop}
C {lab_pin.sym} 1260 -460 0 1 {name=l54 lab=hold}
C {lab_pin.sym} 1170 -460 0 0 {name=l75 lab=holdb}
C {lab_pin.sym} 1120 -530 0 1 {name=l55 lab=hbx}
C {lab_pin.sym} 1120 -500 0 1 {name=l56 lab=vout}
C {lab_pin.sym} 1120 -390 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 1120 -420 0 1 {name=l58 lab=gnd}
C {lab_pin.sym} 1260 -530 0 1 {name=l59 lab=hd}
C {lab_pin.sym} 1260 -500 0 1 {name=l60 lab=gnd}
C {lab_pin.sym} 1260 -390 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 1260 -420 0 1 {name=l62 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -420 0 0 {name=MH5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 1 {name=l77 lab=hold}
C {lab_pin.sym} 1360 -420 0 0 {name=l78 lab=start}
C {lab_pin.sym} 1400 -420 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1400 -390 0 1 {name=l80 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -300 0 0 {name=MH6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l100 lab=hd}
C {lab_pin.sym} 1560 -300 0 0 {name=l101 lab=lat}
C {lab_pin.sym} 1600 -270 0 1 {name=l102 lab=hold}
C {lab_pin.sym} 1600 -300 0 1 {name=l103 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1710 -300 0 0 {name=MH7 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 -330 0 1 {name=l104 lab=vout}
C {lab_pin.sym} 1690 -300 0 0 {name=l105 lab=lat}
C {lab_pin.sym} 1730 -270 0 1 {name=l106 lab=hbx}
C {lab_pin.sym} 1730 -300 0 1 {name=l107 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -300 0 0 {name=MH8 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l108 lab=holdb}
C {lab_pin.sym} 1820 -300 0 0 {name=l109 lab=lat}
C {lab_pin.sym} 1860 -270 0 1 {name=l110 lab=gnd}
C {lab_pin.sym} 1860 -300 0 1 {name=l111 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1970 -300 0 0 {name=MH9 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1990 -330 0 1 {name=l260 lab=vout}
C {lab_pin.sym} 1950 -300 0 0 {name=l261 lab=start}
C {lab_pin.sym} 1990 -270 0 1 {name=l262 lab=hd}
C {lab_pin.sym} 1990 -300 0 1 {name=l263 lab=vout}
T {hold = stop or lat. MH6 is a second follower beside MH3, and MH1,
MH7, MH2 and MH8 make holdb a NOR of the two. MH9 cuts both followers
off while start is high, because the comparator can raise stop during
start, and MH3 against MH5 then drew about 50 uA from VOUT.} 1560 -220 0 0 0.2 0.2 {}
T {MH3 is a source follower, so hold rises to about 1.1 V, one
threshold below VOUT: the hold gates in the ring see hold against
a rail at -VIN and must stay under 1.98 V. Powered from VOUT, so
hold is 0 whenever VOUT is absent and a missing VOUT never holds
the ring. MH5 holds it at 0 through start, when VIN_A steps up
and VOUT is still absent. Without it the step coupled hold to
0.2 V, which turned the ring's run pull-down half on. L 0.5 um:
at L 0.15 um these devices leaked 37 nA from a held VOUT at ff_hot.} 1060 -340 0 0 0.2 0.2 {}

T {Re-enable latch, from VOUT} 40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -510 0 1 {name=l120 lab=vout}
C {lab_pin.sym} 80 -480 0 0 {name=l121 lab=en}
C {lab_pin.sym} 120 -450 0 1 {name=l122 lab=enb}
C {lab_pin.sym} 120 -480 0 1 {name=l123 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l124 lab=enb}
C {lab_pin.sym} 80 -400 0 0 {name=l125 lab=en}
C {lab_pin.sym} 120 -370 0 1 {name=l126 lab=gnd}
C {lab_pin.sym} 120 -400 0 1 {name=l127 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 230 -400 0 0 {name=MR5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -430 0 1 {name=l132 lab=latb}
C {lab_pin.sym} 210 -400 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 250 -370 0 1 {name=l134 lab=gnd}
C {lab_pin.sym} 250 -400 0 1 {name=l135 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -480 0 0 {name=MR4 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -510 0 1 {name=l136 lab=vout}
C {lab_pin.sym} 340 -480 0 0 {name=l137 lab=lat}
C {lab_pin.sym} 380 -450 0 1 {name=l138 lab=latb}
C {lab_pin.sym} 380 -480 0 1 {name=l139 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=MR6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -430 0 1 {name=l140 lab=latb}
C {lab_pin.sym} 340 -400 0 0 {name=l141 lab=lat}
C {lab_pin.sym} 380 -370 0 1 {name=l142 lab=gnd}
C {lab_pin.sym} 380 -400 0 1 {name=l143 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=MR10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l148 lab=lat}
C {lab_pin.sym} 80 -220 0 0 {name=l149 lab=ready}
C {lab_pin.sym} 120 -190 0 1 {name=l150 lab=gnd}
C {lab_pin.sym} 120 -220 0 1 {name=l151 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 230 -220 0 0 {name=MR11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -250 0 1 {name=l156 lab=lat}
C {lab_pin.sym} 210 -220 0 0 {name=l157 lab=sb}
C {lab_pin.sym} 250 -190 0 1 {name=l158 lab=gnd}
C {lab_pin.sym} 250 -220 0 1 {name=l159 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=MR9 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l160 lab=vout}
C {lab_pin.sym} 340 -300 0 0 {name=l161 lab=latb}
C {lab_pin.sym} 380 -270 0 1 {name=l162 lab=lat}
C {lab_pin.sym} 380 -300 0 1 {name=l163 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 360 -220 0 0 {name=MR12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -250 0 1 {name=l164 lab=lat}
C {lab_pin.sym} 340 -220 0 0 {name=l165 lab=latb}
C {lab_pin.sym} 380 -190 0 1 {name=l166 lab=gnd}
C {lab_pin.sym} 380 -220 0 1 {name=l167 lab=gnd}
T {lat is a NOR latch powered from VOUT, so it draws only leakage and
is 0 whenever VOUT is absent. EN low sets it (through enb), and it
holds the ring while EN is low and after EN rises. ready clears it
once the comparator is awake, and sb clears it at the end of start
in any case: a VOUT below the comparator's valid level never brings
ready, and the ring then runs as from cold. sb is 0 through start
and while EN is low. Every device W 0.42 um at L 0.5 um for leakage,
except the pull-ups MR4 and MR9 at L 2 um. Each is a single weak
pfet that the nfets beside it override, so neither gate has a series
stack: the floating middle nodes of such stacks were coupled to
-0.6 V and to 0.44 V above VOUT.} 40 -150 0 0 0.2 0.2 {}

T {Wire load estimates} 1600 -600 0 0 0.3 0.3 {}
C {capa.sym} 1640 -500 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1640 -530 0 0 {name=l63 lab=dly}
C {lab_pin.sym} 1640 -470 0 0 {name=l64 lab=gnd}
C {capa.sym} 1740 -500 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1740 -530 0 0 {name=l65 lab=range_gate}
C {lab_pin.sym} 1740 -470 0 0 {name=l66 lab=gnd}
C {capa.sym} 1840 -500 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1840 -530 0 0 {name=l67 lab=vinb_mid}
C {lab_pin.sym} 1840 -470 0 0 {name=l68 lab=gnd}
C {capa.sym} 1940 -500 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1940 -530 0 0 {name=l69 lab=swg}
C {lab_pin.sym} 1940 -470 0 0 {name=l70 lab=gnd}
C {capa.sym} 2040 -500 0 0 {name=CW5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2040 -530 0 0 {name=l71 lab=nw}
C {lab_pin.sym} 2040 -470 0 0 {name=l72 lab=gnd}
C {capa.sym} 2340 -500 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2340 -530 0 0 {name=l96 lab=sa}
C {lab_pin.sym} 2340 -470 0 0 {name=l97 lab=gnd}
C {capa.sym} 2440 -500 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2440 -530 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 2440 -470 0 0 {name=l99 lab=gnd}
C {capa.sym} 2240 -500 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2240 -530 0 0 {name=l84 lab=en_gate}
C {lab_pin.sym} 2240 -470 0 0 {name=l85 lab=gnd}
C {capa.sym} 2140 -500 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2140 -530 0 0 {name=l73 lab=holdb}
C {lab_pin.sym} 2140 -470 0 0 {name=l74 lab=gnd}
C {capa.sym} 2540 -500 0 0 {name=CW10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2540 -530 0 0 {name=l170 lab=lat}
C {lab_pin.sym} 2540 -470 0 0 {name=l171 lab=gnd}
C {capa.sym} 2640 -500 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2640 -530 0 0 {name=l172 lab=latb}
C {lab_pin.sym} 2640 -470 0 0 {name=l173 lab=gnd}
C {capa.sym} 2740 -500 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2740 -530 0 0 {name=l174 lab=enb}
C {lab_pin.sym} 2740 -470 0 0 {name=l175 lab=gnd}
C {capa.sym} 2840 -500 0 0 {name=CW13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2840 -530 0 0 {name=l242 lab=cl}
C {lab_pin.sym} 2840 -470 0 0 {name=l243 lab=gnd}
C {capa.sym} 2940 -500 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2940 -530 0 0 {name=l244 lab=clb}
C {lab_pin.sym} 2940 -470 0 0 {name=l245 lab=gnd}
C {capa.sym} 3040 -500 0 0 {name=CW15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3040 -530 0 0 {name=l246 lab=cu}
C {lab_pin.sym} 3040 -470 0 0 {name=l247 lab=gnd}
C {capa.sym} 3140 -500 0 0 {name=CW16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3140 -530 0 0 {name=l248 lab=cg}
C {lab_pin.sym} 3140 -470 0 0 {name=l249 lab=gnd}
C {capa.sym} 3240 -500 0 0 {name=CW17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3240 -530 0 0 {name=l268 lab=hd}
C {lab_pin.sym} 3240 -470 0 0 {name=l269 lab=gnd}
