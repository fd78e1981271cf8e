* the window stand-in with an input pair so strong that beta w5 lies just above w6

.include bench_window.sp
.param input_gm=14m
