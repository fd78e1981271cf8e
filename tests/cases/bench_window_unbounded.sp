* the window stand-in with an aux_n loop that falls through 1 just above 10 GHz

.include bench_window.sp
.param aux_n_gm=0.5
