# points that the crate must refuse, each with the parameter and the rule that its error names

# the well of an n-tap ring leaves a hole under nwell.8 (and nwell.2a at 840 nm)
[[point]]
name = "ring_ntap_840x840"
param = "width"
rule = "nwell.8"

[[point]]
name = "ring_ntap_2655x5000"
param = "width"
rule = "nwell.8"

[[point]]
name = "ring_ntap_5000x2655"
param = "height"
rule = "nwell.8"

# fingers so long that a run of one finger between two tap strips leaves diffusion out of reach
[[point]]
name = "mos_n_w100000_l20000_f4_m1_d1_ptap"
param = "w"
rule = "LU.2"

[[point]]
name = "mos_p_w100000_l20000_f4_m1_d1_ntap"
param = "w"
rule = "LU.3"

[[point]]
name = "pair_n_abba_w100000_l20000_f4_m1_d1_ptap"
param = "w"
rule = "LU.2"


# explicit patterns with a row of one device, which crashed the row builder before they were refused
[[point]]
name = "pair_n_seq-aa-bb_w1875_l2770_f64_m1_d2_ptap"
param = "pattern"
rule = "kagstack"

[[point]]
name = "pair_p_seq-bbbbbb-aaaaaa_w13720_l935_f60_m2_d1_ntap"
param = "pattern"
rule = "kagstack"
