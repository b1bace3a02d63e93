* ring: ring figures with the pump running at 1 uA, open loop
* ----------------------------------------------------------------------------
* ring.sp  frequency, swing, residue, packet and reverse charge
* ----------------------------------------------------------------------------

* VOUT and the pump nodes start near their regulated levels, so the figures
* describe the ring as it runs in regulation. The measurement script splits
* each precharge switch's channel current by the sign of its drain-source
* voltage: current that flows from N_bp back to VIN_A (Mp1, N_bp above
* VIN_A) or from GND into N_bn (Mn1, N_bn below GND) works against the
* boost and is reverse charge.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins, comparator held to run
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 1.0
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top
vload vout sink 0
bload sink 0 i=1e-6*(1-exp(-v(sink)/0.02))
.ic v(vout)=1.8 v(xdut.vout_p)=1.8 v(xdut.xcore.v2a)=1.2 v(xdut.xcore.v2b)=1.2
+ v(xdut.xcore.v1a)=0.7 v(xdut.xcore.v1b)=0.7

.control
set num_threads=1
save v(xdut.xcore.p3p) v(xdut.xcore.p3n) v(xdut.vina) v(xdut.vinb) v(vout)
save v(xdut.xcore.ca3p) v(xdut.xcore.ca3n) v(xdut.xcore.cb3p) v(xdut.xcore.cb3n)
save v(xdut.xcore.xring1.bot_p) v(xdut.xcore.xring1.nbn_p)
save v(xdut.xcore.xring1.nbp_p) v(xdut.xcore.xring1.nbn_p) v(xdut.xcore.xring1.nbp_n) v(xdut.xcore.xring1.nbn_n)
save @m.xdut.xcore.xring1.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xdut.xcore.xring2.nbp_p) v(xdut.xcore.xring2.nbn_p) v(xdut.xcore.xring2.nbp_n) v(xdut.xcore.xring2.nbn_n)
save @m.xdut.xcore.xring2.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xdut.xcore.xring3.nbp_p) v(xdut.xcore.xring3.nbn_p) v(xdut.xcore.xring3.nbp_n) v(xdut.xcore.xring3.nbn_n)
save @m.xdut.xcore.xring3.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xdut.xcore.xbankb1.nbp_p) v(xdut.xcore.xbankb1.nbn_p) v(xdut.xcore.xbankb1.nbp_n) v(xdut.xcore.xbankb1.nbn_n)
save @m.xdut.xcore.xbankb1.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xdut.xcore.xbankb2.nbp_p) v(xdut.xcore.xbankb2.nbn_p) v(xdut.xcore.xbankb2.nbp_n) v(xdut.xcore.xbankb2.nbn_n)
save @m.xdut.xcore.xbankb2.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xdut.xcore.xbankb3.nbp_p) v(xdut.xcore.xbankb3.nbn_p) v(xdut.xcore.xbankb3.nbp_n) v(xdut.xcore.xbankb3.nbn_n)
save @m.xdut.xcore.xbankb3.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 60u 0 10n uic

let p3p = v(xdut.xcore.p3p)
let p3n = v(xdut.xcore.p3n)
let vina = v(xdut.vina)
let ca3p = v(xdut.xcore.ca3p)
let ca3n = v(xdut.xcore.ca3n)
let cb3p = v(xdut.xcore.cb3p)
let cb3n = v(xdut.xcore.cb3n)
let bot = v(xdut.xcore.xring1.bot_p)
let nbn = v(xdut.xcore.xring1.nbn_p)
let sw1_i = @m.xdut.xcore.xring1.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw1_d = v(xdut.xcore.xring1.nbp_p) - v(xdut.vina)
let sw2_i = @m.xdut.xcore.xring1.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw2_d = -v(xdut.xcore.xring1.nbn_p)
let sw3_i = @m.xdut.xcore.xring1.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw3_d = v(xdut.xcore.xring1.nbp_n) - v(xdut.vina)
let sw4_i = @m.xdut.xcore.xring1.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw4_d = -v(xdut.xcore.xring1.nbn_n)
let sw5_i = @m.xdut.xcore.xring2.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw5_d = v(xdut.xcore.xring2.nbp_p) - v(xdut.vina)
let sw6_i = @m.xdut.xcore.xring2.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw6_d = -v(xdut.xcore.xring2.nbn_p)
let sw7_i = @m.xdut.xcore.xring2.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw7_d = v(xdut.xcore.xring2.nbp_n) - v(xdut.vina)
let sw8_i = @m.xdut.xcore.xring2.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw8_d = -v(xdut.xcore.xring2.nbn_n)
let sw9_i = @m.xdut.xcore.xring3.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw9_d = v(xdut.xcore.xring3.nbp_p) - v(xdut.vina)
let sw10_i = @m.xdut.xcore.xring3.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw10_d = -v(xdut.xcore.xring3.nbn_p)
let sw11_i = @m.xdut.xcore.xring3.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw11_d = v(xdut.xcore.xring3.nbp_n) - v(xdut.vina)
let sw12_i = @m.xdut.xcore.xring3.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw12_d = -v(xdut.xcore.xring3.nbn_n)
let sw13_i = @m.xdut.xcore.xbankb1.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw13_d = v(xdut.xcore.xbankb1.nbp_p) - v(xdut.vinb)
let sw14_i = @m.xdut.xcore.xbankb1.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw14_d = -v(xdut.xcore.xbankb1.nbn_p)
let sw15_i = @m.xdut.xcore.xbankb1.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw15_d = v(xdut.xcore.xbankb1.nbp_n) - v(xdut.vinb)
let sw16_i = @m.xdut.xcore.xbankb1.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw16_d = -v(xdut.xcore.xbankb1.nbn_n)
let sw17_i = @m.xdut.xcore.xbankb2.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw17_d = v(xdut.xcore.xbankb2.nbp_p) - v(xdut.vinb)
let sw18_i = @m.xdut.xcore.xbankb2.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw18_d = -v(xdut.xcore.xbankb2.nbn_p)
let sw19_i = @m.xdut.xcore.xbankb2.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw19_d = v(xdut.xcore.xbankb2.nbp_n) - v(xdut.vinb)
let sw20_i = @m.xdut.xcore.xbankb2.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw20_d = -v(xdut.xcore.xbankb2.nbn_n)
let sw21_i = @m.xdut.xcore.xbankb3.xmp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
let sw21_d = v(xdut.xcore.xbankb3.nbp_p) - v(xdut.vinb)
let sw22_i = @m.xdut.xcore.xbankb3.xmn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
let sw22_d = -v(xdut.xcore.xbankb3.nbn_p)
let sw23_i = @m.xdut.xcore.xbankb3.xmp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
let sw23_d = v(xdut.xcore.xbankb3.nbp_n) - v(xdut.vinb)
let sw24_i = @m.xdut.xcore.xbankb3.xmn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
let sw24_d = -v(xdut.xcore.xbankb3.nbn_n)
set wr_singlescale
set wr_vecnames
wrdata ring.dat p3p p3n vina vout ca3p ca3n cb3p cb3n bot nbn sw1_i sw1_d sw2_i sw2_d sw3_i sw3_d sw4_i sw4_d sw5_i sw5_d sw6_i sw6_d sw7_i sw7_d sw8_i sw8_d sw9_i sw9_d sw10_i sw10_d sw11_i sw11_d sw12_i sw12_d sw13_i sw13_d sw14_i sw14_d sw15_i sw15_d sw16_i sw16_d sw17_i sw17_d sw18_i sw18_d sw19_i sw19_d sw20_i sw20_d sw21_i sw21_d sw22_i sw22_d sw23_i sw23_d sw24_i sw24_d
.endc
.end
