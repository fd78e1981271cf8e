* the window stand-in with the output of aux_p reversed, a loop of positive feedback

.include bench_window.sp
.param aux_p_gm=-0.6m
