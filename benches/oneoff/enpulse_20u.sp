* enpulse_20u: EN low for 20u during start-up
* ----------------------------------------------------------------------------
* enpulse_20u.sp  sets the low time of enpulse_body.sp
* ----------------------------------------------------------------------------

.param low=20u
.include $ROOT/benches/oneoff/enpulse_body.sp
.end
