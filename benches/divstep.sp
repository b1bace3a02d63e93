* divstep: divider tap following a fast VOUT step
* ----------------------------------------------------------------------------
* divstep.sp  runt_div tap error after VOUT steps up and down
* ----------------------------------------------------------------------------

* VOUT is driven by a source and stepped from 1.70 to 1.85 V in 10 ns at
* 2 us, and back at 22 us. A compensated divider moves TAP by one third of
* each step at once and keeps it there; a lagging or leading one shows an
* error that decays with the divider's own time constant (about 20 us).
* The error is referred to VOUT (three times TAP's) and taken against two
* copies held at 1.70 and 1.85 V, which give the resistive ratio at each
* level. The comparator is the stepped divider's load, as in runt_top.

vout  vout 0 pwl(0 1.70 2u 1.70 2.01u 1.85 22u 1.85 22.01u 1.70)
vhigh vhigh 0 1.85
vlow  vlow 0 1.70
ven   en_s 0 {ven}
ren   en_s en 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdiv  vout tap en 0 runt_div
xcomp vout tap vref en stop ready 0 runt_comp
xdivh vhigh taph en 0 runt_div
xdivl vlow tapl en 0 runt_div
cstop stop 0 20f

.control
set num_threads=1
tran 1n 42u

* error against the resistive ratio at the same level
let err_up = (3 * v(tap) - v(vout)) - (3 * v(taph) - v(vhigh))
let err_down = (3 * v(tap) - v(vout)) - (3 * v(tapl) - v(vlow))
let dev_up = abs(err_up) * 1000
let dev_down = abs(err_down) * 1000
meas tran lag_up_mv max dev_up from=2.02u to=21.9u
meas tran lag_down_mv max dev_down from=22.02u to=41.9u
meas tran tap_pre find v(tap) at=1.9u
meas tran tap_step find v(tap) at=2.05u

* immediate share of the step
let share = (tap_step - tap_pre) / 0.15
print share
let lag_mv = lag_up_mv
print lag_mv
let lag_mv = lag_down_mv
print lag_mv
.endc
.end
