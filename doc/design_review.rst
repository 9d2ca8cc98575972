Design review findings
======================

We keep here the findings of the design review of the plan and of its later rounds, each with the failing case, its fix and the test or run that must catch it. Where the part is not built yet, the row names the planned test and the ``signoff/pending`` row that stands for it until then.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - On s1 the a21oi_2 victim rises in about 300 ps and the inv_2 aggressor falls in about 55 ps. Opposite switching comes to about 432 ps against 223 ps at Miller 2, so the clean s1 already lies outside its bracket. A swapped aggressor polarity reaches the net and path benches alike, so they still agree, and the old sense check passed at 0 ps at the late end of the window.
     - high
     - A gated ``direction_errors`` row. Edge directions at the chosen skew are read from the raw file and must match the run label, and a delta above 1 ps must carry the sign of its direction.
     - The fault ``tests/faults/aggressor_polarity.patch`` on the crosstalk bench's ``direction_errors`` row, and ``tests/test_direction.py`` for each label and sign, with a delta of exactly 1 ps and one just above it. On a copy of source 060b7e3 with the patch, the bench at 25 C counted 6 direction errors: all four searches read the wrong aggressor edge, and both falling searches also had a delta of the wrong sign. The same-switching search of the rising victim ended at the late end of the window with -3.7 ps, which the sign check alone would have passed. In the 2-core ``.ci/run`` of source 0ec4d99 signoff's faults check caught the patch on that row with 5 or 6 errors at every corner, and the clean bench counted none (``reports/crosstalk.md``).
   * - R2
     - The s1 rising window at 25 C is 0.9 to 1.1 ns wide. Nine coarse points leave a bracket of 224 to 274 ps, and golden section then needs 12 or 13 more runs (21 to 23 in all, 24 on p2), which does not fit a limit of 20.
     - high
     - The run limit is computed from the window as 10 + ceil(ln(W/4 / 1 ps) / ln 1.618), at most 30. A point that reaches it is an error named in the report.
     - ``tests/test_search.py`` and ``tests/test_crosstalk.py`` run a search one run short of what it needs and expect an error naming the point, and check that the limit is met exactly at windows of 100 ps to 1.3 ns. The crosstalk bench on s1 at every corner in CI: the rising window is 812 to 943 ps wide and its searches take 22 of 22 runs, the falling window 244 to 405 ps and 19 or 20 runs (2-core ``.ci/run`` of source 0ec4d99). The path bench's searches on the whole of s1 took the same counts at every corner with none at its limit (2-core ``.ci/run`` of source 812ad21, ``reports/paths.md``).
   * - R3
     - Two fault entries each for polarity and pF re-ran the whole path bench at five corners. Faults took about 103 core-minutes and CI about 78 minutes on 2 cores.
     - high
     - One entry per fault, on the cheapest check it must fail (crosstalk direction row, SPEF read-back row, Ccp row, arcs on a21oi_2). The crosstalk bench is split from the path bench, and faults are budgeted at 25 core-minutes.
     - The CI run time recorded with each fault as it is added, in ``reports/ci_sample.md``. Each of the four faults has one entry, on the cheapest check it must fail: the pF fault on the wires bench's read-back row, the Nc fault on the integrator's ``ccp_error_share``, the polarity fault on the crosstalk bench's ``direction_errors`` and the NMOS-length fault on signoff's arcs item of a21oi_2's falling A1 delay at 25 C, after a build that characterizes a21oi_2 again at that corner alone. All four were caught in the 2-core ``.ci/run`` of source 812ad21, where the whole faults check took the wall time given in that report.
   * - R4
     - 56 arc-states, the full integrator sweep and six paths at five corners need about 346 core-minutes before faults. Faults that re-run release benches add 360 to 630 more, which is over 120 minutes on 8 cores.
     - high
     - The build of each fault selects the CI sample in its copy. The release is recounted at about 400 core-minutes (50 minutes on 8 cores).
     - The timed ``make release`` run of 2026-12-20 (characterization on source cc19ee2, sign-off on 9afee49, ``reports/release.md``) took 764.1 core-minutes by its steps: 542.2 to characterize the nine cells with one ngspice session an arc state, and 221.7 for ``signoff run``, whose crosstalk, path, integrator and mismatch benches measured 73.1, 111.9, 26.0 and 4.4 core-minutes of their own at the five corners. It runs past the 400 of the plan, and ``budget:release:core_minutes`` records by how much and where.
   * - R5
     - On p1 with opposite switching the slew at the mux2i_1 input grows from about 240 ps to 440 to 500 ps. The mux2i_1 output transition grows by 41 to 45 ps and the xnor3_1 delay by 17 to 21 ps, none of which an SDF increment carries. The path delta then exceeds the SDF delta by more than 5% of a 150 to 200 ps delta.
     - high
     - The net-bench delay ends at the output of the stage after the receiver, with that stage's real load.
     - Built in the net bench: its delay runs to the output of the stage after the receiver, with that stage's real line and next stage (``doc/crosstalk.rst``, The net bench). The per-class delta row ``delta_class_share`` of the path bench sets the net bench's delta against the SPICE path delta on s1 in CI; its worst share was 0.044 of the 5% or 3 ps limit over the five corners (2-core ``.ci/run`` of source 812ad21, ``reports/paths.md``). p1 to p6 wait for the release (``unbuilt:paths:p1`` to ``p6``).
   * - R6
     - With an offset charge of -1.18 fC the measurement pass does not trip for Ccp from 0.30 to 0.42 fF. A trip at minus Vref is misread by the unsigned formula, 0.54 fF for 0.37 fF (46% high). A failed point outside the usable range also failed the in-range rows of its corner.
     - medium
     - Ccp = Cf (Vref/Vdd)(sN/(N - 1/2) - sc/(Nc - 1/2)), with the sign of both trips. An out-of-range point without a trip is listed as "no trip at 4095 cycles", and an in-range one fails.
     - ``tests/test_integrator.py`` runs the formula on counts of its own with an offset that aids the signal, one that opposes it, and one that makes the measurement pass trip at minus Vref, where the unsigned form misses. The integrator bench in CI runs met1_l50_s0p14 (5.64 fF) outside the range at every corner and reports it apart from the gated points (``reports/integrator.md``).
   * - R7
     - Cf Vref/Vdd is 242.4 fF, so one whole count is worth up to 242.4/(N(N+1)) fF. At 5.5 fF with Nc = 680 that is 0.14 fF (2.5%), and the loosest offset of the plan (Nc = 3N) gives 3.1%, more than the 3% limit.
     - medium
     - Counts are taken at the centre of their last interval, and the offset opposes the signal with Nc near 500. N is then 48 at 5.5 fF and the worst error 0.05 fF (0.9%). The error printed from (8) and (9) carries this term.
     - ``tests/test_integrator.py`` evaluates the formula at N = 48 and Nc = 500 with each true crossing at either end of its interval (worst 0.055 fF). The bench's in-range points in CI stay within 0.22 of their limit at every corner, and their errors follow the quantization that (9) predicts (``reports/integrator.md``, CI run of source cd76ae1).
   * - R8
     - 8 core-minutes over 20 structure-corners leave 24 s for about 780 cycles, or 31 ms a cycle. At the default 20 ps maximum step a cycle takes at least 300 steps, about 70 s a structure.
     - medium
     - The integrator deck sets its maximum step from the clock phase. The bench is budgeted as (N + Nc) times the measured cost of one cycle, and CI runs two lengths in the usable range and one outside.
     - The deck's maximum step is the phase over 20 (0.5 ns), and the transient stops 1 ns after the counter stops. ``tests/test_integrator.py`` halves the step on the 5.50 fF ideal point and the count does not move. The cost per cycle and the bench's core-minutes are recorded in ``reports/integrator.md`` (CI run of source cd76ae1).
   * - R9
     - A 1 ps sweep over the s1 rising window is 898 runs (10 to 20 core-minutes) and had no budget line.
     - medium
     - The sweep runs once, on the net bench, for s1 falling at 25 C (about 280 runs, 4 core-minutes), with a budget line of its own.
     - ``make references`` in CI runs the sweep on s1 falling with opposite switching at 25 C and fails ``make`` when its worst delta and the search's differ by more than 0.5 ps. In the 2-core ``.ci/run`` of source 0ec4d99 it ran 297 skews, and the search's 55.550 ps in 19 runs lay 0.002 ps from the sweep's 55.548 ps. Its cost is in ``reports/crosstalk.md``.
   * - R10
     - On s1 held low the expected glitch is about 0.33 V and the charge-sharing bound 0.89 V. A halved (0.17 V) or doubled (0.67 V) glitch stays under the bound, and so does one on the wrong edge, because the peak is unsigned. The net and path benches share the stimulus and the peak code.
     - medium
     - At one point the signed glitch is set against the single-pole ramp response Vdd Cc/(Cc+Cg) (tau/tr)(1 - exp(-tr/tau)), with tau = Rh (Cc + Cg), Rh from a DC run of the holding driver and tr from the measured aggressor edge. It must agree within 30% and in sign.
     - ``make references`` in CI on s1 at 25 C, held high and held low, and fails ``make`` on a miss. In the 2-core ``.ci/run`` of source 0ec4d99 the glitch held high was -532.4 mV against -598.5 mV for the single pole (-11.0%) and held low +179.7 mV against +156.0 mV (+15.2%). ``tests/test_glitch.py`` checks the formula against a worked evaluation at one point, at both of its limits and in sign.
   * - R11
     - The pF-as-fF fault relied on the Miller bracket, where s1 is listed anyway, and on whole paths at Miller 1, which move only 8.6% on the s1 rising edge (517 to 472 ps) and stay inside 10%.
     - medium
     - A gated wires-bench row compares OpenSTA ``report_net`` on each coupled net with the wire table within 1%, and the fault names that row.
     - The ``[[fault]]`` entry ``tests/faults/spef_pf_as_ff.patch`` in ``signoff/drive_couple.toml``, which must fail the wires bench's ``readback_error_pct`` row at every corner (2-core ``.ci/run`` of source 131a48d: 73.2% at all five corners against the 1% limit).
   * - R12
     - Yosys ``abc -liberty`` on a library of inv_2, a21oi_2 and buf_8 stopped in an ABC assertion (Nf_ManCutMatch). The release set without a two-input gate fails the same way.
     - high
     - nand2_1, the aggressor receiver, is characterized into every library.
     - ``tests/test_checks.py`` maps a small design with ``abc -liberty`` on each written library and requires no unmapped cell. nand2_1 is in the cell list of every library in ``signoff/drive_couple.toml``.

Second review of the plan
-------------------------

A second review of the plan raised five cases, found by reading the plan and nothing simulated. The first touches the simulation core and the second the integrator bench, the third and fourth the path bench, and all four are built. The fifth concerns the release paths, which are not built yet, so its outcome is a rule for them, held in ``signoff/pending``.

1. **Delay is undefined when the coupled edge crosses 50% more than once.** On s1 at 25 C the aggressor kick on the victim edge is about 0.8 V, so the victim crosses its 50% level three times. A search for the first crossing stops before the kick and reports almost no delta.

   Outcome: built in the crosstalk bench. The crossing measurement takes an explicit ``which`` argument (first or last), and ``tests/test_measure.py`` checks it on a waveform with three crossings. The net bench takes the last crossing in the final direction for opposite switching and the first for same switching. On s1 the rising victim crossed 50% at its receiver input more than once in 2 to 5 runs of its opposite-switching search at each corner, with the aggressor 40 to 143 ps after the quiet victim's 50% point, just later than the worst skew of 38 to 41 ps (2-core ``.ci/run`` of source 0ec4d99, ``reports/crosstalk.md``). The path bench takes the same choice through the same search code, with the delay at the path's output.

2. **Charge on one side moves the integrator's input common mode.** With the victim line on one summing node only, the input common mode moves by half the differential output, which is 0.5 V when the output reaches the 1 V trip. The victim line's own capacitance Cp (at least 7.7 fF for the 5.5 fF line) is switched between 1.65 V and the displaced summing node each cycle and returns charge against the offset. With Nc = 500 the offset charge is 1.6 fC a cycle, so calibration settles at dV = 0.21 V with the output near 0.42 V and does not trip. The same loss raises N from 48 to about 55 in the measurement pass.

   Outcome: built. The bench switches a matched dummy line pair, with its aggressor grounded, and a matching 0.49 fF capacitor onto the other summing node, and the offset comes from a fixed capacitor instead of a switch mismatch (item 6, ``doc/integrator.rst``). The 5.50 fF ideal point was run at 25 C once without the dummy and once with it (``python3 -m drive_couple.integrator.bench --point ideal_5p50``, with and without ``--without-dummy``, source cd76ae1):

   .. list-table::
      :header-rows: 1

      * - Run
        - N
        - Nc
        - Counter Ccp (fF)
        - Error (fF)
        - Summing node, measure / calibrate (V)
      * - without the dummy
        - 54
        - 890
        - 4.804
        - -0.696
        - 1.889 / 1.549
      * - with the dummy
        - 49
        - 499
        - 5.485
        - -0.015
        - 1.856 / 1.584

   The measurement count rose from 49 to 54, close to the case's 48 to about 55. Calibration did trip, after 890 cycles instead of about 500, so the case's claim that it never trips does not hold in this circuit. Its count is still far enough off to read 0.70 fF low, fourteen times the 0.05 fF that the ideal points are allowed.

3. **Bracket misses on the pending list block every release.** The plan lists each path outside its Miller bracket in ``signoff/pending``. The CI path s1 is expected outside in both directions (about 430 ps against about 220 ps at Miller 2) for physical reasons, so that list could not empty and no release could pass.

   Outcome: built. The bracket is a reported result. Each path and direction outside it is listed in ``reports/paths.md`` with its delays and its effective Miller factor, ``make`` prints that list, and the row ``bracket_unevaluated`` gates that every path and direction was evaluated. In the 2-core ``.ci/run`` of source 812ad21, 19 of the 20 directions of s1 over the five corners lay outside their bracket (effective Miller factors of 2.13 to 2.71 for opposite switching and -0.47 to -0.03 for same switching), and the falling victim with same switching at -40 C lay just inside.

4. **Wrong Miller 0 and Miller 2 SPEF files pass every row.** The read-back row checks the wire table, the whole-path rows use Miller 1, and only the bracket reads Miller 0 and 2. Since the bracket is reported and not gated, a Miller 0 or Miller 2 file with the wrong ground capacitance fails nothing.

   Outcome: built. All three path SPEF files and the one with coupling are read back in OpenSTA, and the wire capacitance of every net must equal Cg + M x Cc within 1% for M = 0, 1 and 2 (row ``miller_readback_pct``). ``tests/test_path_views.py`` writes the Miller 1 file under the Miller 2 name and shows that the row fails. The worst read-back error was under 1e-4% at every corner (2-core ``.ci/run`` of source 812ad21).

5. **p5 and p6 have no receiver stages.** The net-bench delay ends at the output of the stage after the receiver (finding R5). On p6 the coupled net is driven by buf_8, the last cell of the path, and on p5 it feeds buf_8 with nothing after it, so neither path has the stages that delay needs.

   Outcome: the case holds. Two fixed receiver stages (inv_2 into inv_2, the last loaded by 5 fF) follow buf_8 in the release chain of ``config/paths.toml``, which the Verilog, SPEF and SPICE views all write, and p5 and p6 are measured through them. In the release run of 2026-12-20 (sign-off on 9afee49, ``reports/release.md``), as in the earlier ones on 838e6bb and 1e32b06, the path bench timed all six paths through them at the five corners, with STA within 2.97% of SPICE quiet, 2.41% with opposite and 2.68% with same switching (worst at -40 C).

Review of the plan's changes after the first landing
----------------------------------------------------

A review of the plan's changes after the first landing raised four more findings (D6 to D9), found by reading and hand calculation with nothing simulated. Each was a rule for a part that was not built yet. D6 and D9 are now built, D7 is met and D8 is covered by the lock check.

6. **An offset taken from switch mismatch differs between the two integrator passes.** The summing nodes sit about 0.35 V apart between a pass that trips at +1 V and one that trips at -1 V, which moves the switch charge by about half and Ccp by 0.27 fF at 2.26 fF.

   Outcome: built. The offset comes from a 0.49 fF capacitor on the victim's side, driven by a step against the coupling, and the four switches are equal. The 2.00 and 5.50 fF ideal capacitors read back as 1.998 and 5.485 fF at every corner (errors of 0.0023 and 0.0153 fF against 0.05), with the victim's summing node at 1.81 to 1.86 V on average in the measurement passes and 1.56 to 1.59 V in calibration (``reports/integrator.md``, CI run of source cd76ae1). Those summing-node figures are from before the input common-mode loop of D10. An offset taken from a switch mismatch is now simulated by the mismatch cases of D10.

7. **The CI budget at the measured Liberty rate is 60 minutes on 2 cores.** The Liberty step measured 36.8 core-minutes, and with every bench at its target CI would need about 120 core-minutes.

   Outcome: built. ``make release`` refines the indexes of the nine cells and writes them to ``config/indexes.toml``, and CI characterizes the sample at those grid points alone (``doc/characterization.rst``, The release and the committed indexes). signoff's arcs check passed every item at every corner on them. In a trial 2-core CI run on indexes taken from the refined CI run of 131a48d (source 61099cf, with the release characterization running on the other six cores), the Liberty step took 22.1 core-minutes for 4246 written points (0.309 s of ngspice CPU time a point), against 70.3 before, and the kit medians moved from 7.50% to 7.49% at 25 C and from 7.11% to 7.09% at 100 C. The 2-core CI run of 31da60d, on the committed indexes of a refined run of the sample's four cells on the release's grid (entries equal to those of the trial), took 21.03 core-minutes in its Liberty step, with the release characterization again on the other six cores. The 2-core CI run of ec4e79d, on the indexes of the first release run (whose entries for the four cells are the same) and with the rest of the machine idle, took 17.32 core-minutes (0.242 s of ngspice CPU time for each of 4246 written points) and 10.5 minutes of wall time for the whole of ``.ci/run``, and ended in SIGNOFF PASS with the kit medians at 7.49% and 7.09% (``reports/ci_sample.md``). The target of 20 is met, and ``budget:ci:liberty_core_minutes`` is gone from the pending list. The release itself, nine cells refined at five corners, took 789.3 core-minutes of ngspice CPU time (release run of a771844, ``reports/release.md``), about twice the plan's 400 for a release that is to include the paths too; ``unbuilt:release:make_release`` records it. Since one ngspice session runs every slew of an arc state, with each later stop taken from the settle time of the slew before (``doc/characterization.rst``, Decks), the Liberty step took 12.48 core-minutes (0.173 s a written point) in the 2-core ``.ci/run`` of source 1b26d23, against 14.25 in that of 6fc5ace. The same change put the unit tests at 6.12 core-minutes in that run, against 1.22 before and the plan's 3 for install and unit tests, because ``tests/test_sessions.py`` runs every arc state of a21oi_2 at 25 C both in sessions and one deck a slew.

8. **The way spec rows join the lock was not stated.** A row put into the project's copy of the lock fails the lock check.

   Outcome: the wires bench landed with its rows in ``signoff/drive_couple.toml``, and the project keeps an equal copy of the lock in ``signoff/drive_couple.limits.toml``, which ``drive_couple.toml`` includes. Every ``signoff run`` checks the copy against the lock.

9. **A cell left out of a library stops the path benches.** A kit median miss at one corner would withdraw inv_2 there, and every crosstalk and path row at that corner would fail on a miss that should only be listed.

   Outcome: built. The net bench reads no Liberty: it takes its input ramp from the path's input transition where the coupled net is the first stage's, and otherwise from a quiet SPICE run of the path, as on s1 since its coupled net moved to the third stage (D19), which ``tests/test_crosstalk.py`` runs. The wires and path benches and the crosstalk bench's glitch reference read which cells and arcs the corner's library holds, and time a missing one from its characterized table (D17).

Review of the built wires and integrator benches
------------------------------------------------

A review of the built wires and integrator benches ran line pairs of its own and copies of both benches, and found D10 to D12. A review of the resulting changes to the plan found D13 to D17 by reading and hand calculation. D10 to D17 are built. The release run that exercises the path pairs of D15 on p3 to p5 has not been made yet, and stands in ``signoff/pending`` with the release.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D10
     - The integrator held only its output common mode, so its summing nodes sat at 1.81 to 1.86 V in the measurement pass and 1.56 to 1.59 V in calibration. With the offset capacitor removed and one switch widened, the offset differs between the passes, and in a copy of the first bench two of four such cases missed the 3% or 0.1 fF limit. The fixed offset capacitor passes by construction.
     - high
     - The behavioural op-amp also holds its input common mode at 1.65 V with equal currents into both summing nodes. The bench gates the worst summing-node excursion at 20 mV, and four mismatch cases (NMOS or PMOS widened on either side, offset capacitors removed) form the ``integrator_mismatch`` bench.
     - The ``sum_node_excursion_mv`` row of the integrator bench at every corner and the ``mismatch_error_share`` stretch row at 25 C and 150 C, with the cases in ``reports/integrator.md`` (2-core ``.ci/run`` of source 9d8b103: worst excursion 9.77 mV, on the 5.50 fF ideal capacitor at -40 C, and mismatch worst shares of 0.395 at 25 C and 0.365 at 150 C). ``tests/test_integrator.py`` checks the excursion reader and the row just past 20 mV, and runs a mismatch deck that must reach its operating point without gmin or source stepping. Runs with the loop in effect off are in ``doc/integrator.rst``, Input common mode.
   * - D11
     - Every ``*RES`` value of a SPEF multiplied by 1000 passed every wires row while OpenSTA's delay through a 500 um line went from 239 ps to 18,249 ps. A structure whose SPEF was not read still counted in ``structures_read``.
     - high
     - The wires bench reads the resistance back on the checked 500 um line of each layer, and a structure counts as read only when OpenSTA annotated both nets. The first row of the read-back compared OpenSTA's wire delay with the Elmore delay within 2% and missed on every falling edge; D18 replaces it.
     - ``tests/test_wires_tools.py`` reads a committed SPEF back in OpenSTA with its ``*RES`` values doubled and with no SPEF (no structure read). The row that gates the resistance now is ``readback_elmore_pct`` (D18).
   * - D12
     - Nothing in the integrator's CI sample lay between 3.95 and 5.5 fF, where the count quantization is worst.
     - medium
     - met1 100 um at 0.56 um (5.43 fF by Magic) joins the CI sample.
     - The integrator bench in CI at every corner (2-core ``.ci/run`` of source 9d8b103: 5.483 fF by the counter against 5.432 fF by charge, 0.31 of the limit, at every corner).
   * - D13
     - The excursion grows with the charge of an aggressor edge, so a 500 um pair outside the usable range would fail a summing-node row that covered every point.
     - high
     - The row covers the points that the Ccp row gates (line pairs in the usable range and the ideal capacitors), after the reset cycle. Other points print their excursion in the report.
     - ``tests/test_integrator.py`` gives an out-of-range pair a larger excursion, which must not set the figure. In CI met1 50 um at 0.14 um lies outside the range and prints its excursion ungated (9.72 to 9.94 mV in the 2-core ``.ci/run`` of source 9d8b103).
   * - D14
     - The seventh matrix structure equals A + B + C - D - E + G for any linear network, so an error shared by all seven charge runs passes its 1% row.
     - high
     - The matrix entries are also gated against Magic's direct three-line extraction within 1%.
     - The rows ``seventh_error_pct`` and ``entry_error_pct`` of the matrix bench (``doc/matrix.rst``). ``tests/test_matrix.py`` puts a 2% error into one structure, which fails the seventh row, and into all seven, which passes it and fails the entry row, and recomputes the determinant 8 and condition number 5.83. In the 2-core ``.ci/run`` of source 812ad21 the seventh structure agreed within 9e-7% and the worst entry within 0.0042% (``reports/matrix.md``). Magic gives no capacitance between the outer lines at 0.14 um, so C13 is set against the smaller total of its two lines.
   * - D15
     - The sweep holds no 150, 300 or 400 um pair and no isolated line, so p3, p4, p5 and every other path net have no row in the wire table.
     - high
     - Those pairs and an isolated 10 um met1 line are extracted in Magic as path structures and read back like the sweep.
     - ``magic/line.tcl`` draws the isolated 10 um met1 line and ``make wires`` extracts it into ``build/wires/lines.csv`` (0.859 fF to substrate in the 2-core ``.ci/run`` of source 0c8309c). The crosstalk and path benches build every other net of s1 from it, and the path bench reads it back in OpenSTA with the path's SPEF. ``tests/test_lines.py`` runs Magic on it and reads its table, its ``ext2spice`` output and its resistance. The pairs of p3 to p5 are ``[[pair]]`` entries of ``config/wires.toml``, extracted by the same Magic template as the sweep into ``build/wires/path_pairs.csv`` and read back by the wires bench at every corner with the sweep (the command of ``make wires`` of 2026-12-20 on source 641a06f with uncommitted changes: coupling 24.9, 12.9 and 45.1 fF, and a worst read-back error of 8.6e-6% on their six nets at 25 C). ``tests/test_lines.py`` refuses a pair that repeats a sweep structure and runs Magic on met2 150 um at 0.28 um, and ``tests/test_crosstalk.py`` prepares p3 to p5 from the tables. The crosstalk and path benches have not run on them yet, because the release run has not been made.
   * - D16
     - The new line pair and the mismatch cases would push the integrator past its budget, and the Nc fault would run the cases again.
     - medium
     - The cases form their own bench with a stretch row at 25 C and 150 C in CI and at every corner in the release.
     - The costs of both benches against the plan's 9 and 4 core-minutes in ``reports/integrator.md`` (2-core ``.ci/run`` of source 9d8b103: 7.19 and 1.57 core-minutes). The Nc fault names ``spec:ccp_error_share`` of the ``integrator`` bench alone. The release's mismatch run is pending in ``unbuilt:release:integrator_sweep``.
   * - D17
     - A kit median miss that withdraws inv_2 at one corner would stop the wires read-back and the path STA rows there, and a pending key on a spec row covers all five corners.
     - medium
     - A withdrawn cell's table stays in ``build/`` and the benches time it from there, so every row prints at every corner with the Liberty miss named beside it.
     - ``timing_library`` in ``drive_couple/cells/flow.py``, used by the wires and path benches. ``tests/test_timing_library.py`` takes inv_2 out of the 25 C library and times it from its characterized table, which gives the arrival of the written library, and shows that a left-out arc, a missing table, a missing list of left-out arcs and a garbled one are handled. No cell or arc was left out at any corner in the CI run, so the benches printed ``liberty_misses = 0``.

Fourth review
-------------

A review of the built benches ran paths of its own and probes on copies of each bench, and found D18 to D22. D18 comes from the wires bench's read-back row, which had missed on the falling edge in every CI run since it landed. Each is built, with the test or run below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D18
     - OpenSTA's wire delay from the inv_2 driver pin to the receiver pin of the checked 500 um lines fell 2.3% (-40 C) to 3.3% (150 C) below the ladder's Elmore delay on the falling edge, against the row's 2%. ``dmp_ceff_elmore`` passes a driver waveform that is still steepening at 50% through one pole, so the row gated the delay calculator and not the resistance.
     - high
     - ``readback_elmore_pct`` compares OpenSTA's Elmore constant at the receiver pin (``sta::find_elmore`` after the delays are calculated, both edges) with the ladder's, from the wire table, the corner's resistance and the receiver's ``rise_capacitance`` or ``fall_capacitance``, within 0.1%. The wire delay is printed beside it as ``wire_delay_gap_pct`` and not gated. ``path_pairs_read`` gets a row of at least 3.
     - ``tests/test_wires_tools.py`` reproduces OpenSTA's 1.5289580582514284e-12 s (rise) and 1.5289783328320539e-12 s (fall) on the committed 100 um met1 pair at 0.14 um with the 25 C sample library, against hand sums of 1.52895808e-12 and 1.52897838e-12 s, and reads the same SPEF with every ``*RES`` doubled (100% error) and with no SPEF. ``tests/test_wires.py`` puts errors of 0.09% and 0.11% on either side of the row, takes the worse edge with unequal values in both orders, and fails a missing, doubled, garbled, empty or zero ``find_elmore`` line. In the 2-core ``.ci/run`` of source 4ca9e21 the worst ``readback_elmore_pct`` over the corners was 1.12e-5% (100 C), and ``path_pairs_read`` was 3 at every corner.
   * - D19
     - s1's coupled net was the output of its first stage, so the net bench and the whole path simulated the same held deck, and ``glitch_difference_mv`` read exactly 0 at every corner. With the held-high glitch measured against ground the glitch moved from -532 mV to +1268 mV and the row still read 0.
     - high
     - s1's coupled net moves to the output of its third stage (a21oi_2 driving buf_8), with the same pair, aggressor driver and aggressor receiver, so that the two benches differ by two real stages.
     - ``tests/test_crosstalk.py`` writes s1's circuit with the pair on ``n2`` and takes the coupled stage's input ramp from a quiet run of the path. In the 2-core ``.ci/run`` of source 4ca9e21 ``glitch_difference_mv`` read 0.072 mV (-40 C) to 0.135 mV (150 C), where it was 0 before.
   * - D20
     - On p6 at -40 C every opposite-switching run gave a span delay 2.1 to 8.5 ps below quiet, and the release failed ``direction_errors`` and ``path_direction_errors``. At the receiver input the same runs delay the victim's 50% crossing by up to 7.0 ps; the receiver inv_2 switches near 9% of the supply, and the quiet run's held aggressor, dragged to -0.26 V by the falling victim, springs back and slows the victim's tail.
     - high
     - The sign rule applies to the change of the victim's 50% crossing at the receiver input against the quiet run. The span delta stays the reported figure and the SDF's source. The reports give the nominal skew, the measured offset of the aggressor's first 50% crossing at its line's near end from the quiet victim edge, the receiver-input change and the span delta of each search.
     - ``tests/test_crosstalk.py`` runs the bench's search on a run whose span delta (-2.1 ps) and receiver-input change (+7.0 ps) have opposite signs, which passes for opposite switching, and on the reverse, which fails. In the release run of 2026-12-20 (sign-off on source 9afee49, ``reports/release.md``) the crosstalk and path benches counted no direction error at any corner. On p6 at -40 C the falling victim with opposite switching gave a span delta of -2.1 ps in the net bench and -2.0 ps on the whole path, with its crossing at the receiver input 6.9 and 7.2 ps late.
   * - D21
     - With every search window halved, same switching on s1 moved from -54.644 to -54.594 ps with its best skew on the new window edge, and no row moved.
     - medium
     - A search whose best coarse point lies on a window edge extends its window by W/2 on that side and scans the new part, at most twice. A search still at an edge counts in ``searches_at_window_edge``, bound at 0 on the crosstalk and the path bench. ``make references`` also sweeps the other three edge and switching pairs of s1 at 25 C in 5 ps steps over each search's final window, and the search must be no worse than the sweep's best by more than 0.5 ps.
     - ``tests/test_search.py`` and ``tests/test_crosstalk.py`` put an optimum just outside the first window on either side (one extension), two half-windows out (two) and beyond (flagged), and an optimum inside, which adds no run. In the 2-core ``.ci/run`` of source 4ca9e21 both rows read 0 at every corner and no search took an extension. In ``make references`` the search came 0.208 ps below the 1 ps sweep, and 0.000, 0.000 and 0.077 ps short of the 5 ps sweeps of rise same, rise opposite and fall same, against 0.5 ps. In the release run (sign-off on source 9afee49) one search took an extension, the crosstalk bench's p3 falling victim with same switching at -40 C, and no search of either bench stayed at an edge.
   * - D22
     - A path whose aggressor driver has no characterized table at the corner ran its SPICE decks and then stopped on "buf_4.json: missing". The path bench found a missing ``build/lib/misses.txt`` only after two deck groups.
     - low
     - Every bench reads, before any ngspice run, the extracted netlist and the characterized table of each cell of its paths (stages, receivers, aggressor driver and receiver) and every file it reads, and names the step that writes what is missing, by the folder it was given (``make characterize`` or ``make release-characterize``, say).
     - One test for each missing input of each bench in ``tests/test_crosstalk.py``, ``tests/test_path_bench.py``, ``tests/test_wires.py``, ``tests/test_integrator.py``, ``tests/test_mismatch.py``, ``tests/test_matrix.py`` and ``tests/test_analytic.py``, with every pool and ngspice call made to fail the test, and one per bench with complete inputs that reaches its first run.


Receiver noise build
--------------------

The receiver noise tables of D23 and D24 were built for s1's receiver (buf_8 A) and run outside CI at 25 C. Building them found R1 to R4. The refined tables still miss the playback limit, and characterizing them costs more than CI has room for, so neither the tables nor the receivers bench is in CI. ``doc/receivers.rst`` (Status) gives the runs, and ``signoff/pending`` keeps the noise tables unbuilt until a review decides.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D23
     - Narrow glitches into large loads never reach half the supply, so the 14-step bisection cannot decide.
     - high
     - An immune point is written as the supply and flagged, and its playback passes only if ngspice does not reach half the supply with a glitch as deep as it. A column that gets there only at a glitch as deep as the supply counts as immune.
     - ``tests/test_receivers.py`` has an immune column, one that trips just below the supply and one that reaches half only at the supply, and the immunity errors of an immune point against a table at the supply (0) and below it (the shortfall). In ``make receivers`` of 2026-12-21 (characterized from source 3526bec, bench from a176c3b) 162 of buf_8 A's 720 immunity points at 25 C were immune, and the worst immunity playback error was 10.98 mV. Not in CI.
   * - D24
     - Propagated height could not meet 25 mV between widths near the immunity contour.
     - high
     - Each held level's width and height index gain points where a probe misses, up to 24 each, and a steep output's error is counted at the input.
     - Built, and not enough (R2). ``tests/test_receivers.py`` checks the refinement's choice and the error counted at the input. Not in CI.
   * - R1
     - With the loads fixed at 2, 8, 32 and 128 fF, the playback between loads missed by 80.7 mV (immunity) and 87.8 mV (propagated height) at 80 fF, on tables refined to 24 widths and heights (exploratory bench run of 2026-12-21 on the bench before source 0e6af8f).
     - high
     - The load index is refined like the width and height indexes, shared by both held levels. ``make noise-indexes`` grew it to 15 loads at 25 C.
     - ``tests/test_receivers.py`` checks the load probes and the load refinement. In ``make receivers`` of 2026-12-21 every playback point, each between grid loads, stayed inside 25 mV, at worst 16.43 mV (propagated height) and 10.98 mV (immunity).
   * - R2
     - After refinement to the cap of 24 widths and 24 heights on each held level (and 15 loads), 78 of 67,200 probes of buf_8 A at 25 C lay past 25 mV, the worst 32.1 mV: held low, 0.09375 ns, 0.925 of the supply and 2 fF, where the table gives 1.733 V against 1.836 V (``make noise-indexes`` of 2026-12-21 on source cc63de0). The misses sit where the output leaves its rail or saturates at the other, which it overshoots by up to 81 mV. There the output is shallow, and counting the error at the input does not help.
     - high
     - None yet. The pin is left out of its library and listed in ``signoff/pending`` as the plan says. The playback's own points passed (R3's run), so the limit, the cap and the probe rule need a review's decision.
     - ``make noise-indexes`` of 2026-12-21 (``config/noise_indexes.toml``, ``build/receivers/noise/run.json``).
   * - R3
     - Characterizing the refined tables (15 loads by 24 widths by 24 heights, both held levels, 17,280 points) took 19.81 core-minutes of ngspice at 25 C alone, about five times that over the five corners, where CI's whole 2-core ``.ci/run`` of source 4ca9e21 took 63.9 core-minutes in 33.9 minutes. The refinement of one pin at one corner took 136.0 core-minutes (28.6 minutes on 6 workers).
     - high
     - None yet. The tables and the bench run in ``make noise-indexes`` and ``make receivers`` and not in CI.
     - ``make receivers`` of 2026-12-21 (``reports/receivers.md``).
   * - R4
     - The DC second reference missed its 5%: a 10 ns triangle into 8 fF gave an immunity 5.01% (held high) and 5.14% (held low) above the DC switching height of buf_8 A at 25 C. Longer glitches come closer, 3.1% and 3.2% at 20 ns and 1.9% at 40 ns (exploratory run of 2026-12-21 on the bench before source 0e6af8f), so the 10 ns glitch is too short for the extracted cell rather than the immunity wrong.
     - medium
     - None yet. The reference keeps its 10 ns and 5% and stays a listed miss.
     - ``make receivers`` of 2026-12-21 (``reports/receivers.md``, DC reference).

Scope of the path limit
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D25
     - inv_2 into nand2_1 A into four inv_2 inputs, with no wire, misses 10% on a falling output at every corner.
     - medium
     - The documents say that 10% is shown on s1 and p1 to p6.
     - No bench times this path.
