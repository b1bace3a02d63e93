* reenable_1v3: EN high again with VOUT fallen to 1.3 V
* ----------------------------------------------------------------------------
* reenable_1v3.sp  sets the VOUT of reenable_body.sp at EN rising
* ----------------------------------------------------------------------------

.param vtarget=1.3
.include $ROOT/benches/oneoff/reenable_body.sp
.end
