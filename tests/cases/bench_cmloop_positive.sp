* the common-mode loops stand-in with sinks that push the outputs up as cmfb rises, so that the cmfb
* loop is positive feedback

.include bench_cmloop.sp

* a .param after the include overrides the stand-in's own
.param core_gm=-1m
