# rectgen

rectgen generates the power front end of an inductively powered implant receiver on IHP SG13G2, built from sg13_hv devices only. The block is a full-wave rectifier in which two NMOS switches, gate cross-coupled, connect each coil terminal to ground, and two diode-connected PMOS transistors carry each terminal to the output. A DC limiter across VOUT and an RF limiter from each input to VSS, all three from one hand-drawn limiter cell, keep every device at or below the 3.3 V rating of the hv devices at the top of the input range (doc/limiters.rst). The reservoir capacitor is off chip. The sizing engine chooses the finger counts and the limiters of each configuration and writes its netlist, its predicted figures and the Magic script of its layout. implant-6m78 is built from the engine's sizes: its netlist, its layout tiled in Magic from hand-drawn leaf cells, its reduced extraction and its sign-off at the three corners of the specification and one crossing of process, temperature and passives. bench-1m is sized and simulated on its schematic and is not laid out yet. The engine refuses tag-13m56, since no option of the limiter cell keeps both its leakage and its clamp within their bounds. signoff/pending lists every figure, view and fault that is still open.

| port | direction | description |
|---|---|---|
| RFP | input | coil terminal, positive |
| RFN | input | coil terminal, negative |
| VOUT | output | rectified output, to the off-chip reservoir and the load |
| VSS | ground | substrate and ground |

## What is built

The leaf cells and their test cells are signed off alone by `signoff/leaves.toml`. `bin/rectgen size configs/NAME` sizes a configuration (doc/sizing.rst). It derives the feasibility bounds, searches the finger counts for the highest efficiency that meets the target output at the worst corner within the area limit and a simulation budget, or for the highest output where none does, and writes build/NAME/sizes.tcl, the netlist written from those sizes alone, predicted.csv, report.txt, the benches with the configuration's cell, and the Magic script from which the layout is tiled through `layout/tile.tcl` (doc/rectifier_layout.rst). implant-6m78 is the configuration that is laid out. `signoff/implant-6m78.toml` signs it off at tt, ss_cold, ff_hot and ss_cold_bcs (ss, -40 C, bcs passives) with the benches `benches/steady.sp` and `benches/settle.sp` and the limiter benches `benches/limit.sp`, `benches/clamp.sp` and `benches/inputs.sp` (doc/benches.rst). Beside the rows of the specification it holds the project's own rows clamp_bound, input_clamp and limit_steady_state. The benches run on the project's reduced extraction, which `extract/extract.tcl` and `extract/reduce.tcl` make from Magic's R and C extraction of the layout (doc/extraction.rst), and a second simulation holds it against Magic's full netlist. The project's own checks hold the guard rings, the conduction-path resistance and the reduced extraction to the layout and the schematic, and the corners that a signoff configuration adds to the locked ones, and a corner summary gives the least and greatest value of each row of a signoff run with its margin.

The configurations in `configs/` are read in engineering units, and the device tables are swept in ngspice from one hv finger of each kind, connected as the block connects it, at every process corner of the kit and at -40, 27 and 85 C (doc/device_tables.rst). `signoff/tag-13m56.toml` names the engine's schematic of tag-13m56 and no layout. Since the engine refuses tag-13m56, that schematic is not written and the configuration stands on signoff/pending.

## Results

Each signoff run writes its report to build/signoff/NAME/. The figures of every row at every corner are in build/signoff/NAME/spec/values.csv, one value a line, and build/signoff/NAME/spec/table.md gives each row with its limit, its worst value and corner, its least and greatest values and its status. `make signoff` and each signoff run in CI print that table.

## Tools

The following must be on PATH:

- magic, klayout, ngspice and netgen
- tclsh with tcltest
- GNU make
- patch, with which signoff plants the faults of tests/faults
- signoff, the sign-off command

The kit ihp-sg13g2 is read from $PDK_ROOT, which defaults to /opt/pdk.

## Use

| command | action |
|---|---|
| `make` | builds the device tables, sizes every configuration that the engine does not refuse, builds the layout and reduced extraction of implant-6m78 and the GDS of every test cell, then signs off implant-6m78 |
| `make tables` | sweeps the device tables that are missing or out of date into build/tables |
| `make test` | builds the device tables, the netlists of the sized configurations, the leaf signoff run and the test bridge that the tests read, then runs the tcltest suite, which closes with the line `N passed, N failed`; `tclsh tests/all.tcl -only NAME.test` runs one file |
| `make check` | runs the guard-ring check on every test cell and rectifier, with Magic's flattened copies in build/check, and holds each corner that a signoff configuration adds to the locked supply and parameters |
| `make gds` | builds the GDS of every test cell and rectifier only, with Magic's logs in build/log |
| `make netlists` | runs `bin/rectgen size` on implant-6m78 and bench-1m, the configurations that the engine does not refuse, which writes its files under build/CONFIG |
| `make bridge` | builds the test bridge under build/bridge, the hand-sized first bridge of 2 x 100 PMOS and 2 x 25 NMOS fingers of tests/cases/sizes/bridge_100_25.tcl, on which the tests of the layout checks run |
| `make extracted` | extracts every rectifier with Magic and writes its reduced netlist to build/extracted |
| `make signoff` | runs `signoff run signoff/$(CONFIG).toml`, CONFIG being implant-6m78 unless given, and prints its corner table |
| `make summary` | prints the least, greatest and typical value of each row of the last signoff run of CONFIG with its margin to the limit, and writes build/summary/CONFIG.csv (doc/corner_summary.rst) |
| `make predict` | compares the output voltage and efficiency that the sizing engine predicted for CONFIG, build/CONFIG/predicted.csv, with the last signoff run at each corner, and fails on an error beyond 10 % that signoff/pending does not list as `rectgen:predict:CONFIG:FIGURE:CORNER`, or on such a row whose figure is within it |
| `make signoff-leaves` | runs `signoff run signoff/leaves.toml` on the test cells |
| `make path-resistance` | prints the resistance from each port to every terminal of each transistor in Magic's full netlist of CONFIG, written by `signoff extract` to build/full, holds its fingers to the schematic, and fails where a conduction path exceeds 2 ohm |
| `make reduction` | holds the reduced netlist of CONFIG to its checksum, and the reduced and the full netlist to the schematic and to each other in structure, wiring resistance and capacitance, then runs the steady bench at ss_cold on both in build/reduction, prints both, and fails where they differ by more than 2 mV, 0.3 points of efficiency or 10 % of ripple or where either drifts past the steady_state row. The wiring is held within 0.5 % to Magic's full netlist of the extraction that the reduction was made from, and within 3 % to signoff's, where a terminal beyond it fails unless signoff/pending lists it as `rectgen:reduction:CONFIG:ROLE:TERMINAL` |
| `make clean` | removes build/ |

The generator's command is `bin/rectgen`.

| command | action |
|---|---|
| `bin/rectgen tables [--jobs N]` | sweeps the device tables, N runs at a time, the number of cores unless given |
| `bin/rectgen lookup --device nmos_switch --corner C --temp T --vgs V --vds V` | prints `id_a = VALUE`, the drain current of one NMOS finger |
| `bin/rectgen lookup --device pmos_diode --corner C --temp T --vsd V` | prints `id_a = VALUE`, the source current of one PMOS finger, and likewise for pmos_stack and limiter_stack |
| `bin/rectgen lookup --device pmos_diode --corner C --temp T --id A` | prints `vsd_v = VALUE`, the forward drop of one PMOS finger at that current, and likewise for pmos_stack and limiter_stack |
| `bin/rectgen lookup --device limiter_sense --corner C --temp T --vgs V` | prints `id_a = VALUE`, the drain current of the limiter's sense NMOS, and likewise for limiter_mirror |
| `bin/rectgen lookup --device limiter_mirror --corner C --temp T --id A` | prints `vgs_v = VALUE`, the gate voltage of the diode-connected mirror NMOS at that current, and likewise for limiter_sense |
| `bin/rectgen size FILE ?--out FOLDER?` | sizes a configuration, writes its files into build/NAME or FOLDER and prints the verdict |
| `bin/rectgen predict FILE --sizes FILE` | prints `CORNER FIGURE = VALUE` for vout_v, pce_pct, ripple_mv and t90_us of a size table at tt, ss_cold and ff_hot |
| `bin/rectgen config FILE` | reads a configuration and prints its fields with their units in engineering form, as `carrier = 6.78 MHz` |
| `bin/rectgen help ?COMMAND?` | prints the usage, or the usage of one command; `--help` after a command does the same |

Voltages are in volts, currents in amperes and temperatures in degrees Celsius, each a plain number without a unit. Every option is checked before any work starts. rectgen exits with 0 on success, with 2 when the command line does not parse and with 1 when a value is refused or the command fails.

The last line of a signoff run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and SIGNOFF FAIL or SIGNOFF ERROR fails the build. The report of each run is kept in build/signoff/NAME/.

The test suite runs each tests/*.test file in a process of its own. A test that is skipped counts as failed. A failing test named on signoff/pending by a row `rectgen:test:NAME` is reported as a known miss and does not fail the suite, and such a row whose test passes fails it until the row is removed.

CI runs `bash .ci/run`, which installs the Debian packages that the project uses, builds every layout, netlist, reduced extraction and device table, runs signoff on the leaves, runs the tests, runs `make check`, runs signoff on implant-6m78 and holds the engine's predictions to it, prints the conduction-path resistance of implant-6m78 and the second simulation of its reduced netlist, and prints signoff/pending at the end. After each signoff run it prints the corner table of that run and the project's corner summary. It prints the time of each step and of the whole run.

## Folders

| folder | contents |
|---|---|
| layout/leaf | the hand-drawn Magic leaf cells |
| layout/test | the test cells that hold each finger and the limiter inside their guard rings, with their schematics |
| layout | the tiler tile.tcl and the GDS writer of the test cells |
| extract | Magic's R and C extraction script extract.tcl, the reducer reduce.tcl, and the star-mesh eliminator and SPICE line joiner that the reducer shares with the checks |
| configs | one file for each configuration, with carrier, load, amplitude, source resistance, reservoir and target output in engineering units |
| bin | the command rectgen |
| benches | ngspice decks, with the sweep decks of the device tables under benches/devices |
| engine | the generator's Tcl code: the configuration, corner, leaf, size table and limits readers, the device tables, the sizing relations, search and writers, the strap model and floorplan, the netlist writer, the ngspice and Magic runners |
| checks | the project's own checks: the guard-ring check, the check of added corners, the conduction-path resistance, the second simulation of the reduced extraction, the corner summary and the prediction check |
| signoff | the signoff configurations, the locked limits and the pending list |
| tests | tcltest files, with the inputs written for them under tests/cases, the files taken from signoff runs under tests/fixtures and the planted faults under tests/faults |
| doc | the leaf cells, the rectifier layout, the sizing engine, the limiters, the benches, the reduced extraction, the corner summary, the device tables, the simulation budget and the design review |

Everything that is built goes under build/, which `make clean` removes.

| folder | contents |
|---|---|
| build/CONFIG | the engine's files of each configuration, and the tiler's Magic hierarchy (mag/) of one that is laid out |
| build/bridge | the test bridge with its extractions |
| build/gds | the GDS of every test cell and rectifier |
| build/log | Magic's log of each GDS, tiling and extraction, and of each signoff run in CI |
| build/extracted | the reduced netlist of each rectifier, with Magic's extraction of it under work/ |
| build/full | Magic's full R and C netlist of each rectifier, written by `signoff extract` |
| build/check | the flattened layouts that the guard-ring check reads |
| build/summary | the corner summary of each configuration |
| build/reduction | the ngspice runs of the second simulation |
| build/tables | the device tables |
| build/signoff/NAME | the report of each signoff run, with the corner table under spec/ |
| build/tests, build/benches | the run folders of the test suite |
