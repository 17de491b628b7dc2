# windowfit

windowfit characterises setup and hold of the sky130 SRAM macros at supplies and temperatures that the shipped macro Liberty does not cover, for a low-voltage sensor chip that runs them below 1.8 V. It samples the transistors once per corner with ngspice, bisects setup and hold on its own MNA transient solver of each macro's cut input-capture paths, and spends full ngspice runs only on calibration anchors and checks. The result is setup_rising and hold_rising tables that OpenSTA and Yosys read.

The MNA core, the transient solver, the table transistors, the sample library and the capture-path extraction of both macros are built: the circuit graph, element stamps, the topology check, dense and sparse LU, the SPICE reader with subcircuit flattening, the DC bench against ngspice, transient analysis with backward-Euler and trapezoidal companions, Newton iteration, step control and ngspice's `.meas` forms, the kit's corners, device tables that ngspice sweeps once per corner into a cache, and the solver on those tables, benched against ngspice on RC ladders, an RC tree, a diode clamp and sky130_fd_sc_hd inverter chains at three corners, and the pin classes, cut capture paths and background states of the 1 KB and 2 KB macros, whose cut decks are benched against ngspice at three corners. Every other part of the method stands on `signoff/pending` until it is built. The MNA core is described in `doc/mna.rst`, the transient solver in `doc/tran.rst`, corners and device tables in `doc/device.rst`, the sample library in `doc/library.rst`, the extraction in `doc/extract.rst`, and the design review table is `doc/design_review.rst`.

## Building

```sh
cmake -S . -B build
cmake --build build -j
```

The build needs CMake, a C++17 compiler, Eigen 3.4, Boost 1.83 (Multiprecision, Program_options, JSON), GoogleTest, toml++ and OpenSSL's libcrypto, whose SHA-256 keys the device-table cache. `.ci/run` installs them from Debian's packages, with Python 3, which two tests use to check the generated transient and inverter-chain decks against their generators and which writes the per-corner reports, and gnuplot, which draws their histograms. The compiler flags are portable (`-O2`), with no tuning for the build host. Where ccache is installed, the build compiles through it.

## Main job

The main job writes the sample library, one Liberty file a corner of sky130_fd_sc_hd inv_1, inv_4, nand2_1 and dfxtp_1 at tt_025C_1v80, ss_100C_1v40 and ff_100C_1v65, into `build/lib/CORNER/`:

```sh
build/bin/windowfit characterise config/sample.toml
```

It reads the header and the table indices of the kit's Liberty of each corner, sweeps the device tables the cache lacks, and runs every table entry in windowfit's solver; `doc/library.rst` describes it. The macros are not characterised yet: their capture paths are extracted with

```sh
build/bin/windowfit extract config/sky130_sram_1kbyte_1rw1r_32x256_8.toml
build/bin/windowfit extract config/sky130_sram_2kbyte_1rw1r_32x512_8.toml
```

which `doc/extract.rst` describes. The MNA core can still be run alone on the worked example of "Modified nodal analysis" (section The template) in exact arithmetic: `build/bin/windowfit op tests/cases/dc/worked_example.sp --exact` prints `v(1) = 6`, `v(2) = 24/5` and `i(v1) = -3/5`.

| Command | Result |
|---|---|
| `windowfit op DECK [--exact]` | DC operating point: every node voltage and voltage-source current by name, as fractions with `--exact` |
| `windowfit lint DECK` | topology check alone: exit 0 when clean, otherwise every source loop and every node with no path to ground by name |
| `windowfit tran DECK [--method be\|trap] [--fixed-step] [--corner C]` | transient analysis of the deck's `.tran`, printing every `.meas` as `name = seconds`; with a corner, transistors come from its device tables and the count of points outside them is printed |
| `windowfit bench dc DIR` | windowfit against ngspice `.op` on each deck of DIR, one run folder each under `build/runs/dc/`, printed as `name = number` |
| `windowfit bench mna` | factor-and-solve time of resistor ladders of 10 to 10,000 nodes, dense and sparse |
| `windowfit bench tran DIR` | windowfit against ngspice `.meas` on each deck of DIR with both methods, as shares of the 5%-or-2 ps bound, and the speed of both on a 20-section ladder and a 2,000-node mesh |
| `windowfit bench recursion` | fixed-step RC ladders against the exact step recursion of each method, worst difference in fV |
| `windowfit bench chain DIR --corner C [--reference-header H]` | the inverter chains of DIR/C on the corner's device tables against ngspice on the kit's models (or on the models and temperature of H), as shares of the 5%-or-2 ps bound, with the count of points outside the tables and the speed of both on a 20-stage chain |
| `windowfit characterise CONFIG [--corner C ...]` | the sample library of CONFIG, one Liberty file a corner in its output folder, with the figures of each corner as `name = number` |
| `windowfit bench sample CONFIG --corner C` | every entry of the kit's grids of the sample cells in windowfit and in ngspice: both times, their ratio and the worst error as a share of 5% or 2 ps |
| `windowfit extract CONFIG [--corner C ...]` | the pin classes of the macro of CONFIG and a setup and a hold path deck of each class at each corner, into `build/paths/MACRO/CORNER/`, with the class table, both background crossings of each clock pin, and the time and memory taken |
| `windowfit bench path CONFIG --corner C` | each class's setup deck in windowfit and in ngspice as shares of the 5%-or-2 ps bound, both tools' times, and ngspice's second runs of the cut with every load kept apart and with one more level of fanout |
| `windowfit map LIBERTY DESIGN --top NAME` | Yosys maps DESIGN onto LIBERTY; fails unless every cell is the library's and the mapped netlist is proven equal to the design |
| `windowfit pending check FILE` | fails on a pending row that names an accuracy check instead of a part |

Each deck sent to ngspice passes the topology check first, and a deck that fails it is not run. A corner is named as the kit's sky130_fd_sc_hd Liberty files are (`tt_025C_1v80`), or given as `section:supply:temperature` (`tt:1.2:25`) for a supply the kit ships no library for. Device tables are kept in `$WINDOWFIT_CACHE`, else `$XDG_CACHE_HOME/windowfit`, else `$HOME/.cache/windowfit`, and are never committed; the first run at a corner sweeps them, which takes about 25 s for the two geometries of the inverters.

## Tests

```sh
cmake -S . -B build && cmake --build build -j && ctest --test-dir build --output-on-failure -j "$(nproc)"
```

The unit tests are GoogleTest suites in `tests/unit/`. ctest runs the tests in parallel, so a test that writes files does so in a run folder of its own, under `build/test-runs/` for the command tests. Test decks written by the project are in `tests/cases/`, and deliberate test bugs are patches in `tests/faults/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, next to ngspice-45 and the sky130A kit in `$PDK_ROOT`. `signoff run signoff/windowfit.toml` judges the project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on the pending list.

`signoff/pending` lists every part, cell, corner and fault that is not built yet, and each listed miss of a project test case. An accuracy gate never stands on it. `.ci/run` builds, runs the tests, checks the pending list, characterises the sample library at its three corners, extracts both macros at the same corners, maps a small design onto each library, runs `signoff run` whole, writes the per-corner reports and histograms into `build/reports/`, and prints the list. Each stage prints its time.

ngspice-45 comes with the machine. Debian serves ngspice 44.2 only, so `.ci/run` installs that package when no ngspice is on the path, and the benches and the device sweeps then run on 44.2. The table cache keys tables by the ngspice version line, so tables of the two versions are never mixed.
