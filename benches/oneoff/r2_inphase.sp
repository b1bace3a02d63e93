* r2_inphase: ring started in phase, cycles to a full differential swing
* ----------------------------------------------------------------------------
* r2_inphase.sp  whole circuit from all nodes at 0, start from EN
* ----------------------------------------------------------------------------

* Every node starts at 0 (uic) and no device has a mismatch, so all six
* phases start in phase. The start state must break the symmetry, and
* |P3+ - P3-| must reach 2.4 VIN within 10 ring cycles of start falling.

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top
vload vout sink 0
bload sink 0 i=1e-6*(1-exp(-v(sink)/0.02))

.control
set num_threads=1
save v(xdut.start) v(xdut.xcore.p3p) v(xdut.xcore.p3n) v(vin) v(vout)
save v(xdut.xcore.p1p) v(xdut.xcore.p1n) v(xdut.xcore.xring1.nbp_p) v(xdut.xcore.xring1.nbn_p)
save v(xdut.xcore.xring1.bot_p) v(xdut.xcore.ca1p)
tran 1n 30u 0 5n uic
let margin = abs(v(xdut.xcore.p3p) - v(xdut.xcore.p3n)) - 2.4 * v(vin)
meas tran t_release when v(xdut.start)=0.5 fall=1
meas tran t_full when margin=0 rise=1 from=t_release
let phase = v(xdut.xcore.p3p) - v(xdut.xcore.p3n)
meas tran t_edge1 when phase=0 rise=1 from=t_release
meas tran t_edge2 when phase=0 rise=11 from=t_release
let fosc_mhz = 10 / (t_edge2 - t_edge1) / 1e6
let cycles_to_full = (t_full - t_release) * fosc_mhz * 1e6
meas tran swing_high max phase from=t_edge1 to=t_edge2
meas tran swing_low min phase from=t_edge1 to=t_edge2
let swing_vin = (swing_high - swing_low) / 2 / v(vin)[length(time) - 1]
print fosc_mhz
print cycles_to_full
print swing_vin
let p1p = v(xdut.xcore.p1p)
let p1n = v(xdut.xcore.p1n)
let nbp = v(xdut.xcore.xring1.nbp_p)
let nbn = v(xdut.xcore.xring1.nbn_p)
let bot = v(xdut.xcore.xring1.bot_p)
let clock = v(xdut.xcore.ca1p)
let start = v(xdut.start)
set wr_singlescale
set wr_vecnames
wrdata r2.dat p1p p1n nbp nbn bot clock start
.endc
.end
