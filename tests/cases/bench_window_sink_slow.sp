* the window stand-in with a slower sink node, so that w6 is the pole of the M5 sources

.include bench_window.sp
.param sink_cap=1p
