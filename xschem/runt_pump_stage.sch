v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_pump_stage.sch   cross-coupled voltage-doubler pump stage
--------------------------------------------------------------} 40 -760 0 0 0.3 0.3 {}
T {--- ports ---} 40 -600 0 0 0.25 0.25 {}
C {iopin.sym} 60 -560 0 0 {name=p1 lab=lo}
C {iopin.sym} 60 -530 0 0 {name=p2 lab=hi}
C {ipin.sym} 60 -500 0 0 {name=p3 lab=ckp}
C {ipin.sym} 60 -470 0 0 {name=p4 lab=ckn}
C {iopin.sym} 60 -440 0 0 {name=p5 lab=gnd}

T {--- PMOS pair, own n-wells ---} 240 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -480 0 0 {name=M3 L=0.8 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l1 lab=hi}
C {lab_pin.sym} 280 -480 0 0 {name=l2 lab=y}
C {lab_pin.sym} 320 -480 0 1 {name=l3 lab=nw}
C {lab_pin.sym} 320 -450 0 1 {name=l4 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -480 0 0 {name=M4 L=0.8 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=l5 lab=hi}
C {lab_pin.sym} 540 -480 0 0 {name=l6 lab=x}
C {lab_pin.sym} 580 -480 0 1 {name=l7 lab=nw}
C {lab_pin.sym} 580 -450 0 1 {name=l8 lab=y}
T {L 0.8 um: in hold one pfet sits at VGS 0 across
the stage, 40 nA/um at L 0.35 um (ff_hot) against
under 1 nA/um here.
W 20 um keeps the on-resistance of a W 8 um,
L 0.35 um pair at ff_hot.} 240 -420 0 0 0.2 0.2 {}

T {--- NMOS pair, own isolated p-wells ---} 240 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=x}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=y}
C {lab_pin.sym} 320 -240 0 1 {name=l11 lab=pwx}
C {lab_pin.sym} 320 -210 0 1 {name=l12 lab=lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -240 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -270 0 1 {name=l13 lab=y}
C {lab_pin.sym} 540 -240 0 0 {name=l14 lab=x}
C {lab_pin.sym} 580 -240 0 1 {name=l15 lab=pwy}
C {lab_pin.sym} 580 -210 0 1 {name=l16 lab=lo}
T {W 4 um: half the PMOS width, matches its
on-resistance at a gate drive of 3 VIN} 240 -180 0 0 0.2 0.2 {}

T {--- flying caps ---} 760 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -480 0 0 {name=C1 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -510 0 0 {name=l17 lab=x}
C {lab_pin.sym} 800 -450 0 0 {name=l18 lab=ckp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -480 0 0 {name=C2 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -510 0 0 {name=l19 lab=y}
C {lab_pin.sym} 960 -450 0 0 {name=l20 lab=ckn}
T {2.2 pF each. The flying caps load the bootstrap rails that
D1 shares, so each extra pF costs clock swing: 3 pF left 2.40 VIN
at ff_hot, VIN 0.40 V. Against 1.5 pF, 2.2 pF gives 18 % more
current at ss_cold. The met3 plate (c1) faces the clock, so its
parasitic loads the driver and not the pumped node.} 760 -420 0 0 0.2 0.2 {}

T {--- hi node cap ---} 1060 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -480 0 0 {name=C3 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -510 0 0 {name=l45 lab=hi}
C {lab_pin.sym} 1100 -450 0 0 {name=l46 lab=gnd}
T {2 pF: the stage outputs have little capacitance of their own,
and at start-up they swing 0.4 V below ground and above the
next DNW. C3 limits both well junctions to 0.26 V, except
0.36 V at ss_cold, VIN 0.40 V, with the clocks held at full
swing before RUN. Its met3 plate is on gnd, so no estimate.} 1060 -420 0 0 0.2 0.2 {}

T {--- parasitic estimates ---} 760 -300 0 0 0.25 0.25 {}
C {capa.sym} 800 -240 0 0 {name=CB1 m=1 value=19f lvs_ignore=open}
C {lab_pin.sym} 800 -270 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 800 -210 0 0 {name=l22 lab=gnd}
C {capa.sym} 900 -240 0 0 {name=CB2 m=1 value=19f lvs_ignore=open}
C {lab_pin.sym} 900 -270 0 0 {name=l23 lab=ckn}
C {lab_pin.sym} 900 -210 0 0 {name=l24 lab=gnd}
C {capa.sym} 1000 -240 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1000 -270 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1000 -210 0 0 {name=l26 lab=gnd}
C {capa.sym} 1100 -240 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1100 -270 0 0 {name=l27 lab=y}
C {lab_pin.sym} 1100 -210 0 0 {name=l28 lab=gnd}
T {CB: MIM bottom plate, 1089 um2 and 132 um of met3
CW: wire load} 760 -180 0 0 0.2 0.2 {}

T {--- well bias ---} 1540 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -480 0 0 {name=M5 L=0.8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -510 0 1 {name=l33 lab=lo}
C {lab_pin.sym} 1560 -480 0 0 {name=l34 lab=hi}
C {lab_pin.sym} 1600 -480 0 1 {name=l35 lab=dnw}
C {lab_pin.sym} 1600 -450 0 1 {name=l36 lab=dnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -480 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 1 {name=l37 lab=hi}
C {lab_pin.sym} 1760 -480 0 0 {name=l38 lab=lo}
C {lab_pin.sym} 1800 -480 0 1 {name=l39 lab=dnw}
C {lab_pin.sym} 1800 -450 0 1 {name=l40 lab=dnw}
T {M5, M6 hold the deep n-well at the higher of lo and hi.
A plain tie to hi lets the p-well sit 0.7 V above the DNW
for about 0.3 us after the clocks start (ff_hot, VIN 0.40 V).
W 4 um: the DNW follows a fast rise of lo within a few ns.
L 0.8 um: M5 sits at VGS 0 from DNW (at hi) to lo and
leaks as M3 does, so it gets the same length.
M6 at L 0.35 um, W 8 um: the p-wells now swing below lo
and pull the DNW down through CD1, CD3. At L 0.8 um, W 4 um
hi ran 0.37 V forward of the DNW in the top stage (tt, VIN
0.45 V). M6 has no voltage across it when held.} 1540 -420 0 0 0.2 0.2 {}

T {--- well diodes ---} 1540 -300 0 0 0.25 0.25 {}
C {capa.sym} 1580 -200 0 0 {name=CD1 m=1 value=9f lvs_ignore=open}
C {lab_pin.sym} 1580 -230 0 0 {name=l29 lab=dnw}
C {lab_pin.sym} 1580 -170 0 0 {name=l30 lab=pwx}
C {capa.sym} 1640 -200 0 0 {name=CD3 m=1 value=9f lvs_ignore=open}
C {lab_pin.sym} 1640 -230 0 0 {name=l47 lab=dnw}
C {lab_pin.sym} 1640 -170 0 0 {name=l48 lab=pwy}
C {capa.sym} 1700 -200 0 0 {name=CD2 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1700 -170 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1700 -230 0 0 {name=l32 lab=dnw}
C {capa.sym} 1820 -200 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1820 -230 0 0 {name=l41 lab=dnw}
C {lab_pin.sym} 1820 -170 0 0 {name=l42 lab=gnd}
C {capa.sym} 1920 -200 0 0 {name=CN1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1920 -230 0 0 {name=l43 lab=nw}
C {lab_pin.sym} 1920 -170 0 0 {name=l44 lab=gnd}
T {CD2: DNW to substrate (80 um2, 36 um) as a capacitance,
because the kit's ps2dn diode stalled transients.
CD1, CD3: each p-well to DNW junction (18 um2 with its
selectors) as a capacitance.
CN1: PMOS n-well to substrate (90 um2) as a capacitance.
The kit pw2dn diode is left out because its tiny series
resistance stalls ngspice whenever it sits between two
live nodes or is forward-biased. Read its bias as
v(pwx) - v(dnw), and the n-well bias as -v(nw).} 1540 -140 0 0 0.2 0.2 {}

T {--- p-well selectors ---} 240 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l51 lab=lo}
C {lab_pin.sym} 280 100 0 0 {name=l52 lab=x}
C {lab_pin.sym} 320 100 0 1 {name=l53 lab=pwx}
C {lab_pin.sym} 320 130 0 1 {name=l54 lab=pwx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l55 lab=x}
C {lab_pin.sym} 400 100 0 0 {name=l56 lab=y}
C {lab_pin.sym} 440 100 0 1 {name=l57 lab=pwx}
C {lab_pin.sym} 440 130 0 1 {name=l58 lab=pwx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=M9 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l59 lab=lo}
C {lab_pin.sym} 540 100 0 0 {name=l60 lab=y}
C {lab_pin.sym} 580 100 0 1 {name=l61 lab=pwy}
C {lab_pin.sym} 580 130 0 1 {name=l62 lab=pwy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 100 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l63 lab=y}
C {lab_pin.sym} 660 100 0 0 {name=l64 lab=x}
C {lab_pin.sym} 700 100 0 1 {name=l65 lab=pwy}
C {lab_pin.sym} 700 130 0 1 {name=l66 lab=pwy}
T {Each NMOS sits in its own p-well, held at the lower of lo
and its drain. At start-up the empty stage outputs swing about
0.5 V a half cycle and the drain falls up to 0.7 V below lo
while the flying cap refills. A p-well at lo then ran 0.56 V
forward of the drain (ff_hot, VIN 0.40 V).
M8, M10 are gated by the opposite drain, as M1, M2 are, so
they follow a drain that falls while the stage output is still
low. L 0.5 um: held, they sit at VGS 0 across the stage as M1
does. M7, M9 see no voltage when held, so L 0.35 um, and W 2 um
so they win over M8, M10 while both drains cross.} 240 160 0 0 0.2 0.2 {}

T {--- n-well selectors ---} 860 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 100 0 0 {name=M11 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l67 lab=nws}
C {lab_pin.sym} 900 100 0 0 {name=l68 lab=x}
C {lab_pin.sym} 940 100 0 1 {name=l69 lab=nw}
C {lab_pin.sym} 940 130 0 1 {name=l70 lab=hi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 100 0 0 {name=M12 L=0.8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l71 lab=nw}
C {lab_pin.sym} 1020 100 0 0 {name=l72 lab=hi}
C {lab_pin.sym} 1060 100 0 1 {name=l73 lab=nw}
C {lab_pin.sym} 1060 130 0 1 {name=l74 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 100 0 0 {name=M13 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l75 lab=nw}
C {lab_pin.sym} 1160 100 0 0 {name=l76 lab=y}
C {lab_pin.sym} 1200 100 0 1 {name=l77 lab=nw}
C {lab_pin.sym} 1200 130 0 1 {name=l78 lab=nws}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M14 L=0.8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l79 lab=nw}
C {lab_pin.sym} 1280 100 0 0 {name=l80 lab=hi}
C {lab_pin.sym} 1320 100 0 1 {name=l81 lab=nw}
C {lab_pin.sym} 1320 130 0 1 {name=l82 lab=y}
T {M3, M4 share one n-well, held at the highest of hi, x and y.
A drain rose 0.52 V above a well tied to hi in start-up
transfers (ff_hot, VIN 0.40 V). Split wells, one a device,
still lagged by 0.42 V (tt, VIN 0.45 V), because each well
is coupled to the opposite drain through its device's gate.
In the shared well the two gates pull in opposite ways.
M12, M14 at L 0.8 um: held, they sit at VGS 0 across the
stage as M3 does. W 3 um: at W 1 um the well lagged by
0.32 V. L 0.5 um raised the held back-flow to 114 nA.
M11, M13 in series tie the well to hi only while x and y are
both low, and see no voltage when held, so L 0.35 um.
At a slow start the well sits near the peaks of x and y, up to
0.7 V above hi, and the body effect slows the pfets: startup
t90 at ss_cold went from 38 us to 51 us.} 860 160 0 0 0.2 0.2 {}
