# rectgen

rectgen generates the power front end of an inductively powered implant receiver on IHP SG13G2, built from sg13_hv devices only. The block is a full-wave rectifier in which two NMOS switches, gate cross-coupled, connect each coil terminal to ground, and two diode-connected PMOS transistors carry each terminal to the output. RF limiters on both inputs keep every device at or below the 3.3 V drain-source rating of the hv devices, and a DC limiter across the output clamps VOUT. A Tcl sizing engine chooses the finger counts from device tables swept in ngspice and writes the netlist and a Magic script that tiles hand-drawn leaf cells into the layout. The reservoir capacitor is off chip.

| port | direction | description |
|---|---|---|
| RFP | input | coil terminal, positive |
| RFN | input | coil terminal, negative |
| VOUT | output | rectified output, to the off-chip reservoir and the load |
| VSS | ground | substrate and ground |

## What is built

The leaf cells and their test cells are what is built now. Each test cell in layout/test places one leaf finger inside a closed guard ring made of the ring segments, and the configuration signoff/leaves.toml signs the test cells off. The tiled rectifier configurations follow as the engine is written.

## Tools

The following must be on PATH:

- magic, klayout, ngspice and netgen
- tclsh with tcltest
- GNU make
- signoff, the sign-off command

The kit ihp-sg13g2 is read from $PDK_ROOT, which defaults to /opt/pdk.

## Use

| command | action |
|---|---|
| `make` | builds the GDS of every test cell under build/gds and signs off the default configuration, for now the leaves |
| `make test` | runs the tcltest suite, which closes with the line `N passed, N failed` |
| `make check` | runs the guard-ring check on every test cell |
| `make gds` | builds the GDS of every test cell only, with Magic's log in build/log |
| `make signoff` | runs `signoff run signoff/leaves.toml` on the built GDS |
| `make clean` | removes build/ |

The last line of a signoff run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and SIGNOFF FAIL or SIGNOFF ERROR fails the build. The report of each run is kept in build/signoff/NAME/.

The test suite runs each tests/*.test file in a process of its own. A test that is skipped counts as failed. A failing test named on signoff/pending by a row `rectgen:test:NAME` is reported as a known miss and does not fail the suite, and such a row whose test passes fails it until the row is removed.

CI runs `bash .ci/run`, which installs the Debian packages that the project uses, runs the tests, builds every layout and runs signoff on each configuration, and prints signoff/pending at the end.

## Folders

| folder | contents |
|---|---|
| layout/leaf | the hand-drawn Magic leaf cells |
| layout/test | the test cells that hold each finger inside its guard ring, with their schematics |
| benches | ngspice decks |
| engine | the generator's Tcl code: the leaf table reader and the Magic runner |
| checks | the project's own layout checks, for now the guard-ring check |
| signoff | the signoff configurations, the locked limits and the pending list |
| tests | tcltest files, with the inputs written for them under tests/cases |
| doc | the leaf cells and the design review |
