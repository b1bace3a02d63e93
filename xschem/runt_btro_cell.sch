v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_btro_cell.sch   bootstrapped differential ring delay cell
--------------------------------------------------------------} 40 -1700 0 0 0.3 0.3 {}
T {Ports} 40 -1560 0 0 0.3 0.3 {}
C {ipin.sym} 60 -1520 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -1490 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -1460 0 0 {name=p3 lab=outp}
C {opin.sym} 60 -1430 0 0 {name=p4 lab=outn}
C {opin.sym} 60 -1400 0 0 {name=p5 lab=cpp}
C {opin.sym} 60 -1370 0 0 {name=p6 lab=cpn}
C {ipin.sym} 60 -1340 0 0 {name=p7 lab=hold}
C {ipin.sym} 60 -1310 0 0 {name=p8 lab=start}
C {iopin.sym} 60 -1280 0 0 {name=p9 lab=vina}
C {iopin.sym} 60 -1250 0 0 {name=p10 lab=gnd}
T {Each half is a voltage tripler: its rails N_bp and
N_bn swing VIN..2 VIN and -VIN..0, and D1 (to the next
cell) and D2 (to pump A) share them. Every pfet body
is on N_bp and every nfet body on N_bn, except the
plate drivers and start switches, which stay on
VIN_A and GND.} 40 -1200 0 0 0.2 0.2 {}

T {Half making Out+ (D1 on In-, precharge on In+)} 40 -1420 0 0 0.4 0.4 {}

T {Bootstrap pair} 300 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -1240 0 0 {name=CBP_P model=cap_mim_m3_1 W=120 L=120 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -1270 0 0 {name=lP1 lab=nbp_p}
C {lab_pin.sym} 340 -1210 0 0 {name=lP2 lab=botp_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -1240 0 0 {name=CBN_P model=cap_mim_m3_1 W=120 L=120 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -1270 0 0 {name=lP3 lab=nbn_p}
C {lab_pin.sym} 460 -1210 0 0 {name=lP4 lab=bot_p}
T {28.8 pF each, one 120 um square.
About 9 x C_L, so the rails keep
2.5 VIN or more under the pump load.} 300 -1160 0 0 0.2 0.2 {}

T {Precharge, gated by In+} 620 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1240 0 0 {name=MP1_P L=0.4 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -1270 0 1 {name=lP5 lab=vina}
C {lab_pin.sym} 640 -1240 0 0 {name=lP6 lab=inp}
C {lab_pin.sym} 680 -1240 0 1 {name=lP7 lab=nbp_p}
C {lab_pin.sym} 680 -1210 0 1 {name=lP8 lab=nbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -1120 0 0 {name=MN1_P L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -1150 0 1 {name=lP9 lab=nbn_p}
C {lab_pin.sym} 640 -1120 0 0 {name=lP10 lab=inp}
C {lab_pin.sym} 680 -1120 0 1 {name=lP11 lab=nbn_p}
C {lab_pin.sym} 680 -1090 0 1 {name=lP12 lab=gnd}
T {Wide because the N_bp precharge
sets the residue at ss_cold.
L 0.4 um: held, the boosted N_bp
leaks through Mp1 at VGS 0 and
drags its pump clock down, which
draws charge from VOUT through
the top stage. Per um, L 0.4 um
leaks a third of L 0.35 um at
ff_hot. W 40 um keeps most of the
precharge, and the pair costs about
6 % of fosc at ss_cold.} 620 -1060 0 0 0.2 0.2 {}

T {Cbp plate driver} 860 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1260 0 0 {name=MBPU_P L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1180 0 0 {name=MBPD_P L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 -1260 880 -1220 {lab=inn}
N 880 -1220 880 -1180 {lab=inn}
N 920 -1230 920 -1220 {lab=botp_p}
N 920 -1220 920 -1210 {lab=botp_p}
C {lab_pin.sym} 880 -1220 0 0 {name=lP13 lab=inn}
C {lab_pin.sym} 920 -1220 0 1 {name=lP14 lab=botp_p}
C {lab_pin.sym} 920 -1290 0 1 {name=lP15 lab=vina}
C {lab_pin.sym} 920 -1260 0 1 {name=lP16 lab=vina}
C {lab_pin.sym} 920 -1150 0 1 {name=lP17 lab=gnd}
C {lab_pin.sym} 920 -1180 0 1 {name=lP18 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1080 0 0 {name=MBPA_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -1110 0 1 {name=lP19 lab=botp_p}
C {lab_pin.sym} 880 -1080 0 0 {name=lP20 lab=inp}
C {lab_pin.sym} 920 -1080 0 1 {name=lP21 lab=vina}
C {lab_pin.sym} 920 -1050 0 1 {name=lP22 lab=gnd}

T {Cbn plate driver} 1100 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -1260 0 0 {name=MBNU_P L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -1180 0 0 {name=MBND_P L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1120 -1260 1120 -1220 {lab=inn}
N 1120 -1220 1120 -1180 {lab=inn}
N 1160 -1230 1160 -1220 {lab=bot_p}
N 1160 -1220 1160 -1210 {lab=bot_p}
C {lab_pin.sym} 1120 -1220 0 0 {name=lP23 lab=inn}
C {lab_pin.sym} 1160 -1220 0 1 {name=lP24 lab=bot_p}
C {lab_pin.sym} 1160 -1290 0 1 {name=lP25 lab=vina}
C {lab_pin.sym} 1160 -1260 0 1 {name=lP26 lab=vina}
C {lab_pin.sym} 1160 -1150 0 1 {name=lP27 lab=gnd}
C {lab_pin.sym} 1160 -1180 0 1 {name=lP28 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -1080 0 0 {name=MBNA_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -1110 0 1 {name=lP29 lab=bot_p}
C {lab_pin.sym} 1120 -1080 0 0 {name=lP30 lab=inp}
C {lab_pin.sym} 1160 -1080 0 1 {name=lP31 lab=vina}
C {lab_pin.sym} 1160 -1050 0 1 {name=lP32 lab=gnd}
T {The nfet on In- makes the final pull to GND with
2 VIN of drive. The small pfet on In+ only helps
the start of the edge, while In+ is still at -VIN.} 860 -1000 0 0 0.2 0.2 {}

T {D1 and keeper} 1340 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -1260 0 0 {name=MD1P_P L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -1180 0 0 {name=MD1N_P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1360 -1260 1360 -1220 {lab=inn}
N 1360 -1220 1360 -1180 {lab=inn}
N 1400 -1230 1400 -1220 {lab=keep_p}
N 1400 -1220 1400 -1210 {lab=keep_p}
C {lab_pin.sym} 1360 -1220 0 0 {name=lP33 lab=inn}
C {lab_pin.sym} 1400 -1220 0 1 {name=lP34 lab=keep_p}
C {lab_pin.sym} 1400 -1290 0 1 {name=lP35 lab=nbp_p}
C {lab_pin.sym} 1400 -1260 0 1 {name=lP36 lab=nbp_p}
C {lab_pin.sym} 1400 -1150 0 1 {name=lP37 lab=nbn_p}
C {lab_pin.sym} 1400 -1180 0 1 {name=lP38 lab=nbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1260 0 0 {name=MKP_P L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -1180 0 0 {name=MKN_P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1480 -1260 1480 -1220 {lab=keep_n}
N 1480 -1220 1480 -1180 {lab=keep_n}
N 1520 -1230 1520 -1220 {lab=keep_p}
N 1520 -1220 1520 -1210 {lab=keep_p}
C {lab_pin.sym} 1480 -1220 0 0 {name=lP39 lab=keep_n}
C {lab_pin.sym} 1520 -1220 0 1 {name=lP40 lab=keep_p}
C {lab_pin.sym} 1520 -1290 0 1 {name=lP41 lab=nbp_p}
C {lab_pin.sym} 1520 -1260 0 1 {name=lP42 lab=nbp_p}
C {lab_pin.sym} 1520 -1150 0 1 {name=lP43 lab=nbn_p}
C {lab_pin.sym} 1520 -1180 0 1 {name=lP44 lab=nbn_p}
T {D1 is small: at ss_cold it gets 3 VIN of drive
against the plate drivers' 2 VIN and must not
outrun them. The keeper matches it, because
only the keeper and the In+ gating hold the two
single-ended rings in anti-phase.} 1340 -1100 0 0 0.2 0.2 {}

T {D2, pump clock} 1640 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -1260 0 0 {name=MD2P_P L=0.35 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -1180 0 0 {name=MD2N_P L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1660 -1260 1660 -1220 {lab=inn}
N 1660 -1220 1660 -1180 {lab=inn}
N 1700 -1230 1700 -1220 {lab=cpp}
N 1700 -1220 1700 -1210 {lab=cpp}
C {lab_pin.sym} 1660 -1220 0 0 {name=lP45 lab=inn}
C {lab_pin.sym} 1700 -1220 0 1 {name=lP46 lab=cpp}
C {lab_pin.sym} 1700 -1290 0 1 {name=lP47 lab=nbp_p}
C {lab_pin.sym} 1700 -1260 0 1 {name=lP48 lab=nbp_p}
C {lab_pin.sym} 1700 -1150 0 1 {name=lP49 lab=nbn_p}
C {lab_pin.sym} 1700 -1180 0 1 {name=lP50 lab=nbn_p}

T {Phase line and hold gate} 1840 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 -1240 0 0 {name=RC_P L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1880 -1270 0 0 {name=lP51 lab=keep_p}
C {lab_pin.sym} 1880 -1210 0 0 {name=lP52 lab=line_p}
C {lab_pin.sym} 1860 -1240 0 0 {name=lP53 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -1240 0 0 {name=MGN_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1270 0 1 {name=lP54 lab=line_p}
C {lab_pin.sym} 1980 -1240 0 0 {name=lP55 lab=run_p}
C {lab_pin.sym} 2020 -1240 0 1 {name=lP56 lab=nbn_p}
C {lab_pin.sym} 2020 -1210 0 1 {name=lP57 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1140 0 0 {name=MGP_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1170 0 1 {name=lP58 lab=line_p}
C {lab_pin.sym} 1980 -1140 0 0 {name=lP59 lab=hold}
C {lab_pin.sym} 2020 -1140 0 1 {name=lP60 lab=nbp_p}
C {lab_pin.sym} 2020 -1110 0 1 {name=lP61 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -1260 0 0 {name=MHU_P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -1180 0 0 {name=MHD_P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2100 -1260 2100 -1220 {lab=hold}
N 2100 -1220 2100 -1180 {lab=hold}
N 2140 -1230 2140 -1220 {lab=run_p}
N 2140 -1220 2140 -1210 {lab=run_p}
C {lab_pin.sym} 2100 -1220 0 0 {name=lP62 lab=hold}
C {lab_pin.sym} 2140 -1220 0 1 {name=lP63 lab=run_p}
C {lab_pin.sym} 2140 -1290 0 1 {name=lP64 lab=vina}
C {lab_pin.sym} 2140 -1260 0 1 {name=lP65 lab=vina}
C {lab_pin.sym} 2140 -1150 0 1 {name=lP66 lab=nbn_p}
C {lab_pin.sym} 2140 -1180 0 1 {name=lP67 lab=nbn_p}
T {RC (about 19 kohm) slows every phase edge so that
the plates, on 2 VIN of drive, keep up at ss_cold.
It sits after the keeper node, so D1 and keeper
keep their ratio at every corner.
With hold high the pass pair opens and the ring
freezes where it is: MGP sees hold above 2 VIN,
MGN sees run pulled down to this half's N_bn.
hold must stay under 1.98 V - VIN, so runt_ctrl
gives it about 1.1 V.} 1840 -1060 0 0 0.2 0.2 {}

T {Phase latches} 2240 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -1260 0 0 {name=MLP_P L=0.6 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -1290 0 1 {name=lP68 lab=lsp_p}
C {lab_pin.sym} 2260 -1260 0 0 {name=lP69 lab=outn}
C {lab_pin.sym} 2300 -1260 0 1 {name=lP70 lab=nbp_p}
C {lab_pin.sym} 2300 -1230 0 1 {name=lP71 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -1340 0 0 {name=MLS_P L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -1370 0 1 {name=lP72 lab=nbp_p}
C {lab_pin.sym} 2260 -1340 0 0 {name=lP73 lab=hold}
C {lab_pin.sym} 2300 -1340 0 1 {name=lP74 lab=nbp_p}
C {lab_pin.sym} 2300 -1310 0 1 {name=lP75 lab=lsp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -1180 0 0 {name=MLN_P L=0.6 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -1210 0 1 {name=lP76 lab=outp}
C {lab_pin.sym} 2260 -1180 0 0 {name=lP77 lab=outn}
C {lab_pin.sym} 2300 -1180 0 1 {name=lP78 lab=nbn_p}
C {lab_pin.sym} 2300 -1150 0 1 {name=lP79 lab=nbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1260 0 0 {name=MIP_P L=1 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -1180 0 0 {name=MIN_P L=1 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2380 -1260 2380 -1220 {lab=inn}
N 2380 -1220 2380 -1180 {lab=inn}
N 2420 -1230 2420 -1220 {lab=inp}
N 2420 -1220 2420 -1210 {lab=inp}
C {lab_pin.sym} 2380 -1220 0 0 {name=lP80 lab=inn}
C {lab_pin.sym} 2420 -1220 0 1 {name=lP81 lab=inp}
C {lab_pin.sym} 2420 -1290 0 1 {name=lP82 lab=nbp_p}
C {lab_pin.sym} 2420 -1260 0 1 {name=lP83 lab=nbp_p}
C {lab_pin.sym} 2420 -1150 0 1 {name=lP84 lab=nbn_p}
C {lab_pin.sym} 2420 -1180 0 1 {name=lP85 lab=nbn_p}
T {MLP and MLN square the slow RC edge at the far end
of the phase line. While held, this half's rails can
move after the line has opened, so MLS cuts the
pull-up and the weak MIP and MIN hold the input on
the receiving cell's own rails instead.} 2240 -1100 0 0 0.2 0.2 {}

T {Start state} 2540 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -1260 0 0 {name=MSP_P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -1290 0 1 {name=lP86 lab=nbp_p}
C {lab_pin.sym} 2560 -1260 0 0 {name=lP87 lab=start}
C {lab_pin.sym} 2600 -1260 0 1 {name=lP88 lab=gnd}
C {lab_pin.sym} 2600 -1230 0 1 {name=lP89 lab=vina}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -1160 0 0 {name=MSN_P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -1190 0 1 {name=lP90 lab=nbn_p}
C {lab_pin.sym} 2560 -1160 0 0 {name=lP91 lab=start}
C {lab_pin.sym} 2600 -1160 0 1 {name=lP92 lab=nbn_p}
C {lab_pin.sym} 2600 -1130 0 1 {name=lP93 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1260 0 0 {name=MSBP_P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1290 0 1 {name=lP94 lab=botp_p}
C {lab_pin.sym} 2680 -1260 0 0 {name=lP95 lab=start}
C {lab_pin.sym} 2720 -1260 0 1 {name=lP96 lab=gnd}
C {lab_pin.sym} 2720 -1230 0 1 {name=lP97 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1160 0 0 {name=MSBN_P L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1190 0 1 {name=lP98 lab=bot_p}
C {lab_pin.sym} 2680 -1160 0 0 {name=lP99 lab=start}
C {lab_pin.sym} 2720 -1160 0 1 {name=lP100 lab=gnd}
C {lab_pin.sym} 2720 -1130 0 1 {name=lP101 lab=vina}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -1260 0 0 {name=MSO_P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -1290 0 1 {name=lP102 lab=keep_p}
C {lab_pin.sym} 2800 -1260 0 0 {name=lP103 lab=start}
C {lab_pin.sym} 2840 -1260 0 1 {name=lP104 lab=nbn_p}
C {lab_pin.sym} 2840 -1230 0 1 {name=lP105 lab=vina}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1260 0 0 {name=MKBP_P L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -1290 0 1 {name=lP106 lab=vina}
C {lab_pin.sym} 2920 -1260 0 0 {name=lP107 lab=kick}
C {lab_pin.sym} 2960 -1260 0 1 {name=lP108 lab=vina}
C {lab_pin.sym} 2960 -1230 0 1 {name=lP109 lab=botp_p}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1160 0 0 {name=MKBN_P L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -1190 0 1 {name=lP110 lab=bot_p}
C {lab_pin.sym} 2920 -1160 0 0 {name=lP111 lab=kick}
C {lab_pin.sym} 2960 -1160 0 1 {name=lP112 lab=vina}
C {lab_pin.sym} 2960 -1130 0 1 {name=lP113 lab=gnd}
T {While start is high both caps hold VIN_A: N_bp at VIN_A over a
grounded plate, N_bn at GND over a plate at VIN_A. When start falls,
kick dips to about -1.3 V for some 70 ns and MKBP and MKBN move
both plates at once, so N_bp reaches 2 VIN and N_bn -VIN in every
half and the first edges already see 2 to 3 VIN of drive. Without
it the ring settles into a dead state at ss_cold.} 2540 -1080 0 0 0.2 0.2 {}

T {Parasitic estimates} 3100 -1340 0 0 0.3 0.3 {}
C {capa.sym} 3140 -1240 0 0 {name=CPBP_P m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3140 -1270 0 0 {name=lP114 lab=botp_p}
C {lab_pin.sym} 3140 -1210 0 0 {name=lP115 lab=gnd}
C {capa.sym} 3220 -1240 0 0 {name=CPBN_P m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3220 -1270 0 0 {name=lP116 lab=bot_p}
C {lab_pin.sym} 3220 -1210 0 0 {name=lP117 lab=gnd}
C {capa.sym} 3300 -1240 0 0 {name=CWK_P m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3300 -1270 0 0 {name=lP118 lab=keep_p}
C {lab_pin.sym} 3300 -1210 0 0 {name=lP119 lab=gnd}
C {capa.sym} 3380 -1240 0 0 {name=CWC_P m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3380 -1270 0 0 {name=lP120 lab=cpp}
C {lab_pin.sym} 3380 -1210 0 0 {name=lP121 lab=gnd}
C {capa.sym} 3460 -1240 0 0 {name=CWR_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3460 -1270 0 0 {name=lP122 lab=run_p}
C {lab_pin.sym} 3460 -1210 0 0 {name=lP123 lab=gnd}
C {capa.sym} 3540 -1240 0 0 {name=CDNW_P m=1 value=90f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3540 -1210 0 0 {name=lP124 lab=gnd}
C {lab_pin.sym} 3540 -1270 0 0 {name=lP125 lab=nbp_p}
T {Plate to substrate: 12.4 aF/um2 and 41 aF/um of
met3 for a 120 um square. The deep n-well under the
N_bn p-well is tied to N_bp, and CDNW stands for its
junction to the substrate (about 400 um2): the kit's
ps2dn diode stalled transients.} 3100 -1160 0 0 0.2 0.2 {}

T {Half making Out- (D1 on In+, precharge on In-)} 40 -420 0 0 0.4 0.4 {}

T {Bootstrap pair} 300 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -240 0 0 {name=CBP_N model=cap_mim_m3_1 W=120 L=120 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 0 {name=lN1 lab=nbp_n}
C {lab_pin.sym} 340 -210 0 0 {name=lN2 lab=botp_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -240 0 0 {name=CBN_N model=cap_mim_m3_1 W=120 L=120 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -270 0 0 {name=lN3 lab=nbn_n}
C {lab_pin.sym} 460 -210 0 0 {name=lN4 lab=bot_n}
T {28.8 pF each, one 120 um square.
About 9 x C_L, so the rails keep
2.5 VIN or more under the pump load.} 300 -160 0 0 0.2 0.2 {}

T {Precharge, gated by In+} 620 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -240 0 0 {name=MP1_N L=0.4 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=lN5 lab=vina}
C {lab_pin.sym} 640 -240 0 0 {name=lN6 lab=inn}
C {lab_pin.sym} 680 -240 0 1 {name=lN7 lab=nbp_n}
C {lab_pin.sym} 680 -210 0 1 {name=lN8 lab=nbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -120 0 0 {name=MN1_N L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -150 0 1 {name=lN9 lab=nbn_n}
C {lab_pin.sym} 640 -120 0 0 {name=lN10 lab=inn}
C {lab_pin.sym} 680 -120 0 1 {name=lN11 lab=nbn_n}
C {lab_pin.sym} 680 -90 0 1 {name=lN12 lab=gnd}
T {Wide because the N_bp precharge
sets the residue at ss_cold.
L 0.4 um as in the other half.} 620 -60 0 0 0.2 0.2 {}

T {Cbp plate driver} 860 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -260 0 0 {name=MBPU_N L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -180 0 0 {name=MBPD_N L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 -260 880 -220 {lab=inp}
N 880 -220 880 -180 {lab=inp}
N 920 -230 920 -220 {lab=botp_n}
N 920 -220 920 -210 {lab=botp_n}
C {lab_pin.sym} 880 -220 0 0 {name=lN13 lab=inp}
C {lab_pin.sym} 920 -220 0 1 {name=lN14 lab=botp_n}
C {lab_pin.sym} 920 -290 0 1 {name=lN15 lab=vina}
C {lab_pin.sym} 920 -260 0 1 {name=lN16 lab=vina}
C {lab_pin.sym} 920 -150 0 1 {name=lN17 lab=gnd}
C {lab_pin.sym} 920 -180 0 1 {name=lN18 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -80 0 0 {name=MBPA_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=lN19 lab=botp_n}
C {lab_pin.sym} 880 -80 0 0 {name=lN20 lab=inn}
C {lab_pin.sym} 920 -80 0 1 {name=lN21 lab=vina}
C {lab_pin.sym} 920 -50 0 1 {name=lN22 lab=gnd}

T {Cbn plate driver} 1100 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -260 0 0 {name=MBNU_N L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -180 0 0 {name=MBND_N L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1120 -260 1120 -220 {lab=inp}
N 1120 -220 1120 -180 {lab=inp}
N 1160 -230 1160 -220 {lab=bot_n}
N 1160 -220 1160 -210 {lab=bot_n}
C {lab_pin.sym} 1120 -220 0 0 {name=lN23 lab=inp}
C {lab_pin.sym} 1160 -220 0 1 {name=lN24 lab=bot_n}
C {lab_pin.sym} 1160 -290 0 1 {name=lN25 lab=vina}
C {lab_pin.sym} 1160 -260 0 1 {name=lN26 lab=vina}
C {lab_pin.sym} 1160 -150 0 1 {name=lN27 lab=gnd}
C {lab_pin.sym} 1160 -180 0 1 {name=lN28 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -80 0 0 {name=MBNA_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -110 0 1 {name=lN29 lab=bot_n}
C {lab_pin.sym} 1120 -80 0 0 {name=lN30 lab=inn}
C {lab_pin.sym} 1160 -80 0 1 {name=lN31 lab=vina}
C {lab_pin.sym} 1160 -50 0 1 {name=lN32 lab=gnd}
T {The nfet on In- makes the final pull to GND with
2 VIN of drive. The small pfet on In+ only helps
the start of the edge, while In+ is still at -VIN.} 860 0 0 0 0.2 0.2 {}

T {D1 and keeper} 1340 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -260 0 0 {name=MD1P_N L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -180 0 0 {name=MD1N_N L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1360 -260 1360 -220 {lab=inp}
N 1360 -220 1360 -180 {lab=inp}
N 1400 -230 1400 -220 {lab=keep_n}
N 1400 -220 1400 -210 {lab=keep_n}
C {lab_pin.sym} 1360 -220 0 0 {name=lN33 lab=inp}
C {lab_pin.sym} 1400 -220 0 1 {name=lN34 lab=keep_n}
C {lab_pin.sym} 1400 -290 0 1 {name=lN35 lab=nbp_n}
C {lab_pin.sym} 1400 -260 0 1 {name=lN36 lab=nbp_n}
C {lab_pin.sym} 1400 -150 0 1 {name=lN37 lab=nbn_n}
C {lab_pin.sym} 1400 -180 0 1 {name=lN38 lab=nbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -260 0 0 {name=MKP_N L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -180 0 0 {name=MKN_N L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1480 -260 1480 -220 {lab=keep_p}
N 1480 -220 1480 -180 {lab=keep_p}
N 1520 -230 1520 -220 {lab=keep_n}
N 1520 -220 1520 -210 {lab=keep_n}
C {lab_pin.sym} 1480 -220 0 0 {name=lN39 lab=keep_p}
C {lab_pin.sym} 1520 -220 0 1 {name=lN40 lab=keep_n}
C {lab_pin.sym} 1520 -290 0 1 {name=lN41 lab=nbp_n}
C {lab_pin.sym} 1520 -260 0 1 {name=lN42 lab=nbp_n}
C {lab_pin.sym} 1520 -150 0 1 {name=lN43 lab=nbn_n}
C {lab_pin.sym} 1520 -180 0 1 {name=lN44 lab=nbn_n}
T {D1 is small: at ss_cold it gets 3 VIN of drive
against the plate drivers' 2 VIN and must not
outrun them. The keeper matches it, because
only the keeper and the In+ gating hold the two
single-ended rings in anti-phase.} 1340 -100 0 0 0.2 0.2 {}

T {D2, pump clock} 1640 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -260 0 0 {name=MD2P_N L=0.35 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -180 0 0 {name=MD2N_N L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1660 -260 1660 -220 {lab=inp}
N 1660 -220 1660 -180 {lab=inp}
N 1700 -230 1700 -220 {lab=cpn}
N 1700 -220 1700 -210 {lab=cpn}
C {lab_pin.sym} 1660 -220 0 0 {name=lN45 lab=inp}
C {lab_pin.sym} 1700 -220 0 1 {name=lN46 lab=cpn}
C {lab_pin.sym} 1700 -290 0 1 {name=lN47 lab=nbp_n}
C {lab_pin.sym} 1700 -260 0 1 {name=lN48 lab=nbp_n}
C {lab_pin.sym} 1700 -150 0 1 {name=lN49 lab=nbn_n}
C {lab_pin.sym} 1700 -180 0 1 {name=lN50 lab=nbn_n}

T {Phase line and hold gate} 1840 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 -240 0 0 {name=RC_N L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1880 -270 0 0 {name=lN51 lab=keep_n}
C {lab_pin.sym} 1880 -210 0 0 {name=lN52 lab=line_n}
C {lab_pin.sym} 1860 -240 0 0 {name=lN53 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -240 0 0 {name=MGN_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=lN54 lab=line_n}
C {lab_pin.sym} 1980 -240 0 0 {name=lN55 lab=run_n}
C {lab_pin.sym} 2020 -240 0 1 {name=lN56 lab=nbn_n}
C {lab_pin.sym} 2020 -210 0 1 {name=lN57 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -140 0 0 {name=MGP_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=lN58 lab=line_n}
C {lab_pin.sym} 1980 -140 0 0 {name=lN59 lab=hold}
C {lab_pin.sym} 2020 -140 0 1 {name=lN60 lab=nbp_n}
C {lab_pin.sym} 2020 -110 0 1 {name=lN61 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -260 0 0 {name=MHU_N L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -180 0 0 {name=MHD_N L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2100 -260 2100 -220 {lab=hold}
N 2100 -220 2100 -180 {lab=hold}
N 2140 -230 2140 -220 {lab=run_n}
N 2140 -220 2140 -210 {lab=run_n}
C {lab_pin.sym} 2100 -220 0 0 {name=lN62 lab=hold}
C {lab_pin.sym} 2140 -220 0 1 {name=lN63 lab=run_n}
C {lab_pin.sym} 2140 -290 0 1 {name=lN64 lab=vina}
C {lab_pin.sym} 2140 -260 0 1 {name=lN65 lab=vina}
C {lab_pin.sym} 2140 -150 0 1 {name=lN66 lab=nbn_n}
C {lab_pin.sym} 2140 -180 0 1 {name=lN67 lab=nbn_n}
T {RC (about 19 kohm) slows every phase edge so that
the plates, on 2 VIN of drive, keep up at ss_cold.
It sits after the keeper node, so D1 and keeper
keep their ratio at every corner.
With hold high the pass pair opens and the ring
freezes where it is: MGP sees hold above 2 VIN,
MGN sees run pulled down to this half's N_bn.
hold must stay under 1.98 V - VIN, so runt_ctrl
gives it about 1.1 V.} 1840 -60 0 0 0.2 0.2 {}

T {Phase latches} 2240 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -260 0 0 {name=MLP_N L=0.6 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -290 0 1 {name=lN68 lab=lsp_n}
C {lab_pin.sym} 2260 -260 0 0 {name=lN69 lab=outp}
C {lab_pin.sym} 2300 -260 0 1 {name=lN70 lab=nbp_n}
C {lab_pin.sym} 2300 -230 0 1 {name=lN71 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -340 0 0 {name=MLS_N L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -370 0 1 {name=lN72 lab=nbp_n}
C {lab_pin.sym} 2260 -340 0 0 {name=lN73 lab=hold}
C {lab_pin.sym} 2300 -340 0 1 {name=lN74 lab=nbp_n}
C {lab_pin.sym} 2300 -310 0 1 {name=lN75 lab=lsp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -180 0 0 {name=MLN_N L=0.6 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -210 0 1 {name=lN76 lab=outn}
C {lab_pin.sym} 2260 -180 0 0 {name=lN77 lab=outp}
C {lab_pin.sym} 2300 -180 0 1 {name=lN78 lab=nbn_n}
C {lab_pin.sym} 2300 -150 0 1 {name=lN79 lab=nbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -260 0 0 {name=MIP_N L=1 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -180 0 0 {name=MIN_N L=1 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2380 -260 2380 -220 {lab=inp}
N 2380 -220 2380 -180 {lab=inp}
N 2420 -230 2420 -220 {lab=inn}
N 2420 -220 2420 -210 {lab=inn}
C {lab_pin.sym} 2380 -220 0 0 {name=lN80 lab=inp}
C {lab_pin.sym} 2420 -220 0 1 {name=lN81 lab=inn}
C {lab_pin.sym} 2420 -290 0 1 {name=lN82 lab=nbp_n}
C {lab_pin.sym} 2420 -260 0 1 {name=lN83 lab=nbp_n}
C {lab_pin.sym} 2420 -150 0 1 {name=lN84 lab=nbn_n}
C {lab_pin.sym} 2420 -180 0 1 {name=lN85 lab=nbn_n}
T {MLP and MLN square the slow RC edge at the far end
of the phase line. While held, this half's rails can
move after the line has opened, so MLS cuts the
pull-up and the weak MIP and MIN hold the input on
the receiving cell's own rails instead.} 2240 -100 0 0 0.2 0.2 {}

T {Start state} 2540 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -260 0 0 {name=MSP_N L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -290 0 1 {name=lN86 lab=nbp_n}
C {lab_pin.sym} 2560 -260 0 0 {name=lN87 lab=start}
C {lab_pin.sym} 2600 -260 0 1 {name=lN88 lab=gnd}
C {lab_pin.sym} 2600 -230 0 1 {name=lN89 lab=vina}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -160 0 0 {name=MSN_N L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -190 0 1 {name=lN90 lab=nbn_n}
C {lab_pin.sym} 2560 -160 0 0 {name=lN91 lab=start}
C {lab_pin.sym} 2600 -160 0 1 {name=lN92 lab=nbn_n}
C {lab_pin.sym} 2600 -130 0 1 {name=lN93 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -260 0 0 {name=MSBP_N L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -290 0 1 {name=lN94 lab=botp_n}
C {lab_pin.sym} 2680 -260 0 0 {name=lN95 lab=start}
C {lab_pin.sym} 2720 -260 0 1 {name=lN96 lab=gnd}
C {lab_pin.sym} 2720 -230 0 1 {name=lN97 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -160 0 0 {name=MSBN_N L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 1 {name=lN98 lab=bot_n}
C {lab_pin.sym} 2680 -160 0 0 {name=lN99 lab=start}
C {lab_pin.sym} 2720 -160 0 1 {name=lN100 lab=gnd}
C {lab_pin.sym} 2720 -130 0 1 {name=lN101 lab=vina}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -260 0 0 {name=MSO_N L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -290 0 1 {name=lN102 lab=keep_n}
C {lab_pin.sym} 2800 -260 0 0 {name=lN103 lab=start}
C {lab_pin.sym} 2840 -260 0 1 {name=lN104 lab=nbn_n}
C {lab_pin.sym} 2840 -230 0 1 {name=lN105 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -260 0 0 {name=MKBP_N L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -290 0 1 {name=lN106 lab=vina}
C {lab_pin.sym} 2920 -260 0 0 {name=lN107 lab=kick}
C {lab_pin.sym} 2960 -260 0 1 {name=lN108 lab=vina}
C {lab_pin.sym} 2960 -230 0 1 {name=lN109 lab=botp_n}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -160 0 0 {name=MKBN_N L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -190 0 1 {name=lN110 lab=bot_n}
C {lab_pin.sym} 2920 -160 0 0 {name=lN111 lab=kick}
C {lab_pin.sym} 2960 -160 0 1 {name=lN112 lab=vina}
C {lab_pin.sym} 2960 -130 0 1 {name=lN113 lab=gnd}
T {While start is high both caps hold VIN_A: N_bp at VIN_A over a
grounded plate, N_bn at GND over a plate at VIN_A. When start falls,
kick dips to about -1.3 V for some 70 ns and MKBP and MKBN move
both plates at once, so N_bp reaches 2 VIN and N_bn -VIN in every
half and the first edges already see 2 to 3 VIN of drive. Without
it the ring settles into a dead state at ss_cold.} 2540 -80 0 0 0.2 0.2 {}

T {Parasitic estimates} 3100 -340 0 0 0.3 0.3 {}
C {capa.sym} 3140 -240 0 0 {name=CPBP_N m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3140 -270 0 0 {name=lN114 lab=botp_n}
C {lab_pin.sym} 3140 -210 0 0 {name=lN115 lab=gnd}
C {capa.sym} 3220 -240 0 0 {name=CPBN_N m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3220 -270 0 0 {name=lN116 lab=bot_n}
C {lab_pin.sym} 3220 -210 0 0 {name=lN117 lab=gnd}
C {capa.sym} 3300 -240 0 0 {name=CWK_N m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3300 -270 0 0 {name=lN118 lab=keep_n}
C {lab_pin.sym} 3300 -210 0 0 {name=lN119 lab=gnd}
C {capa.sym} 3380 -240 0 0 {name=CWC_N m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3380 -270 0 0 {name=lN120 lab=cpn}
C {lab_pin.sym} 3380 -210 0 0 {name=lN121 lab=gnd}
C {capa.sym} 3460 -240 0 0 {name=CWR_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3460 -270 0 0 {name=lN122 lab=run_n}
C {lab_pin.sym} 3460 -210 0 0 {name=lN123 lab=gnd}
C {capa.sym} 3540 -240 0 0 {name=CDNW_N m=1 value=90f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3540 -210 0 0 {name=lN124 lab=gnd}
C {lab_pin.sym} 3540 -270 0 0 {name=lN125 lab=nbp_n}
T {Plate to substrate: 12.4 aF/um2 and 41 aF/um of
met3 for a 120 um square. The deep n-well under the
N_bn p-well is tied to N_bp, and CDNW stands for its
junction to the substrate (about 400 um2): the kit's
ps2dn diode stalled transients.} 3100 -160 0 0 0.2 0.2 {}

T {Release kick, shared by both halves} 3100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3140 -600 0 0 {name=CK model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3140 -630 0 0 {name=lK1 lab=start}
C {lab_pin.sym} 3140 -570 0 0 {name=lK2 lab=kick}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 -600 0 0 {name=CKF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3260 -630 0 0 {name=lK3 lab=kick}
C {lab_pin.sym} 3260 -570 0 0 {name=lK4 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3380 -600 0 0 {name=RK L=75 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 3380 -630 0 0 {name=lK5 lab=kick}
C {lab_pin.sym} 3380 -570 0 0 {name=lK6 lab=gnd}
C {lab_pin.sym} 3360 -600 0 0 {name=lK7 lab=gnd}
C {capa.sym} 3480 -600 0 0 {name=CWKI m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3480 -630 0 0 {name=lK8 lab=kick}
C {lab_pin.sym} 3480 -570 0 0 {name=lK9 lab=gnd}
T {CK (0.65 pF) over CKF (0.13 pF) takes kick about
1.3 V below GND when start falls. RK (about 70 kohm)
returns it within about 70 ns, so the kick pfets
only act on the release edge.} 3100 -520 0 0 0.2 0.2 {}
