# kagstack

kagstack is a Rust crate that draws analog layout for the SkyWater SKY130 process. Every cell is described by one parameter struct, and the crate writes a SPICE subcircuit, a GDS layout and a LEF abstract for it. Only the thick-oxide devices of the PDK are used (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po), operated from a 3.3 V supply, and every shape is drawn by the crate itself. The first design built with it is a gain-boosted, fully differential folded-cascode OTA with switched-capacitor common-mode feedback.

The binary writes one set of views per cell:

| Command | Output |
|---|---|
| `kagstack build CELL... --out build` | the named cells |
| `kagstack sweep tests/cases/sweep.toml --out build` | every parameter point of the primitive sweep |
| `kagstack build ota --sizes sizing/ota_sizes.toml --out build` | the SPICE netlists of the amplifier's blocks (ota_core, aux_p, aux_n, cmfb, bias and the top cell ota) from the sizing's table |

Each cell is written as `build/spice/CELL.spice`, `build/gds/CELL.gds` and `build/lef/CELL.lef`, and every view stays under 50,000 B. Every named cell is drawn, checked and written in memory before the first file is written, so a refused cell (its error names the parameter, the limit and the rule) leaves no file behind. A cell without a ring takes its body taps from the block that places it, so `kagstack build` and `kagstack sweep` refuse it on its own (LU.2 for NMOS, nwell.4 for PMOS). Devices may be named as the PDK names them (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `cap_mim_m3_1`, `res_xhigh_po`), in a parameter file and in a cell name on the command line. No GDS or extraction output is committed.

## Building and testing

On a fresh machine, two commands build the cells and run the tests:

```sh
make
make test
```

`make` builds the release binary (`cargo build --release --locked`), runs the sweep and the random points (`tests/cases/random_points.toml`) into `build/`, and writes the block netlists. `make test` runs `make` first, then `cargo test --release --locked`, then the sizing tests (`python -m pytest sizing` in `.venv/`, which is made from `sizing/requirements.txt` on first use), then the bench tests (`python -m pytest tests/benches`), the saturation margin of every device at the three corners (`make margins`), the bench figures against the sizing at tt (`make against-sizing`) and the least M4 current of the step against 20 % of its quiescent current (`make m4-current`, which passes a missed goal only while `signoff/pending` lists it), then both sign-off runs (`signoff run signoff/primitives.toml` and `signoff run signoff/ota.toml`). The two runs are started in parallel on a machine with more than 4 cores and one after the other otherwise. The output of each run is kept in `build/logs/NAME.out` and printed when both have ended, and `signoff/pending` is printed after them. `make test` fails when either run exits non-zero or ends on a line other than `SIGNOFF PASS` or `SIGNOFF OPEN`. `make clean` removes `build/`, `target/`, `.venv/` and the tables that signoff leaves in `spec/`.

`make crossings` runs op, loop, noise, step and op_devices at the 16 crossings of `signoff/crossings.toml` (`python -m benches.crossings`, as many runs at once as the cores it may use, or `JOBS`), holds them to the binding rows and the 50 mV saturation goal, and passes a miss only while `signoff/pending` lists it. It runs outside CI and is not part of `make test`.

CI runs `.ci/run`, which needs nothing on the machine beyond the Rust toolchain in `/root/.rustup`, signoff, ngspice 45 and the sky130A kit under `PDK_ROOT`. It installs the distribution packages it uses when they are missing (python3-venv among them), fetches the crates into `.cargo-home/` and numpy, sympy and pytest into `.venv/` inside the tree, runs `make test` and prints the time of each stage.

## Sign-off

`signoff` is a tool that the project needs but does not contain. It is installed on the machine in `/opt/signoff` and judges the built cells (DRC, LVS, extraction, LEF and the specification rows at three corners). The verdict is the last line of its output. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which `make test` prints, so an open run lets CI pass but is not a sign-off.

`signoff/NAME.limits.toml` holds the locked specification and corners of each configuration, and `signoff/NAME.toml` holds the cells and benches that follow the implementation.

## Sizing

The amplifier is sized in Python before it is laid out. The device tables, the regulated-cascode model and the device sizes are each written by one command, run from the root of the tree with the Python of `.venv/`:

| Command | Output |
|---|---|
| `python -m sizing.devices` | gm/ID tables of both thick-oxide devices at the three locked corners, `sizing/tables/` |
| `python -m sizing.regulated_cascode` | the regulated-cascode model derived with sympy and compared with ngspice at tt |
| `python -m sizing.report` | `sizing/ota_sizes.toml`, the sizes of every device of the five blocks, `sizing/predictions.toml`, the predicted figures of each corner that the benches are held against, and `doc/sizing.md`, the predicted figures at every corner and crossing |

The tables, the sizes and the document are generated and committed, and each says which command wrote it. `doc/sizing.md` is the reference for the sizes, the predicted figures beside the limits, and the faults.

## Crates

| Crate | Version | Use |
|---|---|---|
| gds21 | 0.2.0, as served by crates.io | GDS writer |
| lef21 | 0.2.0, as served by crates.io | LEF writer |

`Cargo.lock` pins every dependency, and every build uses `--locked`.

## CI time on two cores

The stages of one whole `.ci/run` on a clean clone of commit 49fa31f, restricted to two cores with `taskset -c 0,1`, with an empty HOME and a fresh crate download:

| Stage | Time (min:s) |
|---|---|
| cargo build | 1:01 |
| sweep (sweep and random points) | 0:01 |
| blocks (six block netlists) | 0:00 |
| sizing set-up (venv and pip install of numpy, sympy, pytest) | 0:18 |
| cargo test | 0:11 |
| sizing test (273 tests, every corner and crossing) | 3:03 |
| bench test (258 tests of the benches, the tail fit and the checks on their stand-ins) | 0:21 |
| margins (device deck at three corners) | 0:16 |
| against sizing (op, loop and noise at three corners) | 1:21 |
| m4 current (step device deck at three corners) | 1:19 |
| signoff primitives (42 cells, offset and mirror rows of 30 samples each, 3 faults) | 4:24 |
| signoff ota (op, loop, noise, window, cmloop, step and startup at three corners on the schematic, 4 fault entries) | 14:41 |
| total | 26:56 |

The startup bench is the longest run, about four minutes a corner on one core for its two starts of 52 clock cycles. The ota run took 9:59 at commit 9b2d911 with the same benches, 14:04 at 88c93cd and 14:41 here, and the cause of the growth was not looked into. Other work ran on the machine's remaining cores during this run.

The budget of the whole run is 45 minutes on two cores, and every bench or fault that is added is timed again.

## Repository

| Path | Contents |
|---|---|
| `src/` | the crate and the `kagstack` binary |
| `sizing/` | the Python sizing, its device tables, the sizes of the amplifier and the sizing tests |
| `tests/cases/` | parameter points: the primitive sweep, the random points and the points that must be refused; the stand-ins of the benches |
| `tests/benches/` | tests of the benches on their stand-ins, of the tail fit, of the saturation-margin and M4 current checks and of the check against the sizing |
| `tests/faults/` | deliberate faults that signoff plants in a copy of the project |
| `benches/` | ngspice testbenches run by signoff, the post scripts of the device deck and of the step (`step_fit.py`, the fit of the settling tail), and the three checks that read the benches (`margin.py`, `against_sizing.py`, `m4_current.py`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | the primitive library (`primitives.md`), the sizing (`sizing.md`), the amplifier (`ota.md`) and the review table (`design_review.rst`) |
