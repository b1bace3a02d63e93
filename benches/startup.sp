* startup: RUNT from a discharged circuit, EN rising at 1 us
* ----------------------------------------------------------------------------
* startup.sp  time from EN rising to 90 % of 1.80 V
* ----------------------------------------------------------------------------

.include $ROOT/spice/runt_core.spice
.include $ROOT/spice/runt_top.spice

* pins
vsrc  src   0 pwl(0 0 100n {vdd})
rsrc  src   vin 10
ven   en_s  0 pwl(0 0 1u 0 1.001u {ven})
ren   en_s  en 1k
vrng  rng_s 0 {range*ven}
rrng  rng_s range 1k
vref  ref_s 0 {vref}
rref  ref_s vref 1k
xdut  vin vout en range vref 0 runt_top

.control
set num_threads=1
save v(vout)
tran 2n 71u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout
.endc
.end
