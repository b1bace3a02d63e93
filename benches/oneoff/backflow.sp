* backflow: charge flowing back from VOUT_P through the held pump
* ----------------------------------------------------------------------------
* backflow.sp  runt_core held with VOUT_P at 1.80 V, range from {range}
* ----------------------------------------------------------------------------

* The core runs into VOUT_P held at 1.80 V by a source until hold rises at
* 6 us to 1.2 V, the level that runt_ctrl gives it. S_A is a 20 ohm
* resistor. In range H S_B is one too; in range L it is an off W 400 nfet,
* as in runt_ctrl, and VIN_B floats. The back-flow is the mean current
* taken from the source from 1.1 to 5 us after hold.

.include $ROOT/spice/runt_core.spice

vsrc  src  0 pwl(0 0 100n {vdd})
rsrc  src  vin 10
rsa   vin  vina 20
rsb   vin  vinb '20/(range+1e-12)'
xsb   vinb gsb vin 0 sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=1 ad=116 as=116 pd=800.58 ps=800.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
vgsb  gsb  0 0
vst   st_s 0 pwl(0 {ven} 1u {ven} 1.01u 0)
rst   st_s start 1k
vhold hold_s 0 pwl(0 0 6u 0 6.02u 1.2)
rhold hold_s hold 1k
vvout vout_p 0 1.80
xcore vina vinb vout_p hold start 0 runt_core

.ic v(xcore.v2a)=1.2 v(xcore.v2b)=1.2 v(xcore.v1a)=0.7 v(xcore.v1b)=0.7

.control
set num_threads=1
tran 2n 12u 0 10n uic
let iback = -i(vvout)
meas tran iback_a avg iback from=7.1u to=11u
meas tran idel_a avg iback from=3u to=6u
let iback_na = iback_a * 1e9
let idelivered_ua = -idel_a * 1e6
print iback_na
print idelivered_ua
.endc
.end
