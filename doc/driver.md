# Driver tables

We measure the four NLDM tables of `clkbuf_8` A to X (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) at tt on the extracted view, the netlist that signoff simulates. The written library carries them in one `timing` group of pin X (related_pin A, positive_unate, combinational) with its own `lu_table_template`, named after its final grid. The effective-capacitance loop looks them up through `polar.library.table`, in the library's units.

## Grid

The grid is the kit's own. `polar.tables.nldm` reads `index_1` (input transition) and `index_2` (output load) of the kit's clkbuf_8 A to X tables through the Liberty front end, and refuses tables that do not share one grid. The kit's templates carry placeholder indices, so each table's own indices are used.

We run the doubled grid: every grid point, the arithmetic midpoint of every interval on both axes, and every cell centre. On the kit's 7 by 7 grid that is 13 input transitions by 13 loads. The midpoints are the refinement's samples and its candidate points, so refinement needs no second round of runs.

## Deck

`spice/nldm.sp` holds one input transition, with a `.control` loop that alters the load capacitor and runs both edges at each load. One ngspice process runs one row of the doubled grid, so the build runs 13 processes, each loading the models once.

| Step | What it does |
|---|---|
| Input edge | the library's `normalized_driver_waveform` at the row's transition, scaled to VDD, written into the source with `alter @va[pwl]`. The falling edge is its mirror |
| Search pass | 20 ns at a 50 ps maximum step, to find the output's slew |
| Measured pass | maximum step of a fiftieth of that slew (at least 0.05 ps), stopping four slews after the output's last slew threshold |
| Delay | input at `input_threshold_pct` of the edge to output at `output_threshold_pct` |
| Slew | between `slew_lower_threshold_pct` and `slew_upper_threshold_pct`, divided by `slew_derate_from_library` |

A fixed maximum step would be too coarse for a 20 ps output edge or far too slow for a 1.5 ns one, so each edge takes its step from its own slew. A local run of the 10 ps and 1.5 ns rows with 400 steps a slew in place of 50 moved no figure by more than 0.85 ps (0.09% of that delay). That run is not part of the build.

Every measure is printed with its load index, and the runner refuses a missing, repeated or failed one.

## Refinement

After the runs, `nldm.refine` starts from the kit grid and adds midpoints one at a time.

- A sample misses where bilinear interpolation of the current grid is further from ngspice than half the arc bound, max(2.5%, 1 ps), in any of the four tables.
- A midpoint is a candidate where its line misses along its own axis. A sample on the line at a grid point of the other axis tests that axis alone. A sample at a cell centre counts for the axis whose cell edges miss more on average, so that a line is never added only because it turns another axis's misses into grid points.
- Each step adds the candidate that lowers the summed excess of the miss ratios over 1 the most. It stops when nothing misses, no candidate helps, or an axis has its 3 added points.
- A cell of the final grid that still holds a missing sample is listed by name with its error, in `polar check` and in the report. Where a cell misses the whole arc bound, max(5%, 2 ps), the arc is left out of the written library and stands on `signoff/pending`.

`reports/tt/driver.md` gives the points added at tt and why, from the run that made them.

## Checks

| Check | Where | What |
|---|---|---|
| Between grid points | `polar check`, `driver_between_points_worst_ratio` | every sample off the final grid against the refined table, over max(5%, 2 ps), at most 1 |
| Build counts | `polar check`, `driver_processes_over_plan`, `driver_tran_runs_over_plan`, `driver_simulated_ns_over_plan` | one process per row of the doubled grid, a search and a fine tran per load and edge, each counted at its search stop. The fine pass is clamped to that stop and refuses in the deck a step past the runner's step limit, so its count is a bound |
| Second deck | `tests/test_nldm_playback.py` | one table point of `cell_rise` and `rise_transition` measured again by plain `.meas` cards on a 0.05 ps run, within 0.5 ps, and far from the fall figures |
| Refinement | `tests/test_nldm.py` | synthetic tables with a bend at a known midpoint on either axis, a cell-centre miss that goes to the axis that misses more, and bends past the limit that are listed and leave the arc out |
| Lookup (K2) | `tests/test_table.py` | a committed 5 by 7 table with four different corners, off the grid in both axes, in the last interval of each axis, beyond each end and far from the diagonal, each against a hand figure |
| Arcs and reference | `signoff run` | signoff simulates the written tables again at a grid point and between points, and compares them with the kit's tt tables by median |

`polar.library.table` does what OpenSTA's table model does. Inside the grid it is bilinear, and beyond either end it extends the outer interval linearly. Its docstring gives the source that we read.

## Against the kit

Our tables are faster than the kit's on rise, by up to about a fifth at the largest loads, and close on fall. The medians by table are in `reports/tt/driver.md`. signoff's reference check takes the median over all the written entries and their kit counterparts.

## Planted fault

X3, `tests/faults/x3_table_transposed.patch`, makes `polar.library.table` bracket the first coordinate on `index_2` and the second on `index_1`, so a two-axis table is read as its transpose without an index error. Its `[[fault]]` entry runs the far-from-diagonal test of the 5 by 7 table, which must fail on its value, and a second entry runs `polar check`, whose per-sink gate must fail (`doc/nets.md`).
