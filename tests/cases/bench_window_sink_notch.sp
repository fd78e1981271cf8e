* the window stand-in with a series resonance at 200 MHz from each sink net to ground, so that the
* sink current falls through -3 dB at the notch, recovers and falls again past its pole

.include bench_window.sp
.param notch_res=100
.param notch_ind=200n
.param notch_cap=3.17p

rnotchp sink_p notch_ap {notch_res}
lnotchp notch_ap notch_bp {notch_ind}
cnotchp notch_bp 0 {notch_cap}
rnotchn sink_n notch_an {notch_res}
lnotchn notch_an notch_bn {notch_ind}
cnotchn notch_bn 0 {notch_cap}
