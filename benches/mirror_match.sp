tail mirror error, 10 uA in, cascode gate and output drain held where the amplifier holds them at tt

xdut iref iout vcas 0 0 mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap

iin 0 iref dc 10u

* ncas0 and the tail node of the ota schematic at tt, read from its op bench
vcas vcas 0 dc 1.147
vout iout 0 dc 0.5486

.control
set num_threads=1
op

* the nominal output is 30 times the 10 uA of iin
let err_pct = 100 * (-i(vout) / 300e-6 - 1)
print err_pct
.endc

.end
