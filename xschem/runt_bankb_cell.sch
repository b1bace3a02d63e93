v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_bankb_cell.sch   bank B replica drivers and bootstrap
--------------------------------------------------------------} 40 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 60 -1270 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -1240 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -1210 0 0 {name=p3 lab=cpp}
C {opin.sym} 60 -1180 0 0 {name=p4 lab=cpn}
C {iopin.sym} 60 -1150 0 0 {name=p5 lab=vinb}
C {iopin.sym} 60 -1120 0 0 {name=p6 lab=gnd}
T {---- cpp half (input inn, precharge inp) ----} 300 -1300 0 0 0.3 0.3 {}
T {D2 replica driver and pump bootstrap} 300 -1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -1140 0 0 {name=MD2P_P L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -1110 0 1 {name=l1 lab=cpp}
C {lab_pin.sym} 320 -1140 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 360 -1170 0 1 {name=l3 lab=dbp_p}
C {lab_pin.sym} 360 -1140 0 1 {name=l4 lab=dbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -1020 0 0 {name=MD2N_P L=0.35 W=9.0 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -1050 0 1 {name=l5 lab=cpp}
C {lab_pin.sym} 320 -1020 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 360 -990 0 1 {name=l7 lab=dbn_p}
C {lab_pin.sym} 360 -1020 0 1 {name=l8 lab=dbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1140 0 0 {name=MDP1_P L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1110 0 1 {name=l9 lab=dbp_p}
C {lab_pin.sym} 480 -1140 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 520 -1170 0 1 {name=l11 lab=vinb}
C {lab_pin.sym} 520 -1140 0 1 {name=l12 lab=dbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1020 0 0 {name=MDN1_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1050 0 1 {name=l13 lab=dbn_p}
C {lab_pin.sym} 480 -1020 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 520 -990 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 520 -1020 0 1 {name=l16 lab=dbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1020 0 0 {name=MDNQ_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -990 0 1 {name=l17 lab=dbn_p}
C {lab_pin.sym} 640 -1020 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 680 -1050 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 680 -1020 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -1140 0 0 {name=MDIU_P L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -1110 0 1 {name=l21 lab=dbot_p}
C {lab_pin.sym} 800 -1140 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 840 -1170 0 1 {name=l23 lab=vinb}
C {lab_pin.sym} 840 -1140 0 1 {name=l24 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -1020 0 0 {name=MDID_P L=0.35 W=36.0 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -1050 0 1 {name=l25 lab=dbot_p}
C {lab_pin.sym} 800 -1020 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 840 -990 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 840 -1020 0 1 {name=l28 lab=vinb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1020 0 0 {name=MDIQ_P L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -990 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 960 -1020 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1000 -1050 0 1 {name=l31 lab=dbot_p}
C {lab_pin.sym} 1000 -1020 0 1 {name=l32 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1140 0 0 {name=CDBP_P W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -1170 0 0 {name=l33 lab=dbp_p}
C {lab_pin.sym} 1140 -1110 0 0 {name=l34 lab=dbot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -1140 0 0 {name=CDBN_P W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -1170 0 0 {name=l35 lab=dbn_p}
C {lab_pin.sym} 1240 -1110 0 0 {name=l36 lab=dbot_p}
T {D2 12/9 um: drives a 3 pF flying cap
Mp1 12, Mn1 6, pmos assist 6 um: rail precharge
inverter 18 p, 36 n, 18 p pull-down: carries the pump charge, bodies forward biased by VIN
C 3.0 pF: matches the flying caps} 300 -950 0 0 0.2 0.2 {}
T {parasitic estimates} 1500 -1230 0 0 0.25 0.25 {}
C {capa.sym} 1500 -1140 0 0 {name=CPB0_P m=1 value=49.8f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1500 -1170 0 0 {name=l37 lab=dbot_p}
C {lab_pin.sym} 1500 -1110 0 0 {name=l38 lab=gnd}
C {capa.sym} 1560 -1140 0 0 {name=CW0_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1560 -1170 0 0 {name=l39 lab=cpp}
C {lab_pin.sym} 1560 -1110 0 0 {name=l40 lab=gnd}
C {capa.sym} 1620 -1140 0 0 {name=CW1_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1620 -1170 0 0 {name=l41 lab=dbp_p}
C {lab_pin.sym} 1620 -1110 0 0 {name=l42 lab=gnd}
C {capa.sym} 1680 -1140 0 0 {name=CW2_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1680 -1170 0 0 {name=l43 lab=dbn_p}
C {lab_pin.sym} 1680 -1110 0 0 {name=l44 lab=gnd}
C {sky130_fd_pr/diode.sym} 1500 -950 0 0 {name=DDNWD_P model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 -920 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 1500 -980 0 0 {name=l46 lab=dbp_p}
T {---- cpn half (input inp, precharge inn) ----} 300 -800 0 0 0.3 0.3 {}
T {D2 replica driver and pump bootstrap} 300 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -640 0 0 {name=MD2P_N L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -610 0 1 {name=l47 lab=cpn}
C {lab_pin.sym} 320 -640 0 0 {name=l48 lab=inp}
C {lab_pin.sym} 360 -670 0 1 {name=l49 lab=dbp_n}
C {lab_pin.sym} 360 -640 0 1 {name=l50 lab=dbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -520 0 0 {name=MD2N_N L=0.35 W=9.0 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -550 0 1 {name=l51 lab=cpn}
C {lab_pin.sym} 320 -520 0 0 {name=l52 lab=inp}
C {lab_pin.sym} 360 -490 0 1 {name=l53 lab=dbn_n}
C {lab_pin.sym} 360 -520 0 1 {name=l54 lab=dbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -640 0 0 {name=MDP1_N L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -610 0 1 {name=l55 lab=dbp_n}
C {lab_pin.sym} 480 -640 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 520 -670 0 1 {name=l57 lab=vinb}
C {lab_pin.sym} 520 -640 0 1 {name=l58 lab=dbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -520 0 0 {name=MDN1_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=l59 lab=dbn_n}
C {lab_pin.sym} 480 -520 0 0 {name=l60 lab=inn}
C {lab_pin.sym} 520 -490 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 520 -520 0 1 {name=l62 lab=dbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -520 0 0 {name=MDNQ_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -490 0 1 {name=l63 lab=dbn_n}
C {lab_pin.sym} 640 -520 0 0 {name=l64 lab=inp}
C {lab_pin.sym} 680 -550 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 680 -520 0 1 {name=l66 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -640 0 0 {name=MDIU_N L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -610 0 1 {name=l67 lab=dbot_n}
C {lab_pin.sym} 800 -640 0 0 {name=l68 lab=inp}
C {lab_pin.sym} 840 -670 0 1 {name=l69 lab=vinb}
C {lab_pin.sym} 840 -640 0 1 {name=l70 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -520 0 0 {name=MDID_N L=0.35 W=36.0 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -550 0 1 {name=l71 lab=dbot_n}
C {lab_pin.sym} 800 -520 0 0 {name=l72 lab=inp}
C {lab_pin.sym} 840 -490 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 840 -520 0 1 {name=l74 lab=vinb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -520 0 0 {name=MDIQ_N L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -490 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 960 -520 0 0 {name=l76 lab=inn}
C {lab_pin.sym} 1000 -550 0 1 {name=l77 lab=dbot_n}
C {lab_pin.sym} 1000 -520 0 1 {name=l78 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -640 0 0 {name=CDBP_N W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -670 0 0 {name=l79 lab=dbp_n}
C {lab_pin.sym} 1140 -610 0 0 {name=l80 lab=dbot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -640 0 0 {name=CDBN_N W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -670 0 0 {name=l81 lab=dbn_n}
C {lab_pin.sym} 1240 -610 0 0 {name=l82 lab=dbot_n}
T {D2 12/9 um: drives a 3 pF flying cap
Mp1 12, Mn1 6, pmos assist 6 um: rail precharge
inverter 18 p, 36 n, 18 p pull-down: carries the pump charge, bodies forward biased by VIN
C 3.0 pF: matches the flying caps} 300 -450 0 0 0.2 0.2 {}
T {parasitic estimates} 1500 -730 0 0 0.25 0.25 {}
C {capa.sym} 1500 -640 0 0 {name=CPB0_N m=1 value=49.8f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1500 -670 0 0 {name=l83 lab=dbot_n}
C {lab_pin.sym} 1500 -610 0 0 {name=l84 lab=gnd}
C {capa.sym} 1560 -640 0 0 {name=CW0_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1560 -670 0 0 {name=l85 lab=cpn}
C {lab_pin.sym} 1560 -610 0 0 {name=l86 lab=gnd}
C {capa.sym} 1620 -640 0 0 {name=CW1_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1620 -670 0 0 {name=l87 lab=dbp_n}
C {lab_pin.sym} 1620 -610 0 0 {name=l88 lab=gnd}
C {capa.sym} 1680 -640 0 0 {name=CW2_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1680 -670 0 0 {name=l89 lab=dbn_n}
C {lab_pin.sym} 1680 -610 0 0 {name=l90 lab=gnd}
C {sky130_fd_pr/diode.sym} 1500 -450 0 0 {name=DDNWD_N model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 -420 0 0 {name=l91 lab=gnd}
C {lab_pin.sym} 1500 -480 0 0 {name=l92 lab=dbp_n}
T {cross-coupled N_bn clamps} 300 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 160 0 0 {name=MCLD_P L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l93 lab=dbn_p}
C {lab_pin.sym} 320 160 0 0 {name=l94 lab=dbn_n}
C {lab_pin.sym} 360 130 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 360 160 0 1 {name=l96 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MCLD_N L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l97 lab=dbn_n}
C {lab_pin.sym} 480 160 0 0 {name=l98 lab=dbn_p}
C {lab_pin.sym} 520 130 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 520 160 0 1 {name=l100 lab=gnd}
T {40 um: gated by a rail, so no phase load. N-well at gnd for a lower threshold} 300 260 0 0 0.2 0.2 {}
