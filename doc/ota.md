# The amplifier

The amplifier is a gain-boosted, fully differential folded cascode. The input pair M1 with its cascoded tail M0 and m0c folds into the PMOS sources M3, and each side's output is carried by the PMOS cascode M4 and the NMOS cascode M5 over the NMOS sink M6. aux_p regulates the gates of M4 from the two fold nodes, and aux_n regulates the gates of M5 from the two M5 sources. The switched-capacitor network of cmfb sets the output common mode through the gates of M6. bias makes every gate voltage from the 10 uA that flows into ibias, and both reference voltages from resistor ladders.

Every block is a subcircuit written by `kagstack build ota --sizes sizing/ota_sizes.toml --out build` into `build/spice/`. Its devices and their sizes come from the sizing's table, one role at a time, and the build refuses a table in which a role of the block is missing or is placed a different number of times than its count. Each MOS finger is written as an instance of its own (`w` of one finger, `nf=1`), as Magic's extraction writes it, because the kit's threshold depends on the width of the device. Parallel copies are repeated instances, and no netlist carries `m=`. The schematic builders read only the sizes. The layout of each block will be drawn by separate code and compared with these netlists by LVS.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| inp, inn | input | differential input; inp high drives outp high |
| outp, outn | output | differential output, 2 pF each |
| ibias | input | 10 uA reference current into the cell |
| phi1, phi2 | input | non-overlapping clock phases of cmfb, 0 to vdd |
| vcm | output | output common-mode reference, vdd/2 from a res_xhigh_po ladder with 4 pF to vss |
| cmfb | output | gates of M6, brought out for benches |

The refresh reference of cmfb (vcmr) comes from a second ladder with its own 2 pF inside the cell, so it needs no pin. The top cell's internal nets that join its blocks carry the names below, and a bench may read them as `xdut.NET` because the layout will label them in the top cell.

| Net | From | To | Meaning |
|---|---|---|---|
| fold_p, fold_n | ota_core | aux_p | fold nodes, the drains of M3 |
| sink_p, sink_n | ota_core | aux_n | sources of M5, the drains of M6 |
| casp_p, casp_n | aux_p | ota_core | gates of M4 |
| casn_p, casn_n | aux_n | ota_core | gates of M5 |
| ncas0 | bias | ota_core | gate of the tail cascode m0c |
| pbias | bias | ota_core | gate of M3 |
| vref_p | bias | aux_p | fold-node reference, the drain of the M3 reference |
| vref_n | bias | aux_n | M5-source reference, the drain of the M6 replica |
| pba, nba | bias | aux_p, aux_n | gates of the auxiliary PMOS sources and NMOS sinks |
| pcas, ncas | bias | aux_p, aux_n | gates of the auxiliary PMOS and NMOS cascodes |
| vbm6 | bias | cmfb | gate of the M6 replica, the refresh level of Cs |
| vcmr | bias | cmfb | refresh reference, vdd/2 |

## Blocks

The sides of each block are named after the output that they feed. In ota_core the device whose gate is inn drains into fold_p, so the outp side falls when inn rises.

| Block | Devices | Ports |
|---|---|---|
| ota_core | m0, m0c, m1, m3, m4, m5, m6 | vdd vss inp inn outp outn cmfb fold_p fold_n sink_p sink_n casp_p casp_n casn_p casn_n nbias ncas pbias |
| aux_p | p0 and its cascode p0c, the pair p1, the sources p3, the cascodes p4 and p5, the sinks p6 and p6c, Cc, and the common-mode stage pcm0, pcm0c, pcm1, pcmd, pcmr, pcmm, pcmn | vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas |
| aux_n | n0 and n0c, the pair n1, the sinks n3, the cascodes n4 and n5, the sources n6 and n6c, Cc, and the common-mode stage ncm0, ncm0c, ncm1, ncmd, ncmr, ncmm, ncmp | vdd vss in_p in_n out_p out_n vref nbias ncas pbias pcas |
| cmfb | Cc and Cs of each side, eight transmission gates (sn, sp), two phase inverters (in, ip) | vdd vss outp outn phi1 phi2 vcmr vbm6 cmfb |
| bias | the lines below, the start-up device bst, both ladders and their decoupling | vdd vss ibias ncas0 pbias vref_p pba pcas nba ncas vbm6 vref_n vcm vcmr |

The common-mode stage of each auxiliary amplifier is a four-device pair. Two devices sense the block's two inputs and drain into the diode pcmd (ncmd), and the two on vref drain into pcmr (ncmr), a copy of that diode, so both halves sit at the same drain voltage. pcmm (ncmm) mirrors the sense half into the diode pcmn (ncmp), whose gate drives the sinks p6c (the sources n6c). The loop closes through the auxiliary output and the main cascode and holds the mean of the two inputs at vref.

## Bias

Each current line is a cascoded diode: the lower device takes its gate from the drain of its cascode, so it sits at the drain voltage that the cascode gate line gives, which is where the devices that copy it sit. A copy therefore carries its ratio of the reference current without the error of a diode at a different drain voltage.

| Line | Reference | Cascode gate | Copies |
|---|---|---|---|
| ibias (main NMOS) | bref under brefc, fed by ibias | ncas0 | m0, bn3, bnx |
| pbias (M3) | bp3 under bp3c, fed 20 uA by bn3 | pcas | m3 |
| pba (auxiliary PMOS) | bauxp under bauxpc, fed by bnx | pcas | p3, n0, ncm0, n6, bpx |
| nba (auxiliary NMOS) | bauxn under bauxnc, fed by bpx | ncas | p0, pcm0, p6, n3 |
| vbm6 (M6 replica) | br6 under br5, fed by bpx | ncas | the refresh level of cmfb |

The cascode gate lines are weak diodes at 10 uA: bcas0 makes ncas0 for the tail and the main line, bcas makes ncas for the auxiliary NMOS cascodes, and bcasp makes pcas for every PMOS cascode. vref_p is the drain of bp3, so the aux_p common-mode loop holds the fold nodes at the drain voltage of the M3 reference. vref_n is the drain of br6, so the aux_n loop holds the M5 sources at the drain voltage of the M6 replica, and cmfb, which refreshes Cs to vbm6, gives M6 the replica's gate voltage when the output sits at vcm.

The lines depend on one another in a ring (ncas0 is fed from pba, which is fed through ncas0), so a state with no current anywhere would also be a solution. bst breaks it: its gate is on ibias and its source on ncas0, so it pulls pba down, and starts the PMOS feeds, only while ncas0 lies a threshold below ibias. At the operating point ncas0 sits above ibias and bst is off.

## Benches

The benches are plain ngspice decks in `benches/` that instantiate `ota` by name and print `name = number`. signoff runs them at the three locked corners and supplies the models, the corner and the cells.

| Bench | Set-up | Figures |
|---|---|---|
| op | unity feedback, phi1 high and phi2 low, operating point | `idd_ma`, the current from vdd, with the 10 uA of ibias fed from vdd |
| loop | unity feedback, a voltage and a current injection in each feedback path, driven in opposite senses so that the injection is differential, two AC runs from 10 Hz to 10 GHz at 10 points a decade | `gain_db` at 10 Hz, `ugf_mhz`, `pm_deg` |
| noise | unity feedback, both phases low so that every switch is off, the input source in series in one feedback path | `vn_1mhz_nv`, the input-referred density at 1 MHz |
| op_devices | as op, then every MOS device listed by ngspice | `sat_margin_mv`, the least vds less vdsat, and the device's name |
| window | the five blocks as separate cells, closed in the step bench's front end at beta = 0.5, a Tian probe pair at the gates of M4 and then of M5 | `beta`, `beta_w5_mhz`, `w4_p_mhz`, `w4_n_mhz`, `aux_p_pm_deg`, `aux_n_pm_deg`, `w6_p_mhz`, `w6_n_mhz`, `w6_mhz`, `w4_p_position`, `w4_n_position`, `cap_p_ff`, `cap_n_ff` |
| cmloop | as window, with in-phase probe pairs at the cmfb net and at the gates of M4 and of M5 | `cm_gain_db`, `cm_ugf_mhz`, `cm_pm_deg` (the phase of the lower margin), `cm_pm_phi1_deg`, `cm_pm_phi2_deg`, `cm_gain_phi1_db`, `cm_gain_phi2_db`, `cm_gain_least_db`, and the same three of `cm_p` and `cm_n` |
| step | the switched-capacitor front end at beta = 0.5 (Cf = 1 pF, Cs = 0.586 pF), phases running, a +1 V and then a -1 V differential output step | `beta`, `settle_ns`, `settle_rise_ns`, `settle_fall_ns`, `step_error_pct`, `cm_peak_mv`, `input_cm_rise_mv`, `input_cm_fall_mv`, and the tail fit's figures |
| step_devices | as step, with probes on every finger of M4 | `m4_min_ua`, `m4_quiescent_ua` |
| startup | as step, with the drives alternating for 52 clock cycles, no restorer, cmfb held near vss and then near vdd until 0.5 ns | `startup_low_error_mv`, `startup_low_cycle`, `startup_low_vcm_mv` and the same of `startup_high` |

The loop gain is found by Tian's method. The voltage run gives the input-side voltage va and current ia, the current run gives vb and ib, and with S = 1 - va - ib + 2 (va ib - ia vb) the loop gain is T = S / (1 - S), positive at DC for negative feedback. The phase margin is 180 degrees plus the phase of T where its magnitude falls through 1. The bench refuses a loop gain that is not negative feedback at 10 Hz, one that is still above 1 at 10 GHz, and one that falls through 1 more than once, which has no single margin. Unlike a voltage probe alone, this reading does not depend on the gate capacitance of the input pair being small against the load.

In op, loop and noise the switched-capacitor network has no DC path to cmfb, so a DC restorer sets the state that the clocked network converges to: a behavioural source (v(outp) + v(outn))/2 - v(vcm) + v(xdut.vbm6) behind a noiseless 1e13 ohm resistor into the cmfb port. Its pole lies far below 10 Hz. At ngspice's default gmin the junctions of the off switches on cmfb pull up to a picoampere through that resistor, which moved the output common mode of the first netlist to 0.11 V. The decks therefore set gmin to 1e-15. Below that value the floating plates of Cs in the noise bench leave the operating point to source stepping and then to a transient. On a first netlist, gmin at 1e-18 gave a noise of 9.17 nV/rtHz at tt, where the point that converged at 1e-15 gave 9.72. At 1e-15 the leakage still drops 16 to 28 mV across the resistor, so the output common mode of these benches sits that much under vcm (21.4 mV at tt, 16.1 mV at slow_hot and 27.5 mV at fast_cold, from an operating point of the netlists of commit 64875d0 in the op bench's set-up). The clocked network settles where the voltage across Cc equals vcmr less vbm6, which at these points would put the output 0.3 to 0.4 mV above vcmr.

Each bench with this restorer (op, op_devices, loop, noise, window and cmloop) takes an operating point before its sweeps, prints the output common mode less vcm there as `cm_offset_mv`, and fails a run where its magnitude exceeds 50 mV. A restorer that cannot reach the point, for example through a cmfb input that saturates, leaves the outputs away from vcm, and the sweeps still print figures. The AC and noise analyses solve the same circuit again, and no figure of loop, noise or window moved when the operating point was added. cmloop takes a point in each phase and prints `cm_offset_phi1_mv`, `cm_offset_phi2_mv` and the larger of the two as `cm_offset_mv`. In phi2 the closed switches join Cs, their own junctions and those of the open phi1 switches to cmfb, and at gmin 1e-15 their leakage left the outputs 64.7, 47.7 and 83.2 mV under vcm at tt, slow_hot and fast_cold. One phase of cmloop is always high, so no plate of Cs floats there, and the bench runs at gmin 1e-17, where both phases lie within 1 mV of vcm and its figures moved by 0.04 dB and 0.01 degree at most. The distances below were printed by `signoff sim signoff/ota.toml BENCH` with these decks on the schematic netlists built at commit 814abcb (op_devices with `--schematic` at each corner).

| Bench | tt | slow_hot | fast_cold |
|---|---|---|---|
| op, op_devices, loop, noise, window | -21.0 mV | -15.5 mV | -27.3 mV |
| cmloop, phi1 | 0.48 mV | 0.50 mV | 0.29 mV |
| cmloop, phi2 | 0.30 mV | 0.65 mV | -0.25 mV |

`tests/benches/test_operating_point.py` holds each bench to the distance of its stand-in by hand, 200 mV / 11 = 18.18 mV for those of op, loop and noise and 0 for those of window, cmloop and op_devices. A stand-in whose cmfb input reaches only 100 mV of the 300 mV that its outputs need (`bench_cm_saturated.sp`) and stand-ins whose outputs are pulled down by a fixed current (`bench_window_cm_pulled.sp`, and `bench_cmloop_cm_pulled.sp` in either phase) make each bench fail. In op, window and cmloop a point 52 mV from vcm fails and one at 48 mV passes.

The saturation margin needs device probes, which signoff renumbers in an extracted netlist, so no row reads it. `make margins` runs `python -m benches.margin`, which calls `signoff sim signoff/ota.toml op_devices --schematic` at each corner, reads the post script's log, and fails unless every corner holds 50 mV or more. The transmission gates and phase inverters of cmfb are switches and are left out.

Each bench was run on a stand-in of ideal elements whose figures follow by hand (`tests/cases/bench_*.sp`), and `tests/benches/test_benches.py` holds the bench to them within 0.5 dB, 5 % and 2 degrees. The bench figures below were printed through `tests/benches/runner.py` on the decks of commit 64875d0.

| Stand-in | Hand figure | Bench |
|---|---|---|
| `bench_op.sp`, resistors from vdd and 10 uA into ibias | 0.0500 mA | 0.0500 mA |
| `bench_loop.sp`, two-pole amplifier, A0 = 1e4 | 80.00 dB, 44.44 MHz, 63.32 deg | 80.00 dB, 44.65 MHz, 63.27 deg |
| `bench_loop_bridged.sp`, 0.5 pF across each break | 80.00 dB, 47.36 MHz, 54.47 deg | 80.00 dB, 47.59 MHz, 54.42 deg |
| `bench_noise.sp`, 10 kohm in series with one input | 12.875 nV/rtHz | 12.875 nV/rtHz |

The stand-ins with swapped outputs, with a loop gain that stays above 1 at 10 GHz, with a resonant path that lifts the loop gain above 1 again near 1 GHz and with a DC loop gain under 1 must make the bench fail, and they do. A voltage probe alone reads 41.4 MHz and 72.7 deg on the two-pole stand-in.

## Figures on the schematic

The benches were run on the block netlists of commit 64875d0 with `python -m benches.against_sizing --corner slow_hot --corner fast_cold`, beside the predictions of the sizing run that wrote `sizing/predictions.toml` for the same commit. The check holds the two together at tt (gain within 3 dB, UGF within 10 %, phase margin within 5 degrees, noise within 10 % and supply current within 5 %) and runs in `make test`.

| Figure | Row | tt bench | tt sizing | slow_hot bench | slow_hot sizing | fast_cold bench | fast_cold sizing |
|---|---|---|---|---|---|---|---|
| gain (dB) | >= 85 | 115.6 | 115.3 | 111.6 | 111.4 | 118.1 | 117.7 |
| UGF (MHz) | >= 50 | 125.9 | 128.4 | 95.0 | 97.3 | 162.3 | 163.4 |
| phase margin (deg) | >= 60 | 82.3 | 81.6 | 82.5 | 81.6 | 82.1 | 81.8 |
| noise at 1 MHz (nV/rtHz) | <= 15 | 9.41 | 9.16 | 11.83 | 11.59 | 7.82 | 7.61 |
| supply current (mA) | <= 1.5 | 1.298 | 1.293 | 1.296 | 1.291 | 1.302 | 1.295 |

`signoff run signoff/ota.toml` at the same commit measured the same figures and passed every `ROW/schematic` item. The rows stay open only because no layout exists.

`python -m benches.margin` on the same netlists gave the least saturation margins below, against the project's goal of 50 mV. Every other device holds more than 110 mV at every corner.

| Corner | Least margin (mV) | Device |
|---|---|---|
| tt | 81.7 | m0, the tail |
| slow_hot | 91.9 | m0c, the tail cascode |
| fast_cold | 63.8 | m0, the tail |

### M6 at an even finger count

M6 is drawn at 54 fingers of 2.15 um a side, where the first sizing gave 27 fingers of 4.3 um, and its replica br6 at 2 fingers instead of 1. W and L are unchanged. The cascode stack that draws M5 over M6 places each side in units of two fingers with its centroid on the row centre, which an odd count of fingers cannot do (`doc/primitives.md`, Two-row arrays), and br6 copies 10 uA of M6's 270 uA, so the least even count is 54. The sizing widens br5 from 5.205 um to 5.385 um to keep M6's headroom, because the narrower fingers fall in another bin of the kit's model.

The tables of this document keep the figures of the runs that they name. `signoff run signoff/ota.toml`, `make margins`, `make against-sizing` and `make m4-current` were run on the block netlists before and after the change, on the same machine, and every row, goal and check kept its verdict. The rows moved as below, and no other figure of this document moved by more than 0.9 % except the cmfb loop's unity-gain frequency (-1.5 to -2.9 %, as the sizing forecast) and figures of a few millivolts or less (start-up errors and vcm offsets by 0.1 to 0.4 mV, the step error by 0.0005 %).

| Figure | tt before | tt after | slow_hot before | slow_hot after | fast_cold before | fast_cold after |
|---|---|---|---|---|---|---|
| gain (dB) | 115.61 | 115.37 | 111.64 | 111.42 | 118.14 | 117.90 |
| UGF (MHz) | 125.85 | 125.84 | 95.04 | 95.03 | 162.33 | 162.32 |
| phase margin (deg) | 82.31 | 82.32 | 82.53 | 82.53 | 82.10 | 82.11 |
| noise at 1 MHz (nV/rtHz) | 9.407 | 9.388 | 11.827 | 11.791 | 7.822 | 7.812 |
| supply current (mA) | 1.2983 | 1.2983 | 1.2960 | 1.2960 | 1.3019 | 1.3019 |
| settling, worse edge (ns) | 27.22 | 27.23 | 33.59 | 33.60 | 22.94 | 22.94 |
| w6, the M5-source pole (MHz) | 1147 | 1154 | 1020 | 1024 | 1288 | 1299 |
| gain with L of M5 halved (dB) | 109.78 | 108.99 | 107.85 | 107.17 | 110.96 | 110.10 |

## Window of the auxiliary amplifiers

Each auxiliary amplifier must have its unity-gain frequency w4 above the closed-loop bandwidth beta w5 and below the second pole w6 of the main amplifier. Below that window the doublet that the auxiliary amplifier puts into the gain settles more slowly than the closed loop, and above it the regulation loop of the cascode loses its margin (Pole-zero doublets in settling, and the safe window of the auxiliary amplifier). The pole and zero of the doublet need not cancel (Dynamic model of the regulated cascode and gain boosting, section The bandwidth alignment of slide 264 is not a general equality), so the bench measures the three frequencies and the margin of each auxiliary loop and assumes no cancellation.

The window and cmloop benches build the amplifier from its five blocks, wired as the ota cell wires them, and break each loop at a net between two blocks, because signoff will run them on the extracted cells, where no probe can reach inside a cell. The amplifier is closed in the step bench's front end, Cf = 1 pF and Cs = 0.586 pF with 2 pF on each output, and each input has a noiseless 1e13 ohm resistor to vcm so that the inputs have a DC point.

| Figure | How it is found |
|---|---|
| beta | the amplifier's differential input over its differential output at 100 kHz, for a current injected at the outputs with the drives at AC ground, as in the step bench; a beta outside 0.49 to 0.51 is refused |
| beta w5 | the first fall through -3 dB of the closed-loop differential response |
| w4 and the margin of aux_p (aux_n) | Tian's loop gain of the differential loop broken between the aux_p outputs and the gates of M4 (the aux_n outputs and the gates of M5), with the main loop, the other auxiliary loop and cmfb closed |
| w6 | the pole at each cascode source, from the simulation: the gates of M4 and M5 and both outputs are held at AC ground by 1 F capacitors (1e-30 F in the other runs, so no DC point moves), a differential current is injected into fold_p and fold_n (sink_p and sink_n), and the pole is the -3 dB point of the current that reaches the outputs. That current gain is (gm + gmb)/(gm + gmb + s C) of the cascode, so its -3 dB point is the cascode's transconductance over the whole capacitance of its source node. w6 is the lower of the two poles |
| cap_p, cap_n | the capacitance of each auxiliary output net per side, Im(Y)/w at 100 MHz with fold, sink and the outputs at AC ground; the bench refuses a conductance of a tenth of the susceptance or more |
| w4_position | log(w4 / beta w5) / log(w6 / beta w5), 0 at the lower edge and 1 at the upper |

Figures of `signoff sim signoff/ota.toml window` on the schematic netlists with the sense pair pcm1 of aux_p at 1 um, with the front end at beta = 0.5:

| Figure | Goal | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| beta | 0.49 to 0.51 | 0.4999 | 0.5022 | 0.4981 |
| beta w5 (MHz) | | 67.7 | 50.9 | 86.9 |
| w4 of aux_p (MHz) | | 209.0 | 142.4 | 299.9 |
| w4 of aux_n (MHz) | | 129.4 | 98.8 | 167.5 |
| pole at the fold node, M4 (MHz) | | 1261 | 1065 | 1484 |
| pole at the M5 source (MHz) | | 1154 | 1024 | 1299 |
| w6 (MHz) | | 1154 | 1024 | 1299 |
| w4_position of aux_p | 0 to 1 | 0.397 | 0.342 | 0.457 |
| w4_position of aux_n | 0 to 1 | 0.229 | 0.221 | 0.242 |
| margin of the aux_p loop (deg) | >= 45 | 70.1 | 73.8 | 65.7 |
| margin of the aux_n loop (deg) | >= 45 | 75.9 | 77.8 | 73.8 |
| aux_p output net (fF) | | 479.1 | 523.0 | 438.3 |
| aux_n output net (fF) | | 682.3 | 742.9 | 625.2 |

With pcm1 at 0.5 um the gates of the sense pair loaded the fold node less, and the fold pole read 1316, 1110 and 1548 MHz and the aux_p margin 70.6, 74.2 and 66.2 degrees. With Cs = 1 pF, where beta is 0.414, the netlists of commit 49fa31f read a beta w5 of 52.1, 39.3 and 66.9 MHz and w4_position of aux_p of 0.447, 0.394 and 0.505. w4 of either loop moved by under 1 MHz and its margin by under 0.2 degree.

A margin under 45 degrees peaks the regulation loop by more than 2.3 dB and rings in the doublet, hence the goal. The compensation share of each output net at tt is the MiM capacitance of the sizes over the measured net, 349.5 / 479.1 = 0.73 for aux_p and 493.5 / 682.3 = 0.72 for aux_n.

Hand figures at tt use the device values that `show m` prints at the operating point (gm, gmbs, the BSIM4 capacitances and the overlaps and junctions, summed over the fingers of one side). They agree with the bench within 5 %.

| Figure | Hand calculation | Hand | Bench | Sizing |
|---|---|---|---|---|
| fold-node pole | (gm4 + gmb4) / 2 pi C_fold, 2.744 mS over 343.6 fF (M4 source 75.5, M1 drain 50.1, M3 drain 177.1, aux_p input gates 40.9), with pcm1 at 0.5 um | 1271 MHz | 1316 MHz with pcm1 at 0.5 um, 1261 MHz at 1 um | 742 MHz |
| M5-source pole | (gm5 + gmb5) / 2 pi C_sink, 2.583 mS over 341.4 fF (M5 source 113.6, M6 drain 136.2, aux_n input gates 91.6) | 1204 MHz | 1154 MHz | 875 MHz |
| aux_p output net | MiM 349.5, M4 gate 112.4, p4 and p5 drains 15.7 | 477.6 fF | 479.1 fF | |
| w4 of aux_p | gm of p1 (0.779 mS) times the follower gain of M4 (gm4 / (gm4 + gmb4) = 0.813) over 2 pi 479.1 fF | 210.6 MHz | 209.0 MHz | 181 MHz |
| w4 of aux_n | gm of n1 (0.750 mS) times gm5 / (gm5 + gmb5) = 0.766 over 2 pi 682.3 fF | 134.1 MHz | 129.4 MHz | 111 MHz |
| crossover of the closed loop | beta gm1 / 2 pi C_L, beta = 1 pF / (0.586 + 1 + 0.414 pF) = 0.500, gm1 = 2.096 mS, C_L = 2 pF + 0.500 pF of Cf in series with Cs and the input + 0.054 pF of drains + 0.250 pF of Cc = 2.804 pF | 59.5 MHz | 67.7 MHz (-3 dB), 61.3 MHz (step fit) | 67.8 MHz |

The bench and the sizing part for two reasons. The block netlists carry no drain and source geometry, so the kit gives each finger no junction area. With the sizing's 0.29 um diffusion strips added to a copy of the netlists the fold node reads 484 fF instead of 350 fF and its pole 947 MHz. The sizing takes the pole as gm over C without the body effect, which here adds 23 % to gm4 and 31 % to gm5. Both leave the schematic figures on the optimistic side of the layout, and w4 keeps its place in the window. The front end no longer parts them (finding D5). The sizing takes Cs as 1 pF less its own input capacitance at each corner, and the bench keeps Cs at the 0.586 pF of tt, so its beta drifts to 0.502 and 0.498 at the other corners. The bench's beta w5 reads 67.7, 50.9 and 86.9 MHz against the sizing's 67.8, 51.4 and 86.6 MHz.

## Common-mode loops

cmloop breaks three loops, each where it closes and with the others closed: the cmfb loop at the cmfb net between cmfb and ota_core, and the common-mode loops of aux_p and aux_n at the gates of M4 and of M5, with both probes of a pair in phase and the mean of the two sides taken. The restorer sits on the cmfb side of the break, in parallel with Cc, where it loads the break 300 times less than Cc at 10 Hz. The cmfb loop is measured in both phases, phi1 high and phi2 high as DC levels. The phase with the lower margin gives `cm_gain_db`, `cm_ugf_mhz` and `cm_pm_deg`, and the goal on the DC loop gain reads the lower gain of the two phases (`cm_gain_least_db`), because in phi2 Cs joins Cc and raises the gain while it can lower the margin. The goals of the project are 60 degrees or more of margin and 20 dB or more of DC loop gain for every loop (finding S2). Figures of `signoff sim signoff/ota.toml cmloop` on the schematic netlists with the sense pair pcm1 of aux_p at 1 um, with the front end at beta = 0.5:

| Loop | Figure | tt | slow_hot | fast_cold | Sizing at tt |
|---|---|---|---|---|---|
| cmfb | DC loop gain (dB), phi1 / phi2 | 63.7 / 65.0 | 53.9 / 55.1 | 68.4 / 69.8 | 63.4 |
| cmfb | unity-gain frequency (MHz) | 21.3 | 22.0 | 22.6 | 30.2 |
| cmfb | margin (deg), phi1 / phi2 | 89.1 / 89.6 | 91.4 / 91.3 | 87.3 / 88.5 | 92.7 |
| aux_p | DC loop gain (dB) | 37.2 | 35.8 | 38.3 | 34.4 |
| aux_p | unity-gain frequency (MHz) | 20.1 | 14.1 | 28.3 | 21.2 |
| aux_p | margin (deg) | 78.2 | 80.9 | 75.8 | 81.3 |
| aux_n | DC loop gain (dB) | 34.9 | 35.8 | 34.5 | 33.8 |
| aux_n | unity-gain frequency (MHz) | 11.4 | 9.0 | 14.5 | 11.7 |
| aux_n | margin (deg) | 83.4 | 84.3 | 82.4 | 82.6 |

With pcm1 at 0.5 um the aux_p loop read 36.0, 34.7 and 36.9 dB, 17.7, 12.3 and 24.4 MHz and 80.9, 83.1 and 79.2 degrees; the longer pair raises its gain and crossover and takes 2 to 3.4 degrees of its margin. With Cs = 1 pF the netlists of commit 49fa31f read the cmfb loop's DC gain 1.4 to 1.7 dB higher in both phases and its margins 0.6 to 0.9 degrees lower. The auxiliary common-mode loops moved by under 0.4 degree.

The cmfb crossover reads under the sizing's because the sizing takes Cc as 250 fF at every corner and loads the cmfb net with the two M6 devices alone (1.24 pF), where the bench sees 1.34 to 1.43 pF with the Miller part of M6's gate-drain capacitance. The two phases' margins differ by 1.1 degrees or less, so which phase counts as the lower one differs between the bench and the sizing at tt and fast_cold. `tests/benches/test_cmloop.py` holds the bench to a stand-in of five behavioural blocks whose cmfb loop is a transconductance into a capacitance with one further pole. In phi1 the bench reads 16.81 MHz and 61.03 degrees against 16.75 MHz and 61.05 degrees by hand, and in phi2 22.48 MHz and 53.45 degrees against 22.39 MHz and 53.44 degrees.

## Closed-loop step

The step bench drives the whole ota in the front end's feedback at beta = 0.5: Cf = 1 pF, Cs = 0.586 pF, which is 1 pF less the 414 fF that each input of the amplifier presents at tt (finding D5), 2 pF on each output and the cmfb phases running at 10 MHz with 2 ns between them. In the phi2 phase before each edge, bench switches of 100 ohm short each Cf and tie both inputs to vcm, as the front end's reset does, because the inputs have no other DC path (finding R1). They open 0.1 ns before the drives step by 0.5 V times Cf/Cs, 0.853 V, in opposite senses at the start of phi1, which gives +1 V at 50 ns and -1 V at 150 ns of differential output. The transient runs to 200 ns with a step of at most 0.1 ns. Halving it moved settle_ns by 0.003 ns at most. The bench reads only ports: settling to 1 mV of the value at the end of the phi1 phase, the step against the ideal Cs/Cf times the drive, the peak of the output common mode from its value at the edge (finding S2), and the input common mode from vcm as the reset opens. It fails a run whose input common mode starts more than 50 mV from vcm, whose edge does not settle inside its phase, or whose step ends more than 0.1 % from the ideal. The restorer is kept for the operating point only. It reads vcmr, because while the reset ties the outputs to vcm a restorer on vcm sees no error, and it acts through 1e9 ohm, over milliseconds.

Before the transient the bench opens the reset and runs one AC point at 100 kHz, with a differential current injected at the outputs and the drives at AC ground. The amplifier's differential input over its differential output is then Cf over the whole capacitance on an input, Cs, Cf and the amplifier's own at that corner. The bench prints it as `beta` and refuses a run outside 0.49 to 0.51, and the window bench reads it in the same way. At 100 kHz the loop holds the tail and fold nodes still, so the gate capacitance of M1 counts whole, and the 1e13 ohm paths carry under a millionth of the current of the capacitors. A probe deck that read the gate current of the inputs found 414.4, 405.1 and 421.7 fF at tt, slow_hot and fast_cold, flat within 0.1 % from 10 Hz to 10 MHz, which gives 0.4999, 0.5022 and 0.4981 by hand, as the benches print. On the stand-ins of `tests/benches/test_step.py` and `test_window.py` the printed beta matches Cf / (Cs + Cf + Cin) within 1e-5, a stand-in whose input capacitance puts beta at 0.489 or 0.511 is refused, and one at 0.491 or 0.509 passes.

Figures of `signoff sim signoff/ota.toml step` on the schematic netlists of commit 49fa31f:

| Figure | Row or goal | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| beta | 0.49 to 0.51 | 0.4999 | 0.5022 | 0.4981 |
| settling, worse edge (ns) | <= 40 | 23.4 | 28.4 | 20.1 |
| step error (%) | < 0.1 | 0.0013 | 0.0029 | 0.0007 |
| peak of the output common mode (mV) | <= 100 | 16.5 | 15.6 | 25.6 |
| input common mode at the rising edge (mV) | within 50 | 0.14 | 0.06 | 0.23 |
| fitted time constant of the tail (ns) | | 2.598 | 3.426 | 2.041 |
| start of the fit after the edge (ns) | | 13.4 | 15.2 | 12.2 |
| largest residual of the fit (% of the step) | | 0.0078 | 0.0052 | 0.0122 |

The 100 mV goal on the common-mode peak leaves each output, already 0.5 V from vcm, inside the 0.73 V that the sizing gives each side at slow_hot with every output device at its saturation voltage, with the 50 mV saturation goal to spare. The sizing forecasts 21.4, 26.4 and 18.1 ns of settling at beta 0.5. With Cs = 1 pF, where beta is 0.414, the same netlists settled in 27.2, 33.6 and 22.9 ns, and the common-mode peak read 14.3, 12.4 and 22.6 mV.

`benches/step_fit.py` runs after each step run. It reads the wave that the deck writes, takes each edge from the last point whose error exceeds 5 % of the step to the end of its amplify phase, and fits one and two exponentials with the amplitudes solved exactly for each pair of time constants. A second term counts only if both terms hold at least 0.01 % of the step with standard errors under 5 %, and a second fit from 10 % finds them within 5 %. No corner resolves a second term: each edge is one exponential to 0.013 % of the step. The fitted 2.598 ns at tt is a pole at 61.3 MHz, against the hand crossover of 59.5 MHz above. The doublets sit at the auxiliary unity-gain frequencies of the window bench, 209 and 129 MHz, which are time constants of 0.76 and 1.23 ns. w4 lies above beta w5, so they are the fast terms. By the start of the fit they have decayed by e^(-13.4/1.23), to 2e-5 of their size, so an unresolved tail is what the window predicts. The fit's tests recover known constants of synthetic tails within 5 % in either order and on both edges, find no second term in a single exponential, and refuse a missing, truncated or garbled wave.

M4 carries the difference of M3 and M1, so the steered side of the pair takes its current (finding R3). `make m4-current` runs `step_devices` with `signoff sim --schematic` at each corner and holds the least M4 current at 20 % of its quiescent current. It misses that goal at every corner (`python -m benches.m4_current`, as `make m4-current` runs it in `.ci/run` on a clean clone of commit ddcd16c, with pcm1 at 1 um and the front end at beta = 0.5):

| Corner | Least M4 current (uA) | Quiescent (uA) | Ratio (%) |
|---|---|---|---|
| tt | 8.02 | 271.2 | 2.96 |
| slow_hot | 17.3 | 271.0 | 6.37 |
| fast_cold | 1.85 | 271.5 | 0.68 |

On the netlists of commit 49fa31f, with pcm1 at 0.5 um, the same front end gave 6.75, 15.4 and 1.40 uA (2.49, 5.69 and 0.51 %). With Cs = 1 pF those netlists gave 21.1, 36.2 and 7.39 uA (7.78, 13.4 and 2.72 %). Each drive puts the same 0.5 pC through Cs at the edge, but at beta = 0.5 it lands on about 1.67 pF in place of 2.08 pF, so by hand each input jumps by 0.30 V instead of 0.24 V before the amplifier answers, and the steered device takes more of the tail's charge.

The deck sums the drain current of the 16 fingers of each side. Its quiescent 271.26 uA at tt matches the 271.30 uA that `show m` gives for the same fingers at the operating point of op_devices. The rest of this paragraph was read with Cs = 1 pF. While the pair stays fully steered, from 2 to 4 ns after the edge, the starved side carries 115 to 126 uA at fast_cold, against 421 - 300 = 121 uA by hand. The dip lasts about 1 ns at each edge on the side whose output falls. The 0.1 ns input edge lifts the tail node by 0.15 V, and its charge flows through the steered device, whose drain current peaks at 1.06 mA at fast_cold. The fold node falls before aux_p can answer, and M4 nearly turns off. A 1 ns drive edge still leaves 18.8 uA at fast_cold. Settling meets its row at every corner regardless. The miss is listed as `kagstack:goal:m4_min_ua`.

## Clocked start-up

The startup bench runs the ota for 52 clock cycles with no restorer, in the step bench's front end, with its reset switches on phi2 and its drives alternating at every phi1 (finding S1). A bench switch holds cmfb at 0.3 V, and then at vdd - 0.3 V, for the operating point and opens at 0.5 ns, so the bias network starts from its own operating point and only cmfb is off. One sample is taken at the end of each phi1 phase. The bench prints the output common-mode error from vcm at the last sample, the first cycle from which it stays within 50 mV, and vcm from vdd/2 at the last sample. The 52 cycles are twice the slowest convergence of the error, 26 cycles at fast_cold from near vdd. Halving the 0.5 ns step moved the errors by 0.1 mV.

Figures of `signoff sim signoff/ota.toml startup` on the schematic netlists with the sense pair pcm1 of aux_p at 1 um, with the front end at beta = 0.5:

| Start | Figure | Goal | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| cmfb near vss | error from vcm (mV) | <= 50 | 7.7 | 5.3 | 13.0 |
| cmfb near vss | cycle within 50 mV | | 11 | 13 | 15 |
| cmfb near vss | vcm from vdd/2 (mV) | <= 50 | 18.6 | 18.5 | 29.0 |
| cmfb near vdd | error from vcm (mV) | <= 50 | 5.9 | 3.5 | 11.7 |
| cmfb near vdd | cycle within 50 mV | | 19 | 22 | 26 |
| cmfb near vdd | vcm from vdd/2 (mV) | <= 50 | 10.3 | 27.6 | 12.8 |

On these netlists the operating point of the start from near vdd at tt first fell on a false root, with the taps of the vcm ladder hundreds of volts off and an error of 93.7 V, because the body resistance of the kit's xhigh_po falls with the voltage across it and turns negative far past the rail. The bench therefore starts the four taps of the ladder from their divider values with a nodeset, and its stand-in carries a ladder of its own so that the nodeset has nodes to set. On the netlists of commit 49fa31f, with pcm1 at 0.5 um and no nodeset, the errors read 7.8, 5.4 and 12.9 mV from near vss and 6.0, 3.6 and 11.6 mV from near vdd. With Cs = 1 pF those netlists read errors of 8.5, 5.5 and 14.3 mV from near vss and 6.8, 3.6 and 12.9 mV from near vdd, and the first cycle within 50 mV from near vss at fast_cold was 16.

While both outputs sit at a rail, the reset drags the vcm port through the shorted Cf, to within about 0.15 V of that rail, so the error from vcm reads small from the first cycle. vcm takes 37 to 47 cycles to come within 50 mV of vdd/2, hence its own goal at the last sample. A probe deck that read vcmr found it pushed about 550 mV off at slow_hot by the charge of Cs in phi1, and still 59 mV off at cycle 40. The cycle counts and the last samples still move by 0.1 to 0.4 mV per cycle at cycle 52.

## Crossings

The locked corners join slow process to 3.0 V and 125 C and fast process to 3.6 V and -40 C. `signoff/crossings.toml` adds 16 further conditions inside the specification's ranges (design review, cases S4 and S5): slow and fast process at the other two ends of supply and temperature, the skewed process corners sf and fs at 3.0 and 3.6 V, each at -40 and 125 C, and the kit's resistors and capacitors at their low and high corners against typical, slow and fast transistors. The file includes `signoff/ota.toml`, so it runs the ota's cells and benches under the same rows, and the three locked corners come with it, tt among them as the typical corner that signoff asks for. For the thick-oxide devices the kit's fs section holds the slow NMOS and the fast PMOS.

`make crossings` runs `python -m benches.crossings`, which calls `signoff sim signoff/crossings.toml BENCH --schematic --corner NAME -j 1 --out build/crossings/NAME/BENCH` for op, loop, noise, step and op_devices at each of the file's own corners, with as many runs at once as the process may use cores (`JOBS` sets another count). Each run writes into a folder of its own, because signoff empties its output folder at the start of a run. Every figure is held to the binding rows of the specification that read it, with the limits taken from the specification itself, and the least saturation margin of op_devices is held to 50 mV, as in `make margins`. A margin is counted as a share of its limit, for example (40 - settle_ns) / 40, and the least share of each crossing is printed. signoff sim exits 1 when one of its own rows misses, and only that exit is accepted. Any other exit, a figure that is not printed and a line that cannot be read fail the study (exit 2). A miss passes only while `signoff/pending` lists it under `kagstack:crossings:CROSSING:ROW`, where ROW is the name of the specification's row or `saturation`, and a listed key under which nothing misses fails as well (exit 1). The study is not part of `make test` or CI. Its tests on canned signoff output (`tests/benches/test_crossings.py`) are among the bench tests.

The figures below were printed by `make crossings JOBS=6` on the block netlists of this change, with the sense pair pcm1 of aux_p at 1 um (Sizing of the amplifier, Common-mode sense pairs) and the step bench's front end at beta = 0.5. The 80 runs took 141 s at six at once.

| Crossing | Process | VDD (V) | T (C) | R and C | gain (dB) | ugf (MHz) | phase_margin (deg) | settling (ns) | noise (nV/rtHz) | supply_current (mA) | saturation (mV) | Device | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | | >= 85 | >= 50 | >= 60 | <= 40 | <= 15 | <= 1.5 | >= 50 | | |
| ss_30v_cold | ss | 3.0 | -40 | nominal | 117.3 | 155.1 | 81.74 | 20.66 | 7.873 | 1.295 | 73.53 | xcore.xm0_0 | supply_current 13.6 % |
| ss_36v_hot | ss | 3.6 | 125 | nominal | 114.2 | 97.87 | 82.66 | 27.82 | 11.73 | 1.300 | 109.1 | xcore.xm0_0 | supply_current 13.4 % |
| ff_30v_hot | ff | 3.0 | 125 | nominal | 108.7 | 97.87 | 82.51 | 27.82 | 11.70 | 1.298 | 92.78 | xcore.xm0_0 | supply_current 13.4 % |
| ff_36v_cold | ff | 3.6 | -40 | nominal | 117.8 | 160.7 | 81.88 | 20.30 | 7.812 | 1.300 | 63.84 | xcore.xm0_0 | supply_current 13.3 % |
| sf_30v_cold | sf | 3.0 | -40 | nominal | 116.5 | 157.4 | 81.57 | 20.54 | 7.838 | 1.296 | 61.89 | xcore.xm0_0 | supply_current 13.6 % |
| sf_30v_hot | sf | 3.0 | 125 | nominal | 110.1 | 97.89 | 82.38 | 27.84 | 11.69 | 1.298 | 93.58 | xcore.xm0_0 | supply_current 13.5 % |
| sf_36v_cold | sf | 3.6 | -40 | nominal | 119.0 | 160.5 | 81.69 | 20.32 | 7.814 | 1.300 | 63.35 | xcore.xm0_0 | supply_current 13.4 % |
| sf_36v_hot | sf | 3.6 | 125 | nominal | 112.8 | 99.28 | 82.51 | 27.53 | 11.64 | 1.301 | 95.45 | xbias.xbref_0 | supply_current 13.3 % |
| fs_30v_cold | fs | 3.0 | -40 | nominal | 116.1 | 154.9 | 81.95 | 20.61 | 7.878 | 1.296 | 73.06 | xcore.xm0_0 | supply_current 13.6 % |
| fs_30v_hot | fs | 3.0 | 125 | nominal | 110.0 | 96.29 | 82.67 | 28.09 | 11.80 | 1.297 | 64.73 | xcore.xm0c_0 | supply_current 13.5 % |
| fs_36v_cold | fs | 3.6 | -40 | nominal | 118.7 | 158.1 | 82.07 | 20.46 | 7.840 | 1.299 | 75.98 | xcore.xm0_0 | supply_current 13.4 % |
| fs_36v_hot | fs | 3.6 | 125 | nominal | 112.7 | 97.91 | 82.79 | 27.79 | 11.73 | 1.300 | 108.3 | xcore.xm0_0 | supply_current 13.3 % |
| tt_passives_low | tt | 3.3 | 27 | low | 115.3 | 127.8 | 82.31 | 23.17 | 9.388 | 1.299 | 81.72 | xcore.xm0_0 | supply_current 13.4 % |
| tt_passives_high | tt | 3.3 | 27 | high | 115.3 | 124.6 | 82.08 | 23.68 | 9.388 | 1.297 | 81.72 | xcore.xm0_0 | supply_current 13.5 % |
| ss_30v_hot_passives_low | ss | 3.0 | 125 | low | 111.4 | 97.49 | 82.66 | 27.82 | 11.79 | 1.298 | 92.27 | xcore.xm0c_0 | supply_current 13.5 % |
| ff_36v_cold_passives_high | ff | 3.6 | -40 | high | 117.8 | 158.4 | 81.78 | 20.53 | 7.812 | 1.299 | 63.84 | xcore.xm0_0 | supply_current 13.4 % |

Every binding row is met at every crossing, and every device holds the 50 mV goal. The supply current is nearest its row, 13.3 to 13.6 % under it, and moves by under 0.5 % across the crossings. Settling is slowest at fs_30v_hot (28.09 ns, 29.8 % under its row), where the UGF is also the lowest (96.29 MHz) and the noise the highest (11.80 nV/rtHz), and the gain is lowest at ff_30v_hot (108.7 dB). At the eight sf and fs crossings the bench lies within 1 dB of the sizing's forecast of the gain and within 4 % of its UGF and noise, and settles about 2 ns slower (Sizing of the amplifier, Crossings). At ss_30v_cold, where the review expected the tail node to fall lowest, M0 keeps 73.5 mV.

The least saturation margin of a crossing belongs to M0 at most crossings, 61.89 mV at sf_30v_cold the least, to its cascode m0c at fs_30v_hot and ss_30v_hot_passives_low, and to bref of the bias at sf_36v_hot. With pcm1 at 0.5 um the same study found its reference half at 26.98 mV and its sense half at 38.71 mV at sf_30v_cold, the one miss of the first run. At 1 um the pair keeps 162.0 and 172.3 mV there, and 254.4 mV or more at every other crossing, in a run of `signoff sim signoff/crossings.toml op_devices --schematic` at each crossing.

## Faults

The fault `short_nmos_cascode` halves L of M5 in the sizes, and its entry asks that the gain row fail on the schematic (`spec:gain/schematic`, because the row itself stays open while no layout exists). It is a miss: the gain read 109.8 dB at tt, 107.9 dB at slow_hot and 111.0 dB at fast_cold, against the sizing's 110, 108 and 112 dB, all above the 85 dB row. The design is not weakened to catch it.

The fault `aux_compensation_removed` drops both MiM compensation capacitors of aux_p, from the sizes and from the stage builder, so the gates of M4 see only 130 fF (129.6 fF at tt) in place of 479 fF. It has three entries, all on the schematic. Figures of the fault entries of `signoff run signoff/ota.toml` in `.ci/run` on a clean clone of commit ddcd16c, with pcm1 at 1 um and the front end at beta = 0.5:

| Entry | Item | tt | slow_hot | fast_cold | Sizing forecast | Result |
|---|---|---|---|---|---|---|
| `aux_compensation_removed_margin` | `spec:aux_p_margin/schematic`, at least 45 deg | 11.3 deg | 13.8 deg | 9.2 deg | 5.7, 7.5, 4.3 deg | caught |
| `aux_compensation_removed_window` | `spec:w4_p_position_high/schematic`, at most 1 | 0.864 | 0.835 | 0.891 | 0.929, 0.911, 0.942 | miss |
| `aux_compensation_removed_settling` | `spec:settling/schematic`, at most 40 ns | 23.4 ns | 28.5 ns | 20.1 ns | 24.2, 26.6, 22.8 ns | miss |

Without the capacitor w4 of aux_p rises to 783, 622 and 965 MHz, still under w6, and its loop keeps 9 to 14 degrees of margin. The tail fit and the main loop figures below were read on the netlists of commit 49fa31f. A loop that poor rings in the regulation of the fold node, but at w4 near 800 MHz the ringing has died out long before the settling band is reached. The tail fit of the faulted step still finds one time constant (2.599 ns at tt against 2.598 ns), and settling moves by 0.04 ns at most. The main loop at unity feedback reads 84.3 degrees at tt and 84.0 degrees at fast_cold with the fault, against 82.3 and 82.1 without it. The sizing's half circuit, whose devices carry the drain and source junctions that the schematic leaves out, finds the faulted main loop gain falling through 1 three times at tt and fast_cold and reads no margin there (review finding D4). With those junctions added to ota_core, aux_p and aux_n in a copy of the faulted netlists, the loop bench peaks at 1.01 at tt and 1.25 at fast_cold, and at fast_cold the loop rings up in a transient, so the faulted amplifier is expected to lose its unity-feedback margin once the blocks are extracted. The goals cannot carry a fault entry in signoff, so the two rows that the entries aim at are binding rows of the project and wait, like the specification's rows, for the layout of the blocks.
