Cell characterization
=====================

We characterize each cell on the netlist that ``signoff extract`` writes for it, which is the kit layout extracted with capacitance by Magic. The device models are the typical ones of ``libs.tech/combined`` with typical resistors and capacitors, loaded by the corner header that ``drive_couple.kit.corner_header`` writes. The kit Liberty of tt_025C_1v80 gives the thresholds and units, and only its header is read.

Decks
-----

One ngspice session of ``decks/arc_session.sp`` covers one arc state at every input slew of its index. ngspice reads and expands the circuit once, and between transients the session alters the input sources (``alter @vin0r[pwl]``) to the next slew's ramp. Each transient writes its own raw file, which the project's raw reader reads. Each output load has two instances of the cell, one for a rising and one for a falling input, and both start from the DC operating point. A Liberty table assumes a settled start, and a second edge that follows the first after a short hold does not see one. On a21oi_2 at 125 C (A1 falling, A2 high, B1 low), the node between the PMOS stacks had not discharged, and the table came out 3.5% fast against signoff's own run (97.7 ps against 101.2 ps at 130 ps and 1.14 fF, signoff arcs run of 2026-12-19 on source b3652c7).

Every instance has its own supply and input source, so that its energy and input charge are integrated apart. Side inputs are tied to the levels of the arc state. The input is a straight ramp whose 20% to 80% time is the index value, so the full ramp lasts the index value divided by 0.6.

The deck sets ``reltol=1e-5`` and ``trtol=1``, solves with KLU and uses a 50 ps print step. With ngspice's default tolerances and a 20 ps step, the fall transition of inv_2 at 55 ps and 0.5 fF came out at 20.5 ps against 12.7 ps with a 1 ps step. The chosen tolerances gave 12.71 ps, within 0.05 ps of the 1 ps run (exploratory runs of 2026-12-19 on the arc deck of source a0c93fc with uncommitted changes). ``tests/test_step.py`` repeats the comparison on inv_2 in every CI run and requires 0.2 ps.

Slews run in rising order. The first transient of a session runs for 1.5 ns, two ramps and 5 ns times the load over the cell's largest load after its ramp ends. Each later stop comes from the settle time of the slew before. After each transient ngspice finds the last sample at which any output lies more than 1% of the supply from its final rail, and the next hold after the ramp is 1.25 times that time, counted from the end of the earlier ramp. A slower ramp leaves its output less to do once the ramp has ended. On a21oi_2's A1 state at 25 C, the outputs settled 4.43, 4.27 and 3.78 ns after the end of the ramps of 0.01, 0.4 and 1.5 ns slew, and the fixed allowance had run the last transient to 14.07 ns against a settle at 6.33 ns (exploratory runs of 2026-12-20 on the decks of source 6fc5ace).

Every measurement checks that each output lies within 1% of its rail at the end of the window, the settle check. A slew whose transient fails, or whose output has not settled at its stop, is run again alone in ``decks/arc.sp``, first with the fixed allowance and then with a 10 ps step and three times that allowance. The retry is recorded in ``build/cells/run.json``, and a second failure is an error that names the cell, arc state, slew and loads. The session's log must say which slew failed, so ngspice runs with unbuffered output, and each slew's transient lies between two marks in the log. The end mark carries the stop, and the slew's raw file must reach it. An error outside every slew (a circuit that cannot be read) fails the whole session.

Sessions and the stop from the settle time cut the sample's Liberty step from 14.25 core-minutes (0.199 s of ngspice CPU time a written point, 427 decks, in the 2-core ``.ci/run`` of source 6fc5ace) to 12.48 core-minutes (0.173 s a point, 45 sessions and 20 leakage decks, in the 2-core ``.ci/run`` of source 1b26d23, with the release characterization running on the other six cores). In the ``.ci/run`` of 1e32b06, on the indexes that gained a point and with the release's sign-off on the other six cores, it took 14.60 core-minutes (0.203 s a point). Run alone on two cores one after the other, the characterize step took 13.58 core-minutes one deck a slew (source 6fc5ace) and 8.72 and 11.45 with sessions (the characterizer of 558d0af before its commit, exploratory runs of 2026-12-20). Nothing that ngspice ran differed between the last two, so a spread of about 30% between runs is this machine's. In the ``.ci/run`` of 1b26d23 signoff's arcs check passed 480 of 480 items with the same worst arc at each corner as in the run of 812ad21, each within 0.01 of its share of the limit, and the kit medians moved from 7.49% to 7.48% at 25 C and stayed at 7.09% at 100 C.

Against the tables written one deck a slew, the sample's delays moved by at most 0.26 ps, its transitions by at most 0.70 ps (a later stop gives ngspice a larger largest step) and its pin capacitances by at most 0.35%. The first version of the stop changed one figure more. An output at 99.75% of its rail at the stop left part of its load's charge out of the supply's energy, and with the load's full C V\ :sup:`2` taken off, buf_8's internal energy at 0.64 pF came out 4.9 fJ (9%) low. The load's share is now the charge that it took in the window times the supply, and the internal energies moved by at most 0.38 fJ against the tables of decks.

``tests/test_sessions.py`` runs every arc state of a21oi_2 at 25 C on the committed indexes in sessions, and then each slew in a deck of its own at the stop that its session took. The tables must agree within 1e-9 relative, and in the first runs they were bit-identical. The same file checks each later stop of a session on an RC stand-in against the hand-calculated settle time of a ramp into an RC.

The release and the committed indexes
-------------------------------------

The refinement below runs in the release (``make release``, ``config/release.toml``), which characterizes the nine cells at the five corners. ``python3 -m drive_couple indexes`` then writes the refined index of every arc state of each cell and corner to ``config/indexes.toml``, a generated file whose first lines name its generator and the release run. It also copies there each probe past the limit of an arc that the release left out, so that CI leaves the same arcs out under the same numbers.

CI characterizes the sample on those indexes: it simulates the grid points alone, with no probe between them, and signoff's arcs check still simulates a point between grid points on every table. An arc state that the committed file lacks is an error, not a fall-back to the base grid. The release fails when a committed index lacked a point that the release needs, or listed other release misses, because CI then characterized on tables other than the release's; the new file is written all the same and must be committed. An arc that the committed file did not hold at all is only counted, because CI fails on such an arc of the sample rather than characterize it on a coarser grid.

The first release run (source a771844, characterized 2026-12-20, ``reports/release.md``) wrote all 58 arc states of the nine cells at each of the five corners, with none left out, and ``signoff run signoff/drive_couple_release.toml`` ended in SIGNOFF PASS: 2630 arcs items, 155 liberty items and 50 logic items passed, and the kit medians were 5.52% at 25 C and 5.27% at 100 C. The worst compared delay or slew came to 0.72 of its limit (mux2i_1, slew of A1 to Y falling with A0 low and S high, at 25 C). Most states of the larger cells kept the 7 by 7 grid: at 25 C, 15 of fa_2's 18 states, 10 of xnor3_1's 12 and 6 of o2bb2ai_4's 12, where a21oi_2's B1 states grew to 11 or 12 slews by 13 loads. The characterization ran 4967 decks, 789.3 core-minutes of ngspice CPU time in 122 minutes of wall time on 7 workers, while other runs of ours used up to two of the machine's eight cores for part of that time. fa_2 and o2bb2ai_4 took 286 and 272 core-minutes of it, at 3.8 and 4.4 s of ngspice CPU time a written point (1.4 s for a21oi_2), because each deck holds 26 instances of a cell with 32 to 40 transistors and with the probes between grid points about three and a half points are simulated for every one written. The plan had budgeted 400 core-minutes for the whole release, paths included.

The second release characterization (source 641a06f, characterized 2026-12-20, one session an arc state) ran ngspice 473 times, 428 of them sessions, in 555.8 core-minutes of ngspice CPU time and 97.1 minutes of wall time on 6 workers, while a 2-core ``.ci/run`` used the other two cores for most of that time. That is 30% less than the 789.3 core-minutes of the first, one deck a slew. fa_2 and o2bb2ai_4 took 198.0 and 204.9 core-minutes of it (286.3 and 271.6 before), and it wrote 17,454 table points at 1.91 s of ngspice CPU time a point. Its refined indexes gained one point in each of four arc states over those of the first release (a load of xnor3_1's C state with A and B high at 25 C and 100 C, a load of a21oi_2's B1 state with A1 and A2 low at 125 C and the 0.6 ns slew of fa_2's CIN to SUM state with A and B low at 125 C), where a probe between grid points missed the refinement target of 4% or 1.5 ps with the session's figures and had met it with the first release's. ``config/indexes.toml`` now holds them.

The first release's refined indexes of the sample's four cells equal, entry for entry, those of the refined CI run of 131a48d and of a refined run of those four cells alone on the release's grid (source a25981c), which ``config/indexes.toml`` held before the release. CI on them wrote 4246 table points from 427 decks, against 1127 decks and 15,329 simulated points when it refined (the release report's cost table gives the same 15,329 for the four cells).

Refinement
----------

Tables start on 7 input slews from 10 ps to 1.5 ns and 7 loads spaced geometrically from 0.5 fF to the cell's largest load in ``config/cells.toml``. We simulate the midpoint of every interval along each axis and the centre of every cell of the table, and compare each with the bilinear interpolation that OpenSTA does. The midpoints of intervals that miss 4% or 1.5 ps are added to the index, worst first, up to 13 points an axis and over at most three rounds. The target lies inside the 5% or 2 ps that signoff allows, because signoff probes other points between the grid lines than ours.

After refinement every probe is compared with the limit of 5% or 2 ps. An arc state with a probe past the limit is left out of the written library and must stand in ``signoff/pending`` under ``arc:CELL/CORNER/STATE/TABLE`` with its numbers. ``drive_couple liberty`` fails when such an arc is not listed, and when a listed arc now meets its limit.

Every side state of a multi-input arc gets its own timing group with ``when`` and ``sdf_cond``. For a21oi_2 this gives one state each for A1 and A2 and three for B1.

Non-unate pins, inverted inputs and several outputs
---------------------------------------------------

The arc states come from the Liberty function of each output in ``config/cells.toml``. For every input and every level of the other inputs, the function is evaluated with the input low and high; where the output moves, that side state is an arc state, and its sense (positive or negative unate) is the sense in that state. A non-unate pin is therefore written as one timing group per state, each with the sense it has there: the select pin S of mux2i_1 has two states, positive unate with A0 high and A1 low and negative unate the other way round, and each input of xnor3_1 has four states, two of each sense. Inverted inputs need nothing special: o2bb2ai_4's A1_N and A2_N are pins like any other, and its function ``!(!(A1_N&A2_N)&(B1|B2))`` gives three states for each of its four inputs.

A cell with more than one output lists each output and its function. fa_2 gives COUT six states (two for each input, where the other two inputs differ) and SUM twelve (four for each input), 18 in all. The label of a state of such a cell names its output (``A-COUT_B0CIN1``), and the library gets one output pin group for each output, with its own function, timing and internal power groups and a ``max_capacitance`` from its own tables. In a deck the output that the state drives carries the load, and the other output of each instance is left open on a node of its own.

Where one input edge moves both outputs of fa_2 (A rising with B high and CIN low moves COUT up and SUM down), the internal power group of each output holds the whole energy of that edge, less the CV\ :sup:`2` of its own load. This is how signoff's arcs check measures it: on a trial library of fa_2 at 25 C, its energy item for COUT from A with B high and CIN low read 82.1 fJ from our tables against 81.64 fJ in its own run (``signoff run --only logic,liberty,arcs`` on a 3 by 3 grid written without leaving arcs out, 2026-12-20, source d2c1b6f). A power tool that adds the groups of both outputs for one input edge therefore counts that edge's internal energy twice. We have not split it, because the split would no longer agree with signoff's measurement; a power report on a design with fa_2 reads high by up to that amount.

The release, with nine cells, has 58 arc states at each corner: 9 from the sample's four cells, 6 from mux2i_1, 12 from xnor3_1, 18 from fa_2, 12 from o2bb2ai_4 and 1 from buf_4.

Capacitance, energy and leakage
-------------------------------

Input pin capacitance is the charge through the input source over the whole edge divided by the swing. It is read at the grid slew nearest 0.1 ns and the lightest load, and the largest of the side states is written. A gate input is timed with this one number an edge, so a stage that drives gate inputs is timed slow on a falling output and fast on a rising one. The 10% limit on whole timed paths is shown on s1 and p1 to p6. A short path can miss it: inv_2 into nand2_1 A into four inv_2 inputs, with no wire, fails it on a falling output at every corner.

Leakage is the DC supply power of each input state, each on its own supply in ``decks/leakage.sp``. The cell figure is the mean of the states.

Internal energy is the supply energy over the edge less the DC leakage of the settled state over the same time. On a rising output the load's share is taken off as well: the charge that the load took over the window times the supply, which is the load's C V\ :sup:`2` once the output has settled. We take leakage from the DC run because the trapezoidal rule rings on the supply current in the quiet tail, so that no single sample there gives the leakage.

Corners
-------

The five corners are tt at 1.80 V and -40, 25, 100, 125 and 150 C. The kit ships tables only at 25 C and 100 C, where signoff's reference check compares the median error against them. At 150 C the device models are extrapolated, and the library says so in a comment and in its ``comment`` attribute.

Our own checks
--------------

signoff simulates the delays and slews again and holds them to 5% or 2 ps, but it compares capacitance, leakage and energy only within a factor of 1.35. We hold those to hand calculations within 1% on stand-in cells that go through the same deck, runner and measurement code (``tests/test_hand.py``):

- a ramp into an RC gives the delay, with output thresholds of 30% so that the rising and falling delays differ and a swapped edge shows,
- the same RC gives the input capacitance by charge,
- an inverter built from two switches that are never on together gives the internal energy of a rising output (its own 5 fF times VDD\ :sup:`2`) and the leakage of each state (VDD\ :sup:`2` over the off resistance).

``tests/test_checks.py`` maps a small design onto every written library with Yosys ``abc -liberty`` and times inv_2 into nand2_1 in OpenSTA with no warning, and ``make`` runs both on each library it writes.

Measurement choices for the crosstalk benches
---------------------------------------------

A coupled edge can cross 50% more than once. ``drive_couple.spice.measure.crossing`` therefore takes an explicit direction and a choice of the first or the last crossing, and is tested on a waveform with three crossings. The crosstalk benches, which are not built yet, must take the last crossing in the final direction for opposite switching and the first for same switching (``unbuilt:crosstalk:crossing_choice``).
