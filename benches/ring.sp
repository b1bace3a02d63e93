* ring: ring frequency and reverse charge through the precharge switches
* ----------------------------------------------------------------------------
* ring.sp  open loop at 1 uA, twenty whole ring cycles
* ----------------------------------------------------------------------------

* Reverse charge is what flows from a bootstrap rail back to VIN_A (Mp1)
* or to GND (Mn1) through a precharge switch, i.e. positive drain current
* of every Mp1 and Mn1 of the ring, drive and bank B triplers. It is summed
* over cycles 40 to 60 after EN, VOUT still climbing, and given per cycle.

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

.control
set num_threads=1
save v(xdut.xcore.p3p) v(xdut.xcore.p3n)
save @m.xdut.xcore.xring1.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xring3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xbankb3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 40u 0 10n uic

* twenty whole cycles on P3
let phase = v(xdut.xcore.p3p) - v(xdut.xcore.p3n)
meas tran t_start when phase=0 rise=40
meas tran t_stop when phase=0 rise=60
let fosc_mhz = 20 / (t_stop - t_start) / 1e6
print fosc_mhz

* positive drain current of every precharge switch
let reverse = 0 * time
let reverse = reverse + (@m.xdut.xcore.xring1.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmrp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmrn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmrp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmrn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xring3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xring3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb1.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb1.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb1.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb1.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb2.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb2.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb2.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb2.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb3.xmdp1_p.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb3.xmdn1_p.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb3.xmdp1_n.msky130_fd_pr__pfet_01v8_lvt[id])) / 2
let reverse = reverse + (@m.xdut.xcore.xbankb3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id] + abs(@m.xdut.xcore.xbankb3.xmdn1_n.msky130_fd_pr__nfet_01v8_lvt[id])) / 2
meas tran q_reverse integ reverse from=t_start to=t_stop
let qrev_fc = q_reverse / 20 * 1e15
print qrev_fc
.endc
.end
