* the window stand-in with aux_p outputs of 28 kohm, a conductance just over a tenth of the susceptance at 100 MHz

.include bench_window.sp
.param aux_p_res=28k
