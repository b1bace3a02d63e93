* enpulse_0u2: EN low for 0.2u during start-up
* ----------------------------------------------------------------------------
* enpulse_0u2.sp  sets the low time of enpulse_body.sp
* ----------------------------------------------------------------------------

.param low=0.2u
.include $ROOT/benches/oneoff/enpulse_body.sp
.end
