* the window stand-in with a closed-loop bandwidth just above 10 GHz

.include bench_window.sp
.param input_gm=0.3
.param pcascode_gm=0.4
