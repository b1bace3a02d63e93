v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
runt_div.sch  One-third divider for the comparator tap
--------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vout}
C {lab_pin.sym} -140 -200 0 0 {name=l1 sig_type=std_logic lab=vout}
C {opin.sym} -200 -170 0 0 {name=p2 lab=tap}
C {lab_pin.sym} -140 -170 0 0 {name=l2 sig_type=std_logic lab=tap}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {lab_pin.sym} -140 -140 0 0 {name=l3 sig_type=std_logic lab=en}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=gnd}
C {lab_pin.sym} -140 -110 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {Resistive leg} -40 -80 0 0 0.35 0.35 {}
T {24 Mohm at tt, 75 nA at 1.8 V. R1 lies over an n-well tied to vout, so its poly capacitance adds to C1 instead of making the tap lag} -40 -50 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R1 W=0.35 L=16000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 90 0 0 {name=l6 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 60 2 0 {name=l7 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_high_po.sym} 260 60 0 0 {name=R2 W=0.35 L=8000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 30 0 0 {name=l8 sig_type=std_logic lab=tap}
C {lab_pin.sym} 260 90 0 0 {name=l9 sig_type=std_logic lab=sw}
C {lab_pin.sym} 240 60 2 0 {name=l10 sig_type=std_logic lab=gnd}
T {Speed-up capacitors} -40 260 0 0 0.35 0.35 {}
T {C1 1.3 pF against C2 3 pF, with the resistors' own capacitance and the comparator's input, makes the capacitive ratio the resistive one third: a fast step moves the tap by 0.329 to 0.336 of the step over the res/cap corners (divstep bench). C2 sits across R2 rather than to gnd, so the tap is mostly restored by charge sharing when en rises} -40 290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=C2 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l13 sig_type=std_logic lab=tap}
C {lab_pin.sym} 260 430 0 0 {name=l14 sig_type=std_logic lab=sw}
T {Enable switch} -40 600 0 0 0.35 0.35 {}
T {W 8 um, about 100 ohm, so the switch adds no pole below 100 MHz} -40 630 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M1 L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l15 sig_type=std_logic lab=sw}
C {lab_pin.sym} -20 740 2 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 740 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {Parasitic estimates} -40 940 0 0 0.35 0.35 {}
T {MIM bottom plates on met3 and wire loads} -40 970 0 0 0.22 0.22 {}
C {capa.sym} 0 1080 0 0 {name=C3 m=1 value=12.3f lvs_ignore=open}
C {lab_pin.sym} 0 1050 0 0 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 1110 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {capa.sym} 260 1080 0 0 {name=C4 m=1 value=24.9f lvs_ignore=open}
C {lab_pin.sym} 260 1050 0 0 {name=l21 sig_type=std_logic lab=sw}
C {lab_pin.sym} 260 1110 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {capa.sym} 520 1080 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 520 1050 0 0 {name=l23 sig_type=std_logic lab=tap}
C {lab_pin.sym} 520 1110 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {capa.sym} 780 1080 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 1050 0 0 {name=l25 sig_type=std_logic lab=sw}
C {lab_pin.sym} 780 1110 0 0 {name=l26 sig_type=std_logic lab=gnd}
