# random points with ring None that were accepted alone and failed drc and lvs; each is refused on its
# own by the rule that its untied body breaks, and `ringed` is the same point with a body-tap ring

[[point]]
name = "pair_n_seq-baabbaab_w1165_l5470_f56_m3_d3_none"
rule = "LU.2"
ringed = "pair_n_seq-baabbaab_w1165_l5470_f56_m3_d3_ptap"

[[point]]
name = "mos_p_w3925_l4435_f58_m1_d1_none"
rule = "nwell.4"
ringed = "mos_p_w3925_l4435_f58_m1_d1_ntap"

[[point]]
name = "mos_n_w1770_l2325_f1_m3_d1_none"
rule = "LU.2"
ringed = "mos_n_w1770_l2325_f1_m3_d1_ptap"

[[point]]
name = "mos_n_w420_l2925_f8_m2_d1_none"
rule = "LU.2"
ringed = "mos_n_w420_l2925_f8_m2_d1_ptap"

[[point]]
name = "pair_p_inter_w76890_l795_f8_m1_d4_none"
rule = "nwell.4"
ringed = "pair_p_inter_w76890_l795_f8_m1_d4_ntap"
