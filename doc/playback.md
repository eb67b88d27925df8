# Playback of OpenSTA's path decks

OpenSTA writes a SPICE deck of each clock net with `write_path_spice`, on our Liberty, the case's Verilog and its SPEF. We rewrite that deck, run it in ngspice and compare it with our own figures at every sink's clock pin (A1) and with OpenSTA's arrival at a sink's output (A9). `polar playback` runs it, `polar check` gates it and `polar report` writes `reports/tt/playback.md`.

## Cases

Every case of `tests/cases/trees/` and every clock net of the routed fixture is played back. A routed net is first cut out of the block into a one-net design with the generated cases' names (`drv`, `s1` to `sN`, `clk`, `clk_in`), under `build/playback/tt/cut/`. Its couplings are grounded at full value, as our loop takes them, and each sink's output goes to a port of its own. A case that `polar loop` refused is not played back.

## Written deck

`sta/paths.tcl` runs once per net. It reads our Liberty, the Verilog and the SPEF, checks the net fully annotated, puts the case's input slew on the clock port and writes one path deck with `write_path_spice`, through the clock pin of the sink that our loop puts farthest to that sink's output port. It then prints OpenSTA's arrivals at the outputs of the chosen sinks and the arrival and slew at every pin of the net, under dmp_ceff_elmore.

- The written deck holds the whole net, since OpenSTA instantiates every load pin of a stage as its transistor netlist. So one deck per net gives every sink, and the cost of R18 (one deck per sink, about 1.1 N squared seconds) does not arise.
- `-lib_subckt_file` gets a copy of the extracted netlists in which every transistor line is indented, because 3.1.0 reads a line that starts with `X` as a subcircuit call (error 1605). `-model_file` gets the corner's header lines, by absolute path.
- The written deck prints waveforms over 3 clock periods at 0.1 ps, about 100 s a deck. We keep its stages and drop its sources and its control.

`polar.sta.playback` reads the written deck strictly. A deck that is missing or empty, one without its `.tran`, `.print` or `.end`, and any line that it does not know stop the run with an error that names the net. So do a sink that is not instantiated, a node of a sink pin or output that the stage does not have, and a tie source that a state needs and the deck does not hold.

## Rewritten deck

The rewrite keeps OpenSTA's stage subcircuits, its wire and its tie sources, and builds two copies of the written circuit in one deck, one for each clock edge.

| Part | Written by OpenSTA | Played back |
|---|---|---|
| clock source | a pulse train of 3 periods | our driver waveform of the case's input slew, one edge per copy |
| step | 0.1 ps, 3 periods | 1 ps, to the stop time below |
| output | `.print` of every node | `.meas` of delay and slew at the driver pin, every sink pin and each released output |
| on-path sink | reset tied low, data tied, so its output never switches | released, when it is one of the chosen sinks |
| other sinks | tied as the path needs | the state whose capacitance our Liberty carries, with its stored nodes set by `.ic` |
| zero-ohm resistor | `R` of 0 | a 0 V source |

ngspice raises a zero-ohm resistor to 1e-12 ohm, and `driver_a`'s deck with one found no operating point and ran for 9 minutes without finishing in a local run. So the rewrite shorts it with a 0 V source, as our own reference deck does.

Each copy runs from the start of the driver waveform to SETTLE = 1.25 times the latest of our own sink delays plus twice their slews, and of each released sink's pin delay plus its arc's delay and twice its output slew from our Liberty.

Every stored node and every held input of a state is measured for its least and greatest level over the run. A level that strays by more than a tenth of VDD from the state stops the run with an error that names the case, the sink and the copy. The state of every sink, in each copy, is stored with its figures.

## Chosen sinks and released states

The whole-path gate runs on a fixed choice in each net, the sink that our loop puts farthest (by rising delay), the nearest, and then the first sink of each cell not yet chosen.

A chosen sink is released into the first state of its clock arc in `src/polar/data/arcs.toml` that makes its output rise. Its tie sources take that state's levels and its stored nodes that state's initial values. So a flop or a clock gate switches on the clock's rise, in the rise copy, and the latch on the fall, in the fall copy. A clkbuf_8 that loads a routed net has a free state, and its output follows its input.

The released sinks stay in the A1 copies, in the state of their arc rather than their Liberty state. A separate pair of copies for the paths doubled the cost. In a local run the release moved an A1 figure by at most 0.06%, on `lopsided_a`'s rising slew at `s3/CLK` (design review R34).

## Figures

| Figure | From | To |
|---|---|---|
| sink delay | driver input at the input threshold | sink pin at the input threshold |
| sink slew | sink pin between the slew thresholds, over the derate | |
| path delay | clock port at the input threshold | released output at the output threshold, rising |
| path slew | released output between the slew thresholds, over the derate | |

OpenSTA's figures come from the same run of `sta/paths.tcl`. Its sink delay is the arrival at the sink pin less the arrival at the driver input, and its path delay is the arrival at the released output. Our SDF of the case is read back by `sta/readback.tcl`, as in the STA layer, with no SPEF. Where the clock's fall launches the path, the clock's fall at 1000 ps is taken off both arrivals.

## Gates

| Gate | Compares | Limit |
|---|---|---|
| `a1_held_out_worst_ratio` | `polar loop` against the playback at every sink pin of the held-out trees and the routed fixture, delay and slew of both edges, error over max(5%, 2 ps) | 1 |
| `a9_opensta_worst_error` | OpenSTA's arrival at each released output against the playback | 10% |
| `a9_readback_worst_error` | our SDF read back by OpenSTA, the same | 10% |
| `playback_*_over_plan` | processes, tran runs, simulated nanoseconds and sink instances past the plan | 0 |

The tuning trees' A1 ratio is printed beside, not gated. The playback is also compared with our reference deck of the same case, which is the same circuit built by our own program. The report lists every figure where the two differ by more than 1%.

## Results

These come from the two-core CI run of a clean clone at d551011, and `reports/tt/playback.md` gives them per family, per cell and per sink.

| Figure | Worst | At |
|---|---|---|
| A1, held-out trees and routed fixture | 0.990 of the bound | `clock_block_clknet_2_0__leaf_clk_regs`, rising slew at `g_enable[3].g_next.u_ff/CLK` |
| A1, tuning trees (not gated) | 0.951 | `spine_c`, rising slew at `s12/CLK` |
| A9, OpenSTA | 4.35% | `shielded_c`, `s14` to GCLK, a dlclkp_4 |
| A9, our SDF read back | 5.49% | `shielded_f`, `s1` to Q, a dlxtn_1 |
| Playback against our reference deck | 0.115% | `resistor_b`, rising slew at `s1/GATE_N`, and no figure of 1292 past 1% |

The A1 worst sits where the per-sink gate against our own reference deck has its worst too, 0.9825 in the same run, so the margin is the loop's and not the playback's.

The playback took 13.2 single-core minutes in that run (401 s of wall time on 2 workers), in 47 ngspice processes of one tran each with 646 sink instances, and 94 OpenSTA processes. That is past the budget of about 7, and stands on `signoff/pending` as `brief:playback-budget`. `last_interval_a` took 1.8 of the minutes, with 5.3 ns to simulate at the 1 ps step, the six shielded cases 4.0 and the 19 routed nets 1.8. The whole CI run took 2115 s.
