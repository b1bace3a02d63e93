* reenable: EN high again with VOUT still charged
* ----------------------------------------------------------------------------
* reenable.sp  highest VOUT after EN returns with VOUT at 1.80 V
* ----------------------------------------------------------------------------

* The circuit starts up and regulates, EN falls at 30 us for 20 us while the
* charged VOUT holds, and EN rises again at 50 us. The comparator and divider
* start again from zero bias then, and must stop the ring before VOUT passes
* 1.90 V. Only the second enable is measured, and only when VOUT is at
* 1.70 V or more as EN falls.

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

* VOUT, TAP and the pump nodes start charged for VOUT at 1.70 V, so every
* corner reaches regulation within the run. The approach from
* 1.70 V is the first crossing, at the pump's full rate.
.ic v(vout)=1.70 v(xdut.vout_p)=1.70 v(xdut.xcore.v2a)=1.15 v(xdut.xcore.v2b)=1.15
+ v(xdut.xcore.v1a)=0.60 v(xdut.xcore.v1b)=0.60 v(xdut.tap)=0.567

* load, a current sink that saturates below 0.1 V
vload vout sink 0
bload sink 0 i={iload}*(1-exp(-v(sink)/0.02))

.control
set num_threads=1
save v(vout) v(en)
tran 2n 70u 0 10n uic
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata reenable.dat vout en
.endc
.end
