* the window stand-in with ten times the gm of aux_p, so that w4 of aux_p lies above w6

.include bench_window.sp
.param aux_p_gm=6m
