* the window stand-in with a fixed current drawn from each output, 1 V across output_res, which the
* restorer can answer only through the gain of 10 from cmfb to the output level

.include bench_window.sp
.param cm_pull=0.1u

* on the bench's own output nets, as the stand-in is included at the top level
ipullp outp 0 {cm_pull}
ipulln outn 0 {cm_pull}
