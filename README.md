# POLAR

POLAR (pin-capacitance, order-reduced load, arrival reckoner) is a clock-net delay calculator for the sky130_fd_sc_hd clock driver `clkbuf_8` and six sequential sinks (`dfrtp_4`, `edfxtp_1`, `sdfbbp_1`, `dlxtn_1`, `sdlclkp_2`, `dlclkp_4`). We characterise the driver and the sinks' pins ourselves in ngspice and write them as Liberty. Each clock net's RC tree is then reduced to a pi model at the driver and a two-pole response per sink, and every sink gets its delay and slew. Every number in a written model comes from our own ngspice runs. The kit's Liberty is read for its header and grids, and its tables serve only as the reference that our figures are compared against.

## What is built

The receiver side, the driver's tables, the sinks' clock arcs, the wire models and the effective-capacitance loop are built. We measure the pin capacitance of every input of the driver and the six sinks by charge-based capacitance measurement (CBCM), and the delay and slew tables of the driver and of the sinks' clock arcs on refined grids, and carry them through sign-off in CI. Clock nets are read from SPEF and reduced to wire models, and every sink gets its delay and slew from a Thevenin driver fitted to our tables, checked against our own transistor-level deck of each net.

- Every input pin of the seven cells at the tt corner, on the extracted netlist view, which the written library carries, and on the plain view as a study.
- clkbuf_8's A to X `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` at tt on the extracted view, on the kit's grid with points added where bilinear interpolation misses, and the table lookup `polar.library.table`.
- The sinks' clock arcs at tt on the extracted view, CLK to Q (and Q_N), GATE_N to Q, D to Q through the open latch and CLK to GCLK, each the slowest over its side states, on the kit's grid of the arc with points added as for the driver.
- Each sink's function in Liberty (`ff`, `latch`, `statetable` with `clock_gating_integrated_cell`, `test_cell`), its pins, ranges and area.
- A Yosys mapping test of a small design of our cells with every Liberty that the build writes.
- The Liberty header front end, the ngspice runner, the CBCM bench, the direct reference deck, the AC reference deck, the leakage test and the Liberty writer.
- The SPEF reader and writer, for one net or a whole design with escaped and bused names, 28 clock-tree cases with their Verilog and a tuning and held-out split, the 19 clock nets of a block routed by the OpenROAD flow as further held-out cases, and the Elmore delay, moments, two-pole response and pi model of each net.
- Receiver capacitances of every measured input pin in the written Liberty, which serve our loop and are not a CCS receiver model (`doc/nets.md`, Receiver load), the effective-capacitance loop `polar.net.ceff`, `polar dcalc` for a design's SPEF and structural Verilog as the flow writes them, and one transistor-level reference deck per case.
- The STA layer. OpenSTA times every generated case with our Liberty under dmp_ceff_elmore, dmp_ceff_two_pole and arnoldi, each arc is compared with ours (figure A3), and our SDF of each case is read back by OpenSTA. `polar dcalc --sdf` writes the SDF of a user's nets.
- The playback of OpenSTA's `write_path_spice` deck of every case and every routed clock net, with every sink's delay and slew against ours (figure A1) and whole timed paths to the chosen sinks' outputs against OpenSTA's and our SDF's arrivals (figure A9).
- One signoff bench per written cell, the planted faults X1 to X5, and a swapped `cell_rise` and `cell_fall` of the sink arcs.

The ss corner and the sinks' constraints and reset and set arcs are not built yet. Each stands as a row on `signoff/pending`. `doc/receivers.md` describes the receiver bench and the side state of every pin, `doc/driver.md` the driver's tables and their refinement, `doc/sinks.md` the sinks' clock arcs and the Yosys mapping, `doc/wires.md` the SPEF front end, the cases and the wire models, `doc/nets.md` the loop, the reference decks and the per-sink gate, `doc/sta.md` the STA layer and the SDF, and `doc/playback.md` the playback and its gates.

## Data flow

1. `polar.library.liberty` reads the kit Liberty of the corner (units, thresholds, slew derate, operating conditions, driver waveform, grids) and caches it as JSON under `build/liberty/`.
2. `polar netlists` builds the netlist views with `polar.run.netlist`. `extracted` holds copies of what `signoff extract` writes, and `plain` holds each cell cut from the kit's cell SPICE. The written library is characterised on the extracted view, the netlist that signoff simulates. `polar characterise` reads the copies as they are, so a planted netlist fault in a copy is characterised.
3. `polar.receiver.cbcm` fills `spice/cbcm.sp` for a pin, and `polar.run.ngspice` runs it in a fresh folder under `build/runs/`. One ngspice process carries all states, branches and windows of a pin. The pin level steps across the swing, and the charge of each edge is integrated in the circuit. Every deck declares its trans, and the runner refuses one whose stop time over its maximum step is past its step limit before ngspice starts, and a run whose count of trans differs from the declared one.
4. C(V) is the Savitzky-Golay derivative of Q(V). The pin capacitance of an edge is the integral of C(V) over the swing divided by VDD. `rise_capacitance` and `fall_capacitance` take the greatest over the side states, and the ranges take the least and greatest.
5. `spice/direct.sp` drives the pin with one ramp and integrates its current over the same window, as the reference for gate A5. A copy of the edge-window deck with a leakage resistor is gate A6. `spice/ac.sp` gives ngspice's small-signal capacitance at DC bias, which is compared with the settled C(V) at three levels of each curve. These three run on the extracted view only, and in CI only on the pins of the sample in `src/polar/data/ci_sample.toml`, as does the settled window. The plain view runs the sweep alone, on the same sample. `make study` runs every study on every pin.
6. `polar driver` measures clkbuf_8's tables with `polar.tables.nldm` and `spice/nldm.sp`, one ngspice process per input transition of the kit's grid and of its midpoints, every load in a `.control` loop, and refines the grid. It also sweeps clkbuf_8's output current with the input settled, one DC sweep an edge in `spice/output.sp` (`polar.tables.outputcurrent`).
7. `polar sinks` measures the sinks' clock arcs with `polar.tables.sinks` and `spice/sinks.sp`, one ngspice process per cell, or per part of at most four instances for a cell of more, running every state that it places in each tran, over the doubled grid, and refines each arc's grid as the driver's.
8. `polar.library.libwrite` writes `build/lib/tt/polar_hd__tt_025C_1v80.lib`, with the driver's and the sinks' arcs where no cell of their grids misses the arc bound, and each measured input's receiver capacitances.
9. `polar wires` reads every case of `tests/cases/trees/` and every clkbuf_8 net of the routed designs in `tests/cases/routed/designs.toml` with `polar.net.spef`, reduces it with `polar.net.wire` using the pin capacitances of the written Liberty, and plays the models back against the whole tree in ngspice through `polar.net.rcdeck`, one deck per case and no device models.
10. `polar reference` runs `spice/reference.sp` for every case through `polar.net.reference`, one deck per case with both edges, the driver and every sink as transistor netlists.
11. `polar loop` gives every sink of every case its delay and slew from the written Liberty and clkbuf_8's measured output current, on the whole RC tree (`doc/nets.md`), and stores them for `polar check` and `polar report`.
12. `polar sta` writes each generated case's SDF under `build/sdf/tt/` with `polar.sta.sdf`, and runs `sta/dcalc.tcl` once per case and calculator and `sta/readback.tcl` once per case through `polar.sta.opensta`. Their figures are stored for `polar check` and `polar report`.
13. `polar playback` runs `sta/paths.tcl` once per case, which writes the net's deck with `write_path_spice`, and reads back our SDF of the case. `polar.sta.playback` rewrites each written deck into `spice/playback.sp`, one deck per net with a copy for each clock edge, and runs it in ngspice.
14. `polar report` writes `reports/tt/receivers.md`, `reports/tt/driver.md`, `reports/tt/sinks.md`, `reports/tt/wires.md`, `reports/tt/nets.md`, `reports/tt/sta.md` and `reports/tt/playback.md`. After `make study` it writes the receivers' report to `reports/tt/study/receivers.md`.

## Fresh machine

Set `PDK_ROOT` to the folder that holds `sky130A`, then run

    make lib
    make check

`make lib` creates `.venv`, installs the package with `pip install -e '.[test]'`, and runs `polar netlists`, `polar characterise --corner tt --view extracted --view plain`, `polar driver --corner tt`, `polar sinks --corner tt`, `polar lib --corner tt`, `polar wires --corner tt`, `polar reference --corner tt`, `polar loop --corner tt`, `polar sta --corner tt`, `polar playback --corner tt` and `polar report --corner tt`. It writes the Liberty and the reports above. `make cases` writes the clock-tree cases again from `tests/cases/make_cases.py`, which reads the kit's technology LEF.

`make check` does the same, then runs pytest, `polar check --corner tt` and `signoff run signoff/polar.toml`, and prints `signoff/pending`. CI runs `.ci/run`, which runs `make check` on a clean clone. `polar check` also holds each bench to its planned counts of processes, tran runs and simulated nanoseconds.

`make study` runs the settled window, the leakage copy, the AC reference and the plain view on every pin, and writes `reports/tt/study/receivers.md`. It overwrites the receiver results of the build, and `make check` builds them again on the sample.

After `make lib`, `polar dcalc --corner tt --input-slew PS DESIGN.spef DESIGN.v` times the nets of your own design that clkbuf_8 drives, from the flow's SPEF (one net or the whole design) and structural Verilog. `--net NET` times only the nets named, `--csv FILE` writes the rows, and `--sdf FILE` writes the nets' driver, wire and sink clock arcs as SDF 3.0. The nets it skips are counted by reason (`doc/nets.md`).

`make routed` runs the OpenROAD flow on `tests/cases/routed/` in `build/flow` and copies its SPEF and Verilog into `tests/fixtures/routed/` (`doc/wires.md`).

## Tools and packages

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | `signoff extract` for the extracted view, and the sign-off run |
| OpenSTA (`sta`) | reading the written Liberty within the sign-off run, every case's SPEF and Verilog with our Liberty in `tests/test_cases.py`, and `polar sta` |
| Yosys | reading the written Liberty within the sign-off run, and mapping `tests/cases/designs/` with every written Liberty in `tests/test_yosys.py` |
| sky130A kit under `$PDK_ROOT` | Liberty, cell SPICE, LEF, the technology LEF's wire values and the combined device models |
| OpenROAD flow under `$FLOW_HOME` | `make routed` only, to write the routed fixture again. CI reads the committed files |

The package needs Python 3.11 or later with numpy, scipy, liberty-parser and matplotlib, and pytest for the tests. All of them are served from PyPI, so no substitute is needed.

## Layout

| Path | Contents |
|---|---|
| `src/polar/` | the package (distribution polar-dcalc, import name polar), with only the command line (`cli`, `__main__`) at its top |
| `src/polar/run/` | the kit's files, the corners, the ngspice runner, the netlist views, the deck header and result files, and the gates and run counts that every check shares |
| `src/polar/library/` | the Liberty reader (`liberty`), the table lookup (`table`) and our Liberty writer (`libwrite`) |
| `src/polar/receiver/` | the receiver bench: CBCM, the AC reference, characterisation, the signoff bench, the studies and the receiver gates and report |
| `src/polar/tables/` | the driver's tables and output current, the sinks' clock arcs, and their checks |
| `src/polar/net/` | SPEF and Verilog, the cases, the wire models and their playback, the modal solve, the effective-capacitance loop, the reference decks and the net and wire checks |
| `src/polar/sta/` | OpenSTA's runs and the reader of their output, the SDF writer, the STA comparison and its report, and the playback of the written decks with its gates and report |
| `src/polar/data/` | cell descriptions for the writer, side states for the receiver bench and the sink arcs, the CI sample of the studies, and the cases whose pi playback is a listed miss |
| `spice/` | deck templates with named fields |
| `signoff/` | `polar.toml`, the locked `polar.limits.toml`, and `pending` |
| `lib/` | committed copy of the written Liberty |
| `reports/` | reports per corner, each naming the run that made it |
| `doc/` | engineering notes and the design review table |
| `sta/` | Tcl for OpenSTA, `dcalc.tcl` for the calculators, `readback.tcl` for our SDF, `paths.tcl` for `write_path_spice` and `annotation.tcl` for the cases' test, each sourcing `common.tcl` for the inputs, the design, the clock and the net's pins |
| `tests/` | pytest, with the inputs we write in `tests/cases/`, the clock-tree cases in `tests/cases/trees/`, the routed block's source and flow configuration in `tests/cases/routed/`, the flow's SPEF and Verilog of it in `tests/fixtures/routed/` and the planted faults in `tests/faults/` |
| `Makefile`, `.ci/run` | the build and the CI entry |
| `build/` | everything a run makes, not committed |

The package's folders are listed from lowest to highest. A module imports only from its own folder and the folders listed before it, and the tables folder does not import `polar.receiver.characterise`. `tests/test_layout.py` fails on any other import.

## Sign-off

`signoff run signoff/polar.toml` judges the written Liberty. It reads the library with OpenSTA and Yosys and simulates the cells again on its own extraction. We write no check of our own for what it checks. `signoff/polar.limits.toml` is a locked copy of the specification's part (kind, kit, corner, extracted view, the seven cells). `signoff/polar.toml` adds the written library and a `[[bench]]` per written cell.

Each bench, `a5_CELL`, runs `python -m polar bench a5 CELL`. The Makefile puts the venv first on `PATH` and sets `PYTHONPATH=src`, so that signoff's benches, and a fault's copy of the project, run the copy's own source. It runs the A5 comparison on signoff's own netlist of the cell (`$SIGNOFF_NETLIST`, with `$SIGNOFF_HEADER` for models, temperature and VDD) against the pin capacitances in the written Liberty. A netlist copy or a written value that differs from the signed-off netlist therefore fails on that pin's own value.

The last line of a run is its verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, and it is not a sign-off.

`signoff/pending` holds one row per item not met yet, with its reason.

- Rows under the configuration's name are signoff's own keys, such as `polar:liberty:CELL/tt/present` for each cell not yet written. signoff prints them in its run.
- Rows `brief:ID` are the project's keys, one per part of the requirements not built yet. signoff does not print them, so `make check` prints the file.

A part that lands removes its row in the same change.

Our own gates run in `polar check --corner tt` on what the build has just made. It fails on a miss or a missing result of A5 (CBCM against the direct charge integral), A6 (the leakage test), the AC comparison of the settled C(V), or A4 (median error against the kit's pin capacitances on the extracted view), the driver's and the sink arcs' samples between grid points against their refined tables (worst error over max(2 ps, 5%)), the pi model against the whole tree at the driver pin (the same ratio), every sink's delay and slew against our transistor-level decks of the held-out trees (A8, the same ratio), a case that the loop refuses, the last-interval and grid-load cases away from their intervals and loads, A3 (median error of each arc kind against OpenSTA's dmp_ceff_elmore, and a case whose output under it is refused), our SDF read back by OpenSTA beyond its printed digit, A1 (every sink's delay and slew against the playback of OpenSTA's written deck, on the held-out trees and the routed fixture, the same ratio), A9 (OpenSTA's and our SDF's arrival at each chosen sink's output against the playback, 10%), and when the build ran more ngspice or OpenSTA processes than it plans. The plan is a sweep per pin in each view, a leakage copy per pin and a direct and an AC deck per cell in the extracted view, one process per row of the driver's doubled grid, one process per sink, or per part of a sink of more than four instances, with a tran per point of its doubled grid, and two decks per clock-tree case, one without devices for the wire models and one with them for the reference. OpenSTA runs once per generated case and calculator, and once more to read back the case's SDF. The playback runs one deck per case with a copy of the net for each clock edge, and two OpenSTA processes per case, the written deck and the read back. Its sink instances are held to the plan as well. The plain view's median, the two-pole errors, the tuning trees' per-sink ratio and A1 ratio, the Elmore-only ratios, A3 under dmp_ceff_two_pole and arnoldi, and the playback against our reference deck are printed beside and are not gated.

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project and its build, each under a `[[fault]]` entry in `signoff/polar.toml`, and each must fail the bench or test that it names.

| Fault | Patch | Rebuilds | Must fail |
|---|---|---|---|
| X1, Elmore summing the capacitance upstream | `x1_elmore_upstream.patch` | nothing | `tests/test_wire.py` test of the far sink of `lopsided_a` against its hand figure |
| X2, rise and fall swapped in the Liberty writer | `x2_rise_fall_swapped.patch` | the Liberty | `a5_sdlclkp_2`, whose GATE has the largest rise to fall difference |
| X3, the driver's table read transposed | `x3_table_transposed.patch` | nothing | `tests/test_table.py` lookups far from the diagonal of the committed 5 by 7 table against their hand figures, and in a second entry the per-sink gate of `polar check` |
| X4, a femtofarad written as a picofarad | `x4_femtofarad_as_picofarad.patch` | the Liberty | `a5_clkbuf_8` |
| X5, dfrtp_4 CLK inverter length doubled in the netlist copy | `x5_clk_inverter_length_doubled.patch` | dfrtp_4 and the Liberty | `a5_dfrtp_4` |
| A sink arc's `cell_rise` and `cell_fall` swapped by the writer | `sink_cell_rise_fall_swapped.patch` | the Liberty | signoff's arcs item of dfrtp_4 CLK to Q rise delay |

## Reports

- `reports/tt/receivers.md` gives the pin capacitances of both views beside the kit's, the A4 histogram (also drawn in `receivers_a4.png`), the A5 and AC comparisons, each pin's leakage resistor with both A6 margins, and a build summary with the ngspice process count and wall time. It names the run that made it.
- `reports/tt/driver.md` gives the driver's four tables beside the kit's at each grid point with the error, the median error of each table, the points that refinement added and why, and the run that made it.
- `reports/tt/sinks.md` gives the sink arcs' bench counts and single-core minutes, each arc's final grid, points added and worst sample between grid points, the side states run and how often each was the slowest, the median errors against the kit's tables, and the run that made it.
- `reports/tt/wires.md` gives, per case and sink, the Elmore, two-pole and ngspice delays and slews for the same ramp, each case's pi model with its playback at the driver pin, and the run that made it.
- `reports/tt/nets.md` gives, per case and sink, our delay and slew beside the transistor-level deck's with the error and the Elmore-only error, the worst and median per family and set, each net's Ceff, Rd and pin figures, and the run that made it.
- `reports/tt/sta.md` gives A3 per calculator and arc kind with its histogram, the outputs refused, the arcs where OpenSTA and we part against the transistor-level decks, each driver arc beside the deck's, the SDF read back, and the run that made it.
- `reports/tt/playback.md` gives A1 per family and set, A9 per cell, the figures where the playback and our reference deck differ by more than 1%, per case and sink our, OpenSTA's and the playback's delay and slew with the sink's state, each single path, and the run that made it.
- `build/runs/` holds one folder per ngspice run, with its deck, `.spiceinit`, standard output and standard error.
- `build/signoff/polar/` holds signoff's `report.json` and each tool's script and log. Every sign-off run empties it first.
- `doc/design_review.rst` lists the failing cases of the design review, each with the test that covers it or its pending row.
