Crosstalk
=========

The crosstalk bench simulates the coupled net of a victim path in the context it has in the path, and measures how much a switching neighbour moves its delay and how large a glitch it puts on the net when the victim holds still. The results feed the SDF increments of the path step. The bench uses only the extracted cell netlists and the wires stage's ladders, never the Liberty, so a cell that a corner's library leaves out does not stop it.

Paths
-----

``config/paths.toml`` defines the victim paths. A chain is a list of stages, each a cell used through one sensitized arc, with its other inputs tied to constants. The loader checks every stage against the cell table in ``config/cells.toml``: the arc must be an input, the sides must tie exactly the other inputs, and with those sides the arc must move the output. It derives from the function whether the stage inverts.

.. list-table::
   :header-rows: 1

   * - Path
     - Runs in
     - Chain
     - Coupled net driven by
     - Pair
     - Aggressor driver
   * - s1
     - CI
     - a21oi_2, buf_8, a21oi_2, buf_8, a21oi_2
     - a21oi_2 (stage 3)
     - met1, 100 um at 0.14 um
     - inv_2
   * - p1 to p6
     - the release
     - a21oi_2, mux2i_1, xnor3_1, fa_2, o2bb2ai_4, buf_8, then inv_2 and inv_2
     - stage 1 to stage 6 in turn
     - the plan's table
     - inv_2 or buf_4

The arcs are a21oi_2 A1 (A2 = 1, B1 = 0), mux2i_1 A0 (A1 = 0, S = 0), xnor3_1 A (B = 0, C = 0), fa_2 A to SUM (B = 0, CIN = 0), o2bb2ai_4 B1 (A1_N = 0, A2_N = 0, B2 = 0), buf_8 A and inv_2 A. The aggressor line is received by nand2_1 with B tied high. The path's input and the aggressor driver's input are straight ramps of 0.1 ns from 20% to 80% of the supply, and the last output carries 5 fF.

Every net between two stages is an isolated 10 um met1 line. ``magic/line.tcl`` draws it at the layer's minimum width with a label at each end, and ``make wires`` extracts it with the line pairs into ``build/wires/lines.csv`` (0.859 fF to substrate in the 2-core ``.ci/run`` of source 0c8309c). Its resistance at each corner comes from the kit's resistor model, as for the pairs (12.08 ohm at 25 C in the same run). s1 runs in CI and p1 to p6 in the release. The coupled pairs of p3 to p5 are the path pairs of ``config/wires.toml`` (``doc/wires.rst``, Path pairs). On the release's extracted cells the bench ran all six release paths at 25 C in 12.3 core-minutes (550 runs), with no direction error and no search at its limit (``python3 -m drive_couple.crosstalk.bench --runs release`` on 2 cores, exploratory run of 2026-12-20 on source d18878e). The worst deltas came on p2, whose mux2i_1 drives 200 um of met2 beside a buf_4 aggressor: +718 ps opposite and -592 ps same on a 1630 ps rising quiet delay, with a glitch of -957 mV on the net held high.

The path writer
---------------

``drive_couple/crosstalk/netlist.py`` writes the chain from a chosen stage to the last load. Every stage gets the supply on its power pins, its side inputs on the rails, and an output that the arc does not use left open. The coupled net is the wires stage's pi ladder of the pair at the corner, with its aggressor ends on the aggressor driver's output and the receiver's input, and every other net is the isolated line's ladder. Both ladders have the ten sections of the wires stage. The net bench starts the chain at the coupled stage, and the path bench starts it at the first stage, so both share one writer. The deck template is ``decks/crosstalk.sp``, and the corner header is signoff's ``$SIGNOFF_HEADER`` when signoff runs the bench.

The net bench
-------------

The victim driver is driven through its path arc by a ramp. Its transition is the path's input transition when the coupled net is the first stage's, and otherwise the transition that a quiet run of the whole path gives at the driver's input, as on s1. The delay runs from the 50% crossing of that ramp to the 50% crossing at the output of the stage after the receiver, so that the change in the receiver's output slew falls inside the measured delta. On s1 that stage is the last a21oi_2, which carries the path's 5 fF load.

s1's coupled net is the output of its third stage (a21oi_2 driving buf_8), so that the net bench, which starts from an ideal ramp at the coupled driver's input, and the whole path, which has two real stages before it, are different circuits. With the coupled net on the first stage the two held decks differed only in their title line, and the glitch row of the path bench read exactly 0 whatever the glitch measurement did (finding D19 of ``doc/design_review.rst``).

Each corner takes these runs:

1. A quiet run for each victim edge, with the aggressor held. It gives the quiet delay and the victim's 20% and 80% crossings at the receiver input.
2. A glitch run with the victim held high and the aggressor line falling, and one held low with it rising. Each gives the signed peak at the receiver input and the aggressor's delay from its input to its line's near end.
3. A skew search for each victim edge and each switching direction.

The skew of a run is the time from the quiet victim edge's 50% crossing at the receiver input to the aggressor's 50% crossing at its line's near end. The aggressor's input ramp is placed by the aggressor delay of the glitch run with the same aggressor edge. The window runs from one quiet slew before the victim's first threshold crossing to one quiet slew after its second, which is three slews wide. Every run starts from the DC state, and a run whose output after the receiver has not settled within 10% of its rail at the stop time fails and is retried with a longer settling time.

Search and crossings
--------------------

The search scans 9 points evenly over the window W. Where the best coarse point lies on an edge of the window, it extends the window by W/2 on that side, scans the new part at the same spacing (4 points) and looks again, at most twice. It then takes the bracket on either side of the best coarse point and narrows it by golden section until it is narrower than 1 ps. Opposite switching maximizes the delay and same switching minimizes it. The run limit is 10 + ceil(ln(W/4 / 1 ps) / ln 1.618), at most 30, and a search that would need another run at its limit is an error naming the path, corner, victim edge and switching. With 9 coarse points, 2 initial golden points and one a step, a search needs exactly this count when the best coarse point lies inside the window, and fewer at its ends. The extensions add at most 8 runs, counted apart from that limit, and the report gives them after the runs of the scan and golden section. The bench prints the count of searches that met the limit's error as ``searches_at_limit``, and the count whose best coarse point still lay on an edge after two extensions as ``searches_at_window_edge``, both bound at 0. Every run is placed so that the aggressor's input ramp starts after time 0 even at the lowest skew that two extensions can reach.

A coupled edge can cross 50% more than once when the aggressor arrives after the victim has passed its middle. Opposite switching takes the last crossing in the final direction and same switching the first, at the output after the receiver. The bench also counts the 50% crossings at the receiver input in every run and reports the skews where there was more than one.

Direction check and planted fault
---------------------------------

At the skew that each search chooses, the bench reads the victim edge at the receiver input and the aggressor edge at its line's near end from the raw file, from the first and last samples, and compares them with the run's label. The change of the victim's 50% crossing at the receiver input against the quiet run (the last crossing for opposite switching and the first for same, over the whole run, because a same-switching aggressor can pull the receiver input across 50% before the victim's input crosses) must also be negative for same switching and positive for opposite where it exceeds 1 ps.

The sign is read at the coupled net and not at the end of the span. Two stages later the delay can move the other way: on p6 at -40 C every opposite-switching run gave a span delay 2.1 to 8.5 ps below quiet, while the victim's crossing at the receiver input came up to 7.0 ps late, because the receiver inv_2 switches only when its input nears 9% of the supply and in the quiet run the held aggressor, dragged to -0.26 V by the falling victim, springs back and slows the victim's tail (finding D20). The span's delta stays the reported figure and the source of the SDF. The report gives both beside the nominal skew and the measured offset of the aggressor's first 50% crossing at its line's near end from the quiet victim edge at the receiver input, because a strongly coupled victim can drag a slow aggressor edge back across 50%. Each mismatch counts in ``direction_errors``. The check has its own small function of the labels (``drive_couple/crosstalk/direction.py``) and does not use the stimulus code that places the aggressor (``drive_couple/crosstalk/stimulus.py``). The planted fault ``tests/faults/aggressor_polarity.patch`` swaps same and opposite in that stimulus and must fail the ``direction_errors`` row.

The glitch on a held victim is signed: negative when the victim is held high and the aggressor falls, positive when it is held low and the aggressor rises.

Figures and rows
----------------

The bench prints ``direction_errors``, ``searches_at_limit`` and ``searches_at_window_edge``, which the spec rows bound at 0, and for each path the quiet delay and window of each edge, the four deltas with their skews and run counts, and the two glitches. ``reports/crosstalk.md`` gives them per corner.

The bench runs the CI paths by default, and p1 to p6 with ``--runs release``. ``signoff/drive_couple_release.toml`` runs it so with ``--extracted build/release/extracted``, on the release's own netlists, and with the same rows.

Second references
-----------------

``make references`` runs these at 25 C on s1 and fails ``make`` when one misses.

- The exhaustive sweep runs every skew of the victim falling window, as the search finally used it, 1 ps apart with opposite switching, and its worst delta must agree with the adaptive search within 0.5 ps.
- The other three edge and switching pairs (rise same, rise opposite, fall same) are swept 5 ps apart over the window that each search finally used, and the search must be no worse than the sweep's worst delta by more than 0.5 ps.
- The glitch with the victim held high and held low must lie within 30% of the single-pole ramp response Vdd Cc/(Cc+Cg) (tau/tr)(1 - exp(-tr/tau)), tau = Rh (Cc + Cg), and have its sign. Rh comes from a DC run of the holding driver with 1 uA drawn from its output, tr is the aggressor's 20% to 80% time at its line's near end taken as a full ramp, Cc is Magic's coupling and Cg is Magic's ground capacitance of the victim line plus the receiver's pin capacitance from the corner's library. The driver's own output capacitance is left out of Cg.

Results on s1
-------------

The 2-core ``.ci/run`` of source 4ca9e21 ran the bench at every corner in ``signoff run`` (``reports/crosstalk.md``). The window is three quiet slews of the victim at its receiver input, and each delta is at the skew that its search chose.

.. list-table::
   :header-rows: 1

   * - Corner
     - Victim
     - Quiet delay (ps)
     - Window (ps)
     - Same (ps)
     - Opposite (ps)
     - Glitch (mV)
   * - tt_n40C_1v80
     - rise
     - 440.2
     - 944
     - -170.8
     - +201.4
     - -565.2 held high
   * - tt_n40C_1v80
     - fall
     - 332.4
     - 237
     - -47.0
     - +44.7
     - +140.5 held low
   * - tt_025C_1v80
     - rise
     - 418.5
     - 881
     - -150.5
     - +180.9
     - -532.4 held high
   * - tt_025C_1v80
     - fall
     - 335.5
     - 293
     - -53.9
     - +54.1
     - +179.7 held low
   * - tt_100C_1v80
     - rise
     - 402.9
     - 834
     - -133.7
     - +163.8
     - -498.4 held high
   * - tt_100C_1v80
     - fall
     - 340.6
     - 360
     - -61.4
     - +64.1
     - +221.2 held low
   * - tt_125C_1v80
     - rise
     - 398.9
     - 823
     - -129.4
     - +159.1
     - -488.7 held high
   * - tt_125C_1v80
     - fall
     - 341.8
     - 383
     - -63.4
     - +67.2
     - +233.3 held low
   * - tt_150C_1v80 (extrapolates the device models)
     - rise
     - 396.1
     - 813
     - -125.6
     - +154.9
     - -479.5 held high
   * - tt_150C_1v80 (extrapolates the device models)
     - fall
     - 343.8
     - 406
     - -65.9
     - +70.0
     - +244.4 held low

The rising victim (a21oi_2 pulling up through its PMOS stack) is slow, about 290 ps from 20% to 80% at 25 C, while the inv_2 aggressor falls in 47 ps, so the coupled edge of s1 moves by up to 201 ps. The rising victim's quiet delay falls as the temperature rises, from 440.2 ps at -40 C to 396.1 ps at 150 C, and its window narrows with it. The falling victim's quiet delay rises from 332.4 to 343.8 ps over the same corners, and its window widens from 237 to 406 ps.

No run had a direction error and no search reached its limit. No search was left at a window edge (``searches_at_window_edge`` 0 at every corner), and none took an extension. The rising searches took 22 runs of 22 at every corner, and the falling ones 19 of 19 at -40 C and 25 C and 20 of 20 at the three hotter corners. On a copy of source 060b7e3 with ``tests/faults/aggressor_polarity.patch``, which still coupled s1 on its first stage, the bench at 25 C counted 6 direction errors. In the 2-core ``.ci/run`` of source 4ca9e21 signoff's faults check caught the patch on ``direction_errors`` with 5 errors at every corner (``reports/ci_sample.md``).

The rising victim's coupled edge crossed 50% at the receiver input more than once in 2 to 6 runs of its opposite-switching search (6 at -40 C, 2 at 150 C), all with the aggressor edge 39.6 to 142.8 ps after the quiet victim's 50% point. The worst skew lies before them (37.9 to 40.5 ps), where the aggressor holds the victim back before it reaches 50%. The falling victim never crossed twice.

The report's alignment table sets the receiver-input change, whose sign the direction check reads, beside the span delta. Each pair has the same sign at every corner. The span delta is larger in size than the receiver-input change by 8.5 to 21.9 ps for same switching and by 5.5 to 10.3 ps for the falling victim with opposite switching, and smaller by 3.0 to 3.9 ps for the rising victim with opposite switching. The difference is the change in delay of the receiver and the stage after it, which the shape of the coupled edge sets. The measured offset of the aggressor's first 50% crossing lies within 16.2 ps of the nominal skew, except for the falling victim with opposite switching. There the rising aggressor edge crossed 50% 24.2 ps (125 C) to 47.3 ps (-40 C) later than its nominal skew, at +19.0 ps against -28.3 ps at -40 C.

The second references passed in the same run (``reports/crosstalk.md``). The 1 ps sweep of 294 skews over the falling victim's window gave a worst opposite delta of 54.330 ps at -35.2 ps, and the search 54.122 ps at -31.3 ps in 19 runs, 0.208 ps below the sweep against 0.5 ps. The 5 ps sweeps ran over the final windows of the other three searches, none of which had taken an extension:

.. list-table::
   :header-rows: 1

   * - Victim
     - Switching
     - Window (ps)
     - Sweep runs
     - Sweep worst (ps)
     - Search (ps)
     - Search short by (ps)
   * - rise
     - same
     - -414.1 to +467.2
     - 177
     - -150.456 at -169.1
     - -150.460 at -168.5, 22 runs
     - 0.000
   * - rise
     - opposite
     - -414.1 to +467.2
     - 177
     - +180.911 at +40.9
     - +180.922 at +39.8, 22 runs
     - 0.000
   * - fall
     - same
     - -141.2 to +152.0
     - 59
     - -53.942 at -51.2
     - -53.866 at -61.2, 19 runs
     - 0.077

All three passed against 0.5 ps. The glitch held high was -532.4 mV against -598.6 mV for the single pole (Rh 4175 ohm, tr 78.7 ps), and held low +179.7 mV against +156.0 mV (Rh 1402 ohm, tr 181.8 ps), errors of -11.0% and +15.2% against 30%.

The bench took 4.63 core-minutes over the five corners (456 runs) against the plan's 8. The 1 ps sweep took 3.60 core-minutes of ngspice (294 runs) and the three 5 ps sweeps 5.10 (413 runs), and the whole of ``make references`` took 9.91 core-minutes (799 runs) with the quiet, glitch, holding and search runs that the sweeps and the glitch are set against, against the plan's 4 for the second references. The sweeps are not shortened to meet the budget, since their runs are the check, and the miss stands in ``signoff/pending``.
