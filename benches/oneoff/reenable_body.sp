* reenable_body: EN high again after VOUT has fallen during the off time
* ----------------------------------------------------------------------------
* reenable_body.sp  re-enable from VOUT at {vtarget}, load {iload}
* ----------------------------------------------------------------------------

* As in the reenable bench, the circuit regulates from a charged start and EN
* falls at 30 us. A clamp then takes VOUT to {vtarget} through 10 kohm until
* 49.5 us, so the latch was set with VOUT charged and VOUT has since fallen.
* EN rises at 50 us. The load {iload} stays on throughout. The circuit must
* start again and regulate, judged over the last 20 us of the run. The deck
* that includes this one sets vtarget.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 {vdd}
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven} 30u {ven} 30.001u 0 50u 0 50.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {range*ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.ic v(vout)=1.70 v(xdut.vout_p)=1.70 v(xdut.xcore.v2a)=1.15 v(xdut.xcore.v2b)=1.15
+ v(xdut.xcore.v1a)=0.60 v(xdut.xcore.v1b)=0.60 v(xdut.tap)=0.567

* discharge clamp, on from 32 us to 49.5 us only
vgate gate 0 pwl(0 0 32u 0 32.01u 1 49.5u 1 49.51u 0)
bclamp vout 0 i=v(gate)*(v(vout)-{vtarget})/10k

* load, a current sink that saturates below 0.1 V
vload vout sink 0
bload sink 0 i={iload}*(1-exp(-v(sink)/0.02))

.control
set num_threads=1
save v(vout) v(en) v(xdut.hold) v(xdut.start) v(xdut.ready) v(xdut.stop) v(xdut.vout_p)
tran 2n 150u 0 10n uic
meas tran vout_at_en find v(vout) at=50u
meas tran vout_end_min min v(vout) from=130u to=150u
meas tran vout_end_max max v(vout) from=130u to=150u
meas tran vout_end_avg avg v(vout) from=130u to=150u
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata reenable_low.dat v(vout) en v(xdut.hold) v(xdut.start) v(xdut.ready) v(xdut.stop) v(xdut.vout_p)
.endc
