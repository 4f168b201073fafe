# rove-bench

rove-bench characterises the lv MOS devices and the standard cells of the IHP SG13G2 kit with ngspice, fits a compact device model and a delay and slew model per timing arc, and writes Liberty and Verilog views from those models. It is a regression bench: when the model cards, the `.spiceinit` options or the corner files change, a run on the new drop shows what the change did to the devices and to the delays.

Every number in the written views comes from our own ngspice runs through libngspice. No table is taken from the kit's shipped Liberty.

This release builds the simulation core and the `devices`, `arcs` and `liberty` stages. `devices` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` (I-V, C-V and threshold) at the five MOS corners and fits a 13-parameter compact model to each, held to 5% of drain current and 10 mV of threshold at bias points the fit never saw. `arcs` characterises every arc and side state of `sg13g2_inv_1`, `sg13g2_nand2_1`, `sg13g2_a21oi_1`, of the multi-stage cells `sg13g2_buf_8`, `sg13g2_mux2_1` and `sg13g2_xor2_1`, of the three-state buffer `sg13g2_ebufn_2` (A to Z, TE_B to Z enable, and the disable timed to the driver's current into a Z held at the opposite rail falling to 10%, so flat in load) and of the flip-flop `sg13g2_dfrbp_1` (CLK to Q and Q_N, RESET_B to Q as clear and to Q_N as preset, run at the longest step with step guides around each measured edge) at the same corners with transient runs of the kit's cell netlist, each arc kind with its own stimulus, each over its own load range up to its `max_capacitance` in the kit, fits a delay and transition model per arc on the fitted devices (with a slew-only input-stage term for the multi-stage cells, whose prior weight is picked by 4-fold cross-validation on the training grid), holds it to 5% or 2 ps at slew and load points the fit never saw, and measures each input's capacitance and the three-state output's with its driver off. The flip-flop's setup, hold, recovery, removal and pulse-width tables are not built yet. `liberty` writes one Liberty library per corner and one Verilog model per cell from those models. The release's device and arc models and the typical Liberty are committed under `models/`. Everything not built yet is listed in `signoff/pending`.

## Commands

Both commands work on a fresh Debian machine that has the kit under `$PDK_ROOT` and the EDA tools on `PATH`. They install the Debian packages they need (with `sudo` when not run as root).

| command | what it does |
| --- | --- |
| `scripts/characterise` | sets up, builds, and runs every stage built so far on `profiles/sg13g2.toml` |
| `scripts/test` | sets up, builds, and runs the GoogleTest unit tests |

`scripts/test` fails when a test fails or is skipped, except the cases listed in `tests/known_misses`, which run and are printed but do not gate. `.ci/run` is what CI runs on a clean clone: the unit tests, `rove-bench run profiles/ci.toml`, `signoff run signoff/rove.toml`, and `rove-bench kit-median profiles/ci.toml`, which copies `signoff`'s median against the kit's tables per corner, with a histogram of every compared value, into `build/reports/accuracy.md`. It ends by printing `signoff/pending`.

## Tools it needs

| tool | use |
| --- | --- |
| ngspice 45 with libngspice | every simulation, through the shared-library API; the command line serves as a second simulation in the tests |
| the ihp-sg13g2 kit | models (`cornerMOSlv.lib`, PSP through OSDI), the `.spiceinit`, cell netlists, CDL, LEF and the shipped Liberty header |
| Yosys | maps `tests/cases/map/map_logic.v`, whose register `dfflibmap` maps onto the library's flip-flop, onto every written library (ABC's default mapper where the library has a buffer cell, and ABC's classic `map` where it has none, because the default mapper of Yosys 0.69 stops there) |
| OpenSTA (`sta`), Icarus Verilog | the unit tests of the view writers (OpenSTA's table interpolation, Icarus with `-gspecify`) |
| `signoff` | the project's sign-off command |

`signoff run signoff/rove.toml` judges the written libraries and Verilog views (logic, Liberty reading in OpenSTA and Yosys, tables against fresh ngspice runs of the kit's netlist, the median against the kit's tables at tt, ss and ff), compares the committed Liberty sample with the one just written, plants the faults listed in it, and runs our device bench (`rove-bench devices --bench`) under the models and netlist it supplies for each corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which lists every part not built or not met yet, and no release is cut while it holds a row.

## Stages

| stage | writes |
| --- | --- |
| `devices` | `build/devices/CORNER.sweeps.json`: I-V (Vgs and Vds from 0 to Vdd in 25 mV steps) and gate charge against Vgs, for each device at the reference size (W = 1 um) and at the sizes of `sg13g2_inv_1`, and the constant-current threshold from a 1 mV gate sweep at the held-out drain voltages, with the sweep cost (`doc/device_sweeps.rst`) |
| | `build/devices/CORNER.json`: the fitted and derived parameters of both reference devices, their training and held-out errors with the bias point of each worst, and the playback of the model against PSP in ngspice (`doc/device_model.rst`) |
| `arcs` | `build/arcs/CORNER/CELL.json`: for each arc and side state the delay and transition model of both output edges, its training and held-out errors with the worst point of each, and each input pin's rise and fall capacitance over every side state with its range (`doc/arc_model.rst`) |
| | `build/reports/accuracy.md`: text histograms of the held-out device current errors per corner and device, and of the held-out arc delay and transition errors per corner as a share of the bound, with the cross-corner figure and the point cost; also printed in the log |
| `liberty` | `build/lib/CORNER/rove_sg13g2_CORNER.lib`: every cell whose arcs all passed their gate, with the header facts of the profile's `header_lib`, delay and transition tables on a grid of each cell's own that starts from that file's delay index (loads scaled to the cell's range) and gains points until bilinear interpolation lies within each arc's tolerance of the model at every cell midpoint (1.5% or 0.5 ps, less where the arc's held-out error leaves less margin), a table per side state under `when` with that state's sense and a default for the slowest, the flip-flop's `ff` group and its `rising_edge`, `clear` and `preset` arcs, the three-state output's `three_state`, enable and disable arcs and tables indexed by the external load plus its own capacitance, pin capacitances with their ranges, `max_capacitance` and `max_transition` (`doc/liberty.rst`) |
| | `build/verilog/CELL.v`: the cell's function (`bufif0` for the three-state buffer, an `always` block for the flip-flop) and a `specify` block whose delays are the tt tables at the middle grid point, with edge paths for the flip-flop and six values for the three-state path, under `` `timescale 1ns/1ps `` |
| | `build/reports/liberty.md`: per corner and cell the grid, the tightest tolerance, the worst interpolation error of the written tables read back against the models, and the Yosys mapping of `tests/cases/map/map_logic.v` |

`rove-bench run PROFILE` runs the stages in order, and `rove-bench devices PROFILE`, `rove-bench arcs PROFILE` or `rove-bench liberty PROFILE` runs one. `rove-bench run profiles/sg13g2.toml --release` also writes the release models, `models/CORNER/devices.json` and `models/CORNER/CELL.json`, and the typical library `models/liberty/rove_sg13g2_tt.lib`, which are committed as generated files. A cell whose arc model misses its gate, or that has no model, is left out of that corner's library and reported as `rove:liberty:CELL/CORNER/present` with its measured error, and the stage fails unless `signoff/pending` lists that key. A run without `--release` compares each fresh model with the committed one and fails, naming the device or arc and corner, when a derived parameter or the model's current at a held-out point differs by more than 0.1%, or an arc model's delay or transition at a held-out point, or a pin capacitance, does. `profiles/ci.toml` characterises every arc of inv_1, nand2_1 and a21oi_1 at tt and, at each other corner, one arc of a single-stage cell and one arc of buf_8 (ss), xor2_1 and dfrbp_1 CLK to Q (ff), mux2_1 (sf) or the ebufn_2 enable (fs); a corner's `arcs` key names its sample. Downstream stages read device and arc models through one loader each, which takes the fresh file from `build/` where there is one and the committed model otherwise, and refuses a model whose stamp does not match the current inputs. Each stage file carries a stamp over the corner, the simulator options, the model files as given, the `.spiceinit`, every OSDI file it loads, the ngspice version, the deck templates and the measurement version. A stage deletes its old outputs for the corners it runs before it simulates, and a reader refuses a file whose stamp does not match, so a file left from an earlier run is never taken as current.

Simulations run in worker processes (`rove-bench worker SHARD`), one ngspice instance and one thread each, in `build/run/wN/`, one worker for each core the process may use (`taskset` counts) unless the profile sets `workers`. A point sets parameters with `alterparam` and `reset` first and element values with `alter` after, and the driver reads the values back before the run. A worker whose ngspice exits fails that point, and its remaining points run in a fresh worker. While the workers run, the pool prints the points done of the total, those from the cache, the failed ones and an estimate of the time left to standard error every 10 s, as one line rewritten in place on a terminal and as plain lines otherwise. Results are cached in `build/cache/` under a SHA-256 of the rendered deck, every file it includes, the `.spiceinit`, the OSDI files, the options, the ngspice version, the point and the measurement version.

## Layout

| path | content |
| --- | --- |
| `src/` | C++17 sources, one folder per module (`core`, `fit`, `spice`, `device`, `cells`, `views`, `verify`, `stages`) |
| `decks/` | SPICE deck templates |
| `cells/sg13g2.toml` | cell descriptions, confirmed against the kit's CDL and netlist |
| `profiles/` | run profiles (`sg13g2.toml` has every corner, `ci.toml` the CI sample) |
| `sta/` | OpenSTA Tcl |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, our own test inputs (`cases/`), the planted faults (`faults/`) and `known_misses` |
| `models/` | the release's device and arc models and the typical Liberty sample, generated by `rove-bench run profiles/sg13g2.toml --release` |
| `doc/` | method notes and the design review table |

