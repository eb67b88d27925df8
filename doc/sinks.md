# Sink clock arcs

We measure the clock arcs of the six sinks at tt on the extracted view, the netlist that signoff simulates. They give `write_path_spice` a path through each sink and the SDF an IOPATH for it. Each written arc is one `timing` group of the output pin with the four tables `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`, on a template named after its cell, pins and final grid.

| Cell | Arc | `timing_type`, `timing_sense` | Side states run for each output edge |
|---|---|---|---|
| dfrtp_4 | CLK to Q | `rising_edge`, `non_unate` | RESET_B high |
| edfxtp_1 | CLK to Q | `rising_edge`, `non_unate` | DE high |
| sdfbbp_1 | CLK to Q and CLK to Q_N | `rising_edge`, `non_unate` | D or SCD selected by SCE, the other data input at 0 and at 1, SET_B and RESET_B high |
| dlxtn_1 | GATE_N to Q | `falling_edge`, `non_unate` | one |
| dlxtn_1 | D to Q, latch open | `combinational`, `positive_unate` | GATE_N low |
| sdlclkp_2 | CLK to GCLK | `combinational`, `positive_unate` | GATE and SCE at 1 and 0, 0 and 1, 1 and 1 |
| dlclkp_4 | CLK to GCLK | `combinational`, `positive_unate` | GATE high |

Constraints (setup, hold, recovery, removal, pulse width), the reset and set arcs, and the other corners are not measured yet. Each stands on `signoff/pending` under its `arc:` key.

## States

`src/polar/data/arcs.toml` gives every state. A state names the related pin's edge, the edge that each output makes, the inputs held at a rail, the storage nodes set by `.ic`, and the nodes that must still hold their level when the related pin crosses its input threshold.

- A flop's master is set to D and its slave to the opposite value. The master follows D while CLK is low, so a master set against D would flip before the edge.
- The latch is closed at the value opposite to D before GATE_N opens it. For D to Q the latch is open and Q starts at D's first level.
- A clock gate is measured enabled, with its latch node at 1, so that GCLK follows CLK on both edges.
- The inputs that no state names sit at the inactive levels of `doc/receivers.md`.

Every state that switches the output runs at every point, and each table keeps the slowest figure over them. The report gives how often each state was the slowest and the greatest spread between states at one point. A confirmed node more than a tenth of VDD off its level at the crossing fails the bench, naming the cell, the state, the node and the run.

## Grid

The grid of each arc is the kit's own, read through the Liberty front end, and the four kit tables of an arc must share one grid. As for the driver we run the doubled grid, every kit point with the midpoints of every interval and every cell centre, 13 by 13 on the kit's 7 by 7. The arcs of one cell must share the input transition axis and the length of the load axis, since they run in one tran. sdfbbp_1's Q and Q_N have different load axes, and each output takes the load of its own axis at each point.

The refinement is the driver's (`doc/driver.md`). Midpoints are added where bilinear interpolation misses half the arc bound, max(2.5%, 1 ps), at most 3 a axis. A cell of the final grid that still misses the whole bound, max(5%, 2 ps), leaves that arc output out of the written library, and `polar lib` prints it with its ratio.

## Deck

`spice/sinks.sp` holds one cell. Every state of every arc of the cell is its own instance, with its own load on each output, and every instance runs in each tran. The related pins are driven from one rising and one falling source, the library's `normalized_driver_waveform` at the row's input transition. One ngspice process runs the whole doubled grid of a deck, so the models load once a deck.

A deck places at most four instances. A cell of more runs as consecutive parts of equal size in state order, each its own deck and ngspice process (`tt_sinks_sdfbbp_1_part1` and on), with only its own instances, the edge sources that they use and its own chain of runs below. sdfbbp_1 runs as two decks of four and sdlclkp_2 as two of three, eight decks a corner in all. As one deck sdfbbp_1 held one worker of a two-core run long after the other had finished every other cell, and in parts it shares both. Each table takes every state's figures from the part that ran it.

| Step | What it does |
|---|---|
| First run of the bench | a 2.5 ns window after the related pin's crossing, at a maximum step of 0.25 ps |
| Every later run | the window is the greatest over the outputs of 1.5 times the previous run's delay plus 4 times its slew, and the maximum step is a fiftieth of its least slew, at least 0.05 ps |
| Previous run | the previous load of the row, or for the first load of a row the first load of the row before |
| Limits | a window past 40 ns or a tran past the runner's step limit prints an error line and quits |
| Delay | related pin at `input_threshold_pct` of its edge to the output at `output_threshold_pct` |
| Slew | between `slew_lower_threshold_pct` and `slew_upper_threshold_pct`, divided by `slew_derate_from_library` |

After the run, `polar.tables.sinks` checks each run's window and step against the rule from the printed figures of the run before, and that each run's own delay plus slew fits inside its window. Either miss fails the bench and names the deck and the run.

## Checks

| Check | Where | What |
|---|---|---|
| Between grid points | `polar check`, `sink_between_points_worst_ratio` | every sample off the final grid of every written arc output against its refined table, over max(5%, 2 ps), at most 1 |
| Build counts | `polar check`, `sink_processes_over_plan`, `sink_tran_runs_over_plan`, `sink_simulated_ns_over_plan` | one process per deck and in each one tran per point of the cell's doubled grid. Simulated time is the sum of the stop times that the decks printed, against each tran counted at the 40 ns window limit, so the plan is a bound |
| Second deck | `tests/test_sinks_playback.py` | one point of dfrtp_4 CLK to Q measured again by plain `.meas` cards on a 0.05 ps run, within 0.5 ps, and far from the other edge's figure |
| States | `tests/test_sinks_states.py` | both clock gates switching GCLK on both edges, and a lost state that fails naming the cell, state and node |
| Bench rules | `tests/test_sinks.py`, `tests/test_sinkcheck.py` | the arc table reader, the slowest side state, the run rule and its margin, the counts and the report |
| Arcs and reference | `signoff run` | signoff simulates the written tables again at a grid point and between points, takes the slowest side state, and compares all tables with the kit's at tt by median |

## Cost

The bench is planned for at most 15 single-core minutes at tt. The two-core CI run of a clean clone at d551011, which made `reports/tt/sinks.md`, took 18.4 with the parts, and the bench stays on `signoff/pending` as `brief:sink-arc-budget`. sdfbbp_1 took 11.2 of them in its two parts (317 and 355 s) and sdlclkp_2 1.8 in its two, and `polar sinks` took 573.5 s of wall time. In the two-core CI run of a clean clone at 3de4163, with one deck a cell, the bench took 28.6 and `polar sinks` 1179.3 s of wall time, which sdfbbp_1's one deck set. Its side states never differed by more than 0.09 ps at one point, against the 2 ps bound, so they are the first place to save before the next corner is added.

In a local run of `polar sinks --corner tt -j 2 sky130_fd_sc_hd__sdfbbp_1` with the parts on top of f0ff093, on four cores that another build shared, the two parts ran for 313 and 368 s and the command for 368 s. The cell's one deck, built with a limit of eight and run beside them, ran for 936 s. No table value of the parts differed from the one deck's by more than 0.072%, or 0.085 ps.

## Yosys mapping

`tests/test_yosys.py` maps `tests/cases/designs/clock_sinks.v` with every Liberty that the build writes: three flops with an active-low reset, a two-bit enable register, a latch, and clkbuf_8 and both clock gates instantiated by name. Yosys runs `read_liberty -lib`, `read_verilog`, `synth`, `dfflibmap -liberty`, `check -assert` and `stat -liberty`. The test fails on any warning or error line, on any internal cell left, on a cell count other than the hand count, and on a chip area other than the sum of the written areas.

- `synth` takes `-latches info`, because Yosys 0.69 warns on every inferred latch, the intended one included. An unintended latch would still show in the count.
- Yosys cannot infer sdfbbp_1. It refuses a flop with both an asynchronous set and reset ("dffs with async set and reset are not supported"), so that cell can only be instantiated by name and is not in the design.

## Planted fault

`tests/faults/sink_cell_rise_fall_swapped.patch` makes the writer give every sink arc its `cell_fall` table as `cell_rise` and the reverse. Its `[[fault]]` entry rebuilds the Liberty, and signoff's arcs check must fail on dfrtp_4's CLK to Q rise delay.
