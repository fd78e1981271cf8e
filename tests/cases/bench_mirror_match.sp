* stand-in of the tail mirror for the matching bench: a 92.6 kohm diode at iref and an output of
* 30 (1 + gain_error) times the reference current

.subckt mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap iref iout vcas s b
vsense iref diode 0
rdiode diode s 92.6k
fout iout s vsense {30 * (1 + gain_error)}
rcas vcas s 1g
rbody b s 1g
.ends
