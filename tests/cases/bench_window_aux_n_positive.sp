* the window stand-in with the output of aux_n reversed, a loop of positive feedback

.include bench_window.sp
.param aux_n_gm=-0.45m
