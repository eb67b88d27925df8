# Clock nets and wire models

A clock net comes to us as one-net SPEF with a structural Verilog netlist. `polar.spef` reads it into an `RcTree` rooted at the driver pin, and `polar.wire` reduces the tree to an Elmore delay, three moments and a two-pole response per sink, and to a pi model at the driver. `polar wires` plays the models back against the whole tree in ngspice for every case in `tests/cases/trees/`, and `reports/tt/wires.md` gives the figures of the run that made it.

## SPEF front end

- We read the header with its four unit lines, `*NAME_MAP`, `*PORTS` and one `*D_NET` with `*CONN`, `*CAP` and `*RES`. Every unit line's multiplier and unit is applied, and the tree is held in seconds, farads and ohms.
- Node 0 is the driver pin, the one `*CONN` entry of direction O or an input port. Each other node hangs from the resistor that first joins it to the nodes already placed, in file order, so a tree reads back in the order it was written.
- A coupling capacitor is grounded at full value on the node of this net, as OpenSTA does by default. Its far end is kept for writing.
- A zero-ohm resistor is legal. A sink attached at the driver node is written that way.
- A loop, a floating node, a second driver, a missing or unknown unit, a pin absent from `*CONN`, a negative value, a triplet and any garbled line fail with the source and line named, and nothing half-read is returned.
- `*INDUC`, the `*C`, `*L` and `*S` parts of `*CONN`, and the `*D_NET` total are checked for form and not used.
- The writer gives the same format back, with a name map and a first comment line naming the generator.

## Cases

`tests/cases/make_cases.py` writes every case as SPEF and Verilog, with `drv` (clkbuf_8) driving the net `clk` from the input port `clk_in` into a mix of the six sinks. Each sink's data output goes to an output port. The files and `split.toml` are generated, and a test reruns the script and compares every byte.

- Wire values per micron come from the kit's technology LEF at generation time, `RPERSQ` over the width for resistance and `CPERSQDIST` times the width plus twice `EDGECAPACITANCE` for capacitance, on met1, met2 and met3. Wires are cut into equal segments of at most 20 um, with half of each segment's capacitance at each end.
- The coupling capacitors of `spine_b` (0.4 fF per trunk node over its first 200 um, to the input port's node) are a value of ours. The LEF gives no coupling figure.

| Family | Cases | Shape |
|---|---|---|
| balanced | a to d | H-trees with 8 and 16 sinks |
| lopsided | a to c | near sinks on stubs at the driver, a long trunk, a far cluster. `lopsided_a` is regular for a hand Elmore sum |
| spine | a to c | a met2 trunk with a short stub at each step, up to about 1 kohm of path resistance |
| resistor | a, b | one sink through one resistor and no wire capacitance |
| driver | a, b | one sink at the driver node through a zero-ohm resistor, beside sinks on wires |
| random | a to d | each sink attached to a random node, from fixed seeds |

The split alternates within each family, tuning first. Any fitted constant may be chosen on the tuning set only, and `split.toml` lists both sets.

`tests/test_cases.py` runs OpenSTA on every case with our committed Liberty (`sta/annotation.tcl`). It must read with no warning or error, report 0 partially annotated drivers, list as unannotated only the input port and the sinks' output pins (OpenSTA lists every output pin of a net without parasitics, connected or not), and give the same wire capacitance as our tree. OpenSTA keeps capacitance in single precision, so that comparison allows half the printed digit plus the rounding of each capacitor.

## Wire models

Each sink's pin capacitance is added at its node by edge from our written Liberty, the rise figure at a rising sink.

- Elmore delay is the sum over the path of R times the capacitance downstream.
- The moments m1 to m3 of each node's transfer function come from path tracing, two passes over the tree per moment, with m1 equal to minus the Elmore delay.
- The two-pole response matches m1 to m3 (Pade [1/2]). It falls back to one pole at minus the Elmore delay's inverse where |m2 - m1^2| is below 1e-6 of m1^2 before the solve, where |p1 - p2| is below 1e-6 of |p1| after it, or where the poles are not both real and negative. The response records which guard fired. A sink whose Elmore delay is 0 has no poles and follows the driver pin.
- The pi model is O'Brien and Savarino's, from the admittance moments y1 to y3. A net with y2 and y3 both 0 is a lumped capacitor. On a one-resistor net the near capacitance comes out a few rounding steps either side of 0, so a near capacitance within 1e-12 of the total is set to 0, and anything more negative is an error. `polar.ceff` classes nearly degenerate pi models before its loop (`doc/nets.md`).
- Ramp and step responses of a two-pole model are written in closed form, and a crossing is found by a scan and brentq.

## Playback in ngspice

`polar wires` writes one deck per case from `spice/rctree.sp`, holding both edges. Each edge has its own copy of the tree with that edge's pin capacitances. The decks hold no devices, so they load no models.

- The whole tree, driven at the driver pin by a linear ramp whose slew between the slew thresholds is the reference edge of the corner (50 ps).
- Each sink's two-pole response as a circuit (a unit transconductance into a resistor and capacitor per pole, summed by a behavioural source) on the same ramp. This is a second simulation of our closed form.
- The whole tree and the pi model, each behind 300 ohm from the same ramp, since the pi model only shows at a driver pin with a source resistance.

`polar check` gates the pi model at the driver pin, the worst error of delay and slew over max(2 ps, 5%) at most 1, and checks the run's counts against its plan, one ngspice process and one tran per case to the stop time of its tree (`wire_processes_over_plan`, `wire_tran_runs_over_plan`, `wire_simulated_ns_over_plan`). It prints the two-pole error against the whole tree and the closed form against its circuit as study figures, not gated. The per-sink gate against transistor-level decks is in `doc/nets.md`.

## Known limits

- A sink close to the driver with heavy RC branches behind it sees a fast rise and a slow tail that two poles can't follow from a step. In `tests/test_wire.py` such a sink (117 ohm from the driver, 60 fF behind 285 ohm and 60 fF behind 1041 ohm) crosses 50% of a step at 2.80 ps against 0.22 ps from the exact modal solution. From a 50 ps ramp it is within the per-sink bound. The case is an expected failure and stands on `signoff/pending` as `brief:W3-shielded-step`. None of the generated cases places a sink there yet.
- A sink that is nearly one pole can pass both guards and match a second pole far out with a negligible residue. In the `polar wires` results of the run that `reports/tt/wires.md` names, the sink `s18:CLK` of `random_d` has a second pole at about -1.2e7 /s on the fall edge, whose weight (residue over pole) works out at about 2e-16. Its response is not moved by it, but any run length taken from the slowest pole would be, so the playback takes its run length from the Elmore delays.
