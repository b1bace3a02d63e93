* enpulse_2u: EN low for 2u during start-up
* ----------------------------------------------------------------------------
* enpulse_2u.sp  sets the low time of enpulse_body.sp
* ----------------------------------------------------------------------------

.param low=2u
.include $ROOT/benches/oneoff/enpulse_body.sp
.end
