* abuse_vinstep: VIN stepped from 0.25 to 0.40 V while regulating
* ----------------------------------------------------------------------------
* abuse_vinstep.sp  range H, no load, VIN 0.25 V then 0.40 V from 130 us
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n 0.25 130u 0.25 131u 0.40)
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

* From a discharged circuit, so the device checks see no forced state.
* Start-up at 0.25 V takes about 95 us at tt. The step is 1 us long,
* faster than any thermoelectric source can move.

.control
set num_threads=1
tran 2n 170u 0 10n uic
meas tran t_first when v(vout)=1.80 rise=1
meas tran vout_min_low min v(vout) from=110u to=130u
meas tran vout_max_low max v(vout) from=110u to=130u
meas tran vout_min min v(vout) from=130u to=170u
meas tran vout_max max v(vout) from=130u to=170u
