# Primitive library

The primitive library holds the matched structures that the amplifier blocks are drawn from. Each cell is generated from one parameter set, its name is formed from those parameters, and it is written as a SPICE subcircuit, a GDS layout and a LEF abstract. The MOSFET cell, the guard ring and the differential pair are drawn now. The cascoded mirror, cascode stack, MiM array and resistor ladder are not drawn yet and stand in the pending list.

Dimensions in cell names are in nanometres. Kit devices are written as `X` instances of `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`, with `w` equal to the total width of the device (finger width times fingers), `l` and `nf`, all in um. A multiplier above 1 is written as repeated instances and never as `m=`, because the kit draws one mismatch value per instance and scales it with the instance area.

## Dummies

Every matched row ends in `dummies` dummy fingers at each end. A dummy has its gate on the body net `b`, and its source and drain both on the net of the row-end diffusion, which it shares with the first active finger. The dummies at one row end are written as one device with `nf` equal to the dummy count. Because source and drain are shorted, LVS drops them.

Note that this differs from the wording of the kagstack architecture (section Netlists), which ties every dummy terminal to a supply. An end dummy shares its diffusion with the row-end source (or drain), so that diffusion cannot sit on a supply without a diffusion break, and the gate on `b` holds the dummy off instead.

## MOSFET cell

Named `mos_{n|p}_w{W}_l{L}_f{FINGERS}_m{MULTIPLIER}_d{DUMMIES}_{RING}`. All fingers of all copies lie in one row with a shared diffusion, and the row is enclosed by the ring. A cell without a ring must have dummies, whose gates carry `b`.

| Pin | Description |
|---|---|
| d | drain |
| g | gate |
| s | source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

## Guard ring

Named `ring_{ptap|ntap|double}_{WIDTH}x{HEIGHT}`, where width and height are those of the interior. The ring is a closed loop of tap diffusion with licon, li and met1 along all four sides. `PTap` ties a p-substrate body (NMOS), `NTap` an n-well body (PMOS), and `Double` places an n-tap ring outside the p-tap ring.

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
| CommonCentroid2d | cc2d | two rows, ABAB... over BABA..., the second row mirrored below the first and sharing its source track |
| explicit | seq-... | one or two rows given as text, such as "ABBA/BAAB", repeated along the row |

The named patterns need fingers times multiplier to be a multiple of 4. The centroid of the gate area of A and of B must fall on the array centre, which is taken from the fixed outline (dummies included, or the ring interior where there is a ring).

| Pin | Description |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| s | common source |
| b | body, the ring's net |
| guard | outer ring, only with ring `Double` |

The amplifier's input pair is `pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap`: each side has 24 fingers of 6.25 um by 1 um (150 um by 1 um in all), in two rows with 2 dummy fingers at each row end and a p-tap ring. Its netlist holds `XA0` and `XB0` with `w=150 l=1 nf=24` and four dummies `XDUMMY0` to `XDUMMY3` with `w=12.5 l=1 nf=2`.

## Offset of the input pair

The testbench `benches/pair_offset.sp` holds both drains at 2.0 V with voltage sources, draws an ideal 300 uA tail from `s`, ties `b` to 0 V and sets the gate common mode to vdd/2. The differential input is swept from -20 mV to +20 mV in 0.05 mV steps (801 points), and `vos_mv` is the differential input at which the two drain currents are equal. When the currents do not cross inside the sweep, the measure fails and the run is void.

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

The measured sigma is 2 % below the hand figure, well inside the spread of a 30-sample estimate.
