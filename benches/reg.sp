* reg: RUNT in regulation from VOUT charged to 1.70 V
* ----------------------------------------------------------------------------
* reg.sp  regulated VOUT, input power and PCE
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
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
tran 2n 100u 0 10n uic
let iin = -i(vsrc)
let ien = -i(ven)
let irange = -i(vrng)
let iref = -i(vref)
let vrange = v(range)
let ven = v(en)
let vref = v(vref)
let iload = i(vload)
let stop = v(xdut.stop)
set wr_singlescale
set wr_vecnames
wrdata reg.dat vout stop vin iin ven ien vrange irange vref iref iload
.endc
.end
