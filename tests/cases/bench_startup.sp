* stand-in of the ota for the startup bench, cmfb refreshed by charge sharing between 1 pF and 4 pF
* offset and drift (V, V/s) of the output common mode, shift (V) of vcm from vdd/2 and wired (1, or 0 for
* a refresh that never connects) come from the test

.subckt ota vdd vss inp inn outp outn ibias phi1 phi2 vcm cmfb
cinp inp vss 1p
cinn inn vss 1p

* differential stage, one pole
g1 vss diff inp inn 1m
r1 diff vss 1meg
c1 diff vss 1p

* output common mode, half of the cmfb error with the sign of M6
bop xop vss v = v(vcm) + offset + drift*time - 0.5*(v(cmfb) - v(vbm6)) + 0.5*v(diff)
bon xon vss v = v(vcm) + offset + drift*time - 0.5*(v(cmfb) - v(vbm6)) - 0.5*v(diff)
rop xop outp 100
ron xon outn 100

* refresh, cr charged to vbm6 in phi1 and shared with ch in phi2
ch cmfb vss 4p
cr top vss 1p
bshare share vss v = wired*v(phi2)
.model refresh sw vt={vdd/2} vh=0 ron=100 roff=1e13
scharge top vbm6 phi1 vss refresh
sshare top cmfb share vss refresh

* references
rbias ibias vss 100k
vmid vcm vss {vdd/2 + shift}
vbm vbm6 vss 1.1

* the bias block's vcm ladder, whose taps the bench starts from their divider values
xbias vdd vss ladder
.ends

.subckt ladder vdd vss
r0 vdd vcm_ladder_1 1meg
r1 vcm_ladder_1 vcm_ladder_2 1meg
r2 vcm_ladder_2 vcm_ladder_3 1meg
r3 vcm_ladder_3 vcm_ladder_4 1meg
r4 vcm_ladder_4 vcm_ladder_5 1meg
r5 vcm_ladder_5 vss 1meg
.ends
