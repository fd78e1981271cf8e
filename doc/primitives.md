# Primitive library

The primitive library holds the matched structures that the amplifier blocks are drawn from. Each cell is generated from one parameter set, its name is formed from those parameters, and it is written as a SPICE subcircuit, a GDS layout and a LEF abstract. The MOSFET cell, the guard ring, the differential pair, the cascoded mirror and the cascode stack are drawn now. The MiM array and the resistor ladder are not drawn yet and stand in the pending list.

A parameter file names a device as the crate does (`Nfet5v`, `Pfet5v`, `MimM3`, `ResXhighPo`) or as the PDK does (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `cap_mim_m3_1`, `res_xhigh_po`). On the command line a cell name may carry the PDK's device name in place of the polarity letter, such as `mos_nfet_g5v0d10v5_w1000_l500_f1_m1_d1_ptap`, and the cell is written under its name with the letter (`mos_n_w1000_l500_f1_m1_d1_ptap`).

`kagstack build` and `kagstack sweep` draw, check and write every view of every named cell in memory before the first file is written, so a refused point leaves no file behind.

Dimensions in cell names are in nanometres. Kit devices are written as `X` instances of `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`, with `w` equal to the total width of the device (finger width times fingers), `l` and `nf`, all in um. A multiplier above 1 is written as repeated instances and never as `m=`, because the kit draws one mismatch value per instance and scales it with the instance area.

## Dummies

Every run of diffusion in a matched row ends in `dummies` dummy fingers at each end, and so does every run of a plain MOSFET row. A row is one run unless tap strips cut it (see Tap strips). A dummy has its gate on the body net `b`, and its source and drain both on the net of the run-end diffusion, which it shares with the first active finger. The dummies at one run end are written as one device with `nf` equal to the dummy count. Because source and drain are shorted, LVS drops them.

In the lower row of a cascoded mirror or a cascode stack the row ends are the cascode's drain, so the dummies there sit on that net (`iout`, `da`), which adds a few femtofarads to an output and none to the node between a device and its cascode.

Note that this differs from the wording of the kagstack architecture (section Netlists), which ties every dummy terminal to a supply. An end dummy shares its diffusion with the row-end source (or drain), so that diffusion cannot sit on a supply without a diffusion break, and the gate on `b` holds the dummy off instead.

## Tap strips

Magic's full deck flags n-diffusion more than 15 um from a p-tap contact (LU.2) and p-diffusion more than 15 um from an n-tap contact (LU.3). It grows each tap contact by 14.915 um in square steps, so the crate holds every source and drain region within 14.815 um of a contact of the body's tap, keeping 100 nm in hand. Gates are not diffusion to the rule. The KLayout deck does not check it.

| Case | Strip |
|---|---|
| two-row array | one horizontal strip between the rows, under the shared source track, always drawn |
| fingers too wide for the ring's top and bottom sides (and the strip between rows) to reach | the row is cut into runs of diffusion with a vertical strip in each break |

A strip is tap diffusion 0.34 um wide with a row of licons and an li band, of the body's tap type, joined at both ends to the ring's tap and li. It carries no mcon or met1, so the metal of the row passes over it. A break is 1.31 um wide: 0.485 um from each diffusion to the strip, the hvntm enclosure of 0.185 um plus the 0.3 um that the ring keeps from everything a row draws. Where a horizontal and a vertical strip cross, the horizontal one stops its licons 0.17 um clear of the vertical one's.

The crate draws the fewest runs that keep every source and drain in reach. A MOSFET row splits its fingers as evenly as possible. A pair cuts both rows at the same places, with run sizes that read the same from either end, so that a pattern symmetric about its centre keeps its centroids. A count of runs that would cut a tile of an explicit pattern off centre is passed over; one unit of two fingers a run always keeps the centroids. When even runs of one finger (one unit for a pair) leave diffusion out of reach, the point is refused with an error that names `w`, the widest width that such runs would reach at the given length, and LU.2 or LU.3. That happens only for long gates on wide fingers: `mos_n_w100000_l20000_f4_m1_d1_ptap` is refused with at most 26,860 nm, and `pair_p_abba_w29615_l20200_f52_m3_d3_double` with at most 25,940 nm. Both widest points pass drc in Magic's deck and KLayout's.

A cell without a ring takes its taps from the block that places it, so it is drawn only as part of a block. On its own its body is tied by nothing, and Magic's deck flags LU.2 for NMOS and nwell.4 and LU.3 for PMOS, so `kagstack build` and `kagstack sweep` refuse it with an error that names `ring` and LU.2 (NMOS) or nwell.4 (PMOS). The five random points that found the fault are kept in `tests/cases/ringless_points.toml`, and the test of each also builds the same point with its body-tap ring and checks it.

| Point | Runs | Found by |
|---|---|---|
| `mos_n_w30000_l500_f40_m1_d1_ptap` | 2 | fails LU.2 as one run |
| `pair_n_cc2d_w14000_l500_f40_m1_d1_ptap` | 1, with the strip between rows | fails LU.2 without that strip |
| `pair_p_seq-aabb-bbaa_w22875_l795_f40_m3_d2_double` | 1, with the strip between rows | failed LU.3 (198 markers) before strips |
| `mos_n_l500_f40` with w up to 26.86 um | 1 | test `the_fewest_runs_are_drawn` |

The tests `the_strip_between_rows_is_what_reaches` and `strips_along_long_fingers_are_what_reaches` remove the strips from a drawn cell and check that the reach then fails, and `centroids_and_dummies_hold_with_strips` holds the centroid and dummy invariants on arrays cut into runs.

## Size of views

Every view of a cell stays under 50,000 B, and no row of cuts or of finger references may pass the 32,767 columns that one GDS array reference holds. A cell that breaks either limit is refused by the parameter that sets its length: `fingers` for a MOSFET, a pair, a stack (or `cascode_fingers` where the cascode row is the longer) and a mirror, whose counts are scaled together in their ratio, and `width` or `height` for a ring. The error gives the most that would be written, found by bisection on that parameter with every other one held, and the rule, GDSII for the array and kagstack for the file size. The metal of a finger is drawn once as a unit cell and placed along the row by array reference, as the contact rows are. `kagstack_gate_l{L}_w{W}_t{K}` holds the poly of one gate, the li pad of its contact and the met1 and via up to gate track K. `kagstack_sd_w{W}_t{K}` holds the li strip of one source/drain region and the met1 and via down to its track. A unit's name carries every parameter that sets its shapes, so a block GDS that merges several primitives holds each unit once. The mirrored row of a two-row array places a flipped copy, named with the suffix `_flip`. A row with the pattern ABBA repeated places four array references of gates, however long it is. The LEF holds the pins and one obstruction per metal layer over all metal that is not a pin. A block routes over a primitive on met2 and above and leaves li and met1 inside it to the primitive, so no gap between fingers is offered to a router, even where long gates leave room for a wire.

| Cell | GDS before | GDS after | LEF before | LEF after |
|---|---|---|---|---|
| `mos_p_w5645_l2000_f168_m1_d2_ntap` (the amplifier's M3) | 81,160 | 5,500 | 33,972 | 1,140 |
| `pair_p_seq-aabb-bbaa_w22875_l795_f40_m3_d2_double` | 119,858 | 15,186 | 50,039 | 2,069 |
| `pair_p_abba_w2850_l3700_f28_m3_d1_ntap` | 80,600 | 7,296 | 34,070 | 1,462 |
| `pair_n_seq-abba_w620_l7470_f24_m3_d3_ptap` | 71,388 | 7,340 | 30,529 | 1,483 |
| `pair_p_inter_w3240_l2280_f16_m3_d3_double` | 52,084 | 9,404 | 21,401 | 1,780 |
| `pair_p_seq-baab_w14220_l4415_f24_m2_d1_double` | 50,296 | 9,300 | 21,403 | 1,803 |

| Family | Per finger before (GDS, LEF) | Per finger after (GDS, LEF) | Largest count that fits |
|---|---|---|---|
| `mos_p_w5645_l2000_f{N}_m1_d2_ntap` | 448 B, 191 B | 0.00 B, 0.00 B (f168 to f336) | f4881; at f4882 the ring's contact row needs 32,770 cuts, past the 32,767 of a GDS array, and the cell is refused with at most 4881 fingers |
| `pair_n_cc2d_w6250_l1000_f{N}_m1_d2_ptap` | 896 B, 385 B | 0.02 B, 0.02 B (f96 to f192) | not reached by the test |
| `mos_n_w60000_l10000_f{N}_m1_d1_ptap`, one run and one strip a finger | | about 1 KB of GDS a finger | f44; f45 would write 50,392 B of GDS and is refused with at most 44 fingers |

The before figures are the views of the crate at commit d192657, built with `kagstack build` (the per-finger figures fit f8 to f168). The after figures are those of `kagstack build` at the commit that added this section, and of the tests `a_finger_costs_a_few_bytes` and `largest_finger_count_that_fits` in `tests/views.rs`, which measure them on every `cargo test`. The largest view of the sweep and the random points is now the GDS of `mirror_p_grp_w25300_l20200_f2-4-4-4-4_cw23460_cl20200_cf2_d1_double`, 25,866 B, because each of the nine runs of its cascode row places finger references of its own.

The longest row in `signoff/primitives.toml` is that of the random point `pair_n_seq-abba_w620_l7470_f24_m3_d3_ptap`, 1,164.8 um by 5.19 um. Its drc, lvs, pex and lef took 17 s in all in a run of `signoff run --only drc,lvs,pex,lef` on that cell alone, on two cores. The crate accepts rows up to the GDS array limit, about 11 mm, and the random point `mos_p_w705_l1795_f5360_m1_d4_ntap` of that length took signoff's tools more than 18 minutes in the review that drew it, growing about as the square of the row's length, so no point of that length is in the sweep.

## MOSFET cell

Named `mos_{n|p}_w{W}_l{L}_f{FINGERS}_m{MULTIPLIER}_d{DUMMIES}_{RING}`. All fingers of all copies lie in one row, on one diffusion or on runs cut by tap strips, and the row is enclosed by the ring. A cell without a ring must have dummies, whose gates carry `b`.

| Pin | Description |
|---|---|
| d | drain |
| g | gate |
| s | source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

## Guard ring

Named `ring_{ptap|ntap|double}_{WIDTH}x{HEIGHT}`, where width and height are those of the interior. The ring is a closed loop of tap diffusion with licon, li and met1 along all four sides. `PTap` ties a p-substrate body (NMOS), `NTap` an n-well body (PMOS), and `Double` places an n-tap ring outside the p-tap ring.

The interior is at least 0.84 um in each direction (nwell.1). An `NTap` ring draws its n-well 0.33 um past the tap on both sides, so its interior must be at least 2.66 um for the hole in the well to hold the 2.0 um of nwell.8; a smaller one is refused, naming nwell.8. `ring_ntap_2660x5000` passes drc in `signoff/primitives.toml`, and `ring_ntap_2655x5000` failed nwell.8 in Magic's deck in the random-point run that found the fault. A `Double` ring's n-well hole is 1.62 um wider than its interior, so the 0.84 um floor holds it.

| Pin | Description |
|---|---|
| ring | the ring's net (`PTap`, `NTap`) |
| inner, outer | the p-tap and n-tap rings of a `Double` ring |

## Differential pair

Named `pair_{n|p}_{PATTERN}_w{W}_l{L}_f{FINGERS}_m{MULTIPLIER}_d{DUMMIES}_{RING}`. Devices A and B share the source net `s`. The row is built from units of two fingers of one device around a shared drain, and the pattern sets the order of the units.

| Pattern | Token | Arrangement |
|---|---|---|
| Abba | abba | one row, ABBA repeated |
| Interdigitated | inter | one row, ABAB... followed by its mirror image |
| CommonCentroid2d | cc2d | two rows, ABAB... over BABA..., the second row mirrored below the first and sharing its source track, with a tap strip between them |
| explicit | seq-... | one or two rows given as text, such as "ABBA/BAAB", repeated along the row |

The named patterns need fingers times multiplier to be a multiple of 4. The centroid of the gate area of A and of B must fall on the array centre, which is taken from the fixed outline (dummies included, or the ring interior where there is a ring).

| Pin | Description |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| s | common source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

The sweep's first cc2d point, `pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap` (24 fingers of 6.25 um by 1 um a side, 150 um), is the input pair that the architecture plan estimated in its section Budget, drawn before the sizing. The amplifier's M1 is 28 fingers of 5.9 um by 1 um a side (165.2 um), and no sweep point draws it yet. The 150 um pair lies in two rows with 2 dummy fingers at each row end and a p-tap ring. Its netlist holds `XA0` and `XB0` with `w=150 l=1 nf=24` and four dummies `XDUMMY0` to `XDUMMY3` with `w=12.5 l=1 nf=2`.

## Offset of the 150 um pair

The row measures the 150 um pair of the sweep, not the amplifier's M1. The testbench `benches/pair_offset.sp` holds both drains at 2.0 V with voltage sources, draws an ideal 300 uA tail from `s`, ties `b` to 0 V and sets the gate common mode to vdd/2. The differential input is swept from -20 mV to +20 mV in 0.05 mV steps (801 points), and `vos_mv` is the differential input at which the two drain currents are equal. When the currents do not cross inside the sweep, the measure fails and the run is void.

### Kit mismatch

In the kit model of `sky130_fd_pr__nfet_g5v0d10v5`, mismatch enters only as a threshold shift. The instance parameter `delvto` carries the term

    sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

with `l` and `w` in um. The oxide and mobility mismatch lines of that subcircuit are commented out, so there is no current-factor term.

| Parameter | Value | Source (in the PDK) |
|---|---|---|
| sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | 8.2 mV um | `libs.tech/combined/continuous/models_global.spice` |
| mismatch_factor | 1 | `libs.tech/combined/sky130.lib.spice`, every section |
| MC_MM_SWITCH | 1 in the `_mm` sections such as `tt_mm`, 0 in `tt` and `mc` | `libs.tech/combined/sky130.lib.spice` |
| delvto term | as above | `libs.tech/combined/continuous/models_fet.spice`, subcircuit `sky130_fd_pr__nfet_g5v0d10v5` |

### Expected sigma and limit

Both sides share source, body and drain voltage, so the offset equals the threshold difference. For 150 um by 1 um per side:

| Quantity | Value |
|---|---|
| sigma of VT, one side | 8.2 / sqrt(150) = 0.670 mV |
| sigma of Vos, sqrt(2) times that | 0.947 mV |
| limit on the sigma of 30 samples | 0.6 mV to 1.4 mV |

The sigma of 30 samples lies between 0.67 and 1.34 times the true sigma with 99 % probability, so a correct pair reads 0.63 to 1.27 mV, inside the limit. A true sigma twice the expected one (1.89 mV) or half of it (0.47 mV) is caught with about 98 % probability, and a run in which mismatch is not applied reads 0 and fails the lower bound. The row is checked at the typical corner only, because mismatch is sampled there.

### Results

| Run | Netlist | Samples | Sigma |
|---|---|---|---|
| hand figure above | | | 0.947 mV |
| `signoff run signoff/primitives.toml --only spec`, row pair_offset_sigma, at tt | extracted by signoff | 30 | 0.927 mV |
| `.ci/run` at commit 9575fa4, row pair_offset_sigma, at tt, with the tap strip between the rows | extracted by signoff | 30 | 0.927 mV |

The measured sigma is 2 % below the hand figure, well inside the spread of a 30-sample estimate.

## Two-row arrays

The cascoded mirror and the cascode stack share one layout. The devices that share the source stand in the upper row, each drawn in units of two fingers around its own drain, so that neighbouring units of any two devices share a source region. The cascodes stand in the lower row, mirrored below it. A cascode's source is the drain of its own device, so no two cascodes can share a diffusion, and each cascode is drawn as runs of its own: one cascode whole at the centre, and every other one split into two equal runs mirrored about it, with a tap strip in every break. The cascodes have their own finger width and length (M4 is 16 fingers of 6.135 um at 0.5 um over M3's 84 fingers of 5.645 um at 2 um), so they cannot sit in the fingers' own diffusion, and a row of their own draws cleaner than stacked gates of two lengths in one column.

A horizontal tap strip runs between the rows, under no track, and the lower row's strips run from the ring up to it. The ring and that strip are the only taps along a row, so a finger width past the latch-up reach is refused, and the error names the widest width that the row would take. In the sweep's widest stack that is 26.68 um for the upper row, which has three source/drain tracks and two gate tracks, and 25.76 um for the lower row, which has four and three.

Each row brings its nets to met2 tracks as the MOSFET row does. A net with a track in both rows (the node between a device and its cascode, and in a mirror the reference's cascode drain, which is also the mirror gate) is joined by a met1 column outside the rows, the columns taking the two sides in turn.

### Placement of the units

The units of the upper row sit on slots at one pitch, symmetric about the row centre, and every device's units must sum to no offset. A device with an even count of units takes mirrored pairs of slots. A device with an odd count takes the centre slot, or it is paired with a second odd device, the first taking slots at +a, +b and -(a + b) pitches and the second their mirror images, with a and b the smallest free offsets whose sum is also free. Where the counts add to an even number but some are odd, a dummy unit (two dummy fingers on the source net) holds the centre, so that every offset is a whole pitch. The remaining pairs of slots are dealt outward from the centre, with the `CommonCentroid` pattern to the device with the largest share still to place, and with `Grouped` to the reference first and then to each output in turn.

A device with an odd count of fingers cannot be drawn. Its units would need one finger alone, which only the end of a run can hold, and on a uniform pitch with an even number of finger positions an odd count of half-pitch offsets never sums to zero. Counts of one unit beside another device with an odd count, and a cascode with an odd count of units beside another, are refused for the same reason. The amplifier's sinks as the first sizing gave them (M6 at 27 fingers a side, its replica br6 at one) are such a case and are kept in `tests/cases/refused_points.toml`. The sizing now gives M6 54 fingers of 2.15 um and br6 two, at the same width and length.

The centroid of each device is taken from the fixed outline of its own row (the row's diffusion with its dummies), because the rows differ in length: the tail mirror's cascode row is twice as long as its mirror row. A device that lay in both rows would be judged on the outline of the ring's interior, as in the pair.

## Cascoded mirror

Named `mirror_{n|p}_{PATTERN}_w{W}_l{L}_f{REF}-{OUT}..._cw{CW}_cl{CL}_cf{CREF}_d{DUMMIES}_{RING}`, where `f` lists the finger counts of the reference and of each output (a ratio is a count of equal fingers), `cw` and `cl` are the cascodes' finger width and length, and `cf` is the cascode finger count of the reference. In a parameter file the cascode counts are listed for every device, and they must stand in the ratio of the mirror's own counts, so that every cascode runs at the reference's current density and every mirror drain sits at the reference's voltage. Up to four outputs are drawn. The pattern token is `cc` for `CommonCentroid` and `grp` for `Grouped`.

The mirror gates sit on `iref`, the reference cascode's drain, so the mirror and its cascode form the low-voltage cascode mirror: the reference's drain and every output's drain sit at the cascode gate voltage less one cascode gate-source voltage.

| Pin | Description |
|---|---|
| iref | reference current in, drain of the reference cascode and gate of every mirror device |
| iout, or iout0 to iout3 | drain of each output cascode |
| vcas | gate of every cascode |
| s | common source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

The netlist holds `XREF` and `XREFC`, and `XOUT` and `XOUTC` (or `XOUT0`, `XOUT0C` and so on), with the internal nets `nref` and `nout` between each device and its cascode, and the dummies. The amplifier's tail mirror is `mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap` (bref and brefc over m0 and m0c, 30 to 1).

## Cascode stack

Named `stack_{n|p}_w{W}_l{L}_f{F}_cw{CW}_cl{CL}_cf{CF}_d{DUMMIES}_{RING}`. Each side has a current source of `F` fingers of `W` by `L` under a cascode of `CF` fingers of `CW` by `CL`. The sources of both sides share the gate `g1` and are interleaved in the upper row, and each cascode has a gate of its own, because the auxiliary amplifiers drive the two cascode gates apart. The node between a source and its cascode has a pin, because it is the fold node (M3 under M4) or the M5 source (M6 under M5) that an auxiliary amplifier senses.

| Pin | Description |
|---|---|
| da, db | drains of the cascodes of sides a and b |
| g1 | gate of both current sources |
| g2a, g2b | gates of the two cascodes |
| mida, midb | node between each source and its cascode |
| s | common source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

The netlist holds `XA` and `XAC`, `XB` and `XBC`, and the dummies.

## Sweep of the two-row arrays

| Point | Cell | Area (um2) |
|---|---|---|
| tail mirror, 30 to 1 | `mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap` | 3025 |
| M3 and its reference bp3, cascodes of bp3c's finger in the same ratio | `mirror_p_cc_w5645_l2000_f4-84-84_cw5825_cl500_cf4_d2_ntap` | 8488 |
| M6 sinks and their replica br6, cascodes of br5's finger | `mirror_n_cc_w2150_l2000_f2-54-54_cw5385_cl500_cf4_d2_ptap` | 4258 |
| smallest | `mirror_n_cc_w420_l500_f2-4_cw420_cl500_cf2_d1_ptap` | 131 |
| widest and longest, four outputs | `mirror_p_grp_w25300_l20200_f2-4-4-4-4_cw23460_cl20200_cf2_d1_double` | 47381 |
| M4 over M3 | `stack_p_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap` | 8037 |
| M5 over M6 | `stack_n_w2150_l2000_f54_cw5800_cl1000_cf12_d2_ptap` | 4158 |
| smallest | `stack_n_w420_l500_f4_cw420_cl500_cf4_d1_ptap` | 148 |
| three units a side, a dummy unit at the centre | `stack_n_w1000_l500_f6_cw1000_cl500_cf4_d1_double` | 255 |
| widest and longest | `stack_p_w26680_l20200_f8_cw25760_cl20200_cf8_d1_double` | 28723 |

The areas are those that `signoff run signoff/primitives.toml` printed at the commit that added the two primitives, where every point passed drc, lvs, pex and lef.

## Error of the tail mirror

The testbench `benches/mirror_match.sp` feeds 10 uA from an ideal current source into `iref` of the tail mirror `mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap`, holds `vcas` at 1.147 V and `iout` at 0.5486 V with voltage sources, and ties `s` and `b` to 0 V. The two voltages are ncas0 (the gate of brefc and of m0c) and the tail node of the amplifier's schematic at tt, read from the op bench with `signoff sim signoff/ota.toml op --schematic`, so every device of the mirror sits at its bias in the amplifier. `err_pct` is the output current less 300 uA, in percent of 300 uA. Without mismatch it reads -0.093 %, because the output device's drain lies 1.4 mV below that of the reference.

The kit's mismatch is the threshold term given under Offset of the 150 um pair. The reference current is forced, so a threshold shift of the reference device moves the common gate by the same amount, and the output current follows the difference of the two shifts through gm/ID of the output device.

| Quantity | Value |
|---|---|
| sigma of VT, reference device (9.05 um by 1 um) | 8.2 / sqrt(9.05) = 2.73 mV |
| sigma of VT, output device (271.5 um by 1 um) | 8.2 / sqrt(271.5) = 0.50 mV |
| gm/ID of both devices at tt, from an ngspice operating point | 11.53 /V |
| sigma of err_pct | 11.53 /V times 2.77 mV = 3.20 % |
| limit on the sigma of 30 samples | 2.1 % to 4.5 % |

A threshold shift of a cascode moves the drain of the device below it, and the current follows through gds/ID of that device (0.67 /V at 0.21 V of vds). The reference cascode adds 0.12 % and the output cascode 0.02 % in quadrature, which raises the sigma by less than 0.1 %.

The sigma of 30 samples lies between 0.67 and 1.34 times the true sigma with 99 % probability, so a correct mirror reads 2.15 % to 4.30 %, inside the limit. A true sigma twice the expected one (6.4 %) or half of it (1.6 %) is caught with about 99 % probability, and a run in which mismatch is not applied reads 0 and fails the lower bound. The row is checked at the typical corner only.

| Run | Netlist | Samples | Sigma |
|---|---|---|---|
| hand figure above | | | 3.20 % |
| plain ngspice with the kit's `tt_mm` section, seeds 1 to 30 | the cell's netlist | 30 | 3.83 % |
| plain ngspice with the kit's `tt_mm` section, seeds 1 to 200 | a written copy of the cell's netlist | 200 | 3.24 % |
| `signoff run signoff/primitives.toml --only spec`, row mirror_match_sigma, at tt | extracted by signoff | 30 | 3.35 % |

The signoff figure is 5 % above the hand figure, and the 30-seed ngspice run 20 % above it, both well inside the spread of a 30-sample estimate. The 200-seed run is 1 % above it.
