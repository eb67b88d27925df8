# Clock nets and wire models

A clock net comes to us as one-net SPEF with a structural Verilog netlist. `polar.net.spef` reads it into an `RcTree` rooted at the driver pin, and `polar.net.wire` reduces the tree to an Elmore delay, three moments and a two-pole response per sink, and to a pi model at the driver. `polar wires` plays the models back against the whole tree in ngspice for every case in `tests/cases/trees/`, and `reports/tt/wires.md` gives the figures of the run that made it.

## SPEF front end

- We read the header with its four unit lines, `*NAME_MAP`, `*PORTS` and the `*D_NET` groups with `*CONN`, `*CAP` and `*RES`. Every unit line's multiplier and unit is applied, and the tree is held in seconds, farads and ohms.
- `spef.read` takes a file of one net and refuses a second `*D_NET`. `spef.read_design` takes the whole design that the flow extracts, reads and checks every line, and builds a net's tree only when it is asked for. So a loop, a floating node or a second driver fails only for a net that we time.
- Node 0 is the driver pin, the one `*CONN` entry of direction O or an input port. Each other node hangs from the resistor that first joins it to the nodes already placed, in file order, so a tree reads back in the order it was written.
- A coupling capacitor is grounded at full value on the node of this net, as OpenSTA does by default. Its far end is kept for writing.
- A zero-ohm resistor is legal. A sink attached at the driver node is written that way.
- A loop, a floating node, a second driver, a missing or unknown unit, a pin absent from `*CONN`, a negative value, a triplet and any garbled line fail with the source and line named, and nothing half-read is returned.
- `*INDUC`, the `*C`, `*L` and `*S` parts of `*CONN`, and the `*D_NET` total are checked for form and not used.
- The writer gives the same format back, with a name map and a first comment line naming the generator.

## Names

OpenROAD writes the Verilog instance `\g_icg[3].u_icg` as `g_icg\[3\]\.u_icg` in SPEF, and a bused net as `clknet_1_1__leaf_gclk\[3\]`. Both readers hold every name in its unescaped form, and the netlist is joined on those.

- SPEF. A backslash gives the next character as itself, in `*NAME_MAP` entries, in names written out and in the pin after `*N:`. A pin's name is the text after the last colon. Unescaped bus brackets of `*BUS_DELIMITER` are read as `[` and `]`, so `en[1]`, `en\[1\]` and, under `< >`, `en<1>` are one name. A name that ends in a lone backslash fails, naming the net (or the `*NAME_MAP` or `*PORTS` section) and the name.
- Verilog. An escaped identifier is the text after its backslash, so `\clk ` and `clk` are one net, and bit 3 of `wire [3:0] gclk` is `gclk[3]`. A module that declares both `\gclk[3] ` and a vector `gclk` holding bit 3 is refused, since the two would read as one net.
- The writer escapes every character but a letter, a digit, `_` and the divider `/`. It also escapes the second of two `/` in a row, since `//` starts a comment, and the first character of a name that would read as a number. A name holding white space or a quote can't be written, and is refused by name.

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

## Routed fixture

`tests/fixtures/routed/` holds the SPEF and the Verilog that the OpenROAD flow wrote for `clock_block`, a block of our cells whose source and flow configuration are in `tests/cases/routed/`. `make routed` runs the flow in `build/flow` and copies the two files back unedited. clkbuf_8 is the flow's only clock buffer, and its clock gates are instantiated in generate loops, so the files carry escaped and bused names.

| Item | Count |
|---|---|
| Sinks | 40 dfrtp_4, 8 edfxtp_1, 2 sdfbbp_1, 4 dlxtn_1, 3 sdlclkp_2, 1 dlclkp_4 |
| clkbuf_8 placed by the clock tree | 23, up to five deep under the clock port and two deep under each clock gate |
| Nets in the SPEF | 118 |
| Nets that `polar dcalc` times | 19 |

The clock tree also hangs a dummy inverter (`inv_1`, `clkinv_1`, `clkinv_2`) on four of its clkbuf_8 nets. Our Liberty has no inverter, so those four nets are skipped, and with them the leaves of the latches and of sdfbbp_1. `tests/cases/routed/designs.toml` lists the design, and every net that `polar dcalc` times is a held-out case.

## Wire models

Each sink's pin capacitance is added at its node by edge from our written Liberty, the rise figure at a rising sink.

- Elmore delay is the sum over the path of R times the capacitance downstream.
- The moments m1 to m3 of each node's transfer function come from path tracing, two passes over the tree per moment, with m1 equal to minus the Elmore delay.
- The two-pole response matches m1 to m3 (Pade [1/2]). It falls back to one pole at minus the Elmore delay's inverse where |m2 - m1^2| is below 1e-6 of m1^2 before the solve, where |p1 - p2| is below 1e-6 of |p1| after it, or where the poles are not both real and negative. The response records which guard fired. A sink whose Elmore delay is 0 has no poles and follows the driver pin.
- The pi model is O'Brien and Savarino's, from the admittance moments y1 to y3. A net with y2 and y3 both 0 is a lumped capacitor. On a one-resistor net the near capacitance comes out a few rounding steps either side of 0, so a near capacitance within 1e-12 of the total is set to 0, and anything more negative is an error. `polar.net.ceff` classes nearly degenerate pi models before its loop (`doc/nets.md`).
- Ramp and step responses of a two-pole model are written in closed form, and a crossing is found by a scan and brentq.

## Playback in ngspice

`polar wires` writes one deck per case from `spice/rctree.sp`, holding both edges. Each edge has its own copy of the tree with that edge's pin capacitances. The decks hold no devices, so they load no models.

- The whole tree, driven at the driver pin by a linear ramp whose slew between the slew thresholds is the reference edge of the corner (50 ps). A case that settles slowly takes a maximum step of a fifty-thousandth of its stop time where that is above 0.05 ps, so that its tran stays within the step limit.
- Each sink's two-pole response as a circuit (a unit transconductance into a resistor and capacitor per pole, summed by a behavioural source) on the same ramp. This is a second simulation of our closed form.
- The whole tree and the pi model, each behind 300 ohm from the same ramp, since the pi model only shows at a driver pin with a source resistance.

`polar check` gates the pi model at the driver pin, the worst error of delay and slew over max(2 ps, 5%) at most 1, over every case but the listed misses of `src/polar/data/listed_misses.toml`. Those are the six shielded cases, whose pi misses by 2.5 to 3.9 times the bound on the rising pin slew. They stay in, each printed with its ratio, and a listed case that comes back within the bound fails the check (`pi_playback_listed_within_bound`), so the list can't go stale. The pi is only the load of the Ceff1 iteration, and the reported figures come from the whole tree. It also checks the run's counts against its plan, one ngspice process and one tran per case to the stop time of its tree (`wire_processes_over_plan`, `wire_tran_runs_over_plan`, `wire_simulated_ns_over_plan`). It prints the two-pole error against the whole tree and the closed form against its circuit as study figures, not gated. The per-sink gate against transistor-level decks is in `doc/nets.md`.

## Known limits

- A sink close to the driver with heavy RC branches behind it sees a fast rise and a slow tail that two poles can't follow from a step. In `tests/test_wire.py` such a sink (117 ohm from the driver, 60 fF behind 285 ohm and 60 fF behind 1041 ohm) crosses 50% of a step at 2.80 ps against 0.22 ps from the exact modal solution. From a 50 ps ramp it is within the per-sink bound. The case is an expected failure and stands on `signoff/pending` as `brief:W3-shielded-step`. The shielded cases place sinks there now, and their two-pole figures are the study lines of `polar check`.
- A sink that is nearly one pole can pass both guards and match a second pole far out with a negligible residue. In the `polar wires` results of the run that `reports/tt/wires.md` names, the sink `s18:CLK` of `random_d` has a second pole at about -1.2e7 /s on the fall edge, whose weight (residue over pole) works out at about 2e-16. Its response is not moved by it, but any run length taken from the slowest pole would be, so the playback takes its run length from the Elmore delays.
