* five behavioural blocks for the common-mode loops bench. The cmfb loop is a capacitive divider onto
* a transconductance with one more pole, and each auxiliary loop a single-pole common-mode stage on a
* cascode follower.

.param input_gm=1m
.param input_cap=0.5p
.param output_res=1meg
.param core_gm=1m
.param gate_cap=1p
.param pole_res=1k
.param pole_cap=5.3p
.param sense_cap=0.25p
.param refresh_cap=0.25p
* the phase in which Cs joins Cc, phi2 as in the real network
.param refresh_phase=2

.param pcascode_gm=1m
.param pgate_cap=0.2p
.param fold_res=1k
.param fold_cap=5p
.param aux_p_gm=0.5m
.param aux_p_diff_gm=1.5m
.param aux_p_res=100k
.param aux_p_cap=3.8p

.param ncascode_gm=1m
.param ngate_cap=0.2p
.param sink_res=1k
.param sink_cap=3.2p
.param aux_n_gm=0.3m
.param aux_n_diff_gm=1m
.param aux_n_res=100k
.param aux_n_cap=4.8p

.subckt ota_core vdd vss inp inn outp outn cmfb fold_p fold_n sink_p sink_n casp_p casp_n casn_p casn_n nbias ncas pbias
* differential input into the outputs
cinp inp vss {input_cap}
cinn inn vss {input_cap}
g1p vss outp inp inn {input_gm}
g1n vss outn inn inp {input_gm}

* output resistance to vdd/2, the sinks pulling below it as cmfb rises above 1.1 V after one pole
routp outp level {output_res}
routn outn level {output_res}
vlevel level vss {vdd/2}
cgate cmfb vss {gate_cap}
ebuffer buffer vss cmfb vss 1
rpole buffer pole {pole_res}
cpole pole vss {pole_cap}
b6p outp vss i = {core_gm}*(v(pole) - 1.1)
b6n outn vss i = {core_gm}*(v(pole) - 1.1)

* fold nodes follow the pmos cascode gates 0.7 V up
cgate4p casp_p vss {pgate_cap}
cgate4n casp_n vss {pgate_cap}
b4p vss fold_p i = {pcascode_gm}*(v(casp_p) + 0.7)
b4n vss fold_n i = {pcascode_gm}*(v(casp_n) + 0.7)
rfoldp fold_p vss {fold_res}
rfoldn fold_n vss {fold_res}
cfoldp fold_p vss {fold_cap}
cfoldn fold_n vss {fold_cap}

* sink nodes follow the nmos cascode gates 0.7 V down
cgate5p casn_p vss {ngate_cap}
cgate5n casn_n vss {ngate_cap}
b5p vss sink_p i = {ncascode_gm}*(v(casn_p) - 0.7)
b5n vss sink_n i = {ncascode_gm}*(v(casn_n) - 0.7)
rsinkp sink_p vss {sink_res}
rsinkn sink_n vss {sink_res}
csinkp sink_p vss {sink_cap}
csinkn sink_n vss {sink_cap}
.ends

.subckt aux_p vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas
* each output falls as the mean of the inputs rises above vref, and as its own side rises over the other
bmean mean vss v = (v(in_p) + v(in_n))/2 - v(vref)
gcmp out_p vss mean vss {aux_p_gm}
gcmn out_n vss mean vss {aux_p_gm}
gdp out_p vss in_p in_n {aux_p_diff_gm}
gdn out_n vss in_n in_p {aux_p_diff_gm}
rop out_p rest {aux_p_res}
ron out_n rest {aux_p_res}
vrest rest vss 2.2
ccp out_p vss {aux_p_cap}
ccn out_n vss {aux_p_cap}
.ends

.subckt aux_n vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas
bmean mean vss v = (v(in_p) + v(in_n))/2 - v(vref)
gcmp out_p vss mean vss {aux_n_gm}
gcmn out_n vss mean vss {aux_n_gm}
gdp out_p vss in_p in_n {aux_n_diff_gm}
gdn out_n vss in_n in_p {aux_n_diff_gm}
rop out_p rest {aux_n_res}
ron out_n rest {aux_n_res}
vrest rest vss 1.1
ccp out_p vss {aux_n_cap}
ccn out_n vss {aux_n_cap}
.ends

.subckt cmfb vdd vss outp outn phi1 phi2 vcmr vbm6 cmfb
ccp outp cmfb {sense_cap}
ccn outn cmfb {sense_cap}

* Cs across Cc in one phase. The switch is a conductance of 1 S or 1e-16 S, because ngspice's sw
* element keeps its off state in an AC analysis whatever the operating point.
csp outp refresh_p {refresh_cap}
csn outn refresh_n {refresh_cap}
bjoin join vss v = refresh_phase == 1 ? v(phi1) : v(phi2)
bswitchp refresh_p cmfb i = (v(refresh_p) - v(cmfb))*(v(join) > 1 ? 1 : 1e-16)
bswitchn refresh_n cmfb i = (v(refresh_n) - v(cmfb))*(v(join) > 1 ? 1 : 1e-16)
.ends

.subckt bias vdd vss ibias ncas0 pbias vref_p pba pcas nba ncas vbm6 vref_n vcm vcmr
rbias ibias vss 100k
vncas0 ncas0 vss 1.1
vpbias pbias vss 2.2
vpba pba vss 2.3
vpcas pcas vss 1.8
vnba nba vss 1.0
vncas ncas vss 1.3
vvbm6 vbm6 vss 1.1
vvref_p vref_p vss 2.9
vvref_n vref_n vss 0.4
vvcm vcm vss {vdd/2}
vvcmr vcmr vss {vdd/2}
.ends
