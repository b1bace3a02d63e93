* openloop: RUNT with the comparator held to run
* ----------------------------------------------------------------------------
* openloop.sp  steady-state VOUT and input current, VREF 1.0 V
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
* VREF at 1.0 V keeps TAP below it, so stop never asserts.
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {range*ven}
rrng  rng_s range 1k
vref  ref_s 0 1.0
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

* load, a current sink that saturates below 0.1 V
vload vout sink 0
bload sink 0 i={iload}*(1-exp(-v(sink)/0.02))

* The pump settles over hundreds of microseconds from zero, so VOUT, TAP
* and the pump nodes start near the expected steady state (1.9 to 2.2 V).
* The measurement script prints nothing unless the last two windows of
* twenty ring cycles agree within 5 mV.
.ic v(vout)=1.9 v(xdut.vout_p)=1.9 v(xdut.xcore.v2a)=1.3 v(xdut.xcore.v2b)=1.3
+ v(xdut.xcore.v1a)=0.7 v(xdut.xcore.v1b)=0.7 v(xdut.tap)=0.633

.control
set num_threads=1
tran 2n 200u 0 10n uic
let iin = -i(vsrc)
let phase = v(xdut.xcore.p3p) - v(xdut.xcore.p3n)
set wr_singlescale
set wr_vecnames
wrdata openloop.dat vout phase iin
.endc
.end
