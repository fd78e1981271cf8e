* stand-in of the ota for the step device deck, the step stand-in with sixteen fingers of M4 on each
* side, named as in the kit. Their overdrive is ov_p or ov_n at rest and moves by ov_gain volts per
* ampere of the transconductor, up on the side of outp while it sources into outp.
.include bench_step_amplifier.sp

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_pmos w=1u l=1u
.ends
.model standin_pmos pmos level=1 vto=-0.7 kp=1e-4

.subckt m4_core vdd vss drive
bgatep gate_p vss v = v(vdd) - 0.7 - {ov_p} - {ov_gain}*v(drive)
bgaten gate_n vss v = v(vdd) - 0.7 - {ov_n} + {ov_gain}*v(drive)
xm4p_0 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_1 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_2 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_3 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_4 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_5 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_6 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_7 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_8 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_9 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_10 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_11 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_12 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_13 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_14 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4p_15 vss gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_0 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_1 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_2 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_3 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_4 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_5 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_6 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_7 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_8 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_9 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_10 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_11 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_12 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_13 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_14 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
xm4n_15 vss gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5
.ends

.subckt ota vdd vss inp inn outp outn ibias phi1 phi2 vcm cmfb
xamp vdd vss inp inn outp outn vcm drive step_amplifier
xcore vdd vss drive m4_core

* bias and references
ccmfb cmfb vss 1p
rbias ibias vss 100k
vmid vcm vss {vdd/2}
vref vcmr vss {vdd/2}
vbm vbm6 vss 1.1
.ends
