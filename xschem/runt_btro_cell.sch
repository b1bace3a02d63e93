v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_btro_cell.sch   bootstrapped ring delay cell
--------------------------------------------------------------} 40 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 60 -1270 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -1240 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -1210 0 0 {name=p3 lab=outp}
C {opin.sym} 60 -1180 0 0 {name=p4 lab=outn}
C {opin.sym} 60 -1150 0 0 {name=p5 lab=cpp}
C {opin.sym} 60 -1120 0 0 {name=p6 lab=cpn}
C {ipin.sym} 60 -1090 0 0 {name=p7 lab=run}
C {ipin.sym} 60 -1060 0 0 {name=p8 lab=runb}
C {iopin.sym} 60 -1030 0 0 {name=p9 lab=vina}
C {iopin.sym} 60 -1000 0 0 {name=p10 lab=gnd}
T {---- outp half (input inn, precharge inp) ----} 300 -1300 0 0 0.3 0.3 {}
T {D1 and its own bootstrap} 300 -1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -1140 0 0 {name=MD1P0_P L=0.35 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -1110 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 320 -1140 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 360 -1170 0 1 {name=l3 lab=rbp_p}
C {lab_pin.sym} 360 -1140 0 1 {name=l4 lab=rbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -1020 0 0 {name=MD1N0_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -1050 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 320 -1020 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 360 -990 0 1 {name=l7 lab=rbn_p}
C {lab_pin.sym} 360 -1020 0 1 {name=l8 lab=rbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1140 0 0 {name=MRP1_P L=0.35 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1110 0 1 {name=l9 lab=rbp_p}
C {lab_pin.sym} 480 -1140 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 520 -1170 0 1 {name=l11 lab=vina}
C {lab_pin.sym} 520 -1140 0 1 {name=l12 lab=rbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1020 0 0 {name=MRN1_P L=0.35 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1050 0 1 {name=l13 lab=rbn_p}
C {lab_pin.sym} 480 -1020 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 520 -990 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 520 -1020 0 1 {name=l16 lab=rbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1020 0 0 {name=MRNQ_P L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -990 0 1 {name=l17 lab=rbn_p}
C {lab_pin.sym} 640 -1020 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 680 -1050 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 680 -1020 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -1140 0 0 {name=MRIU_P L=0.35 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -1110 0 1 {name=l21 lab=rbot_p}
C {lab_pin.sym} 800 -1140 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 840 -1170 0 1 {name=l23 lab=vina}
C {lab_pin.sym} 840 -1140 0 1 {name=l24 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -1020 0 0 {name=MRID_P L=0.35 W=32.0 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -1050 0 1 {name=l25 lab=rbot_p}
C {lab_pin.sym} 800 -1020 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 840 -990 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 840 -1020 0 1 {name=l28 lab=vina}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1020 0 0 {name=MRIQ_P L=0.35 W=32.0 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -990 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 960 -1020 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1000 -1050 0 1 {name=l31 lab=rbot_p}
C {lab_pin.sym} 1000 -1020 0 1 {name=l32 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1140 0 0 {name=CRBP_P W=54.8 L=54.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -1170 0 0 {name=l33 lab=rbp_p}
C {lab_pin.sym} 1140 -1110 0 0 {name=l34 lab=rbot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -1140 0 0 {name=CRBN_P W=54.8 L=54.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -1170 0 0 {name=l35 lab=rbn_p}
C {lab_pin.sym} 1240 -1110 0 0 {name=l36 lab=rbot_p}
T {D1 3/6 um: sets the edge rate, nmos doubled so falling edges keep up
Mp1 8, Mn1 8, pmos assist 4 um: rail precharge
inverter 16 p, 32 n, 32 p pull-down: moves the bottom plate within an edge
inverter bodies forward biased by VIN (nmos p-well at vina, pmos n-well at gnd),
because the lvt nmos at a 0.6 V gate cannot pull 6 pF down in time
C 6.01 pF: own rails, so the pump never loads the ring.
With 3 pF the ring decays at tt 0.30 V, the phase load eats the boost} 300 -950 0 0 0.2 0.2 {}
T {D2 replica driver and pump bootstrap} 300 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -840 0 0 {name=MD2P_P L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -810 0 1 {name=l37 lab=cpp}
C {lab_pin.sym} 320 -840 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 360 -870 0 1 {name=l39 lab=dbp_p}
C {lab_pin.sym} 360 -840 0 1 {name=l40 lab=dbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -720 0 0 {name=MD2N_P L=0.35 W=9.0 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -750 0 1 {name=l41 lab=cpp}
C {lab_pin.sym} 320 -720 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 360 -690 0 1 {name=l43 lab=dbn_p}
C {lab_pin.sym} 360 -720 0 1 {name=l44 lab=dbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -840 0 0 {name=MDP1_P L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -810 0 1 {name=l45 lab=dbp_p}
C {lab_pin.sym} 480 -840 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 520 -870 0 1 {name=l47 lab=vina}
C {lab_pin.sym} 520 -840 0 1 {name=l48 lab=dbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -720 0 0 {name=MDN1_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -750 0 1 {name=l49 lab=dbn_p}
C {lab_pin.sym} 480 -720 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 520 -690 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 520 -720 0 1 {name=l52 lab=dbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -720 0 0 {name=MDNQ_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -690 0 1 {name=l53 lab=dbn_p}
C {lab_pin.sym} 640 -720 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 680 -750 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 680 -720 0 1 {name=l56 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -840 0 0 {name=MDIU_P L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -810 0 1 {name=l57 lab=dbot_p}
C {lab_pin.sym} 800 -840 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 840 -870 0 1 {name=l59 lab=vina}
C {lab_pin.sym} 840 -840 0 1 {name=l60 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -720 0 0 {name=MDID_P L=0.35 W=36.0 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -750 0 1 {name=l61 lab=dbot_p}
C {lab_pin.sym} 800 -720 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 840 -690 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 840 -720 0 1 {name=l64 lab=vina}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -720 0 0 {name=MDIQ_P L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -690 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 960 -720 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 1000 -750 0 1 {name=l67 lab=dbot_p}
C {lab_pin.sym} 1000 -720 0 1 {name=l68 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -840 0 0 {name=CDBP_P W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -870 0 0 {name=l69 lab=dbp_p}
C {lab_pin.sym} 1140 -810 0 0 {name=l70 lab=dbot_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -840 0 0 {name=CDBN_P W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -870 0 0 {name=l71 lab=dbn_p}
C {lab_pin.sym} 1240 -810 0 0 {name=l72 lab=dbot_p}
T {D2 12/9 um: drives a 3 pF flying cap
Mp1 12, Mn1 6, pmos assist 6 um: rail precharge
inverter 18 p, 36 n, 18 p pull-down: carries the pump charge, bodies forward biased by VIN
C 3.0 pF: matches the flying caps} 300 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -720 0 0 {name=MDRS_P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -750 0 1 {name=l73 lab=dbn_p}
C {lab_pin.sym} 1360 -720 0 0 {name=l74 lab=runb}
C {lab_pin.sym} 1400 -690 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1400 -720 0 1 {name=l76 lab=dbn_p}
T {hold and kick-start} 1500 -1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -1020 0 0 {name=MRSN_P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -1050 0 1 {name=l77 lab=rbn_p}
C {lab_pin.sym} 1520 -1020 0 0 {name=l78 lab=runb}
C {lab_pin.sym} 1560 -990 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1560 -1020 0 1 {name=l80 lab=rbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -1140 0 0 {name=MRSP_P L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -1110 0 1 {name=l81 lab=rbp_p}
C {lab_pin.sym} 1680 -1140 0 0 {name=l82 lab=run}
C {lab_pin.sym} 1720 -1170 0 1 {name=l83 lab=vina}
C {lab_pin.sym} 1720 -1140 0 1 {name=l84 lab=rbp_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -1140 0 0 {name=CKN_P W=34.6 L=34.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1840 -1170 0 0 {name=l85 lab=rbn_p}
C {lab_pin.sym} 1840 -1110 0 0 {name=l86 lab=runb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -1140 0 0 {name=CKP_P W=34.6 L=34.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1940 -1170 0 0 {name=l87 lab=rbp_p}
C {lab_pin.sym} 1940 -1110 0 0 {name=l88 lab=run}
T {resets 1/4 um: rails at 0 and VIN while run is low
kick 2.39 pF: release edges boost the rails for the first edges} 1500 -950 0 0 0.2 0.2 {}
T {parasitic estimates} 1500 -930 0 0 0.25 0.25 {}
C {capa.sym} 1500 -840 0 0 {name=CPB0_P m=1 value=92.4f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1500 -870 0 0 {name=l89 lab=rbot_p}
C {lab_pin.sym} 1500 -810 0 0 {name=l90 lab=gnd}
C {capa.sym} 1560 -840 0 0 {name=CPB1_P m=1 value=49.8f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1560 -870 0 0 {name=l91 lab=dbot_p}
C {lab_pin.sym} 1560 -810 0 0 {name=l92 lab=gnd}
C {capa.sym} 1620 -840 0 0 {name=CW0_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1620 -870 0 0 {name=l93 lab=rbp_p}
C {lab_pin.sym} 1620 -810 0 0 {name=l94 lab=gnd}
C {capa.sym} 1680 -840 0 0 {name=CW1_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1680 -870 0 0 {name=l95 lab=rbn_p}
C {lab_pin.sym} 1680 -810 0 0 {name=l96 lab=gnd}
C {capa.sym} 1740 -840 0 0 {name=CW2_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1740 -870 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1740 -810 0 0 {name=l98 lab=gnd}
C {capa.sym} 1800 -840 0 0 {name=CW3_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1800 -870 0 0 {name=l99 lab=cpp}
C {lab_pin.sym} 1800 -810 0 0 {name=l100 lab=gnd}
C {capa.sym} 1860 -840 0 0 {name=CW4_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1860 -870 0 0 {name=l101 lab=dbp_p}
C {lab_pin.sym} 1860 -810 0 0 {name=l102 lab=gnd}
C {capa.sym} 1920 -840 0 0 {name=CW5_P m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1920 -870 0 0 {name=l103 lab=dbn_p}
C {lab_pin.sym} 1920 -810 0 0 {name=l104 lab=gnd}
C {sky130_fd_pr/diode.sym} 1500 -650 0 0 {name=DDNW_P model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 -620 0 0 {name=l105 lab=gnd}
C {lab_pin.sym} 1500 -680 0 0 {name=l106 lab=rbp_p}
C {sky130_fd_pr/diode.sym} 1600 -650 0 0 {name=DDNWD_P model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 -620 0 0 {name=l107 lab=gnd}
C {lab_pin.sym} 1600 -680 0 0 {name=l108 lab=dbp_p}
T {---- outn half (input inp, precharge inn) ----} 300 -600 0 0 0.3 0.3 {}
T {D1 and its own bootstrap} 300 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -440 0 0 {name=MD1P0_N L=0.35 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -410 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 320 -440 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 360 -470 0 1 {name=l111 lab=rbp_n}
C {lab_pin.sym} 360 -440 0 1 {name=l112 lab=rbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -320 0 0 {name=MD1N0_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -350 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 320 -320 0 0 {name=l114 lab=inp}
C {lab_pin.sym} 360 -290 0 1 {name=l115 lab=rbn_n}
C {lab_pin.sym} 360 -320 0 1 {name=l116 lab=rbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=MRP1_N L=0.35 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l117 lab=rbp_n}
C {lab_pin.sym} 480 -440 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 520 -470 0 1 {name=l119 lab=vina}
C {lab_pin.sym} 520 -440 0 1 {name=l120 lab=rbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -320 0 0 {name=MRN1_N L=0.35 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l121 lab=rbn_n}
C {lab_pin.sym} 480 -320 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 520 -290 0 1 {name=l123 lab=gnd}
C {lab_pin.sym} 520 -320 0 1 {name=l124 lab=rbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -320 0 0 {name=MRNQ_N L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -290 0 1 {name=l125 lab=rbn_n}
C {lab_pin.sym} 640 -320 0 0 {name=l126 lab=inp}
C {lab_pin.sym} 680 -350 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 680 -320 0 1 {name=l128 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -440 0 0 {name=MRIU_N L=0.35 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -410 0 1 {name=l129 lab=rbot_n}
C {lab_pin.sym} 800 -440 0 0 {name=l130 lab=inp}
C {lab_pin.sym} 840 -470 0 1 {name=l131 lab=vina}
C {lab_pin.sym} 840 -440 0 1 {name=l132 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -320 0 0 {name=MRID_N L=0.35 W=32.0 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -350 0 1 {name=l133 lab=rbot_n}
C {lab_pin.sym} 800 -320 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 840 -290 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 840 -320 0 1 {name=l136 lab=vina}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -320 0 0 {name=MRIQ_N L=0.35 W=32.0 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 960 -320 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 1000 -350 0 1 {name=l139 lab=rbot_n}
C {lab_pin.sym} 1000 -320 0 1 {name=l140 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -440 0 0 {name=CRBP_N W=54.8 L=54.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -470 0 0 {name=l141 lab=rbp_n}
C {lab_pin.sym} 1140 -410 0 0 {name=l142 lab=rbot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -440 0 0 {name=CRBN_N W=54.8 L=54.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -470 0 0 {name=l143 lab=rbn_n}
C {lab_pin.sym} 1240 -410 0 0 {name=l144 lab=rbot_n}
T {D1 3/6 um: sets the edge rate, nmos doubled so falling edges keep up
Mp1 8, Mn1 8, pmos assist 4 um: rail precharge
inverter 16 p, 32 n, 32 p pull-down: moves the bottom plate within an edge
inverter bodies forward biased by VIN (nmos p-well at vina, pmos n-well at gnd),
because the lvt nmos at a 0.6 V gate cannot pull 6 pF down in time
C 6.01 pF: own rails, so the pump never loads the ring.
With 3 pF the ring decays at tt 0.30 V, the phase load eats the boost} 300 -250 0 0 0.2 0.2 {}
T {D2 replica driver and pump bootstrap} 300 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -140 0 0 {name=MD2P_N L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -110 0 1 {name=l145 lab=cpn}
C {lab_pin.sym} 320 -140 0 0 {name=l146 lab=inp}
C {lab_pin.sym} 360 -170 0 1 {name=l147 lab=dbp_n}
C {lab_pin.sym} 360 -140 0 1 {name=l148 lab=dbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -20 0 0 {name=MD2N_N L=0.35 W=9.0 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -50 0 1 {name=l149 lab=cpn}
C {lab_pin.sym} 320 -20 0 0 {name=l150 lab=inp}
C {lab_pin.sym} 360 10 0 1 {name=l151 lab=dbn_n}
C {lab_pin.sym} 360 -20 0 1 {name=l152 lab=dbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -140 0 0 {name=MDP1_N L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l153 lab=dbp_n}
C {lab_pin.sym} 480 -140 0 0 {name=l154 lab=inn}
C {lab_pin.sym} 520 -170 0 1 {name=l155 lab=vina}
C {lab_pin.sym} 520 -140 0 1 {name=l156 lab=dbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -20 0 0 {name=MDN1_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l157 lab=dbn_n}
C {lab_pin.sym} 480 -20 0 0 {name=l158 lab=inn}
C {lab_pin.sym} 520 10 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 520 -20 0 1 {name=l160 lab=dbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -20 0 0 {name=MDNQ_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l161 lab=dbn_n}
C {lab_pin.sym} 640 -20 0 0 {name=l162 lab=inp}
C {lab_pin.sym} 680 -50 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} 680 -20 0 1 {name=l164 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -140 0 0 {name=MDIU_N L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -110 0 1 {name=l165 lab=dbot_n}
C {lab_pin.sym} 800 -140 0 0 {name=l166 lab=inp}
C {lab_pin.sym} 840 -170 0 1 {name=l167 lab=vina}
C {lab_pin.sym} 840 -140 0 1 {name=l168 lab=gnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -20 0 0 {name=MDID_N L=0.35 W=36.0 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -50 0 1 {name=l169 lab=dbot_n}
C {lab_pin.sym} 800 -20 0 0 {name=l170 lab=inp}
C {lab_pin.sym} 840 10 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} 840 -20 0 1 {name=l172 lab=vina}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -20 0 0 {name=MDIQ_N L=0.35 W=18.0 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 10 0 1 {name=l173 lab=gnd}
C {lab_pin.sym} 960 -20 0 0 {name=l174 lab=inn}
C {lab_pin.sym} 1000 -50 0 1 {name=l175 lab=dbot_n}
C {lab_pin.sym} 1000 -20 0 1 {name=l176 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -140 0 0 {name=CDBP_N W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 -170 0 0 {name=l177 lab=dbp_n}
C {lab_pin.sym} 1140 -110 0 0 {name=l178 lab=dbot_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -140 0 0 {name=CDBN_N W=38.7 L=38.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 -170 0 0 {name=l179 lab=dbn_n}
C {lab_pin.sym} 1240 -110 0 0 {name=l180 lab=dbot_n}
T {D2 12/9 um: drives a 3 pF flying cap
Mp1 12, Mn1 6, pmos assist 6 um: rail precharge
inverter 18 p, 36 n, 18 p pull-down: carries the pump charge, bodies forward biased by VIN
C 3.0 pF: matches the flying caps} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -20 0 0 {name=MDRS_N L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 1 {name=l181 lab=dbn_n}
C {lab_pin.sym} 1360 -20 0 0 {name=l182 lab=runb}
C {lab_pin.sym} 1400 10 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 1400 -20 0 1 {name=l184 lab=dbn_n}
T {hold and kick-start} 1500 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -320 0 0 {name=MRSN_N L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -350 0 1 {name=l185 lab=rbn_n}
C {lab_pin.sym} 1520 -320 0 0 {name=l186 lab=runb}
C {lab_pin.sym} 1560 -290 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} 1560 -320 0 1 {name=l188 lab=rbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -440 0 0 {name=MRSP_N L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l189 lab=rbp_n}
C {lab_pin.sym} 1680 -440 0 0 {name=l190 lab=run}
C {lab_pin.sym} 1720 -470 0 1 {name=l191 lab=vina}
C {lab_pin.sym} 1720 -440 0 1 {name=l192 lab=rbp_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -440 0 0 {name=CKN_N W=34.6 L=34.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1840 -470 0 0 {name=l193 lab=rbn_n}
C {lab_pin.sym} 1840 -410 0 0 {name=l194 lab=runb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -440 0 0 {name=CKP_N W=34.6 L=34.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1940 -470 0 0 {name=l195 lab=rbp_n}
C {lab_pin.sym} 1940 -410 0 0 {name=l196 lab=run}
T {resets 1/4 um: rails at 0 and VIN while run is low
kick 2.39 pF: release edges boost the rails for the first edges} 1500 -250 0 0 0.2 0.2 {}
T {parasitic estimates} 1500 -230 0 0 0.25 0.25 {}
C {capa.sym} 1500 -140 0 0 {name=CPB0_N m=1 value=92.4f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1500 -170 0 0 {name=l197 lab=rbot_n}
C {lab_pin.sym} 1500 -110 0 0 {name=l198 lab=gnd}
C {capa.sym} 1560 -140 0 0 {name=CPB1_N m=1 value=49.8f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1560 -170 0 0 {name=l199 lab=dbot_n}
C {lab_pin.sym} 1560 -110 0 0 {name=l200 lab=gnd}
C {capa.sym} 1620 -140 0 0 {name=CW0_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1620 -170 0 0 {name=l201 lab=rbp_n}
C {lab_pin.sym} 1620 -110 0 0 {name=l202 lab=gnd}
C {capa.sym} 1680 -140 0 0 {name=CW1_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1680 -170 0 0 {name=l203 lab=rbn_n}
C {lab_pin.sym} 1680 -110 0 0 {name=l204 lab=gnd}
C {capa.sym} 1740 -140 0 0 {name=CW2_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1740 -170 0 0 {name=l205 lab=outn}
C {lab_pin.sym} 1740 -110 0 0 {name=l206 lab=gnd}
C {capa.sym} 1800 -140 0 0 {name=CW3_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1800 -170 0 0 {name=l207 lab=cpn}
C {lab_pin.sym} 1800 -110 0 0 {name=l208 lab=gnd}
C {capa.sym} 1860 -140 0 0 {name=CW4_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1860 -170 0 0 {name=l209 lab=dbp_n}
C {lab_pin.sym} 1860 -110 0 0 {name=l210 lab=gnd}
C {capa.sym} 1920 -140 0 0 {name=CW5_N m=1 value=3f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 1920 -170 0 0 {name=l211 lab=dbn_n}
C {lab_pin.sym} 1920 -110 0 0 {name=l212 lab=gnd}
C {sky130_fd_pr/diode.sym} 1500 50 0 0 {name=DDNW_N model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 80 0 0 {name=l213 lab=gnd}
C {lab_pin.sym} 1500 20 0 0 {name=l214 lab=rbp_n}
C {sky130_fd_pr/diode.sym} 1600 50 0 0 {name=DDNWD_N model=model__parasitic__diode_ps2dn area=200 perim=60 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 80 0 0 {name=l215 lab=gnd}
C {lab_pin.sym} 1600 20 0 0 {name=l216 lab=dbp_n}
T {cross-coupled N_bn clamps} 1200 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 360 0 0 {name=MCLR_P L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l217 lab=rbn_p}
C {lab_pin.sym} 1220 360 0 0 {name=l218 lab=rbn_n}
C {lab_pin.sym} 1260 330 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 1260 360 0 1 {name=l220 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 360 0 0 {name=MCLR_N L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l221 lab=rbn_n}
C {lab_pin.sym} 1380 360 0 0 {name=l222 lab=rbn_p}
C {lab_pin.sym} 1420 330 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 1420 360 0 1 {name=l224 lab=gnd}
T {40 um: gated by a rail, so no phase load. N-well at gnd for a lower threshold} 1200 460 0 0 0.2 0.2 {}
T {cross-coupled N_bn clamps} 1500 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 360 0 0 {name=MCLD_P L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 390 0 1 {name=l225 lab=dbn_p}
C {lab_pin.sym} 1520 360 0 0 {name=l226 lab=dbn_n}
C {lab_pin.sym} 1560 330 0 1 {name=l227 lab=gnd}
C {lab_pin.sym} 1560 360 0 1 {name=l228 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 360 0 0 {name=MCLD_N L=0.35 W=40.0 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l229 lab=dbn_n}
C {lab_pin.sym} 1680 360 0 0 {name=l230 lab=dbn_p}
C {lab_pin.sym} 1720 330 0 1 {name=l231 lab=gnd}
C {lab_pin.sym} 1720 360 0 1 {name=l232 lab=gnd}
T {40 um: gated by a rail, so no phase load. N-well at gnd for a lower threshold} 1500 460 0 0 0.2 0.2 {}
T {---- keeper and hold ----} 300 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 360 0 0 {name=MKP_P L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 390 0 1 {name=l233 lab=outp}
C {lab_pin.sym} 320 360 0 0 {name=l234 lab=outn}
C {lab_pin.sym} 360 330 0 1 {name=l235 lab=rbp_p}
C {lab_pin.sym} 360 360 0 1 {name=l236 lab=rbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 480 0 0 {name=MKN_P L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 450 0 1 {name=l237 lab=outp}
C {lab_pin.sym} 320 480 0 0 {name=l238 lab=outn}
C {lab_pin.sym} 360 510 0 1 {name=l239 lab=rbn_p}
C {lab_pin.sym} 360 480 0 1 {name=l240 lab=rbn_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 360 0 0 {name=MKP_N L=0.35 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l241 lab=outn}
C {lab_pin.sym} 480 360 0 0 {name=l242 lab=outp}
C {lab_pin.sym} 520 330 0 1 {name=l243 lab=rbp_n}
C {lab_pin.sym} 520 360 0 1 {name=l244 lab=rbp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 480 0 0 {name=MKN_N L=0.35 W=12.0 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l245 lab=outn}
C {lab_pin.sym} 480 480 0 0 {name=l246 lab=outp}
C {lab_pin.sym} 520 510 0 1 {name=l247 lab=rbn_n}
C {lab_pin.sym} 520 480 0 1 {name=l248 lab=rbn_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 360 0 0 {name=MHP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l249 lab=outp}
C {lab_pin.sym} 680 360 0 0 {name=l250 lab=run}
C {lab_pin.sym} 720 330 0 1 {name=l251 lab=rbp_p}
C {lab_pin.sym} 720 360 0 1 {name=l252 lab=rbp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=MHN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l253 lab=outn}
C {lab_pin.sym} 680 480 0 0 {name=l254 lab=runb}
C {lab_pin.sym} 720 510 0 1 {name=l255 lab=rbn_n}
C {lab_pin.sym} 720 480 0 1 {name=l256 lab=rbn_n}
T {keeper 6/12 um: locks the two single-ended rings in anti-phase.
At 0.42/1 and 2/4 um they drifted together and the boost was lost
hold 1/1 um: Out+ high, Out- low while run is low} 300 550 0 0 0.2 0.2 {}
C {capa.sym} 900 360 0 0 {name=CW_RUN m=1 value=43.0f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 900 330 0 0 {name=l257 lab=run}
C {lab_pin.sym} 900 390 0 0 {name=l258 lab=gnd}
C {capa.sym} 960 360 0 0 {name=CW_RUNB m=1 value=43.0f footprint=1206 device="parasitic estimate" lvs_ignore=open}
C {lab_pin.sym} 960 330 0 0 {name=l259 lab=runb}
C {lab_pin.sym} 960 390 0 0 {name=l260 lab=gnd}
