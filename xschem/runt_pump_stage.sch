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

T {--- PMOS pair, n-well at hi ---} 240 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -480 0 0 {name=M3 L=0.8 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l1 lab=hi}
C {lab_pin.sym} 280 -480 0 0 {name=l2 lab=y}
C {lab_pin.sym} 320 -480 0 1 {name=l3 lab=hi}
C {lab_pin.sym} 320 -450 0 1 {name=l4 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -480 0 0 {name=M4 L=0.8 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=l5 lab=hi}
C {lab_pin.sym} 540 -480 0 0 {name=l6 lab=x}
C {lab_pin.sym} 580 -480 0 1 {name=l7 lab=hi}
C {lab_pin.sym} 580 -450 0 1 {name=l8 lab=y}
T {L 0.8 um: in hold one pfet sits at VGS 0 across
the stage, 40 nA/um at L 0.35 um (ff_hot) against
under 1 nA/um here.
W 20 um keeps the on-resistance of a W 8 um,
L 0.35 um pair at ff_hot. At W 8 um the drain
rose 0.34 V above the n-well in each transfer
(ff_hot, VIN 0.40 V, 26 uA out), at W 20 um 0.26 V.} 240 -420 0 0 0.2 0.2 {}

T {--- NMOS pair, isolated p-well at lo ---} 240 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=x}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=y}
C {lab_pin.sym} 320 -240 0 1 {name=l11 lab=lo}
C {lab_pin.sym} 320 -210 0 1 {name=l12 lab=lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -240 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -270 0 1 {name=l13 lab=y}
C {lab_pin.sym} 540 -240 0 0 {name=l14 lab=x}
C {lab_pin.sym} 580 -240 0 1 {name=l15 lab=lo}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -480 0 0 {name=M6 L=0.8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 1 {name=l37 lab=hi}
C {lab_pin.sym} 1760 -480 0 0 {name=l38 lab=lo}
C {lab_pin.sym} 1800 -480 0 1 {name=l39 lab=dnw}
C {lab_pin.sym} 1800 -450 0 1 {name=l40 lab=dnw}
T {M5, M6 hold the deep n-well at the higher of lo and hi.
A plain tie to hi lets the p-well sit 0.7 V above the DNW
for about 0.3 us after the clocks start (ff_hot, VIN 0.40 V).
W 4 um: the DNW follows a fast rise of lo within a few ns.
L 0.8 um: M5 sits at VGS 0 from DNW (at hi) to lo and
leaks as M3 does, so it gets the same length.} 1540 -420 0 0 0.2 0.2 {}

T {--- well diodes ---} 1540 -300 0 0 0.25 0.25 {}
C {capa.sym} 1580 -200 0 0 {name=CD1 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1580 -230 0 0 {name=l29 lab=dnw}
C {lab_pin.sym} 1580 -170 0 0 {name=l30 lab=lo}
C {capa.sym} 1700 -200 0 0 {name=CD2 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1700 -170 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1700 -230 0 0 {name=l32 lab=dnw}
C {capa.sym} 1820 -200 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1820 -230 0 0 {name=l41 lab=dnw}
C {lab_pin.sym} 1820 -170 0 0 {name=l42 lab=gnd}
C {capa.sym} 1920 -200 0 0 {name=CN1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1920 -230 0 0 {name=l43 lab=hi}
C {lab_pin.sym} 1920 -170 0 0 {name=l44 lab=gnd}
T {CD2: DNW to substrate (80 um2, 36 um) as a capacitance,
because the kit's ps2dn diode stalled transients.
CD1: p-well to DNW junction (30 um2) as a capacitance.
CN1: PMOS n-well to substrate (80 um2) as a capacitance.
The kit pw2dn diode is left out because its tiny series
resistance stalls ngspice whenever it sits between two
live nodes or is forward-biased. Read its bias as
v(lo) - v(dnw), and the n-well bias as -v(hi).} 1540 -140 0 0 0.2 0.2 {}
