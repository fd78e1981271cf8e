* the common-mode loops stand-in with a cmfb loop of one pole whose gain is still 1.15 at 10 GHz

.include bench_cmloop.sp

* a .param after the include overrides the stand-in's own
.param core_gm=0.6
.param pole_res=1m
