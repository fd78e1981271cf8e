* the window stand-in with a feedforward in aux_p through a series resonance at 2 GHz, which lifts
* the aux_p loop gain above 1 again after its crossing near 200 MHz

.param input_gm=2m
* the amplifier's input capacitance at tt, which puts the bench's beta at 0.5
.param input_cap=0.414p
.param output_res=10meg
.param cmfb_cap=1p
.param sense_cap=0.25p

.param pcascode_gm=5m
.param pgate_cap=0.1p
.param fold_cap=0.9p
.param fold_res=1meg
.param ncascode_gm=4m
.param ngate_cap=0.12p
.param sink_cap=0.6p
.param sink_res=1meg

.param aux_p_gm=0.6m
.param aux_p_cap=0.4p
.param aux_p_res=10meg
.param aux_p_input_cap=0.1p
.param aux_n_gm=0.45m
.param aux_n_cap=0.5p
.param aux_n_res=10meg
.param aux_n_input_cap=0.1p

.subckt ota_core vdd vss inp inn outp outn cmfb fold_p fold_n sink_p sink_n casp_p casp_n casn_p casn_n nbias ncas pbias
* input pair, the current drawn from each fold node
g1p fold_p vss inn inp {input_gm/2}
g1n fold_n vss inp inn {input_gm/2}
cinp inp vss {input_cap}
cinn inn vss {input_cap}

* fold nodes at 2.5 V
cfoldp fold_p vss {fold_cap}
cfoldn fold_n vss {fold_cap}
rfoldp fold_p fold_level {fold_res}
rfoldn fold_n fold_level {fold_res}
vfold fold_level vss 2.5

* pmos cascodes, 0.7 V from gate to source
b4p fold_p outp i = {pcascode_gm}*(v(fold_p) - v(casp_p) - 0.7)
b4n fold_n outn i = {pcascode_gm}*(v(fold_n) - v(casp_n) - 0.7)
cgate4p casp_p vss {pgate_cap}
cgate4n casp_n vss {pgate_cap}

* nmos cascodes over sink nodes at 0.8 V
b5p outp sink_p i = {ncascode_gm}*(v(casn_p) - v(sink_p) - 0.7)
b5n outn sink_n i = {ncascode_gm}*(v(casn_n) - v(sink_n) - 0.7)
cgate5p casn_p vss {ngate_cap}
cgate5n casn_n vss {ngate_cap}
csinkp sink_p vss {sink_cap}
csinkn sink_n vss {sink_cap}
rsinkp sink_p sink_level {sink_res}
rsinkn sink_n sink_level {sink_res}
vsink sink_level vss 0.8

* output resistance to a level that cmfb sets, 1.0 V on cmfb for an output at vdd/2
ccmfb cmfb vss {cmfb_cap}
blevel level vss v = {vdd/2} - 10*(v(cmfb) - 1.0)
routp outp level {output_res}
routn outn level {output_res}
.ends

.subckt aux_p vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas
cinp in_p vss {aux_p_input_cap}
cinn in_n vss {aux_p_input_cap}

* each output falls as its input rises above vref, 1.8 V at rest
bgmp out_p vss i = {aux_p_gm}*(v(in_p) - v(vref))
bgmn out_n vss i = {aux_p_gm}*(v(in_n) - v(vref))
ccp out_p vss {aux_p_cap}
ccn out_n vss {aux_p_cap}
rop out_p rest {aux_p_res}
ron out_n rest {aux_p_res}
vrest rest vss 1.8

* feedforward through 100 ohm at resonance, Q of 5
bffp xffp vss v = -4*(v(in_p) - v(vref))
bffn xffn vss v = -4*(v(in_n) - v(vref))
lffp xffp yffp 40n
lffn xffn yffn 40n
cffp yffp zffp 0.16p
cffn yffn zffn 0.16p
rffp zffp out_p 100
rffn zffn out_n 100
.ends

.subckt aux_n vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas
cinp in_p vss {aux_n_input_cap}
cinn in_n vss {aux_n_input_cap}

* each output falls as its input rises above vref, 1.5 V at rest
bgmp out_p vss i = {aux_n_gm}*(v(in_p) - v(vref))
bgmn out_n vss i = {aux_n_gm}*(v(in_n) - v(vref))
ccp out_p vss {aux_n_cap}
ccn out_n vss {aux_n_cap}
rop out_p rest {aux_n_res}
ron out_n rest {aux_n_res}
vrest rest vss 1.5
.ends

.subckt cmfb vdd vss outp outn phi1 phi2 vcmr vbm6 cmfb
ccp cmfb outp {sense_cap}
ccn cmfb outn {sense_cap}
.ends

.subckt bias vdd vss ibias ncas0 pbias vref_p pba pcas nba ncas vbm6 vref_n vcm vcmr
rbias ibias vss 100k
vmid vcm vss {vdd/2}
vmidr vcmr vss {vdd/2}
vbm vbm6 vss 1.0
vfold vref_p vss 2.5
vsink vref_n vss 0.8

* gate lines that the linear blocks leave unused
rncas0 ncas0 vss 1meg
rpbias pbias vss 1meg
rpba pba vss 1meg
rpcas pcas vss 1meg
rnba nba vss 1meg
rncas ncas vss 1meg
.ends
