* stand-in of the ota whose cmfb input reaches only 100 mV of the output common mode, which is set
* 300 mV under vcm, so that the restorer leaves the outputs 200 mV under vcm

.param cm_shift=-0.3
.param cmfb_reach=0.01

.subckt ota vdd vss inp inn outp outn ibias phi1 phi2 vcm cmfb
* outputs fall 10 V/V as cmfb rises above vbm6, over cmfb_reach either side of it
bop outp vss v = v(vcm) + {cm_shift} - 10*min(max(v(cmfb) - v(vbm6), -{cmfb_reach}), {cmfb_reach}) + 500*(v(inp) - v(inn))
bon outn vss v = v(vcm) + {cm_shift} - 10*min(max(v(cmfb) - v(vbm6), -{cmfb_reach}), {cmfb_reach}) - 500*(v(inp) - v(inn))

vmid vcm vss {vdd/2}
vbm vbm6 vss 1.1
rbias ibias vss 100k
.ends
