Design review
=============

This table keeps the failing cases found in "Design review of the first plan". Each row gives the case, its severity, the fix made in the architecture or the reason for none, and the test or run that covers it. Where the part that holds the fix is not built yet, the last column names its row on ``signoff/pending`` instead.

Later work that changes the architecture gets the same review, and its failing cases join this table as new rows. Rows R11 to R15 come from the review of the Thevenin driver, in "Cases from a second review of the plan". Rows R16 to R20 come from the review of the sink arcs, the CI sample and the STA order. Rows N1 and N2 are failing cases that our own transistor-level decks showed while the effective-capacitance loop landed, with the change made to the loop. Rows R21 to R24 come from the review of the loop with two effective capacitances, and R25 to R28 from the review of the whole-tree waveforms, in "Cases from a third review of the plan". Where the tuning trees then showed the planned fix to miss, the row says what was built instead. Rows R29 to R33 come from the STA layer, R34 from the playback, and R35 from the documents.

When a part lands, the last column of its rows changes from the pending key to the test or run that now covers it, and the key leaves ``signoff/pending`` in the same change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Whole timed path to a sink's output. The path runs through the sink's clock arc, which the first plan wrote only after playback, so OpenSTA finds no path and most of the path delay has no figure.
     - high
     - The sinks' clock arcs are characterised before playback. The per-sink gate reads the sink's clock pin node, and the whole-path gate reads its output.
     - The per-sink gate on our own transistor-level decks (``per_sink_held_out_worst_ratio``) and on OpenSTA's played-back decks (``a1_held_out_worst_ratio``), and the whole-path gates ``a9_opensta_worst_error`` and ``a9_readback_worst_error`` of ``polar check``, each read at the sink's output. ``tests/test_playcheck.py`` picks both worsts in either order.
   * - R2
     - ``write_path_spice`` ties the on-path sink's reset and data, so its output never switches. Off-path clock gates sit in another state than the one modelled.
     - high
     - Playback rewrites the on-path sink's tie sources and sets every off-path sink to the state whose capacitance the Liberty carries.
     - ``tests/test_playback.py`` (the chosen sinks released on their own edge, every other sink held in its Liberty state, and a missing tie source, sink or node naming the net), and the state check of every played-back deck, which fails a run whose held sink leaves its state by more than a tenth of VDD.
   * - R3
     - One-sink net of one resistor. Its moments are exactly one pole, so the two-pole solve divides by zero or gives spurious pole pairs.
     - high
     - The moment spread is checked before the solve and the pole spacing after it, and the response falls back to one pole below the limit.
     - ``tests/test_wire.py`` (the one-resistor net is exactly one pole, each guard just inside and just past its limit, the sink at the driver node), and the cases ``resistor_a``, ``resistor_b``, ``driver_a`` and ``driver_b`` played back in ``polar wires``.
   * - R4
     - Driver table read transposed. signoff re-simulates the written Liberty and never runs our lookup, and near the diagonal the two readings differ by less than the per-sink bound.
     - high
     - The fault goes into the lookup that ``polar.ceff`` uses. It is caught far from the diagonal of a committed table with unequal axes and all corners different, and by the per-sink gate.
     - ``polar.table`` is the lookup, and ``polar.ceff`` reads the driver's tables through it in the library's units. The ``[[fault]]`` entry ``x3_table_transposed`` runs the far-from-diagonal lookups of the committed 5 by 7 table in ``tests/test_table.py``, which must fail on their hand figures, and ``x3_table_transposed_per_sink`` runs ``polar check``, whose per-sink gate on the held-out trees must fail.
   * - R5
     - CI on two cores. With one ngspice process per sweep, the receivers alone run past the CI time limit.
     - high
     - One ngspice process per pin carries all its states, branches and windows. States follow the requirement, the settled window runs on the fall branch only, the plain view runs at tt only, and faults rebuild only what they touch.
     - Each pin runs in one ngspice sweep process per view and one leakage copy in the extracted view, and each cell in one direct deck and one AC deck. The driver's tables run one process per row of the doubled grid. ``polar check`` fails when the build's run summary lists more processes or model loads than that plan (``tests/test_process_count.py`` and ``tests/test_drivercheck.py`` hold the plans), and ``reports/tt/receivers.md`` gives the count and wall time of the run. CI's own wall time on two cores is recorded in the closing note of each landing.
   * - R6
     - Leakage test on ``dfrtp_4`` CLK in the edge window. No single resistor met both the raw-shift rule and the capacitance-error rule of the first plan.
     - medium
     - R is chosen per pin inside the window where the raw shift rule and the half-bound error rule both hold. The test checks the measured raw shift against the predicted VDD t_D / R.
     - The leakage test on each written pin (``polar check`` gate A6), with R and both margins in ``reports/tt/receivers.md``.
   * - R7
     - Plain view through signoff. A plain Liberty would be re-simulated on the extracted netlist and miss, and a second configuration has no locked limits.
     - medium
     - No plain Liberty is written. The plain view is a study at tt, compared with the shipped figures and reported beside the extracted one. The written library is gated at the extracted bound.
     - The plain-view columns, histogram and median in ``reports/tt/receivers.md``, printed by ``polar check`` as a study and not gated. Its median misses the plain bound and stands on ``signoff/pending`` as ``brief:A4-plain``.
   * - R8
     - ss corner. A reference edge taken from a grid point means a different edge at each corner, and no fixed case sits in the last interval at both corners.
     - medium
     - The reference edge is fixed between the slew thresholds at every corner and stated once. The last-interval case is built from each corner's final grid and fails if it does not land there.
     - In part. The reference edge is 50 ps between the slew thresholds in the corner table (``polar.corners``). The cases ``last_interval_a`` and ``last_interval_b`` run at the midpoint of the last input-transition interval of the final grid, and the ``polar check`` gate ``last_interval_cases_outside`` fails unless both edges of both land with Ceff inside the last load interval. The ss corner is pending as ``brief:P2``.
   * - R9
     - CBCM against direct compared only the total charge, so the filtered C(V) curve was never tested, and the ``dfrtp_4`` CLK inverter fault would pass signoff's pin capacitance check.
     - medium
     - The written figure is the integral of the filtered C(V). The settled C(V) is compared with ngspice's AC small-signal capacitance. The CBCM-against-direct comparison is also a signoff bench on ``$SIGNOFF_NETLIST`` against the written Liberty.
     - The written figure is the integral of the filtered C(V) (``polar.cbcm.pin_capacitance``). The CBCM of a plain 2 fF capacitor gives 2 fF within the A5 bound at every level of C(V), in the tests of ``polar.cbcm``. The signoff bench ``a5_CELL`` runs on ``$SIGNOFF_NETLIST`` against the written Liberty. The settled C(V) of every pin and state is compared with ngspice's AC capacitance at three levels, as the ``polar check`` gate ``ac_worst_ratio`` with its table in ``reports/tt/receivers.md``. The kernel weights are written out by hand and tested against the filter. The inverter fault is the ``[[fault]]`` entry ``x5_clk_inverter_length_doubled``, caught by the bench ``a5_dfrtp_4``.
   * - R10
     - Step behind 300 ohm into a pi of 50 fF, 500 ohm and 150 fF. With a bare ramp at the driver pin the pi cannot slow the pin, so the far node is predicted 40% fast. Found by reading, in "Cases from a second review of the plan". A one-off ngspice run of the ideal circuit, kept outside the build, gave 94.6 ps at the pin and 175 ps at the far node, 20 to 80%, against 30 ps and about 105 ps for the bare ramp.
     - high
     - The driver is a saturated ramp behind a resistance, and each sink sees that source's response into the pi model, tail included. Our own transistor-level decks come with the loop.
     - ``tests/test_ceff.py``, the whole chain on ideal drivers against the same circuit in ngspice at the pin and the far node (within 2%), and the step driver's 94.6 ps and 175 ps within 0.1 ps. The per-sink gate ``per_sink_held_out_worst_ratio`` of ``polar check`` on our transistor-level decks of the held-out trees.
   * - R11
     - Rd from the table's slew slope at Ceff, with a 50 ps ramp behind 300 ohm as the true driver and the R10 pi. Rd came out 214 ohm and the far slew 12% low, and at a 200 ps input 63 ohm and 20% low.
     - high
     - Rd is fixed per net and edge before the loop from the table around the total capacitance. We take the resistance at which one source, fitted at the lower grid load around the total, gives the table's delay and slew at the upper one, because the bare ln 2 rule on the delay slope is still up to 12% off for ramps.
     - ``tests/test_ceff.py``, the whole chain with 20, 50 and 200 ps ramps behind 300 ohm, each giving Rd within 0.1% of 300 ohm and the pin and far-node figures within 2% of ngspice.
   * - R12
     - Pin slew from a second Ceff matched to the upper slew threshold. In the R10 case that Ceff is 83 fF with a table slew of 35 ps, against 95 ps in the circuit, and no lumped load reaches it.
     - high
     - No second Ceff. The pin delay and slew come from the Thevenin source's response into the pi model.
     - ``tests/test_ceff.py`` checks the pin figures of the whole chain against ngspice. The comparison with ``report_dcalc`` is pending as ``brief:S1``.
   * - R13
     - One-resistor net, where C_near is 0 in theory and rounds to 0 or to a tiny negative value, and a sink at the driver node, whose pi is not a number.
     - high
     - The pi is classified before the loop, lumped where C_far or R C_far is below 1e-3 of the total or of Rd times the total, one pole with C_near at 0 where C_near is. A NaN or negative element is an error naming the net.
     - ``tests/test_ceff.py`` (the 1 kohm, 2 fF net behind 300 ohm with its hand figures, the sink at the driver node, each limit just inside and just past, a NaN and a negative element), and the cases ``resistor_a``, ``resistor_b``, ``driver_a`` and ``driver_b`` in the per-sink gate.
   * - R14
     - Rd taken at Ceff flips across a grid load and makes the loop cycle between two Ceffs.
     - medium
     - Rd is fixed before the loop.
     - ``tests/test_ceff.py`` (the R14 pi of 30 fF, 500 ohm and 60 fF on the ideal table converges), and the cases ``grid_load_a`` and ``grid_load_b``, whose rising Ceff the ``polar check`` gate ``grid_load_ceff_share_from_load`` holds within 0.5% of a grid load.
   * - R15
     - The fit of t0 and dt is singular at dt = 0, where the slew does not move with dt.
     - medium
     - dt is held at 0 or above, and the step is taken where a step's slew is within 1e-6 of the table's or above it.
     - ``tests/test_ceff.py``, the whole chain with the step driver, which takes the step.
   * - N1
     - Our transistor-level decks of the spine and lopsided trees, with Rd from the delay slope as R11 gives it. The far tail of the pin was too slow, and the sink slews of ``spine_c`` on the fall edge were off by up to 5.4 bounds. clkbuf_8's output stage is a saturated current source over most of the swing (a DC sweep of the extracted netlist gave 1.07 mA at 0 V falling to 0.18 mA at 1.7 V for the pull-up), so its tail resistance is far below the resistance that its delay slope gives. A linear-capacitor copy of the ``spine_c`` deck showed the same miss, so the driver model and not the receivers caused it. These runs were local explorations on this build's decks and are not part of the build.
     - high
     - Rd is scaled by one factor per corner, driver and edge, chosen by ``polar calibrate`` on the tuning trees only (the factor of least worst per-sink ratio from 0.30 to 1.50), and written with its generator in ``src/polar/data/calibration.toml``. A driver with no factor takes 1, so the ideal-driver tests of R10 and R11 run the unscaled rule. The model's form was chosen while looking at every tree's errors, and the factors on the tuning trees alone.
     - Replaced by R22. The factors and ``polar calibrate`` are gone, and the driver's measured output current takes their place.
   * - N2
     - Rising sink slews on the trees with many sinks came out up to 7% fast with each sink loaded by its full-swing pin capacitance (``random_d``, ``balanced_b``). A linear-capacitor copy of the ``balanced_b`` deck agreed with the model within 1.4%, so the cause is the receivers. Their C(V) peaks between about 0.7 and 1.0 V, inside the slew window, and the mean over the window is above the full-swing figure. These runs were local explorations on this build's decks and are not part of the build.
     - high
     - Our Liberty carries each input pin's receiver capacitances, ``receiver_capacitance1`` from the first slew threshold to the input threshold and ``receiver_capacitance2`` from there to the second, from the CBCM curve of the state whose pin capacitance it carries. The loop loads each sink with their mean over the slew window. The pin capacitances stay the full-swing figures that signoff checks.
     - ``tests/test_characterise.py``, ``tests/test_libwrite.py`` and ``tests/test_liberty.py`` (hand figures of both halves on both edges, written and read back), ``tests/test_ceff.py`` (the window mean), and the per-sink gate.
   * - R16
     - sdlclkp_2 CLK to GCLK with GATE held opposite to the stored value. With CLK low the latch is transparent, so either GCLK never switches or the state changes before the edge, and both clock gates lose every arc. A flop whose master is set by ``.ic`` to the stored value has the same race.
     - high
     - A clock gate's arc is measured enabled (GATE 1, SCE 0, latch node 1). A flop's master is set to D and its slave to the opposite value, the latch is closed at the opposite value before GATE_N opens it, and each state is confirmed at the clock's threshold crossing.
     - ``tests/test_sinks_states.py`` (each clock gate's GCLK switching on both edges in the enabled state, and a clock gate's latch node and a flop's master set by ``.ic`` against their inputs, which fail naming the cell, state and node), and the confirmation of every state in every run of ``polar sinks``.
   * - R17
     - CI on 2 cores with every part built. The plan's own lines summed to about 51 minutes against its 45, and the sink arcs are about 1190 runs a corner, which a count of processes does not bound.
     - high
     - Each bench is budgeted by its counts of processes, tran runs and simulated nanoseconds, planned from the CI sample and the grids, and ``polar check`` asserts them. The settled window, the leakage copies, the AC reference and the plain view run on the CI sample. ``polar.ngspice`` refuses, before it starts, a tran whose stop over its maximum step is past its step limit.
     - The count gates of ``polar check`` (``receiver_*``, ``driver_*``, ``wire_*`` and ``reference_*``, each ``_processes_over_plan``, ``_tran_runs_over_plan`` and ``_simulated_ns_over_plan``) with ``tests/test_process_count.py``, ``tests/test_drivercheck.py``, ``tests/test_wirecheck.py`` and ``tests/test_netcheck.py``. The step limit in ``tests/test_ngspice.py`` (a tran just inside and just past it) and ``tests/test_nldm.py`` (the search window that ran for over 12 minutes). The sink arcs' count gates (``sink_*``) with ``tests/test_sinkcheck.py``. The sink arcs took 22.6 single-core minutes in the two-core CI run at 5f32c3b against their 15, and stand on ``signoff/pending`` as ``brief:sink-arc-budget``. A cell of more than four placed instances now runs as parts, one deck each, and the bench took 18.4 in the same CI run at d551011, where ``tests/test_sinkcheck.py`` plans one process per part.
   * - R18
     - Playback of a 16-sink H-tree with one deck per sink costs about 1.1 N squared seconds, 287 s at N = 16.
     - medium
     - The per-sink gate reads every sink from one deck per net, and single-path decks run on a fixed choice in each net. Playback is budgeted by sink instances simulated.
     - The count gates ``playback_processes_over_plan``, ``playback_tran_runs_over_plan``, ``playback_simulated_ns_over_plan`` and ``playback_sink_instances_over_plan`` of ``polar check``, with ``tests/test_process_count.py`` (the plan by hand) and ``tests/test_playcheck.py`` (an instance count just either side of the plan). R34 gives the change made to the single-path decks.
   * - R19
     - Yosys mapping a design of our cells was planned only with the STA layer, although the CI check applies at every landing, and a design with an active-high reset would leave logic for ``abc``.
     - medium
     - Yosys maps a small design of flops with an active-low reset, an enable flop, a latch and both clock gates instantiated by name, with the cell count checked by hand.
     - ``tests/test_yosys.py`` on every Liberty that the build writes, with the hand count of cells and the sum of their areas.
   * - R20
     - Leakage copy of dfrtp_4 CLK, fall branch. The pin ramps from V to 0 inside the window, so the raw shift is (VDD t_D - V^2 t_edge / 2 VDD) / R, half of VDD t_D / R at V = VDD. The check read only the level where the pin sits at the window's end bias for the whole window.
     - medium
     - The predicted shift is computed at every level from the pin's own ramp, R is chosen from the smallest predicted shift (at VDD on the fall branch, at 0 on the rise branch), and the 10% check is made at every level. In a local build with the check at every level, a clean figure from the separate sweep process moved the shift of sdlclkp_2 CLK by up to 11% where the cell switches, so the copy holds its own clean instance.
     - ``tests/test_cbcm.py`` (hand figures at V = 0, V = VDD and 0.9 V on both branches, each level just inside and just past 10%, and a 2 fF capacitor with a 1 Mohm leak to each rail in ngspice at every level), ``tests/test_compare.py`` (the gate's worst level in both orders), and the A6 gates of ``polar check`` on the CI sample.
   * - R21
     - Pi of 28 fF, 1.6 kohm and 148 fF, falling edge, with Rd read from the table at each part's own Ceff. Rd jumps at the 74.49 fF grid load and Ceff2 cycles without converging in 50 steps.
     - high
     - Rd stays fixed once per net and edge, and now only classifies the pi and sets the merge floor of R25. Ceff2 is no longer iterated. It is read once from the whole tree's waveform, so it cannot cycle at a grid load, and Ceff1 is iterated with the table read at Ceff1 only.
     - ``tests/test_ceff.py`` (a lumped load on a grid load of the table, both edges), and ``grid_load_ceff_share_from_load`` of ``polar check``, whose cases were regenerated so that Ceff1 sits on the 74.49 and 21.32 fF loads.
   * - R22
     - Same pi, rising edge. The source fitted at Ceff2 into the pi is at 0.744 of the swing when the table places the 80% crossing, and a model shifted in time to join leaves the far capacitor at the wrong level.
     - high
     - Built first as planned, a rail behind a tail resistance solved with Ceff2 from the whole tree's delay crossing. On the tuning trees that tail left pin slews 15 to 20% slow on ``spine_c`` and 25 to 42% slow on the shielded tuning trees, with the tail resistance at 0.997 (rise) and 0.975 (fall) of Rd on ``spine_c``. A DC sweep of the extracted clkbuf_8 showed why. Its output current at the delay threshold matches Rd, but at 80% of the swing it is 56% (rise) and 79% (fall) above the resistor's. So the driver is now that measured current (``polar.outputcurrent``, one sweep a corner) in straight pieces, each a linear source solved on the whole tree from the state that the last left, with an apparent output capacitance at the pin that makes a lumped load give the table's slew. The source starts so that a lumped Ceff1 crosses the delay threshold at the table's delay.
     - ``tests/test_ceff.py`` (a lumped load gives the table's delay and slew on both edges), ``tests/test_modal.py`` (the state carried across a join against closed forms), and the per-sink gate.
   * - R23
     - Same pi, falling edge. A window to the "upper" slew threshold ends before the delay crossing, so a change on it does nothing on falling edges.
     - medium
     - Ceff2 is the charge from the pin's delay crossing to the later slew threshold of the edge, ``slew_upper`` rising and ``slew_lower`` falling, over that span of the swing.
     - ``tests/test_ceff.py`` (Ceff2 against a hand figure of the charge, on both edges and with 10 and 90% thresholds).
   * - R24
     - The joined waveform falls back to a 0.1 ps grid for every sink, 178 s for one evaluation of the cases.
     - medium
     - Every waveform is a chain of linear pieces on the whole tree, each a sum of exponentials from a known state, and every crossing is bracketed on samples and found by root search. The grid integrator of merged poles is gone with the cascade that needed it.
     - ``tests/test_modal.py`` (the whole tree against ngspice within 0.1 ps, with and without a join), and the loop's time in ``polar loop``'s run summary.
   * - R25
     - ``resistor_a`` and ``resistor_b`` have 0 F at the driver pin, and ``driver_a`` and ``driver_b`` hang a sink on the pin by 0 ohm, so the capacitance matrix is singular.
     - high
     - Branches below 1e-6 of Rd are merged into their parent, nodes below 1e-9 of the total capacitance are removed by Kron reduction and follow the state and the source directly, and a crossing may fall on a jump.
     - ``tests/test_modal.py`` (the four trees against hand figures, a node split into a 0 F node and a 0 ohm branch equal to the original, and cases just inside and past both floors).
   * - R26
     - ``spine_c`` rise. The source fitted into a lumped Ceff1 crosses 50% on the whole tree 19.5 ps after the table's delay.
     - high
     - The source starts so that a lumped Ceff1 crosses the delay threshold at the table's delay, Ceff1 is matched on the pi's charge by then, and the whole tree's own delay crossing is the pin delay. We tried the planned start, with the pi crossing at the table's delay. In a local run both starts gave the per-sink gate within 0.01 of each other (0.982 at the routed fixture), but the planned one put an ideal driver's pin delay 4% early on the R10 pi (13.87 ps against 14.48 ps in ngspice), where the lumped start is exact. So we kept the lumped start.
     - ``tests/test_ceff.py`` (the tree's delay crossing within a tenth of the bound of the table's delay on ``spine_c`` and ``last_interval_b``, both edges). All four are expected failures, the tree crossing 3.7 to 37.8 ps after the table's delay, since the pin delay is now the tree's own crossing and not the table's. They stand on ``signoff/pending`` as ``brief:R26-table-delay``, and the per-sink gate covers the delays themselves.
   * - R27
     - Worked pi of 28 fF, 1.6 kohm and 148 fF, rising. Three readings of the placement give a tail resistance of 1.22, 0.844 or 0.611 of Rd.
     - high
     - The placement of the third reading was built, and gave 0.848 (rise) and 0.801 (fall) of Rd on the worked pi at 50 ps, in a local run during this change. With the measured current of R22 there is no tail resistance to place, and the one reported is the current's resistance to the rail at the delay threshold.
     - No test, since the placement is no longer in the loop.
   * - R28
     - A new decomposition and a sampled root search for each trial tail resistance took 30 s for the 36 edges that decompose.
     - low
     - There is no trial. The tree is decomposed once a piece of the current, each case is solved once a build by ``polar loop`` and stored, and ``polar check`` and ``polar report`` read the stored results.
     - ``polar loop``'s run summary, with each case's process time. The closing figures of the change that built it name its run.
   * - R29
     - ``driver_a`` and ``driver_b`` under OpenSTA's dmp_ceff_two_pole. The sink that sits on the driver pin by 0 ohm gets ``-INF`` for its wire delay, its slew and its clock arc's delay.
     - medium
     - The reader refuses a number that is not finite, so the output is stored as refused with its reason and listed in the report. A refused output of dmp_ceff_elmore, the gated calculator, fails ``polar check``.
     - ``tests/test_opensta.py`` (a graph line of ``-INF`` refused), and ``reports/tt/sta.md`` (the outputs refused).
   * - R30
     - ``shielded_a`` under arnoldi. ``report_dcalc`` prints a driver delay of 356.0 ps, the table at the total capacitance, while the timing graph's arrival at the driver pin is 186.4 ps, in a local run of OpenSTA 3.1.0 on this change's Liberty.
     - high
     - Every A3 figure of OpenSTA's side is read from the timing graph with ``get_property``, and ``report_dcalc`` is kept for the Ceff that the dmp calculators print.
     - ``tests/test_opensta.py`` (the committed output read into graph delays, and ``report_dcalc`` delay within 1e-5 of the graph's under dmp_ceff_elmore).
   * - R31
     - An arrival asked for before any other timing query crashed OpenSTA 3.1.0, and a calculator changed after timing gave a wire delay of 0.
     - high
     - ``sta::find_timing`` runs before the first query, and each calculator runs in its own process, set before ``read_spef``.
     - Every run of ``polar sta``, whose processes ``polar check`` counts against one per calculator and case and one read back per case.
   * - R32
     - An SDF ``(negedge CLK)`` on a rising-edge arc is dropped by ``read_sdf`` without a warning, and OpenSTA keeps its own delay for the arc.
     - high
     - The edge keyword comes from our Liberty's ``timing_type``. The read back takes no SPEF, refuses any arc of the net not annotated from the file, and compares the arrival at every sink output as well as at every clock pin.
     - ``tests/test_sdf.py`` (the hand-written file of ``resistor_a`` byte for byte and read back within its digit, and the same file with rise and fall swapped failing the read back), and the read back of every case in ``polar check``.
   * - R33
     - OpenSTA keeps times as single-precision floats. On ``lopsided_c`` the driver's rise delay, written to 0.001 ps, read back 0.95 of half that digit and one float step away from ours, in a local run of ``polar sta``.
     - low
     - The tolerance is half the printed digit for each value summed, and one float rounding of the arrival for each value read, scaled and added.
     - ``tests/test_stacheck.py`` (a difference just inside and just past the tolerance).
   * - R34
     - Single-path decks as separate copies of the written circuit. Each copy carries every sink of the net, so ``balanced_b`` took 84 s in four copies against 29.9 s in two, and ``lopsided_a`` 16.7 s against 9.3 s, in local runs of ``polar playback``.
     - medium
     - The per-net deck holds one copy of the written circuit for each clock edge, and each chosen sink is released in the copy of its related edge, so a sink's clock pin and output are read from the same deck. Releasing the chosen sinks moved the A1 figures of the held sinks by at most 0.06% (``lopsided_a``, rising slew at ``s3``) and 0.03% on ``balanced_b``, in the same local runs.
     - The playback plan of ``tests/test_process_count.py``, one process a net, and the count gates of R18.
   * - R35
     - Receiver capacitances taken for a CCS receiver model. Each window mean comes from two edges starting at settled levels, not from one full edge crossing the window.
     - low
     - The documents call them our loop's receiver capacitances.
     - None, documents only.
