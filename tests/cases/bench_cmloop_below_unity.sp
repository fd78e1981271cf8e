* the common-mode loops stand-in with a cmfb loop gain of 0.9 at 10 Hz

.include bench_cmloop.sp

* a .param after the include overrides the stand-in's own
.param core_gm=2.7u
