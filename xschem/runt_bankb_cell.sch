v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_bankb_cell.sch   bank B bootstrap pair and pump clock driver
--------------------------------------------------------------} 40 -1700 0 0 0.3 0.3 {}
T {Ports} 40 -1560 0 0 0.3 0.3 {}
C {ipin.sym} 60 -1520 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -1490 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -1460 0 0 {name=p3 lab=cpp}
C {opin.sym} 60 -1430 0 0 {name=p4 lab=cpn}
C {iopin.sym} 60 -1400 0 0 {name=p5 lab=vinb}
C {iopin.sym} 60 -1370 0 0 {name=p6 lab=gnd}
T {Bank B has its own tripler pair on VIN_B and only a
replica driver, gated by the ring phases. With VIN_B
open it draws only leakage.} 40 -1320 0 0 0.2 0.2 {}

T {Half clocking pump B+ (D2 on In-, precharge on In+)} 40 -1420 0 0 0.4 0.4 {}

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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1240 0 0 {name=MP1_P L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -1270 0 1 {name=lP5 lab=vinb}
C {lab_pin.sym} 640 -1240 0 0 {name=lP6 lab=inp}
C {lab_pin.sym} 680 -1240 0 1 {name=lP7 lab=nbp_p}
C {lab_pin.sym} 680 -1210 0 1 {name=lP8 lab=nbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -1120 0 0 {name=MN1_P L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -1150 0 1 {name=lP9 lab=nbn_p}
C {lab_pin.sym} 640 -1120 0 0 {name=lP10 lab=inp}
C {lab_pin.sym} 680 -1120 0 1 {name=lP11 lab=nbn_p}
C {lab_pin.sym} 680 -1090 0 1 {name=lP12 lab=gnd}
T {L 0.5 um: held, a boosted N_bp leaks
through the off Mp1 at VGS 0 and drags
its pump clock down, which draws charge
from VOUT through the top stage (about
60 nA a bank at ff_hot with L 0.35 um).
Bank B's precharge does not time the
ring, so it can be longer and slower
than the ring cell's (L 0.4 um).} 620 -1060 0 0 0.2 0.2 {}

T {Cbp plate driver} 860 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1260 0 0 {name=MBPU_P L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1180 0 0 {name=MBPD_P L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 -1260 880 -1220 {lab=inn}
N 880 -1220 880 -1180 {lab=inn}
N 920 -1230 920 -1220 {lab=botp_p}
N 920 -1220 920 -1210 {lab=botp_p}
C {lab_pin.sym} 880 -1220 0 0 {name=lP13 lab=inn}
C {lab_pin.sym} 920 -1220 0 1 {name=lP14 lab=botp_p}
C {lab_pin.sym} 920 -1290 0 1 {name=lP15 lab=vinb}
C {lab_pin.sym} 920 -1260 0 1 {name=lP16 lab=vinb}
C {lab_pin.sym} 920 -1150 0 1 {name=lP17 lab=gnd}
C {lab_pin.sym} 920 -1180 0 1 {name=lP18 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1080 0 0 {name=MBPA_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -1110 0 1 {name=lP19 lab=botp_p}
C {lab_pin.sym} 880 -1080 0 0 {name=lP20 lab=inp}
C {lab_pin.sym} 920 -1080 0 1 {name=lP21 lab=vinb}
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
C {lab_pin.sym} 1160 -1290 0 1 {name=lP25 lab=vinb}
C {lab_pin.sym} 1160 -1260 0 1 {name=lP26 lab=vinb}
C {lab_pin.sym} 1160 -1150 0 1 {name=lP27 lab=gnd}
C {lab_pin.sym} 1160 -1180 0 1 {name=lP28 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -1080 0 0 {name=MBNA_P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -1110 0 1 {name=lP29 lab=bot_p}
C {lab_pin.sym} 1120 -1080 0 0 {name=lP30 lab=inp}
C {lab_pin.sym} 1160 -1080 0 1 {name=lP31 lab=vinb}
C {lab_pin.sym} 1160 -1050 0 1 {name=lP32 lab=gnd}
T {The nfet on In- makes the final pull to GND with
2 VIN of drive. The small pfet on In+ only helps
the start of the edge, while In+ is still at -VIN.} 860 -1000 0 0 0.2 0.2 {}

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

T {Parasitic estimates} 3100 -1340 0 0 0.3 0.3 {}
C {capa.sym} 3140 -1240 0 0 {name=CPBP_P m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3140 -1270 0 0 {name=lP114 lab=botp_p}
C {lab_pin.sym} 3140 -1210 0 0 {name=lP115 lab=gnd}
C {capa.sym} 3220 -1240 0 0 {name=CPBN_P m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3220 -1270 0 0 {name=lP116 lab=bot_p}
C {lab_pin.sym} 3220 -1210 0 0 {name=lP117 lab=gnd}
C {capa.sym} 3380 -1240 0 0 {name=CWC_P m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3380 -1270 0 0 {name=lP120 lab=cpp}
C {lab_pin.sym} 3380 -1210 0 0 {name=lP121 lab=gnd}
C {capa.sym} 3540 -1240 0 0 {name=CDNW_P m=1 value=90f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3540 -1210 0 0 {name=lP124 lab=gnd}
C {lab_pin.sym} 3540 -1270 0 0 {name=lP125 lab=nbp_p}
T {Plate to substrate: 12.4 aF/um2 and 41 aF/um of
met3 for a 120 um square. CDNW stands for the deep
n-well junction: the kit's ps2dn diode stalled transients.} 3100 -1160 0 0 0.2 0.2 {}

T {Half clocking pump B- (D2 on In+, precharge on In-)} 40 -420 0 0 0.4 0.4 {}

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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -240 0 0 {name=MP1_N L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=lN5 lab=vinb}
C {lab_pin.sym} 640 -240 0 0 {name=lN6 lab=inn}
C {lab_pin.sym} 680 -240 0 1 {name=lN7 lab=nbp_n}
C {lab_pin.sym} 680 -210 0 1 {name=lN8 lab=nbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -120 0 0 {name=MN1_N L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -150 0 1 {name=lN9 lab=nbn_n}
C {lab_pin.sym} 640 -120 0 0 {name=lN10 lab=inn}
C {lab_pin.sym} 680 -120 0 1 {name=lN11 lab=nbn_n}
C {lab_pin.sym} 680 -90 0 1 {name=lN12 lab=gnd}
T {L 0.5 um as in the other half.} 620 -60 0 0 0.2 0.2 {}

T {Cbp plate driver} 860 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -260 0 0 {name=MBPU_N L=0.35 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -180 0 0 {name=MBPD_N L=0.35 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 -260 880 -220 {lab=inp}
N 880 -220 880 -180 {lab=inp}
N 920 -230 920 -220 {lab=botp_n}
N 920 -220 920 -210 {lab=botp_n}
C {lab_pin.sym} 880 -220 0 0 {name=lN13 lab=inp}
C {lab_pin.sym} 920 -220 0 1 {name=lN14 lab=botp_n}
C {lab_pin.sym} 920 -290 0 1 {name=lN15 lab=vinb}
C {lab_pin.sym} 920 -260 0 1 {name=lN16 lab=vinb}
C {lab_pin.sym} 920 -150 0 1 {name=lN17 lab=gnd}
C {lab_pin.sym} 920 -180 0 1 {name=lN18 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -80 0 0 {name=MBPA_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=lN19 lab=botp_n}
C {lab_pin.sym} 880 -80 0 0 {name=lN20 lab=inn}
C {lab_pin.sym} 920 -80 0 1 {name=lN21 lab=vinb}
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
C {lab_pin.sym} 1160 -290 0 1 {name=lN25 lab=vinb}
C {lab_pin.sym} 1160 -260 0 1 {name=lN26 lab=vinb}
C {lab_pin.sym} 1160 -150 0 1 {name=lN27 lab=gnd}
C {lab_pin.sym} 1160 -180 0 1 {name=lN28 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -80 0 0 {name=MBNA_N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -110 0 1 {name=lN29 lab=bot_n}
C {lab_pin.sym} 1120 -80 0 0 {name=lN30 lab=inn}
C {lab_pin.sym} 1160 -80 0 1 {name=lN31 lab=vinb}
C {lab_pin.sym} 1160 -50 0 1 {name=lN32 lab=gnd}
T {The nfet on In- makes the final pull to GND with
2 VIN of drive. The small pfet on In+ only helps
the start of the edge, while In+ is still at -VIN.} 860 0 0 0 0.2 0.2 {}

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

T {Parasitic estimates} 3100 -340 0 0 0.3 0.3 {}
C {capa.sym} 3140 -240 0 0 {name=CPBP_N m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3140 -270 0 0 {name=lN114 lab=botp_n}
C {lab_pin.sym} 3140 -210 0 0 {name=lN115 lab=gnd}
C {capa.sym} 3220 -240 0 0 {name=CPBN_N m=1 value=198f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3220 -270 0 0 {name=lN116 lab=bot_n}
C {lab_pin.sym} 3220 -210 0 0 {name=lN117 lab=gnd}
C {capa.sym} 3380 -240 0 0 {name=CWC_N m=1 value=5f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3380 -270 0 0 {name=lN120 lab=cpn}
C {lab_pin.sym} 3380 -210 0 0 {name=lN121 lab=gnd}
C {capa.sym} 3540 -240 0 0 {name=CDNW_N m=1 value=90f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 3540 -210 0 0 {name=lN124 lab=gnd}
C {lab_pin.sym} 3540 -270 0 0 {name=lN125 lab=nbp_n}
T {Plate to substrate: 12.4 aF/um2 and 41 aF/um of
met3 for a 120 um square. CDNW stands for the deep
n-well junction: the kit's ps2dn diode stalled transients.} 3100 -160 0 0 0.2 0.2 {}
