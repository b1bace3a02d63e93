* noise: estimate of VOUT noise from .noise, ring held
* ----------------------------------------------------------------------------
* noise.sp  small-signal output noise around the regulated point
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so this is an estimate. The ring
* is held (VREF below TAP), and a 1.80 V bench source through 100 kohm at
* the VOUT pin sets the operating point, about the pump's averaged output
* resistance in regulation. The figure is the noise at VOUT of that fixture
* with the whole IP held in place, C_OUT, divider and comparator included.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 {vdd}
rsrc  src   vin 10
ven   en_s  0 {ven}
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 0.55
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

* averaged pump, see above
vpump pump 0 dc 1.80 ac 1
rpump pump vout 100k

* The held ring leaves floating rails that stall the operating point, so
* every node gets 1 Tohm to ground, whose noise is negligible at VOUT.
.option rshunt=1e12

.control
set num_threads=1
op
noise v(vout) vpump dec 20 1k 1g
setplot noise2
let vout_uvrms = onoise_total * 1e6
print vout_uvrms
.endc
.end
