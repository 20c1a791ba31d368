# rectgen

rectgen generates the power front end of an inductively powered implant receiver on IHP SG13G2, built from sg13_hv devices only. The block is a full-wave rectifier in which two NMOS switches, gate cross-coupled, connect each coil terminal to ground, and two diode-connected PMOS transistors carry each terminal to the output. The reservoir capacitor is off chip. The bridge of implant-6m78 is built: its netlist, its layout tiled in Magic from hand-drawn leaf cells, its reduced extraction and its sign-off at three corners. The RF limiters on both inputs, which are to hold every device at or below the 3.3 V drain-source rating of the hv devices, the DC limiter across VOUT, the sizing engine that is to choose the finger counts, and the configurations tag-13m56 and bench-1m are not built yet. signoff/pending lists them with every other figure, view and fault that is still open.

| port | direction | description |
|---|---|---|
| RFP | input | coil terminal, positive |
| RFN | input | coil terminal, negative |
| VOUT | output | rectified output, to the off-chip reservoir and the load |
| VSS | ground | substrate and ground |

## What is built

The leaf cells and their test cells are signed off alone by `signoff/leaves.toml`. The first tiled bridge is implant-6m78. Its size table `sizes/implant-6m78.tcl`, worked out in doc/implant_6m78_sizing.rst, gives the finger counts, widths, lengths and strap widths. `engine/netlist.tcl` writes its netlist from that table alone, and the Magic script `layout/tile.tcl` tiles the leaf cells into its layout. `signoff/implant-6m78.toml` signs it off at tt, ss_cold and ff_hot with the benches `benches/steady.sp` and `benches/settle.sp`. The benches run on the project's reduced extraction, which `extract/extract.tcl` and `extract/reduce.tcl` make from Magic's R and C extraction of the layout (doc/extraction.rst), and a second simulation holds it against Magic's full netlist. The project's own checks hold the guard rings, the conduction-path resistance and the reduced extraction to the layout and the schematic, and a corner summary gives the least and greatest value of each row of a signoff run with its margin.

The configurations in `configs/` are read in engineering units, and the device tables are swept in ngspice from one hv finger of each kind, connected as the block connects it, at every process corner of the kit and at -40, 27 and 85 C (doc/device_tables.rst). The sizing relations that are to write the size table from a configuration do not exist yet.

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
| `make` | builds the device tables, the netlist, layout and reduced extraction of implant-6m78 and the GDS of every test cell, then signs off implant-6m78 |
| `make tables` | sweeps the device tables that are missing or out of date into build/tables |
| `make test` | builds the device tables and the leaf signoff run that the tests read, then runs the tcltest suite, which closes with the line `N passed, N failed`; `tclsh tests/all.tcl -only NAME.test` runs one file |
| `make check` | runs the guard-ring check on every test cell and rectifier, with Magic's flattened copies in build/check |
| `make gds` | builds the GDS of every test cell and rectifier only, with Magic's logs in build/log |
| `make netlists` | writes the netlist of every configuration that has a size table under build/CONFIG, which is implant-6m78 alone so far |
| `make extracted` | extracts every rectifier with Magic and writes its reduced netlist to build/extracted |
| `make signoff` | runs `signoff run signoff/$(CONFIG).toml`, CONFIG being implant-6m78 unless given, and prints its corner table |
| `make summary` | prints the least, greatest and typical value of each row of the last signoff run of CONFIG with its margin to the limit, and writes build/summary/CONFIG.csv (doc/corner_summary.rst) |
| `make predict` | compares the output voltage and efficiency that the sizing engine predicted for CONFIG, build/CONFIG/predicted.csv, with the last signoff run at each corner, and fails on an error beyond 10 % that signoff/pending does not list as `rectgen:predict:CONFIG:FIGURE:CORNER`, or on such a row whose figure is within it |
| `make signoff-leaves` | runs `signoff run signoff/leaves.toml` on the test cells |
| `make path-resistance` | prints the resistance from each port to every terminal of each transistor in Magic's full netlist of CONFIG, written by `signoff extract` to build/full, holds its fingers to the schematic, and fails where a conduction path exceeds 2 ohm |
| `make reduction` | holds the reduced netlist of CONFIG to its checksum, and the reduced and the full netlist to the schematic and to each other in structure, wiring resistance and capacitance, then runs the steady bench at ss_cold on both in build/reduction, prints both, and fails where they differ by more than 2 mV, 0.3 points of efficiency or 10 % of ripple or where either drifts past the steady_state row |
| `make clean` | removes build/ |

The generator's command is `bin/rectgen`.

| command | action |
|---|---|
| `bin/rectgen tables [--jobs N]` | sweeps the device tables, N runs at a time, the number of cores unless given |
| `bin/rectgen lookup --device nmos_switch --corner C --temp T --vgs V --vds V` | prints `id_a = VALUE`, the drain current of one NMOS finger |
| `bin/rectgen lookup --device pmos_diode --corner C --temp T --vsd V` | prints `id_a = VALUE`, the source current of one PMOS finger, and likewise for pmos_stack |
| `bin/rectgen lookup --device pmos_diode --corner C --temp T --id A` | prints `vsd_v = VALUE`, the forward drop of one PMOS finger at that current |
| `bin/rectgen config FILE` | reads a configuration and prints its fields with their units in engineering form, as `carrier = 6.78 MHz` |
| `bin/rectgen help ?COMMAND?` | prints the usage, or the usage of one command; `--help` after a command does the same |

Voltages are in volts, currents in amperes and temperatures in degrees Celsius, each a plain number without a unit. Every option is checked before any work starts. rectgen exits with 0 on success, with 2 when the command line does not parse and with 1 when a value is refused or the command fails.

The last line of a signoff run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and SIGNOFF FAIL or SIGNOFF ERROR fails the build. The report of each run is kept in build/signoff/NAME/.

The test suite runs each tests/*.test file in a process of its own. A test that is skipped counts as failed. A failing test named on signoff/pending by a row `rectgen:test:NAME` is reported as a known miss and does not fail the suite, and such a row whose test passes fails it until the row is removed.

CI runs `bash .ci/run`, which installs the Debian packages that the project uses, builds every layout, netlist, reduced extraction and device table, runs signoff on the leaves, runs the tests, runs `make check`, runs signoff on implant-6m78, prints the conduction-path resistance of implant-6m78 and the second simulation of its reduced netlist, and prints signoff/pending at the end. After each signoff run it prints the corner table of that run and the project's corner summary. It prints the time of each step and of the whole run.

## Folders

| folder | contents |
|---|---|
| layout/leaf | the hand-drawn Magic leaf cells |
| layout/test | the test cells that hold each finger inside its guard ring, with their schematics |
| layout | the tiler tile.tcl and the GDS writer of the test cells |
| extract | Magic's R and C extraction script extract.tcl, the reducer reduce.tcl, and the star-mesh eliminator and SPICE line joiner that the reducer shares with the checks |
| configs | one file for each configuration, with carrier, load, amplitude, source resistance, reservoir and target output in engineering units |
| bin | the command rectgen |
| sizes | the size table of each configuration, worked out in doc/ until the engine writes it |
| benches | ngspice decks, with the sweep decks of the device tables under benches/devices |
| engine | the generator's Tcl code: the configuration, corner, leaf, size table and netlist readers, the device tables, the netlist writer, the ngspice and Magic runners |
| checks | the project's own checks: the guard-ring check, the conduction-path resistance, the second simulation of the reduced extraction, the corner summary and the prediction check |
| signoff | the signoff configurations, the locked limits and the pending list |
| tests | tcltest files, with the inputs written for them under tests/cases, the files taken from signoff runs under tests/fixtures and the planted faults under tests/faults |
| doc | the leaf cells, the rectifier layout, the sizing of implant-6m78, the benches, the reduced extraction, the corner summary, the device tables, the simulation budget and the design review |

Everything that is built goes under build/, which `make clean` removes.

| folder | contents |
|---|---|
| build/CONFIG | the size table, the schematic netlist and the tiler's Magic hierarchy (mag/) of each configuration |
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
