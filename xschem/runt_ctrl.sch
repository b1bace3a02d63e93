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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -1190 0 0 {name=MG1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -1110 0 0 {name=MG2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 -1160 1540 -1150 {lab=swg}
N 1540 -1150 1540 -1140 {lab=swg}
N 1500 -1190 1500 -1150 {lab=en}
N 1500 -1150 1500 -1110 {lab=en}
C {lab_pin.sym} 1540 -1220 0 1 {name=l33 lab=nw}
C {lab_pin.sym} 1540 -1190 0 1 {name=l34 lab=nw}
C {lab_pin.sym} 1500 -1150 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1540 -1150 0 1 {name=l36 lab=swg}
C {lab_pin.sym} 1540 -1080 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 1540 -1110 0 1 {name=l38 lab=gnd}
T {MO1 opens with EN low and keeps a charged VOUT from draining
back through the stopped pump. Its n-well (nw) follows the higher
of VOUT and VOUT_P through MW1 and MW2, and the gate inverter runs
from nw, so the switch is off with VGS = 0 whichever side is high.
MW1 and MW2 are standard devices at L 1 um: with EN low the pump lets
VOUT_P fall to about 0.5 V, and lvt ones leaked 200 nA from a held
VOUT into it at ff_hot.} 1060 -1060 0 0 0.2 0.2 {}

T {Start one-shot} 1060 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -840 0 0 {name=R1 L=800 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 -870 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1100 -810 0 0 {name=l40 lab=dly}
C {lab_pin.sym} 1080 -840 0 0 {name=l41 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -840 0 0 {name=C1 model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l42 lab=dly}
C {lab_pin.sym} 1220 -810 0 0 {name=l43 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -840 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
T {R1 (about 0.74 Mohm) and C1 (1.6 pF) hold start at EN's level for
about 0.8 us after EN rises, long after VIN_A has settled. The only
charge EN delivers is C1's and the three stages' gates, once. MD1 (lvt)
dumps dly into EN when EN falls, leaving about 0.5 V, so start lasts
0.34 us even after 0.2 us low. Three stages give start a fall of a few
ns, which the ring's release kick needs: with one stage it fell in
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
C {lab_pin.sym} 1120 -530 0 1 {name=l55 lab=vout}
C {lab_pin.sym} 1120 -500 0 1 {name=l56 lab=vout}
C {lab_pin.sym} 1120 -390 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 1120 -420 0 1 {name=l58 lab=gnd}
C {lab_pin.sym} 1260 -530 0 1 {name=l59 lab=vout}
C {lab_pin.sym} 1260 -500 0 1 {name=l60 lab=gnd}
C {lab_pin.sym} 1260 -390 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 1260 -420 0 1 {name=l62 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -420 0 0 {name=MH5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 1 {name=l77 lab=hold}
C {lab_pin.sym} 1360 -420 0 0 {name=l78 lab=start}
C {lab_pin.sym} 1400 -420 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1400 -390 0 1 {name=l80 lab=gnd}
T {MH3 is a source follower, so hold rises to about 1.1 V, one
threshold below VOUT: the hold gates in the ring see hold against
a rail at -VIN and must stay under 1.98 V. Powered from VOUT, so
hold is 0 whenever VOUT is absent and a missing VOUT never holds
the ring. MH5 holds it at 0 through start, when VIN_A steps up
and VOUT is still absent. Without it the step coupled hold to
0.2 V, which turned the ring's run pull-down half on. L 0.5 um:
at L 0.15 um these devices leaked 37 nA from a held VOUT at ff_hot.} 1060 -340 0 0 0.2 0.2 {}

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
