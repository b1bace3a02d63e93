* abuse_vin045: VIN at 0.45 V, above its range
* ----------------------------------------------------------------------------
* abuse_vin045.sp  range H, no load, VIN 0.45 V, from a discharged circuit
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n 0.45)
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.control
set num_threads=1
tran 2n 80u 0 10n uic
meas tran t_first when v(vout)=1.80 rise=1
meas tran vout_min min v(vout) from=40u to=80u
meas tran vout_max max v(vout) from=40u to=80u
