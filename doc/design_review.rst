Design review
=============

This table keeps the failing cases found in "Design review of the first plan". Each row gives the case, its severity, the fix made in the architecture or the reason for none, and the test or run that covers it. Where the part that holds the fix is not built yet, the last column names its row on ``signoff/pending`` instead.

Later work that changes the architecture gets the same review, and its failing cases join this table as new rows.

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
     - Pending as ``brief:S2`` (playback with the per-sink and whole-path gates) and ``brief:E2``.
   * - R2
     - ``write_path_spice`` ties the on-path sink's reset and data, so its output never switches. Off-path clock gates sit in another state than the one modelled.
     - high
     - Playback rewrites the on-path sink's tie sources and sets every off-path sink to the state whose capacitance the Liberty carries.
     - Pending as ``brief:S2``.
   * - R3
     - One-sink net of one resistor. Its moments are exactly one pole, so the two-pole solve divides by zero or gives spurious pole pairs.
     - high
     - The moment spread is checked before the solve and the pole spacing after it, and the response falls back to one pole below the limit.
     - ``tests/test_wire.py`` (the one-resistor net is exactly one pole, each guard just inside and just past its limit, the sink at the driver node), and the cases ``resistor_a``, ``resistor_b``, ``driver_a`` and ``driver_b`` played back in ``polar wires``.
   * - R4
     - Driver table read transposed. signoff re-simulates the written Liberty and never runs our lookup, and near the diagonal the two readings differ by less than the per-sink bound.
     - high
     - The fault goes into the lookup that ``polar.ceff`` uses. It is caught far from the diagonal of a committed table with unequal axes and all corners different, and by the per-sink gate.
     - In part. ``polar.table`` is the lookup, and the ``[[fault]]`` entry ``x3_table_transposed`` runs the far-from-diagonal lookups of the committed 5 by 7 table in ``tests/test_table.py``, which must fail on their hand figures. The per-sink gate comes with the effective-capacitance loop, pending as ``brief:E2``.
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
     - In part. The reference edge is 50 ps between the slew thresholds in the corner table (``polar.corners``). The last-interval case is pending as ``brief:K1`` and the ss corner as ``brief:P2``.
   * - R9
     - CBCM against direct compared only the total charge, so the filtered C(V) curve was never tested, and the ``dfrtp_4`` CLK inverter fault would pass signoff's pin capacitance check.
     - medium
     - The written figure is the integral of the filtered C(V). The settled C(V) is compared with ngspice's AC small-signal capacitance. The CBCM-against-direct comparison is also a signoff bench on ``$SIGNOFF_NETLIST`` against the written Liberty.
     - The written figure is the integral of the filtered C(V) (``polar.cbcm.pin_capacitance``). The CBCM of a plain 2 fF capacitor gives 2 fF within the A5 bound at every level of C(V), in the tests of ``polar.cbcm``. The signoff bench ``a5_CELL`` runs on ``$SIGNOFF_NETLIST`` against the written Liberty. The settled C(V) of every pin and state is compared with ngspice's AC capacitance at three levels, as the ``polar check`` gate ``ac_worst_ratio`` with its table in ``reports/tt/receivers.md``. The kernel weights are written out by hand and tested against the filter. The inverter fault is the ``[[fault]]`` entry ``x5_clk_inverter_length_doubled``, caught by the bench ``a5_dfrtp_4``.
   * - R10
     - Step behind 300 ohm into a pi of 50 fF, 500 ohm and 150 fF. With a bare ramp at the driver pin the pi cannot slow the pin, so the far node is predicted 40% fast. Found by reading, in "Cases from a second review of the plan". A one-off ngspice run of the ideal circuit, kept outside the build, gave 94.6 ps at the pin and 175 ps at the far node, 20 to 80%, against 30 ps and about 105 ps for the bare ramp.
     - high
     - The driver is a saturated ramp behind a resistance, and each sink sees that source's response into the pi model, tail included. Our own transistor-level decks come with the loop.
     - Pending as ``brief:R10``, with the loop in ``brief:E1`` and ``brief:E2``.
