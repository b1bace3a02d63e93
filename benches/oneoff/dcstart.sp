* dcstart: EN tied high, VIN appears later
* ----------------------------------------------------------------------------
* dcstart.sp  start from the DC point, with no start pulse after VIN
* ----------------------------------------------------------------------------

* EN is high from t = 0, so its one-shot has expired before VIN ramps in
* over 10 us from 5 us. Only the bleeders and the ring itself can start it.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 5u 0 15u {vdd})
rsrc  src   vin 10
ven   en_s  0 {ven}
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.control
set num_threads=1
save v(xdut.start) v(xdut.xcore.p3p) v(xdut.xcore.p3n) v(vin) v(vout)
tran 5n 150u 0 20n uic
let margin = abs(v(xdut.xcore.p3p) - v(xdut.xcore.p3n)) - 2.4 * v(vin)
meas tran t_full when margin=0 rise=1 from=15u
meas tran start_max max v(xdut.start) from=5u to=150u
meas tran vout_end find v(vout) at=149.9u
let full_us = t_full * 1e6
print full_us
.endc
.end
