* abuse_range: RANGE switched both ways while regulating
* ----------------------------------------------------------------------------
* abuse_range.sp  RANGE H to L at 50 us and back at 80 us, 0.5 uA, VIN {vdd}
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 pwl(0 {ven} 50u {ven} 50.01u 0 80u 0 80.01u {ven})
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

* From a discharged circuit, so the device checks see no forced state.
vload vout sink 0
bload sink 0 i=0.5e-6*(1-exp(-v(sink)/0.02))

.control
set num_threads=1
tran 2n 110u 0 10n uic
meas tran t_first when v(vout)=1.80 rise=1
meas tran vout_min min v(vout) from=40u to=110u
meas tran vout_max max v(vout) from=40u to=110u
meas tran vout_min_l min v(vout) from=50u to=80u
meas tran vout_max_l max v(vout) from=50u to=80u
meas tran vout_min_h min v(vout) from=80u to=110u
meas tran vout_max_h max v(vout) from=80u to=110u
