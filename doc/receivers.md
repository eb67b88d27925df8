# Receiver pin capacitance

We measure the input pin capacitance of the driver and the six sinks by charge-based capacitance measurement (CBCM) in ngspice, as in the on-chip C-V/I-V characterisation paper, section Measurement Techniques. The written Liberty carries the edge-window figures of the extracted view. This note gives the method, the side states of every pin, and where the figures are reported.

## Method

- One ngspice process per pin and view carries every side state of that pin as its own instance of the cell. The pin level steps from 0 to VDD in 5 mV. At each level the pin is held for 5 ns, discharged to 0, brought back to the level for another 5 ns and then charged to VDD, each edge along the library's driver waveform scaled to the reference edge of the corner.
- The charge of each edge is integrated in the circuit. Q(V) of a branch is the charge over its window, and C(V) is its 51-point, second-order Savitzky-Golay derivative. A constant leakage or injection offset drops out of the derivative.
- The edge window is the 0 to 100% time of the reference edge. `rise_capacitance` and `fall_capacitance` are the integral of the edge-window C(V) over the swing, divided by VDD, and take the greatest over the states. The ranges hold the least and greatest. `capacitance` is the mean of rise and fall.
- The settled window (1 ns at tt) gives the quasi-static C(V) curve on the fall branch. Only the studies use it, so only the pins of the CI sample sweep it. Every other pin returns from 0 right after the fall edge's window, 20 ps later.
- The 5 ns hold is there for the settled curve. Near an input inverter's threshold its output settles over a few nanoseconds. In a study run of the sweep and AC decks of clkbuf_8 A and dfrtp_4 D at each hold, kept outside the build, with a 1 ns hold the peak of clkbuf_8 A's settled curve came out 0.07 V low and 1.1 bounds off the AC capacitance, and with 3, 5 and 10 ns it agreed within 0.1 bounds. The edge-window figures moved by less than 0.1% between those holds.
- The edge-only sweep keeps the 5 ns hold too. In a run of the edge-only sweep of ten pins at holds of 5, 2.5 and 1.5 ns, kept outside the build, the pin capacitances moved by under 0.06% but the receiver capacitances by up to 1.5% at 2.5 ns and 3.7% at 1.5 ns, for 10 to 30% less time.
- Outputs carry 1 fF. The sweep runs with a 100 ps maximum step, since the PWL breakpoints and the integrator hold the edges. In a study run of the dfrtp_4 characterisation at 10, 40 and 100 ps, kept outside the build, no figure moved by more than 0.5% between 10 and 100 ps. In a run of the edge-only sweep of five pins at 250, 500 and 1000 ps, also kept outside the build, the receiver capacitances of sdfbbp_1 SET_B moved by up to 1.3%, so the step stays at 100 ps.

## Checks on the figures

| Check | Reference | Limit | Where it runs |
|---|---|---|---|
| A5 | one ramp per edge in a separate deck, pin current integrated over the same window | error within max(0.05 fF, 5%) | `polar check`, and the signoff bench `a5_CELL` on signoff's own netlist against the written Liberty |
| A6 | a copy of the sweep with a resistor from the pin to the rail that the window does not end at | raw shift within 10% of its prediction at every level, C within the A5 bound | `polar check`, on the CI sample |
| AC | ngspice's small-signal capacitance at DC bias, at three levels of each settled curve | error within the A5 bound | `polar check`, on the CI sample |
| A4 | the kit's `rise_capacitance` and `fall_capacitance` at the corner | median absolute error 10% | `polar check` |

A cell that misses A5, A6 or AC on any pin is left out of the written library by `polar lib`, and its missing Liberty stands on `signoff/pending`.

## Leakage copy

The copy puts a resistor R from the pin to VDD for the fall branch and to ground for the rise branch, in the state whose figure the Liberty carries. The pin source takes the leak's current, so the raw charge of each level shifts by the leak's charge over the window t_D. On the fall branch the pin ramps from its level V to 0 inside the window, and the shift is (VDD t_D less the integral of the pin voltage) / R, which for a linear edge is (VDD t_D - V^2 t_edge / 2 VDD) / R. The rise branch is its mirror. We integrate the reference edge's own points, so the prediction holds for the library's waveform, and check it at every level.

- R is at least t_edge over the A5 bound, so that the leak moves C by at most half the bound.
- R is at most the smallest predicted shift times R over 1% of Q(VDD), so that the shift is at least 1% of the charge at every level. The smallest shift lies at VDD on the fall branch and at 0 on the rise branch.
- The integrator runs up to a few thousand volts over a leaky sweep, and its seven printed digits resolve about 1 aC there. On a 2 fF capacitor with 1 Mohm to either rail (`tests/test_cbcm.py`) the shift came out within 3% of the prediction at every level.
- The copy holds a clean instance of each state beside the leaky ones, and the shift is read between the two. In a local build that read the clean charge from the separate sweep deck, sdlclkp_2 CLK missed on the rise branch at 0.55 V (10.6% against 10%), with the next level checked 9.7% the other way, since two processes take different time steps where the cell switches. With the clean instance in the same deck, a local run of that pin's copy gave 2.1% at its worst level.

## Studies on the CI sample

The written library needs only the edge-window branches. The second references and the studies run in CI on a fixed sample, named once in `src/polar/data/ci_sample.toml`.

| Study | CI sample | `make study` |
|---|---|---|
| Settled window, leakage copy, plain view | clkbuf_8 A, dfrtp_4 CLK, dlxtn_1 GATE_N, sdlclkp_2 CLK | every pin |
| AC reference | those pins, in the deck of their cell | every pin of every cell |
| Edge-window sweep, direct deck (A5), A4 | every pin | every pin |

`polar characterise --studies every-pin` runs every study on every pin, and `make study` runs it with both views and writes `reports/tt/study/receivers.md`. Each receiver report says which run its figures came from, and lists the pins that a study did not run on. `polar check` gates A6 and AC on the sample and fails when a sampled pin did not run its study or another pin did.

Each bench of `polar characterise` is planned by its counts of processes, tran runs and simulated nanoseconds, from the sample and the sweep timing, and `polar check` fails a bench that runs past its plan on any of the three.

## AC reference of the settled curve

One ngspice process per cell holds every pin and state as its own instance, fed from one DC source through a zero-volt source each.

- Each state is given to the operating point by `.nodeset` on its storage nodes, since `op` and `ac` ignore `.ic`.
- At each of the 360 midpoints between sweep levels the deck reads the capacitance at 100 kHz, the imaginary part of the pin current over 2 pi f, and again at 1 MHz. It reads each instance's storage nodes and outputs from the operating point that `ac` solved.
- A slow transient staircase, 0 to VDD and back with each level held 50 ns, shows where the state depends on the direction of approach. A DC sweep cannot show it here, since under the `hsa` behaviour ngspice solves every point of a `dc` sweep afresh from the nodesets.
- The Savitzky-Golay derivative of a 51-point quadratic fit is a weighted mean of the slopes between neighbouring levels, with weights (M(M+1) - j(j+1)) / 2S for M = 25. The AC figure at a level is the same weighted mean of the AC capacitance at the 50 midpoints around it. The weights are written out by hand and not taken from the filter, so a filter fault shows up as a disagreement.
- The threshold is the level of the settled curve's maximum. The three levels lie 0.4 V below it, at it and 0.4 V above it, inside the range where the kernel fits.
- A midpoint is unusable where the staircase differs between up and down by more than 10% of VDD (bistable), where the operating point leaves the state, or where the 1 MHz reading differs from the 100 kHz one by more than a tenth of the bound (not quasi-static). A level whose kernel touches an unusable midpoint moves to the nearest clear level, and the report gives the reason.

## Side states

Each pin is swept with the cell's other inputs held still, at levels that keep the stored value of the cell still through the whole sweep. The states are the stable combinations of D (or GATE) and the stored value. Each is set by `.ic` on the storage nodes at the start of the run, with the swept pin at 0, and the run fails when a confirmed node leaves its level by more than 10% of VDD at any time.

Inactive levels, for the pins that are not swept:

| Cell | Input | Level | Reason |
|---|---|---|---|
| dfrtp_4 | RESET_B | high | reset off |
| dfrtp_4, edfxtp_1, sdfbbp_1 | CLK | low, while a data or control pin is swept | the master follows D and the slave holds Q |
| edfxtp_1 | DE | high | data enable on |
| sdfbbp_1 | SCE, SCD | low | scan off |
| sdfbbp_1 | SET_B, RESET_B | high | set and reset off |
| dlxtn_1 | GATE_N | high, while D is swept | latch closed |
| sdlclkp_2 | SCE | low | test enable off |
| sdlclkp_2, dlclkp_4 | CLK | high, while GATE or SCE is swept | latch closed |

Some pins need more than the inactive levels.

- A clock or enable is swept with D equal to Q, so that no level of the sweep can store a new value. The same holds for DE of edfxtp_1 and SCE of sdfbbp_1, where SCD follows D so that the scan mux output stays still.
- An asynchronous set or reset forces the stored value at every low level of its sweep, so Q high (SET_B) or Q low (RESET_B) is its only stable value, with D low or high.
- A clock gate's CLK is measured with GATE low and with GATE high. With GATE low the NAND input of the output stage is held still. With GATE high GCLK follows CLK, so that state is confirmed on the latch node instead of the output.

States, as the bench's state table holds them:

| Cell | Pin | State | Held inputs | Storage nodes set by .ic | Confirmed in the run |
|---|---|---|---|---|---|
| clkbuf_8 | A | free | none | none | none |
| dfrtp_4 | CLK | d0_q0 | D low, RESET_B high | a_543_47 high, a_761_289 low, a_1108_47 low, a_1283_21 high | Q low |
| dfrtp_4 | CLK | d1_q1 | D high, RESET_B high | a_543_47 low, a_761_289 high, a_1108_47 high, a_1283_21 low | Q high |
| dfrtp_4 | D | q0 | CLK low, RESET_B high | a_543_47 high, a_761_289 low, a_1108_47 low, a_1283_21 high | Q low |
| dfrtp_4 | D | q1 | CLK low, RESET_B high | a_543_47 high, a_761_289 low, a_1108_47 high, a_1283_21 low | Q high |
| dfrtp_4 | RESET_B | d0_q0 | D low, CLK low | a_543_47 high, a_761_289 low, a_1108_47 low, a_1283_21 high | Q low |
| dfrtp_4 | RESET_B | d1_q0 | D high, CLK low | a_543_47 low, a_761_289 high, a_1108_47 low, a_1283_21 high | Q low |
| edfxtp_1 | CLK | d0_q0 | D low, DE high | a_986_413 high, a_1150_159 low, a_1591_413 high, a_791_264 low | Q low |
| edfxtp_1 | CLK | d1_q1 | D high, DE high | a_986_413 low, a_1150_159 high, a_1591_413 low, a_791_264 high | Q high |
| edfxtp_1 | D | q0 | CLK low, DE high | a_986_413 high, a_1150_159 low, a_1591_413 high, a_791_264 low | Q low |
| edfxtp_1 | D | q1 | CLK low, DE high | a_986_413 high, a_1150_159 low, a_1591_413 low, a_791_264 high | Q high |
| edfxtp_1 | DE | d0_q0 | CLK low, D low | a_986_413 high, a_1150_159 low, a_1591_413 high, a_791_264 low | Q low |
| edfxtp_1 | DE | d1_q1 | CLK low, D high | a_986_413 low, a_1150_159 high, a_1591_413 low, a_791_264 high | Q high |
| sdfbbp_1 | CLK | d0_q0 | D low, SCD low, SCE low, SET_B high, RESET_B high | a_931_47 high, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| sdfbbp_1 | CLK | d1_q1 | D high, SCD low, SCE low, SET_B high, RESET_B high | a_931_47 low, a_1107_21 high, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | D | q0 | CLK low, SCD low, SCE low, SET_B high, RESET_B high | a_931_47 high, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| sdfbbp_1 | D | q1 | CLK low, SCD low, SCE low, SET_B high, RESET_B high | a_931_47 high, a_1107_21 low, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | SCD | d0_q0 | CLK low, D low, SCE low, SET_B high, RESET_B high | a_931_47 high, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| sdfbbp_1 | SCD | d1_q1 | CLK low, D high, SCE low, SET_B high, RESET_B high | a_931_47 low, a_1107_21 high, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | SCE | d0_q0 | CLK low, D low, SCD low, SET_B high, RESET_B high | a_931_47 high, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| sdfbbp_1 | SCE | d1_q1 | CLK low, D high, SCD high, SET_B high, RESET_B high | a_931_47 low, a_1107_21 high, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | SET_B | d0_q1 | CLK low, D low, SCD low, SCE low, RESET_B high | a_931_47 high, a_1107_21 high, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | SET_B | d1_q1 | CLK low, D high, SCD low, SCE low, RESET_B high | a_931_47 low, a_1107_21 high, a_1714_47 low, a_1887_21 high | Q high, Q_N low |
| sdfbbp_1 | RESET_B | d0_q0 | CLK low, D low, SCD low, SCE low, SET_B high | a_931_47 high, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| sdfbbp_1 | RESET_B | d1_q0 | CLK low, D high, SCD low, SCE low, SET_B high | a_931_47 low, a_1107_21 low, a_1714_47 high, a_1887_21 low | Q low, Q_N high |
| dlxtn_1 | D | q0 | GATE_N high | a_560_47 low, a_715_21 high | Q low |
| dlxtn_1 | D | q1 | GATE_N high | a_560_47 high, a_715_21 low | Q high |
| dlxtn_1 | GATE_N | d0_q0 | D low | a_560_47 low, a_715_21 high | Q low |
| dlxtn_1 | GATE_N | d1_q1 | D high | a_560_47 high, a_715_21 low | Q high |
| sdlclkp_2 | CLK | gate0 | GATE low, SCE low | a_287_413 high, a_465_315 low | GCLK low |
| sdlclkp_2 | CLK | gate1 | GATE high, SCE low | a_287_413 low, a_465_315 high | a_465_315 high |
| sdlclkp_2 | GATE | q0 | CLK high, SCE low | a_287_413 high, a_465_315 low | GCLK low |
| sdlclkp_2 | GATE | q1 | CLK high, SCE low | a_287_413 low, a_465_315 high | GCLK high |
| sdlclkp_2 | SCE | q0 | CLK high, GATE low | a_287_413 high, a_465_315 low | GCLK low |
| sdlclkp_2 | SCE | q1 | CLK high, GATE low | a_287_413 low, a_465_315 high | GCLK high |
| dlclkp_4 | CLK | gate0 | GATE low | a_477_413 high, a_627_153 low | GCLK low |
| dlclkp_4 | CLK | gate1 | GATE high | a_477_413 low, a_627_153 high | a_627_153 high |
| dlclkp_4 | GATE | q0 | CLK high | a_477_413 high, a_627_153 low | GCLK low |
| dlclkp_4 | GATE | q1 | CLK high | a_477_413 low, a_627_153 high | GCLK high |

## Results

`reports/tt/receivers.md` gives every figure per pin, state and edge, with the A5, AC and leakage ratios, the A4 errors, the histogram and the run that made them. `reports/tt/study/receivers.md` gives the same from the every-pin run of `make study`.

## Plain view

The plain view is the kit's cell SPICE, cut per cell. It carries no drain and source diffusion areas and no wiring capacitance. We sweep it with the same states and report its figures beside the extracted ones against the plain bound of 25%. No model is written from it, so it runs only the sweep, with no leakage copy, direct deck or AC deck, and in CI only on the sample pins.
