* compstart: comparator start-up from zero bias, two passes at two ramp rates
* ----------------------------------------------------------------------------
* compstart.sp  runt_comp with runt_div started from zero current
* ----------------------------------------------------------------------------

* Pass 1 runs VOUT up through the real divider: the first stop must be the
* regulation trip, never an early one. Pass 2 forces TAP above VREF: stop
* must assert once VOUT is valid. Each pass runs at 1 V/us and at 1 mV/us,
* on its own copy of the blocks, all from zero bias (uic).

* shared pins
vref  ref_s 0 {vref}
rref  ref_s vref 1k
ven   en_s  0 {ven}
ren   en_s  en 1k

* pass 1, 1 V/us
vramp1 ramp1 0 pwl(0 0 2.0u 2.0 2.1m 2.0)
rramp1 ramp1 vout1 100
vmeas1 vout1 supply1 0
xcomp1 supply1 tap1 vref en stop1 ready1 0 runt_comp
xdiv1  vout1 tap1 en 0 runt_div

* pass 1, 1 mV/us
vramp2 ramp2 0 pwl(0 0 2.0m 2.0 2.1m 2.0)
rramp2 ramp2 vout2 100
vmeas2 vout2 supply2 0
xcomp2 supply2 tap2 vref en stop2 ready2 0 runt_comp
xdiv2  vout2 tap2 en 0 runt_div

* pass 2, TAP forced to 0.70 V
vtap  tap_s 0 0.70
rtap3 tap_s tap3 1k
rtap4 tap_s tap4 1k
vramp3 ramp3 0 pwl(0 0 2.0u 2.0 2.1m 2.0)
rramp3 ramp3 vout3 100
xcomp3 vout3 tap3 vref en stop3 ready3 0 runt_comp
vramp4 ramp4 0 pwl(0 0 2.0m 2.0 2.1m 2.0)
rramp4 ramp4 vout4 100
xcomp4 vout4 tap4 vref en stop4 ready4 0 runt_comp

* stop loads, the control block's gate
cstop1 stop1 0 20f
cstop2 stop2 0 20f
cstop3 stop3 0 20f
cstop4 stop4 0 20f

.control
set num_threads=1
tran 20n 2.1m 0 200n uic

* first rising stop: stop above half of its own supply and above 0.5 V,
* the lowest level at which the control block's stop input acts
let over1 = v(stop1) - 0.5 * v(vout1)
let over2 = v(stop2) - 0.5 * v(vout2)
let over3 = v(stop3) - 0.5 * v(vout3)
let over4 = v(stop4) - 0.5 * v(vout4)
let half1 = (over1 + v(stop1) - 0.5 - abs(over1 - v(stop1) + 0.5)) / 2
let half2 = (over2 + v(stop2) - 0.5 - abs(over2 - v(stop2) + 0.5)) / 2
let half3 = (over3 + v(stop3) - 0.5 - abs(over3 - v(stop3) + 0.5)) / 2
let half4 = (over4 + v(stop4) - 0.5 - abs(over4 - v(stop4) + 0.5)) / 2
meas tran t_stop_fast when half1=0 rise=1
meas tran t_stop_slow when half2=0 rise=1
meas tran t_valid_fast when half3=0 rise=1
meas tran t_valid_slow when half4=0 rise=1
meas tran v_stop_fast find v(vout1) at=t_stop_fast
meas tran v_stop_slow find v(vout2) at=t_stop_slow
meas tran v_valid_fast find v(vout3) at=t_valid_fast
meas tran v_valid_slow find v(vout4) at=t_valid_slow

* running bias, at VOUT 1.75 V on the slow ramp, stop still low
meas tran i_run find i(vmeas2) at=1.75m

let v_stop = v_stop_fast
print v_stop
let v_stop = v_stop_slow
print v_stop
let v_valid = v_valid_fast
print v_valid
let v_valid = v_valid_slow
print v_valid
let ibias_na = i_run * 1e9
print ibias_na
.endc
.end
