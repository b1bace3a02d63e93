* off: RUNT disabled with VOUT held at 1.80 V
* ----------------------------------------------------------------------------
* off.sp  VIN and VOUT leakage with EN low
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

* The disabled circuit is a DC state, and its leakage settles over
* milliseconds, so an operating point stands in for a long transient.
.control
set num_threads=1
op
let iin_na = abs(i(vsrc)) * 1e9
let iout_na = -i(vhold) * 1e9
print iin_na
print iout_na
.endc
.end
