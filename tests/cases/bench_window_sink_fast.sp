* the window stand-in with a sink-node pole just above 10 GHz

.include bench_window.sp
.param ncascode_gm=55m
