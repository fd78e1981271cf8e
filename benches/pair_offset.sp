offset of the sweep's 150 um pair (not the amplifier's M1), drains held at 2 V, 300 uA ideal tail

xdut da db ga gb s 0 pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap

vda da 0 dc 2.0
vdb db 0 dc 2.0
itail s 0 dc 300u

vcm cm 0 dc {vdd/2}
vid id 0 dc 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

.control
set num_threads=1

* 801 points of 0.05 mV, about 20 sigma either side
dc vid -20m 20m 0.05m

* the run fails when the drain currents never cross
meas dc vos_v when i(vda)=i(vdb)
let vos_mv = vos_v * 1000
print vos_mv
.endc

.end
