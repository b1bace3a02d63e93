* enpulse_body: EN low for a short time during start-up, then high again
* ----------------------------------------------------------------------------
* enpulse_body.sp  start state on every rise of EN, low time {low}
* ----------------------------------------------------------------------------

* EN rises at 1 us, falls at 6 us while VOUT is still climbing, and rises
* again after {low}. The one-shot must re-arm in that time, so start is
* asserted again and the ring returns to a full swing after the second rise.
* The deck that includes this one sets low.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven} 6u {ven} 6.001u 0 '6u+low' 0 '6.001u+low' {ven})
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.control
set num_threads=1
save v(xdut.start) v(en) v(xdut.xcore.p3p) v(xdut.xcore.p3n) v(vin) v(vout)
tran 2n 50u 0 10n uic
let margin = abs(v(xdut.xcore.p3p) - v(xdut.xcore.p3n)) - 2.4 * v(vin)
meas tran t_rise2 when v(en)=0.9 rise=2
meas tran start_high max v(xdut.start) from=t_rise2 to='t_rise2+0.2u'
meas tran t_release when v(xdut.start)=0.5 fall=1 from=t_rise2
meas tran t_full when margin=0 rise=1 from=t_release
let start_us = (t_release - t_rise2) * 1e6
let full_us = (t_full - t_release) * 1e6
print start_high
print start_us
print full_us
meas tran vout_end find v(vout) at=49.9u
.endc
