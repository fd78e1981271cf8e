* the window stand-in with 1.5 kohm on the aux_p outputs, a loop gain just under 1 at 10 Hz

.include bench_window.sp
.param aux_p_res=1.5k
