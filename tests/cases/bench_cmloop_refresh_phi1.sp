* the common-mode loops stand-in with Cs joined across Cc in phi1, so that phi1 has the lower margin

.include bench_cmloop.sp

* a .param after the include overrides the stand-in's own
.param refresh_phase=1
