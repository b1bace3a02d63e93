v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
runt_comp.sch  Self-biased hysteretic comparator with supply mask
--------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vout}
C {lab_pin.sym} -140 -200 0 0 {name=l1 sig_type=std_logic lab=vout}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=tap}
C {lab_pin.sym} -140 -170 0 0 {name=l2 sig_type=std_logic lab=tap}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=vref}
C {lab_pin.sym} -140 -140 0 0 {name=l3 sig_type=std_logic lab=vref}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=en}
C {lab_pin.sym} -140 -110 0 0 {name=l4 sig_type=std_logic lab=en}
C {opin.sym} -200 -80 0 0 {name=p5 lab=stop}
C {lab_pin.sym} -140 -80 0 0 {name=l5 sig_type=std_logic lab=stop}
C {opin.sym} -200 -65 0 0 {name=p7 lab=ready}
C {lab_pin.sym} -140 -65 0 0 {name=l234 sig_type=std_logic lab=ready}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=gnd}
C {lab_pin.sym} -140 -50 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {Bias core} -40 -80 0 0 0.35 0.35 {}
T {Beta multiplier in weak inversion, M2 eight times M1, R1 6.6 Mohm: one unit is 11 nA at tt. nfet W 1 L 2 and pfet W 4 L 2 carry one unit below} -40 -50 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 60 2 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 90 0 0 {name=l9 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 20 60 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 60 2 0 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 90 0 0 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 280 60 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po.sym} 520 60 0 0 {name=R1 W=0.35 L=6600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 30 0 0 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 90 0 0 {name=l16 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 500 60 2 0 {name=l17 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 780 60 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 60 2 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 60 0 0 {name=l21 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 60 2 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 30 0 0 {name=l24 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1060 60 0 0 {name=l25 sig_type=std_logic lab=vout}
T {Start-up} -40 260 0 0 0.35 0.35 {}
T {kick is set to vout while en is low and follows a vout ramp through C1 (50 fF), so M5 starts the bias on either event. M6 clears kick once nb is up, and the mask waits for that} -40 290 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 400 2 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 430 0 0 {name=l28 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 20 400 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l30 sig_type=std_logic lab=kick}
C {lab_pin.sym} 240 400 2 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 430 0 0 {name=l32 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 280 400 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l34 sig_type=std_logic lab=kick}
C {lab_pin.sym} 500 400 2 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 370 0 0 {name=l36 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 400 0 0 {name=l37 sig_type=std_logic lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l38 sig_type=std_logic lab=kick}
C {lab_pin.sym} 780 430 0 0 {name=l39 sig_type=std_logic lab=vout}
T {Input stage} -40 600 0 0 0.35 0.35 {}
T {M8-M9 W 16 L 1, wide so the tail keeps 0.1 V at ss_cold. M10-M11 W 4 L 4 set most of the offset (pfet mismatch is 5.9 mV um). M12 six units idle, M14 fifteen more while bb is high (ring running). M15 limits a to about 0.75 V so a restart needs a short swing. Hysteresis comes from the boost turning off and from M16-M17 while stop is high} -40 630 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M8 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l40 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 740 2 0 {name=l41 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 770 0 0 {name=l42 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 740 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 740 0 0 {name=M9 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 740 2 0 {name=l45 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 770 0 0 {name=l46 sig_type=std_logic lab=t}
C {lab_pin.sym} 280 740 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 520 740 0 0 {name=M10 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l48 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 740 2 0 {name=l49 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 710 0 0 {name=l50 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 740 0 0 {name=l51 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 780 740 0 0 {name=M11 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l52 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 740 2 0 {name=l53 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 710 0 0 {name=l54 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 740 0 0 {name=l55 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1040 740 0 0 {name=M12 L=2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l56 sig_type=std_logic lab=t}
C {lab_pin.sym} 1020 740 2 0 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 770 0 0 {name=l58 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 1060 740 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 740 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l60 sig_type=std_logic lab=t}
C {lab_pin.sym} 1280 740 2 0 {name=l61 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1320 770 0 0 {name=l62 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1320 740 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M14 L=2 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l64 sig_type=std_logic lab=tb}
C {lab_pin.sym} -20 900 2 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=l66 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 20 900 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l68 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 900 2 0 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 930 0 0 {name=l70 sig_type=std_logic lab=t}
C {lab_pin.sym} 280 900 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l72 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 900 2 0 {name=l73 sig_type=std_logic lab=stop}
C {lab_pin.sym} 540 930 0 0 {name=l74 sig_type=std_logic lab=hs}
C {lab_pin.sym} 540 900 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=M17 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l76 sig_type=std_logic lab=hs}
C {lab_pin.sym} 760 900 2 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 930 0 0 {name=l78 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 800 900 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {Second stage and output} -40 1100 0 0 0.35 0.35 {}
T {M19 about two units (22 nA at tt). M20-M21 switch low so b travels little on a restart. M24-M27 form stop = not bb and not nok, sized for 20 fF of gate load} -40 1130 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l80 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 1240 2 0 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1270 0 0 {name=l82 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 20 1240 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1240 0 0 {name=M19 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l84 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 1240 2 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 1210 0 0 {name=l86 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 1240 0 0 {name=l87 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 520 1240 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l88 sig_type=std_logic lab=c}
C {lab_pin.sym} 500 1240 2 0 {name=l89 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 1210 0 0 {name=l90 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 1240 0 0 {name=l91 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 780 1240 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1210 0 0 {name=l92 sig_type=std_logic lab=c}
C {lab_pin.sym} 760 1240 2 0 {name=l93 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 1270 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 1240 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1240 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l96 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1020 1240 2 0 {name=l97 sig_type=std_logic lab=c}
C {lab_pin.sym} 1060 1210 0 0 {name=l98 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1060 1240 0 0 {name=l99 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1240 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 0 {name=l100 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1280 1240 2 0 {name=l101 sig_type=std_logic lab=c}
C {lab_pin.sym} 1320 1270 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 1240 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l104 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1400 2 0 {name=l105 sig_type=std_logic lab=bb}
C {lab_pin.sym} 20 1370 0 0 {name=l106 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1400 0 0 {name=l107 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l108 sig_type=std_logic lab=stop}
C {lab_pin.sym} 240 1400 2 0 {name=l109 sig_type=std_logic lab=nok}
C {lab_pin.sym} 280 1370 0 0 {name=l110 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 1400 0 0 {name=l111 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l112 sig_type=std_logic lab=stop}
C {lab_pin.sym} 500 1400 2 0 {name=l113 sig_type=std_logic lab=bb}
C {lab_pin.sym} 540 1430 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 1400 0 0 {name=l115 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l116 sig_type=std_logic lab=stop}
C {lab_pin.sym} 760 1400 2 0 {name=l117 sig_type=std_logic lab=nok}
C {lab_pin.sym} 800 1430 0 0 {name=l118 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 1400 0 0 {name=l119 sig_type=std_logic lab=gnd}
T {Supply-valid detector} -40 1600 0 0 0.35 0.35 {}
T {Replica of one input branch at about its running density, compared with M33 through M31-M32. M34-M35 run the replica at full current until the mask opens, so v rises quickly on a fast ramp, and then drop out. The detector costs 4 nA idle} -40 1630 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=M28 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l120 sig_type=std_logic lab=v1}
C {lab_pin.sym} -20 1740 2 0 {name=l121 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 1710 0 0 {name=l122 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1740 0 0 {name=l123 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 260 1740 0 0 {name=M29 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1710 0 0 {name=l124 sig_type=std_logic lab=v1}
C {lab_pin.sym} 240 1740 2 0 {name=l125 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 1770 0 0 {name=l126 sig_type=std_logic lab=tv}
C {lab_pin.sym} 280 1740 0 0 {name=l127 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1740 0 0 {name=M30 L=3.4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1710 0 0 {name=l128 sig_type=std_logic lab=tv}
C {lab_pin.sym} 500 1740 2 0 {name=l129 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1770 0 0 {name=l130 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 540 1740 0 0 {name=l131 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1740 0 0 {name=M31 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l132 sig_type=std_logic lab=v}
C {lab_pin.sym} 760 1740 2 0 {name=l133 sig_type=std_logic lab=v1}
C {lab_pin.sym} 800 1710 0 0 {name=l134 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 1740 0 0 {name=l135 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1740 0 0 {name=M32 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l136 sig_type=std_logic lab=v}
C {lab_pin.sym} 1020 1740 2 0 {name=l137 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1060 1710 0 0 {name=l138 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1060 1740 0 0 {name=l139 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1740 0 0 {name=M33 L=13.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1710 0 0 {name=l140 sig_type=std_logic lab=v}
C {lab_pin.sym} 1280 1740 2 0 {name=l141 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 1770 0 0 {name=l142 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 1320 1740 0 0 {name=l143 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l144 sig_type=std_logic lab=tv}
C {lab_pin.sym} -20 1900 2 0 {name=l145 sig_type=std_logic lab=nok}
C {lab_pin.sym} 20 1930 0 0 {name=l146 sig_type=std_logic lab=tw}
C {lab_pin.sym} 20 1900 0 0 {name=l147 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1900 0 0 {name=M35 L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1870 0 0 {name=l148 sig_type=std_logic lab=tw}
C {lab_pin.sym} 240 1900 2 0 {name=l149 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 1930 0 0 {name=l150 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 280 1900 0 0 {name=l151 sig_type=std_logic lab=gnd}
T {Mask and enable} -40 2100 0 0 0.35 0.35 {}
T {nok is low only with v high, the bias up and en high. M44 cuts every analog branch when en is low, and the gates that drive stop sit on gnd so stop stays low. M45-M46 give ready, the inverse of nok} -40 2130 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l152 sig_type=std_logic lab=kickb}
C {lab_pin.sym} -20 2240 2 0 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 2210 0 0 {name=l154 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 2240 0 0 {name=l155 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 260 2240 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2210 0 0 {name=l156 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 240 2240 2 0 {name=l157 sig_type=std_logic lab=kick}
C {lab_pin.sym} 280 2270 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 2240 0 0 {name=l159 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2240 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2270 0 0 {name=l160 sig_type=std_logic lab=nok}
C {lab_pin.sym} 500 2240 2 0 {name=l161 sig_type=std_logic lab=v}
C {lab_pin.sym} 540 2210 0 0 {name=l162 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 2240 0 0 {name=l163 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 780 2240 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l164 sig_type=std_logic lab=nok}
C {lab_pin.sym} 760 2240 2 0 {name=l165 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 800 2210 0 0 {name=l166 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 2240 0 0 {name=l167 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2240 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 0 {name=l168 sig_type=std_logic lab=nok}
C {lab_pin.sym} 1020 2240 2 0 {name=l169 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 2210 0 0 {name=l170 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1060 2240 0 0 {name=l171 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2240 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 0 {name=l172 sig_type=std_logic lab=nok}
C {lab_pin.sym} 1280 2240 2 0 {name=l173 sig_type=std_logic lab=v}
C {lab_pin.sym} 1320 2270 0 0 {name=l174 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 2240 0 0 {name=l175 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l176 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 2400 2 0 {name=l177 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 20 2430 0 0 {name=l178 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2400 0 0 {name=l179 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l180 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 2400 2 0 {name=l181 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 2430 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 2400 0 0 {name=l183 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=M44 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l184 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 500 2400 2 0 {name=l185 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 2430 0 0 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 2400 0 0 {name=l187 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2430 0 0 {name=l235 sig_type=std_logic lab=ready}
C {lab_pin.sym} 760 2400 2 0 {name=l236 sig_type=std_logic lab=nok}
C {lab_pin.sym} 800 2370 0 0 {name=l237 sig_type=std_logic lab=vout}
C {lab_pin.sym} 800 2400 0 0 {name=l238 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l239 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1020 2400 2 0 {name=l240 sig_type=std_logic lab=nok}
C {lab_pin.sym} 1060 2430 0 0 {name=l241 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 2400 0 0 {name=l242 sig_type=std_logic lab=gnd}
T {Parasitic estimates} -40 2600 0 0 0.35 0.35 {}
T {C2 is the met3 bottom plate of C1, the others are wire loads} -40 2630 0 0 0.22 0.22 {}
C {capa.sym} 0 2740 0 0 {name=C2 m=1 value=1.13f lvs_ignore=open}
C {lab_pin.sym} 0 2710 0 0 {name=l188 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 2770 0 0 {name=l189 sig_type=std_logic lab=gnd}
C {capa.sym} 260 2740 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 2710 0 0 {name=l190 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 2770 0 0 {name=l191 sig_type=std_logic lab=gnd}
C {capa.sym} 520 2740 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 2710 0 0 {name=l192 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 2770 0 0 {name=l193 sig_type=std_logic lab=gnd}
C {capa.sym} 780 2740 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 2710 0 0 {name=l194 sig_type=std_logic lab=rs}
C {lab_pin.sym} 780 2770 0 0 {name=l195 sig_type=std_logic lab=gnd}
C {capa.sym} 1040 2740 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 2710 0 0 {name=l196 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1040 2770 0 0 {name=l197 sig_type=std_logic lab=gnd}
C {capa.sym} 1300 2740 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 2710 0 0 {name=l198 sig_type=std_logic lab=d}
C {lab_pin.sym} 1300 2770 0 0 {name=l199 sig_type=std_logic lab=gnd}
C {capa.sym} 0 2900 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2870 0 0 {name=l200 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 2930 0 0 {name=l201 sig_type=std_logic lab=gnd}
C {capa.sym} 260 2900 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 2870 0 0 {name=l202 sig_type=std_logic lab=t}
C {lab_pin.sym} 260 2930 0 0 {name=l203 sig_type=std_logic lab=gnd}
C {capa.sym} 520 2900 0 0 {name=C10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 2870 0 0 {name=l204 sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 2930 0 0 {name=l205 sig_type=std_logic lab=gnd}
C {capa.sym} 780 2900 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 2870 0 0 {name=l206 sig_type=std_logic lab=hs}
C {lab_pin.sym} 780 2930 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {capa.sym} 1040 2900 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 2870 0 0 {name=l208 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 2930 0 0 {name=l209 sig_type=std_logic lab=gnd}
C {capa.sym} 1300 2900 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 2870 0 0 {name=l210 sig_type=std_logic lab=c}
C {lab_pin.sym} 1300 2930 0 0 {name=l211 sig_type=std_logic lab=gnd}
C {capa.sym} 0 3060 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3030 0 0 {name=l212 sig_type=std_logic lab=bb}
C {lab_pin.sym} 0 3090 0 0 {name=l213 sig_type=std_logic lab=gnd}
C {capa.sym} 260 3060 0 0 {name=C15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 3030 0 0 {name=l214 sig_type=std_logic lab=x1}
C {lab_pin.sym} 260 3090 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {capa.sym} 520 3060 0 0 {name=C16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 3030 0 0 {name=l216 sig_type=std_logic lab=v1}
C {lab_pin.sym} 520 3090 0 0 {name=l217 sig_type=std_logic lab=gnd}
C {capa.sym} 780 3060 0 0 {name=C17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 3030 0 0 {name=l218 sig_type=std_logic lab=tv}
C {lab_pin.sym} 780 3090 0 0 {name=l219 sig_type=std_logic lab=gnd}
C {capa.sym} 1040 3060 0 0 {name=C18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 3030 0 0 {name=l220 sig_type=std_logic lab=tw}
C {lab_pin.sym} 1040 3090 0 0 {name=l221 sig_type=std_logic lab=gnd}
C {capa.sym} 1300 3060 0 0 {name=C19 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 3030 0 0 {name=l222 sig_type=std_logic lab=v}
C {lab_pin.sym} 1300 3090 0 0 {name=l223 sig_type=std_logic lab=gnd}
C {capa.sym} 0 3220 0 0 {name=C20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3190 0 0 {name=l224 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 0 3250 0 0 {name=l225 sig_type=std_logic lab=gnd}
C {capa.sym} 260 3220 0 0 {name=C21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 3190 0 0 {name=l226 sig_type=std_logic lab=nok}
C {lab_pin.sym} 260 3250 0 0 {name=l227 sig_type=std_logic lab=gnd}
C {capa.sym} 520 3220 0 0 {name=C22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 3190 0 0 {name=l228 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 3250 0 0 {name=l229 sig_type=std_logic lab=gnd}
C {capa.sym} 780 3220 0 0 {name=C23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 3190 0 0 {name=l230 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 3250 0 0 {name=l231 sig_type=std_logic lab=gnd}
C {capa.sym} 1040 3220 0 0 {name=C24 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 3190 0 0 {name=l232 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} 1040 3250 0 0 {name=l233 sig_type=std_logic lab=gnd}
C {capa.sym} 1300 3220 0 0 {name=C25 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 3190 0 0 {name=l243 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1300 3250 0 0 {name=l244 sig_type=std_logic lab=gnd}
