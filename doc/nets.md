# Clock nets

`polar.net.ceff` gives every sink of a clock net that clkbuf_8 drives its delay and slew at the library's thresholds. It reads our written Liberty for the driver's four tables, the thresholds and each sink's receiver capacitance, takes the pi model from `polar.net.wire`, and solves the whole RC tree with `polar.net.modal`. `polar.net.reference` builds our transistor-level deck of the same net, and `polar check` compares the two on every sink of the held-out trees.

## The driver

The driver is clkbuf_8's static output current with its input settled, measured by `polar driver` in one DC sweep a corner of the extracted netlist (`spice/output.sp`, 101 points an edge, stored as `build/results/CORNER/driver/output_current.json`). We cut it into straight pieces that meet at 10, 20, ... 80, 85, 90, 95 and 98% of the swing, with the last piece ending at 0 A on the rail. Each piece is a linear source, a target behind a resistance, so the tree stays a linear system within a piece.

A lumped load C behind that current takes C times a fixed time per farad between two fractions of the swing. The table's slew at C is then met exactly when the pin also carries an apparent capacitance of the driver's own, the table's slew over that time less C. It holds the drain and overlap capacitance at the pin, and at small loads also the time that the input and the first stage still take to settle. On the grid loads of our tt Liberty at 50 ps it runs from 15.4 fF (rise) and 25.7 fF (fall) at the smallest load to 7.0 and 9.7 fF at the largest, in a local run of `ceff.output_capacitance` on this change's build.

Time zero is the driver input's crossing of its input threshold. The source starts so that a lumped Ceff1 crosses the output threshold at the table's delay there. That is where the driver itself starts to move, so a driver that is exactly a current and a capacitance gives its exact waveform into any load.

## The loop

1. Each sink is loaded with its receiver capacitance over the slew window of the edge (below), and `polar.net.wire` reduces the tree to its pi model at the driver pin.
2. Rd is fixed once per net and edge from the table around the total capacitance, as the resistance of the one Thevenin ramp that best meets the table at the grid loads on either side. It classifies the pi (below) and sets the merge floor of the tree, and it takes no part in the waveforms.
3. Ceff1 starts at the total. At each Ceff1 the source starts where a lumped Ceff1 with its apparent capacitance crosses the output threshold at the table's delay, drives the pi from rest, and the new Ceff1 is the pi's charge at the table's delay over the threshold. The loop stops when Ceff1 moves by less than 0.1%, and fails naming the net after 50 steps.
4. The same source drives the whole tree, the apparent capacitance at the pin. The pin delay is the tree's own crossing of the output threshold, and every crossing of the pin and of each sink is read from this waveform.
5. Ceff2 is the charge that the tree takes from the pin's delay crossing to the later slew threshold of the edge (`slew_upper` rising, `slew_lower` falling), over that span of the swing. It is reported and flagged where it is below Ceff1 or beyond the table. The tail resistance that we report is the measured current's resistance to the rail at the output threshold.

Each piece of the source is solved on the whole tree from the state that the last one left, by the tree's modal decomposition. Branches below 1e-6 of Rd are merged into their parent, and nodes below 1e-9 of the total capacitance are removed by Kron reduction and follow the others. Each node's voltage is a sum of exponentials within a piece, and each crossing is bracketed on samples and found by root search, with no time grid. `polar loop` solves every case once a build, stores both edges in `build/results/CORNER/loop/`, and `polar check` and `polar report` read them. In the two-core CI run of a clean clone at bc9cf71 it took 42.3 s of process time over the 47 cases on 2 workers (21.3 s wall), 5.1 s for `last_interval_a`, the largest, and 4.4 s for the 19 routed nets together.

Two figures are reported beside and not gated. The Elmore-only delay of a sink is the pin delay plus its Elmore delay. The two-pole figure drives the sink's two-pole response by the saturated ramp that has the pin's delay and slew.

## Receiver load
Our Liberty carries, for each measured input pin and edge, receiver capacitances from the CBCM curve of the state whose pin capacitance it carries. `receiver_capacitance1` is the mean of C(V) from the first slew threshold that the edge crosses to the input threshold, and `receiver_capacitance2` from the input threshold to the second slew threshold. Each mean is the charge difference between two edges that start from settled levels at the ends of its window. It is not the charge that one full input edge draws while it crosses the window, which is what a CCS receiver model in a timer takes it for. Against that charge the written figures miss the A5 bound on most pins, so they are not for a timer's CCS receiver model. The loop loads each sink with their mean over the slew window, each weighted by its span. A pin with none in the Liberty takes its `rise_capacitance` or `fall_capacitance` and is flagged. The full-swing pin capacitances stay as they are, since signoff checks them as charge over swing.

The receivers' C(V) peaks between about 0.7 and 1.0 V, inside the window. With full-swing capacitances the rising slews of trees with many sinks came out up to 7% fast (design review N2).

## How the form was chosen

The first loop scaled Rd by a factor per edge, chosen on the tuning trees by `polar calibrate`. Held-out trees kept outside the repository showed the pin slews 15 to 29% off under strong shielding, so we built the plan's two effective capacitances with a tail resistance from the tree's delay crossing. On the tuning trees that tail left the pin slews 15 to 20% slow on `spine_c` and 25 to 42% slow on the shielded ones (design review R22). The DC sweep showed the driver to be a current source through the middle of the swing, and the measured current with its apparent capacitance brought every tuning tree within the bound. The factors and `polar calibrate` are gone.

We chose the form on the tuning trees, but the held-out trees' errors were printed in the same runs, so they were seen while choosing.

## Special cases

| Case | What the loop does |
|---|---|
| C_far below 1e-3 of the total, or R C_far below 1e-3 of Rd times the total | the Ceff1 iteration sees a lumped load of the total |
| C_near below 1e-3 of the total | the Ceff1 iteration sees C_near at 0 |
| A NaN or negative element of the pi model, a non-positive Rd | error naming the net |
| Ceff1, Ceff2, the total or the input slew outside the table | looked up by the table's linear extension, and flagged |
| Ceff2 below Ceff1 | flagged |
| A table slew below the measured current's time for the load | error naming the net, since the driver would need a negative capacitance |
| An output current that does not fall towards the rail | error naming the file or the net |
| No convergence in 50 steps | error naming the net |

## Reference decks

`polar reference --corner tt` writes one deck per case from `spice/reference.sp` and runs them in parallel, one ngspice process each. A deck holds both edges side by side, each with its own copy of

- clkbuf_8's extracted netlist, driven by the library's `normalized_driver_waveform` at the case's input slew,
- the case's whole RC tree from its SPEF, coupling grounded as in the wire models,
- every sink as its extracted netlist in the state whose capacitance our Liberty carries for that edge, its other inputs tied at that state's levels, its storage nodes set by `.ic`, and its outputs loaded as in the receiver bench.

The maximum step is a fiftieth of our driver table's slew at the total capacitance, and at least 0.05 ps. The run lasts four table delays and slews past the input edge, and twelve of the slowest sink's Elmore delay. Each state's held levels are measured over the run, and a lost level fails the case. The result names each sink's state.

## Cases

The cases of `doc/wires.md` are joined by these families.

| Family | Cases | Rule |
|---|---|---|
| `last_interval` (K1) | `last_interval_a` (tuning), `last_interval_b` (held_out) | input slew at the midpoint of the last input-transition interval of the final grid, and Ceff must land inside the last load interval on both edges |
| `grid_load` (R14) | `grid_load_a` (tuning), `grid_load_b` (held_out) | the rising edge's Ceff1 must lie within 0.5% of a grid load |
| `shielded` | `shielded_a`, `shielded_c`, `shielded_e` (tuning), `shielded_b`, `shielded_d`, `shielded_f` (held_out) | a long spine with a sink near the driver, a lopsided tree with a heavy far cluster and a random tree at the end of a long trunk, two of each. At least 60% of the capacitance sits behind 1 kohm or more, a sink within 300 ohm of the driver, and 2 to 5 kohm of wire in all, which the generator checks. Ceff1 must fall below 0.4 of the total on at least one edge |

Every other case runs at the corner's reference slew, 50 ps at tt.

The routed fixture of `doc/wires.md` adds the `routed` family. Every net of it that `polar dcalc` times is a held-out case, named after the design and the net (`clock_block_clknet_0_clk`), so A8, the wire playback and the reference decks cover a tree that the flow built.

## Checks

| Check | Where | What |
|---|---|---|
| A8 per sink | `polar check`, `per_sink_held_out_worst_ratio` | every sink and edge of the held-out trees, delay and slew, error over max(5%, 2 ps), at most 1. The tuning trees and the Elmore-only delays are printed beside |
| Refused cases | `polar check`, `cases_refused_by_the_loop` | cases that the loop refuses, none allowed |
| K1 | `polar check`, `last_interval_cases_outside` | the last-interval cases outside the last intervals, none allowed |
| R14 | `polar check`, `grid_load_ceff_share_from_load` | the grid-load cases' rising Ceff1 from the nearest grid load |
| Shielding | `polar check`, `shielded_cases_outside` | the shielded cases whose Ceff1 stays at 0.4 of the total or above on both edges, none allowed |
| Build counts | `polar check`, `reference_processes_over_plan`, `reference_tran_runs_over_plan`, `reference_simulated_ns_over_plan` | one deck and one tran per case, each to the stop time of its case |
| Whole chain | `tests/test_ceff.py` | an ideal driver, a rail behind 300 ohm, against ngspice on the pi of 50 fF, 500 ohm and 150 fF |
| Hand figures | `tests/test_ceff.py` | a lumped load is its own Ceff1 and Ceff2 and gives the table's delay and slew, Ceff2 against the charge done on paper, the pieces of a straight and a bent current |
| Whole tree | `tests/test_modal.py` | the one-resistor and driver-node trees against hand figures, a split node equal to the original, a join against closed forms, a committed case against ngspice within 0.1 ps |

## Command

    polar dcalc --corner tt --input-slew 50 [--liberty LIB] [--output-current FILE] [--net NET]... [--csv FILE] DESIGN.spef DESIGN.v

reads a SPEF of one net or of a whole design, as the flow writes it, with the design's flat structural Verilog. It times every net that clkbuf_8 drives into cells of our Liberty, or only the nets that `--net` names, in one process. The driver's output current comes from the build of the corner unless `--output-current` names a file. For each net and edge it prints the total capacitance, pi model and its class, Rd, Ceff1, Ceff2, the tail resistance, the apparent output capacitance, pin delay and slew and flags, then one row per sink and edge with the delay, slew and Elmore-only delay in ps. `--csv` writes the same rows with the two-pole figures and the net figures on each.

Every other net is skipped, and the last lines count the skipped nets by reason.

| Reason | Example |
|---|---|
| driven by a port | the clock input |
| driven by another cell | a flop's output, a clock gate's GCLK |
| a pin of a cell that our Liberty lacks | a clock tree's dummy inverter |
| a port on the net | a clock output port |
| no driver, more than one driver | |

A net named by `--net` that is not in the SPEF, or that would be skipped, fails naming it and the reason. So does a run that finds no net to time. The SPEF and the Verilog must name the same pins on every timed net, and a cell that the two files give differently fails with both names.

On the routed fixture, 118 nets of which 19 are timed, three runs on one core with the committed Liberty and the output current of a local build of this change took 3.70 to 4.41 s after imports, 4.3 to 5.1 nets per second. The loop before this change did 11.6 to 18.4 nets per second on the same fixture. Most of the time goes into the thirteen pieces of the current, each a decomposition and a root search on the tree. `polar loop` gives each case's process time in its run summary.

## Planted fault

X3 transposes the table lookup. Besides the far-from-diagonal lookups of `tests/test_table.py`, its entry `x3_table_transposed_per_sink` runs `polar check` on the copy, where the transposed driver tables send the held-out trees past the per-sink bound.
