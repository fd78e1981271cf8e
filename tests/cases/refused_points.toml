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

# the amplifier's sinks as the first sizing gave them: 27 fingers a side, and a replica of one finger,
# cannot hold a centroid on the row centre in units of two fingers
[[point]]
name = "stack_n_w4300_l2000_f27_cw5800_cl1000_cf12_d2_ptap"
param = "fingers"
rule = "kagstack"

[[point]]
name = "mirror_n_cc_w4300_l2000_f1-27-27_cw5205_cl500_cf2_d2_ptap"
param = "fingers"
rule = "kagstack"

# one unit a side, and cascodes of three units a side, have no centred arrangement
[[point]]
name = "stack_n_w420_l500_f2_cw420_cl500_cf4_d1_ptap"
param = "fingers"
rule = "kagstack"

[[point]]
name = "stack_n_w420_l500_f4_cw420_cl500_cf6_d1_ptap"
param = "cascode_fingers"
rule = "kagstack"

# one step past the widest finger that the ring and the strip between the rows reach, in each row
[[point]]
name = "mirror_p_grp_w25305_l20200_f2-4-4-4-4_cw23460_cl20200_cf2_d1_double"
param = "w"
rule = "LU.3"

[[point]]
name = "mirror_p_grp_w25300_l20200_f2-4-4-4-4_cw23465_cl20200_cf2_d1_double"
param = "cascode_w"
rule = "LU.3"

[[point]]
name = "stack_p_w26685_l20200_f8_cw25760_cl20200_cf8_d1_double"
param = "w"
rule = "LU.3"

[[point]]
name = "stack_p_w26680_l20200_f8_cw25765_cl20200_cf8_d1_double"
param = "cascode_w"
rule = "LU.3"

[[point]]
name = "stack_n_w30000_l20200_f8_cw420_cl20200_cf8_d1_ptap"
param = "w"
rule = "LU.2"

# points that the third review found refused without their parameter or limit; `limit` is a number that
# the refusal must quote, and `inside` is the same point one step inside it, which must be written
[[point]]
name = "mos_p_w705_l1795_f5361_m1_d4_ntap"
param = "fingers"
rule = "GDSII"
limit = "at most 5360 "
inside = "mos_p_w705_l1795_f5360_m1_d4_ntap"

[[point]]
name = "pair_p_abba_w29615_l20200_f52_m3_d3_double"
param = "w"
rule = "LU.3"
limit = "at most 25940 nm"
inside = "pair_p_abba_w25940_l20200_f52_m3_d3_double"

[[point]]
name = "pair_p_abba_w25945_l20200_f52_m3_d3_double"
param = "w"
rule = "LU.3"
limit = "at most 25940 nm"

[[point]]
name = "mos_n_w100000_l20000_f4_m1_d1_ptap"
param = "w"
rule = "LU.2"
limit = "at most 26860 nm"
inside = "mos_n_w26860_l20000_f4_m1_d1_ptap"

# a row so wide that every finger needs its own run, until the GDS passes 50,000 B
[[point]]
name = "mos_n_w29000_l500_f1327_m1_d1_ptap"
param = "fingers"
rule = "kagstack"
limit = "at most 1326 "
inside = "mos_n_w29000_l500_f1326_m1_d1_ptap"

[[point]]
name = "pair_n_abba_w29000_l500_f90_m4_d1_ptap"
param = "fingers"
rule = "kagstack"
limit = "at most 89 "
inside = "pair_n_abba_w29000_l500_f89_m4_d1_ptap"

[[point]]
name = "ring_ptap_11140510x5000"
param = "width"
rule = "GDSII"
limit = "at most 11140505 nm"
inside = "ring_ptap_11140505x5000"
