* stand-in of the ota for the step bench
.include bench_step_amplifier.sp

.subckt ota vdd vss inp inn outp outn ibias phi1 phi2 vcm cmfb
xamp vdd vss inp inn outp outn vcm drive step_amplifier

* bias and references
ccmfb cmfb vss 1p
rbias ibias vss 100k
vmid vcm vss {vdd/2}
vref vcmr vss {vdd/2}
vbm vbm6 vss 1.1
.ends
