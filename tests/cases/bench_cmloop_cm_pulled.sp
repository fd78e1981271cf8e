* the common-mode loops stand-in with a fixed current drawn from each output in each phase, 100 V
* across output_res, which the restorer can answer only through the gain of 1000 of the sinks

.include bench_cmloop.sp
.param cm_pull_phi1=100u
.param cm_pull_phi2=100u

* on the bench's own output nets, as the stand-in is included at the top level
bpullp outp 0 i = v(phi1) > 1 ? {cm_pull_phi1} : {cm_pull_phi2}
bpulln outn 0 i = v(phi1) > 1 ? {cm_pull_phi1} : {cm_pull_phi2}
