* the window stand-in with a fold-node pole just above 10 GHz

.include bench_window.sp
.param pcascode_gm=75m
