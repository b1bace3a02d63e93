* reenable_0v8: EN high again with VOUT fallen to 0.8 V
* ----------------------------------------------------------------------------
* reenable_0v8.sp  sets the VOUT of reenable_body.sp at EN rising
* ----------------------------------------------------------------------------

.param vtarget=0.8
.include $ROOT/benches/oneoff/reenable_body.sp
.end
