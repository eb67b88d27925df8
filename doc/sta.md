# STA layer

OpenSTA times every generated case of `tests/cases/trees/` with our written Liberty, and we compare each of its arcs with ours. We also write each case's SDF from our own figures and have OpenSTA read it back. `polar sta` runs both, `polar check` gates them and `polar report` writes `reports/tt/sta.md`.

## OpenSTA runs

Each case runs four OpenSTA processes, each in its own folder under `build/runs/CORNER_sta/`, with its inputs in `inputs.txt` and its standard output and error beside.

| Script | Runs | Reads | Prints |
|---|---|---|---|
| `sta/dcalc.tcl` | once per calculator, dmp_ceff_elmore, dmp_ceff_two_pole and arnoldi | our Liberty, the case's Verilog and SPEF | the parasitic annotation, `report_dcalc` of every cell arc, and each arc's delay and each pin's slew from the timing graph |
| `sta/readback.tcl` | once | our Liberty, the case's Verilog and our SDF of the case, no SPEF | the annotated delays, and the arrival at the driver output, every load pin and every sink output |

Both scripts take the procedures of `sta/common.tcl`. They set the command units to ps, fF and ohm, put a 2000 ps clock on the input port that drives clkbuf_8, propagate it, and set the case's input slew on that port. The net's pins are found from the net itself, and each load's output pins from its timing edges.

- The calculator is set before `read_spef`, and each runs in its own process. Changing it after timing gave a wire delay of 0 on the next calculator in 3.1.0.
- `sta::find_timing` runs before any arrival or slew is asked for, since an arrival asked for first crashed 3.1.0.
- The sink outputs go to ports with no parasitics, so OpenSTA loads them with 0 fF, and so do we.

## Reading the output

`polar.sta.opensta` reads each output into seconds and farads and refuses it on any of the following.

- A line that starts with `Warning` or `Error`, text before the first section, a section given twice, or no closing `== end`.
- A net whose driver is listed as unannotated, or any partially annotated driver.
- A missing arc. The arcs expected are the driver's, one wire arc per load, and each load's arcs from its clock pin in our Liberty. Each must have its `report_dcalc` transitions, both edge delays and the slew at its output pin.
- A number that does not parse, or is not finite.
- In the read back, an interconnect or one of the net's cell arcs that took no delay from the file, or a pin without both arrivals.

A refused read back stops `polar sta`. A refused calculator output is stored with its reason, reported, and fails `polar check` when the calculator is dmp_ceff_elmore. A case that `polar loop` refused has no figures of ours, so `polar sta` runs no OpenSTA on it and names it in its run summary, and `polar check` fails on the loop's own gate.

## A3

Every figure of OpenSTA's side is the timing graph's, read with `get_property`. For arnoldi, `report_dcalc` prints the table at the total capacitance and not the delay that the graph uses (356.0 against 186.4 ps on `shielded_a`), so its text is kept only for the Ceff that the dmp calculators print.

| Arc kind | Ours | OpenSTA's |
|---|---|---|
| driver | pin delay and pin slew of `polar loop` | `drv/A` to `drv/X` edge delay, slew at `drv/X` |
| wire | sink delay less pin delay, sink slew | `drv/X` to the load pin edge delay, slew at the load pin |
| sink clock arc | our Liberty's table at our slew at the clock pin and the output load | the clock arc's edge delay, slew at the output |

The error is ours over OpenSTA's, less one. Two zeros agree, and a figure against a zero is unbounded. `polar check` gates the median absolute error of each arc kind under dmp_ceff_elmore at 10%, the specification's bound for the extracted view. dmp_ceff_two_pole and arnoldi are printed beside and not gated. The report also sets each driver and wire figure of ours and of dmp_ceff_elmore against our transistor-level deck of the case, and names the groups where one is beyond max(2 ps, 5%) and the other within it.

## SDF

`polar.sta.sdf` writes SDF 3.0 with `TIMESCALE 1ps`, each value to 0.001 ps as `(v::v)`, rise then fall.

| Entry | Value |
|---|---|
| `IOPATH A X` of the driver | the pin delay of each edge, from the input's threshold crossing |
| `INTERCONNECT` from the driver pin to each load pin | the sink delay less the pin delay, by the edge at the load |
| `IOPATH` of each sink's clock arc | our Liberty's table at our slew at the clock pin of the edge that launches it, and the output's load |

A flop's arc is written `(posedge CLK)`, the latch's `(negedge GATE_N)`, and a clock gate's `CLK GCLK` with each edge from the same clock edge. A name is escaped as SPEF does, every character but a letter, a digit or `_` behind a backslash, with `/` kept as the divider.

OpenSTA drops an edge keyword that does not match the arc without a warning and keeps its own delay. So the read back takes no SPEF, requires every arc of the net to be annotated from the file, and compares the arrival at every sink output as well as at the clock pins. The arrival that we expect is the sum of our unrounded delays along the path, with the clock's fall at 1000 ps on a falling launch. The tolerance is half the printed digit for each value summed, and one float rounding of the arrival for each value read, scaled and added, since OpenSTA keeps times as single-precision floats.

`polar dcalc --sdf FILE` writes the same entries for the nets that it times, each at the input slew given. A sink output's load is the wire of its net in the SPEF and our Liberty's pin capacitance of each load pin of the edge. A sink whose output drives a cell that our library lacks, or whose clock pin has no arc in our library, has its clock arc left out and named. A clkbuf_8 that is a load of one timed net and drives another keeps the arc of the net that it drives.

## Results

In the two-core CI run of a clean clone at 3de4163, `polar sta --corner tt -j 2` took 4.0 s of wall time for its 112 OpenSTA processes. Its medians of A3 are below, each over the delays and slews of one arc kind (`reports/tt/sta.md`).

| Calculator | Driver | Wire | Sink clock arc |
|---|---|---|---|
| dmp_ceff_elmore | 3.20% | 4.85% | 0.27% |
| dmp_ceff_two_pole | 3.23% | 6.80% | 0.53% |
| arnoldi | 1.55% | 4.34% | 0.15% |

- The largest single errors under dmp_ceff_elmore are on `shielded_a`, 44.4% on the fall delay of the wire to `s1/CLK`, and 15.2% on the rising driver slew.
- dmp_ceff_two_pole gives `-INF` for the wire delay, the slew and the clock arc delay of the sink that sits on the driver pin by 0 ohm in `driver_a` and `driver_b`. The reader refuses both outputs, and the report lists them.
- Against our decks, 409 figures part under dmp_ceff_elmore. In 406 OpenSTA is beyond the bound and we are within it. Most are rising slews at the pin and the sinks, where dmp_ceff_elmore reports its driver waveform's slew, and on the shielded trees delays and slews both.
- In the other 3 we are beyond and OpenSTA within, the falling wire delays of three far sinks of `spine_c`, at 1.49 of the bound for `s5/GATE_N`. Our pin and sink delays are each within their bound there, the pin 2.2 ps early and `s5/GATE_N` 0.8 ps late, so the wire delay between them comes out 3.0 ps long against a floor of 2 ps.
- The read back's worst ratio is 0.93 of its tolerance, at `lopsided_c` `drv/X` rise.
