v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 runt_ctrl.sch   power gates and ring run logic
--------------------------------------------------------------} 40 -1000 0 0 0.3 0.3 {}
T {--- ports ---} 40 -900 0 0 0.25 0.25 {}
C {iopin.sym} 60 -860 0 0 {name=p1 lab=vin}
C {iopin.sym} 60 -830 0 0 {name=p2 lab=vina}
C {iopin.sym} 60 -800 0 0 {name=p3 lab=vinb}
C {iopin.sym} 60 -770 0 0 {name=p4 lab=vout}
C {ipin.sym} 60 -740 0 0 {name=p5 lab=en}
C {ipin.sym} 60 -710 0 0 {name=p6 lab=range}
C {ipin.sym} 60 -680 0 0 {name=p7 lab=stop}
C {opin.sym} 60 -650 0 0 {name=p8 lab=run}
C {opin.sym} 60 -620 0 0 {name=p9 lab=runb}
C {iopin.sym} 60 -590 0 0 {name=p10 lab=gnd}
T {vout is not used: every gate runs from en,
so the cell draws nothing from VOUT.} 40 -550 0 0 0.2 0.2 {}
T {--- S_A, VIN to VIN_A ---} 300 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -800 0 0 {name=MA1 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -830 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 320 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} 360 -770 0 1 {name=l3 lab=vina}
C {lab_pin.sym} 360 -800 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=MA2 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 480 -800 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 -770 0 1 {name=l7 lab=vina}
C {lab_pin.sym} 520 -800 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -800 0 0 {name=MA3 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -830 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 640 -800 0 0 {name=l10 lab=en}
C {lab_pin.sym} 680 -770 0 1 {name=l11 lab=vina}
C {lab_pin.sym} 680 -800 0 1 {name=l12 lab=gnd}
T {3 x W 100 um: about 3 ohm at every corner,
under 10 mV at a 2 mA ring edge. Gate on the en pin,
so S_A closes and opens with EN itself.} 300 -740 0 0 0.2 0.2 {}
T {--- S_B, VIN to VIN_B ---} 300 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -540 0 0 {name=MB1 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -570 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 320 -540 0 0 {name=l14 lab=range_gate}
C {lab_pin.sym} 360 -510 0 1 {name=l15 lab=vinb_mid}
C {lab_pin.sym} 360 -540 0 1 {name=l16 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=MB2 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 480 -540 0 0 {name=l18 lab=range_gate}
C {lab_pin.sym} 520 -510 0 1 {name=l19 lab=vinb_mid}
C {lab_pin.sym} 520 -540 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -540 0 0 {name=MB3 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -570 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 640 -540 0 0 {name=l22 lab=range_gate}
C {lab_pin.sym} 680 -510 0 1 {name=l23 lab=vinb_mid}
C {lab_pin.sym} 680 -540 0 1 {name=l24 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -540 0 0 {name=MB4 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -570 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 800 -540 0 0 {name=l26 lab=range_gate}
C {lab_pin.sym} 840 -510 0 1 {name=l27 lab=vinb_mid}
C {lab_pin.sym} 840 -540 0 1 {name=l28 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -540 0 0 {name=R2 L=160 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1000 -570 0 0 {name=l29 lab=range}
C {lab_pin.sym} 1000 -510 0 0 {name=l30 lab=range_gate}
C {lab_pin.sym} 980 -540 0 0 {name=l31 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -420 0 0 {name=MB5 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -450 0 1 {name=l32 lab=vinb_mid}
C {lab_pin.sym} 320 -420 0 0 {name=l33 lab=en}
C {lab_pin.sym} 360 -390 0 1 {name=l34 lab=vinb}
C {lab_pin.sym} 360 -420 0 1 {name=l35 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=MB6 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l36 lab=vinb_mid}
C {lab_pin.sym} 480 -420 0 0 {name=l37 lab=en}
C {lab_pin.sym} 520 -390 0 1 {name=l38 lab=vinb}
C {lab_pin.sym} 520 -420 0 1 {name=l39 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -420 0 0 {name=MB7 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -450 0 1 {name=l40 lab=vinb_mid}
C {lab_pin.sym} 640 -420 0 0 {name=l41 lab=en}
C {lab_pin.sym} 680 -390 0 1 {name=l42 lab=vinb}
C {lab_pin.sym} 680 -420 0 1 {name=l43 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -420 0 0 {name=MB8 L=0.15 W=100 nf=1 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -450 0 1 {name=l44 lab=vinb_mid}
C {lab_pin.sym} 800 -420 0 0 {name=l45 lab=en}
C {lab_pin.sym} 840 -390 0 1 {name=l46 lab=vinb}
C {lab_pin.sym} 840 -420 0 1 {name=l47 lab=gnd}
T {EN AND RANGE as two series switches, each gate on its own pin.
Both gates are then driven hard to 0 with no supply present.
The RANGE half sits on the VIN side: its channel then stays at VIN
when EN switches, so no charge is kicked back into the range pin.
2 x 4 x W 100 um: about 5 ohm in series.
R2 (150 kohm) slows the RANGE gates to about 90 ns. Bank B then
charges gently when RANGE is set while running, and its channel
charge does not kick en above ven.} 300 -360 0 0 0.2 0.2 {}
T {--- RUN delay ---} 1060 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -800 0 0 {name=R1 L=600 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 -830 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1100 -770 0 0 {name=l49 lab=dly}
C {lab_pin.sym} 1080 -800 0 0 {name=l50 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -800 0 0 {name=C1 model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l51 lab=dly}
C {lab_pin.sym} 1220 -770 0 0 {name=l52 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -800 0 0 {name=MR1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -770 0 1 {name=l53 lab=en}
C {lab_pin.sym} 1320 -800 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1360 -830 0 1 {name=l55 lab=dly}
C {lab_pin.sym} 1360 -800 0 1 {name=l56 lab=en}
T {R 600 um of 0.35 um poly (about 0.56 Mohm) with 1.6 pF:
RUN follows EN by about 1 us. MR1 dumps dly into en
when EN falls, so a short low pulse still restarts the delay.
C1 has its met3 plate on gnd, so it needs no bottom-plate estimate.} 1060 -740 0 0 0.2 0.2 {}
T {--- threshold ---} 1060 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MP1 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=l57 lab=hold}
C {lab_pin.sym} 1080 -480 0 0 {name=l58 lab=dly}
C {lab_pin.sym} 1120 -510 0 1 {name=l59 lab=en}
C {lab_pin.sym} 1120 -480 0 1 {name=l60 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l61 lab=hold}
C {lab_pin.sym} 1080 -380 0 0 {name=l62 lab=dly}
C {lab_pin.sym} 1120 -350 0 1 {name=l63 lab=sn}
C {lab_pin.sym} 1120 -380 0 1 {name=l64 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l65 lab=sn}
C {lab_pin.sym} 1080 -280 0 0 {name=l66 lab=dly}
C {lab_pin.sym} 1120 -250 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 1120 -280 0 1 {name=l68 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -380 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -410 0 1 {name=l69 lab=en}
C {lab_pin.sym} 1240 -380 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 1280 -350 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 1280 -380 0 1 {name=l72 lab=gnd}
T {One inverting stage only: with dly at 0, MP1 pulls hold
up with en at power-up, which keeps RUN low.
MN3 feedback snaps hold low as dly ramps up. The PMOS side has
no stack, because a floating stack node is pulled 0.7 V below
ground by the n-well when EN falls.
L 0.5 um limits the crowbar current through the threshold.} 1060 -220 0 0 0.2 0.2 {}
T {--- logic rail, EN less one threshold ---} 1580 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -1080 0 0 {name=ML1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -1110 0 1 {name=l73 lab=en}
C {lab_pin.sym} 1600 -1080 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1640 -1050 0 1 {name=l75 lab=vlog}
C {lab_pin.sym} 1640 -1080 0 1 {name=l76 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -1080 0 0 {name=ML2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -1110 0 1 {name=l77 lab=vlog}
C {lab_pin.sym} 1760 -1080 0 0 {name=l78 lab=vlog}
C {lab_pin.sym} 1800 -1050 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1800 -1080 0 1 {name=l80 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -1080 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1940 -1110 0 0 {name=l81 lab=vlog}
C {lab_pin.sym} 1940 -1050 0 0 {name=l82 lab=gnd}
T {ML1 drops one threshold from EN and the long ML2 bleeds it, so the
rail sits at 0.84 V (ss_cold) to 1.18 V (ff_hot). A gate at RUN then
never sees more than 1.98 V against a ring phase at -0.40 V.
C2 (2 pF) supplies the edges of both lines.} 1580 -1020 0 0 0.2 0.2 {}
T {--- RUN = NOR(hold, stop) ---} 1580 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -800 0 0 {name=MP4 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 -770 0 1 {name=l83 lab=run_mid}
C {lab_pin.sym} 1600 -800 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 1640 -830 0 1 {name=l85 lab=vlog}
C {lab_pin.sym} 1640 -800 0 1 {name=l86 lab=vlog}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -680 0 0 {name=MP5 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 -650 0 1 {name=l87 lab=run}
C {lab_pin.sym} 1600 -680 0 0 {name=l88 lab=stop}
C {lab_pin.sym} 1640 -710 0 1 {name=l89 lab=run_mid}
C {lab_pin.sym} 1640 -680 0 1 {name=l90 lab=vlog}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -560 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -590 0 1 {name=l91 lab=run}
C {lab_pin.sym} 1600 -560 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 1640 -530 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 1640 -560 0 1 {name=l94 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -560 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 1 {name=l95 lab=run}
C {lab_pin.sym} 1760 -560 0 0 {name=l96 lab=stop}
C {lab_pin.sym} 1800 -530 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 1800 -560 0 1 {name=l98 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -800 0 0 {name=MR2 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -770 0 1 {name=l99 lab=vlog}
C {lab_pin.sym} 1760 -800 0 0 {name=l100 lab=vlog}
C {lab_pin.sym} 1800 -830 0 1 {name=l101 lab=run}
C {lab_pin.sym} 1800 -800 0 1 {name=l102 lab=vlog}
T {Lvt pfets of W 8 um: the rail is only about 1 V, and
RUN and RUNB carry a few pF of ring gates and kick caps.
MN5 takes stop straight to RUN, one gate delay.
MR2 lets RUN follow the rail down when EN falls.} 1580 -480 0 0 0.2 0.2 {}
T {--- RUNB = NOT RUN ---} 1940 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -800 0 0 {name=MP6 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -770 0 1 {name=l103 lab=runb}
C {lab_pin.sym} 1960 -800 0 0 {name=l104 lab=run}
C {lab_pin.sym} 2000 -830 0 1 {name=l105 lab=vlog}
C {lab_pin.sym} 2000 -800 0 1 {name=l106 lab=vlog}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -680 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -710 0 1 {name=l107 lab=runb}
C {lab_pin.sym} 1960 -680 0 0 {name=l108 lab=run}
C {lab_pin.sym} 2000 -650 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 2000 -680 0 1 {name=l110 lab=gnd}
T {RUNB is high only while the rail exists:
with EN low the ring has no supply either.} 1940 -620 0 0 0.2 0.2 {}
T {--- wire load estimates ---} 1580 -380 0 0 0.25 0.25 {}
C {capa.sym} 1620 -300 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1620 -330 0 0 {name=l111 lab=dly}
C {lab_pin.sym} 1620 -270 0 0 {name=l112 lab=gnd}
C {capa.sym} 1720 -300 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1720 -330 0 0 {name=l113 lab=range_gate}
C {lab_pin.sym} 1720 -270 0 0 {name=l114 lab=gnd}
C {capa.sym} 1820 -300 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1820 -330 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 1820 -270 0 0 {name=l116 lab=gnd}
C {capa.sym} 1920 -300 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1920 -330 0 0 {name=l117 lab=hold}
C {lab_pin.sym} 1920 -270 0 0 {name=l118 lab=gnd}
C {capa.sym} 2020 -300 0 0 {name=CW5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2020 -330 0 0 {name=l119 lab=run_mid}
C {lab_pin.sym} 2020 -270 0 0 {name=l120 lab=gnd}
C {capa.sym} 2120 -300 0 0 {name=CW6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2120 -330 0 0 {name=l121 lab=vlog}
C {lab_pin.sym} 2120 -270 0 0 {name=l122 lab=gnd}
C {capa.sym} 2220 -300 0 0 {name=CW7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2220 -330 0 0 {name=l123 lab=vinb_mid}
C {lab_pin.sym} 2220 -270 0 0 {name=l124 lab=gnd}
T {Written by tools/schgen/ctrl/runt_ctrl.py. Change the script, then rerun make schematics.} 40 -1100 0 0 0.2 0.2 {}
