* off: RUNT disabled with VOUT held at 1.80 V
* ----------------------------------------------------------------------------
* off.sp  VIN and VOUT leakage with EN low, from a transient
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 {vdd}
rsrc  src   vin 10
ven   en_s  0 0
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
vhold hold  0 1.80
rhold hold  vout 1k
xdut  vin vout en range vref 0 runt_top

* The transient starts from the operating point and runs long enough for
* the held VOUT and the pump nodes behind the open switches to show their
* steady drain. Both currents are averaged over the last 10 us.
.control
set num_threads=1
save v(vout) v(vin) i(vsrc) i(vhold)
tran 10n 20u
meas tran iin_avg avg i(vsrc) from=10u to=20u
meas tran iout_avg avg i(vhold) from=10u to=20u
let iin_na = abs(iin_avg) * 1e9
let iout_na = -iout_avg * 1e9
print iin_na
print iout_na
.endc
.end
