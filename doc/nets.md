# Clock nets

`polar.ceff` gives every sink of a clock net that clkbuf_8 drives its delay and slew at the library's thresholds. It reads our written Liberty for the driver's four tables, the thresholds and each sink's receiver capacitance, and takes the pi model and the sinks' two-pole responses from `polar.wire`. `polar.reference` builds our transistor-level deck of the same net, and `polar check` compares the two on every sink of the held-out trees.

## The loop

The driver is a Thevenin source, a saturated ramp that starts at t0 and lasts dt behind a resistance Rd, as in OpenSTA's `dmp_ceff` calculators. Time zero is the driver input's crossing of its input threshold, so the table's delay is the time at which the source into a lumped load crosses the output threshold.

1. Each sink is loaded with its receiver capacitance over the slew window of the edge (below), and `polar.wire` reduces the tree to the pi model at the driver pin and a two-pole response per sink.
2. Rd is fixed once per net and edge from the table around the total capacitance. We fit the source at the grid load just below the total and take the Rd at which that source, into the grid load just above, gives the table's delay and slew there with the least summed square of relative errors. For a ramp behind a resistor this gives the resistor exactly. Rd is then scaled by the driver's calibration factor and held at or below the resistance whose step into the total gives the table's slew there.
3. The pi model is classified (below), and Ceff starts at the total.
4. At each Ceff, dt comes from the table's slew at Ceff and t0 from its delay, both for the source into a lumped Ceff. dt is 0 or above. Where a step's slew is within 1e-6 of the table's or above it, the step is taken, because the slew barely moves with dt there.
5. The new Ceff is the charge that the source delivers into the pi model by the table's delay, over the threshold. The loop stops when Ceff moves by less than 0.1%, and fails naming the net after 50 steps.
6. The pin waveform is the source's response into the pi model, tail included, and the pin delay and slew are read from it. Each sink's waveform is the pin waveform through its two-pole response. Delays run to the sink's input threshold, and slews are between the slew thresholds over the derate.

Every response is a sum of exponentials in closed form. A sink whose pole lies within 1e-6 of a pin pole would make the partial fractions cancel, so it is integrated exactly on a grid of at most 0.1 ps instead. The Elmore-only delay of a sink is the pin delay plus its Elmore delay, reported beside and not gated.

## Receiver load

Our Liberty carries, for each measured input pin and edge, CCS receiver capacitances from the CBCM curve of the state whose pin capacitance it carries. `receiver_capacitance1` is the mean of C(V) from the first slew threshold that the edge crosses to the input threshold, and `receiver_capacitance2` from the input threshold to the second slew threshold. The loop loads each sink with their mean over the slew window, each weighted by its span. A pin with none in the Liberty takes its `rise_capacitance` or `fall_capacitance` and is flagged. The full-swing pin capacitances stay as they are, since signoff checks them as charge over swing.

The receivers' C(V) peaks between about 0.7 and 1.0 V, inside the window. With full-swing capacitances the rising slews of trees with many sinks came out up to 7% fast (design review N2).

## Calibration

clkbuf_8's output stage is a saturated current source over most of the swing, so the Rd that meets the table's slopes makes the pin's tail too slow on resistive trees (design review N1). `polar calibrate --corner tt` reads the reference decks of the tuning trees and picks, for each edge, the factor from 0.30 to 1.50 in steps of 0.05 whose worst per-sink ratio on those trees is least, the nearer to 1 on a tie. It writes `src/polar/data/calibration.toml`, which names its generator and each edge's worst tuning ratio. A driver that the file does not name takes 1. The build does not run `polar calibrate`, so the factors stay fixed until it is run again and the file committed.

The model's form, the receiver window and the scaled Rd, was chosen while looking at the errors of every tree. The factors were chosen on the tuning trees alone.

## Special cases

| Case | What the loop does |
|---|---|
| C_far below 1e-3 of the total, or R C_far below 1e-3 of Rd times the total | lumped load of the total |
| C_near below 1e-3 of the total | one pole with C_near at 0, the pin seeing R / (Rd + R) of a step at once |
| A NaN or negative element of the pi model, a non-positive Rd | error naming the net |
| Ceff, the total or the input slew outside the table | looked up by the table's linear extension, and flagged |
| Table slew at or below a step's | step source, flagged |
| No convergence in 50 steps | error naming the net |

## Reference decks

`polar reference --corner tt` writes one deck per case from `spice/reference.sp` and runs them in parallel, one ngspice process each. A deck holds both edges side by side, each with its own copy of

- clkbuf_8's extracted netlist, driven by the library's `normalized_driver_waveform` at the case's input slew,
- the case's whole RC tree from its SPEF, coupling grounded as in the wire models,
- every sink as its extracted netlist in the state whose capacitance our Liberty carries for that edge, its other inputs tied at that state's levels, its storage nodes set by `.ic`, and its outputs loaded as in the receiver bench.

The maximum step is a fiftieth of our driver table's slew at the total capacitance, and at least 0.05 ps. The run lasts four table delays and slews past the input edge, and twelve of the slowest sink's Elmore delay. Each state's held levels are measured over the run, and a lost level fails the case. The result names each sink's state.

## Cases

The cases of `doc/wires.md` are joined by three families.

| Family | Cases | Rule |
|---|---|---|
| `last_interval` (K1) | `last_interval_a` (tuning), `last_interval_b` (held_out) | input slew at the midpoint of the last input-transition interval of the final grid, and Ceff must land inside the last load interval on both edges |
| `grid_load` (R14) | `grid_load_a` (tuning), `grid_load_b` (held_out) | the rising edge's Ceff must lie within 0.5% of a grid load |

Every other case runs at the corner's reference slew, 50 ps at tt.

The routed fixture of `doc/wires.md` adds the `routed` family. Every net of it that `polar dcalc` times is a held-out case, named after the design and the net (`clock_block_clknet_0_clk`), so A8, the wire playback and the reference decks cover a tree that the flow built.

## Checks

| Check | Where | What |
|---|---|---|
| A8 per sink | `polar check`, `per_sink_held_out_worst_ratio` | every sink and edge of the held-out trees, delay and slew, error over max(5%, 2 ps), at most 1. The tuning trees and the Elmore-only delays are printed beside |
| Refused cases | `polar check`, `cases_refused_by_the_loop` | cases that the loop refuses, none allowed |
| K1 | `polar check`, `last_interval_cases_outside` | the last-interval cases outside the last intervals, none allowed |
| R14 | `polar check`, `grid_load_ceff_share_from_load` | the grid-load cases' rising Ceff from the nearest grid load |
| Build counts | `polar check`, `reference_processes_over_plan`, `reference_tran_runs_over_plan`, `reference_simulated_ns_over_plan` | one deck and one tran per case, each to the stop time of its case |
| Whole chain | `tests/test_ceff.py` | tables of a step and of 20, 50 and 200 ps ramps behind 300 ohm, the pi of 50 fF, 500 ohm and 150 fF, pin and far node within 2% of ngspice |
| Hand figures | `tests/test_ceff.py` | a capacitive load is its own Ceff, a pi with no resistance is its total, one pole after another, merged poles on the grid, the one-resistor net, the sink at the driver node |

## Command

    polar dcalc --corner tt --input-slew 50 [--liberty LIB] [--net NET]... [--csv FILE] DESIGN.spef DESIGN.v

reads a SPEF of one net or of a whole design, as the flow writes it, with the design's flat structural Verilog. It times every net that clkbuf_8 drives into cells of our Liberty, or only the nets that `--net` names, in one process. For each net and edge it prints the total capacitance, pi model and its class, Rd, Ceff, pin delay and slew and flags, then one row per sink and edge with the delay, slew and Elmore-only delay in ps. `--csv` writes the same rows with the net figures on each.

Every other net is skipped, and the last lines count the skipped nets by reason.

| Reason | Example |
|---|---|
| driven by a port | the clock input |
| driven by another cell | a flop's output, a clock gate's GCLK |
| a pin of a cell that our Liberty lacks | a clock tree's dummy inverter |
| a port on the net | a clock output port |
| no driver, more than one driver | |

A net named by `--net` that is not in the SPEF, or that would be skipped, fails naming it and the reason. So does a run that finds no net to time. The SPEF and the Verilog must name the same pins on every timed net, and a cell that the two files give differently fails with both names.

On the routed fixture, 118 nets of which 19 are timed, five runs on one core with the Liberty of the two-core CI build of a clean clone at 35a26ce took 1.03 to 1.64 s after imports, 11.6 to 18.4 nets per second, and 3.4 to 4.5 s wall with the imports. Most of the time after imports goes into the loop's root searches.

## Planted fault

X3 transposes the table lookup. Besides the far-from-diagonal lookups of `tests/test_table.py`, its entry `x3_table_transposed_per_sink` runs `polar check` on the copy, where the transposed driver tables send the held-out trees past the per-sink bound.
