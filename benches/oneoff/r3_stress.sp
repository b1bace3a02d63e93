* r3_stress: worst device voltages through start-up, holds and disable
* ----------------------------------------------------------------------------
* r3_stress.sp  range H, no load, EN high then low, VIN from {vdd}
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven} 45u {ven} 45.001u 0)
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.control
set num_threads=1
tran 2n 55u 0 10n uic
meas tran t_release when v(xdut.start)=0.5 fall=1
meas tran t_hold1 when v(xdut.hold)=0.5 rise=1
meas tran t_hold2 when v(xdut.hold)=0.5 rise=2
meas tran vout_max max v(vout)
