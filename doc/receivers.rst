Receiver noise
==============

A glitch at a victim receiver's input reaches the next stage through the receiver. OpenSTA does no noise analysis, so we characterize how the receiver answers a glitch, write the answer into its Liberty timing group as noise tables, and play the tables back in ngspice. The receiver of s1 is sky130_fd_sc_hd__buf_8 input A, whose timing group runs from A to X.

This part is built and runs outside CI, in ``make noise-indexes`` and ``make receivers``. It is not in CI because its tables miss the playback limit after refinement and would cost more than CI has room for. The section "Status" below gives the numbers.

Glitch and measurement
----------------------

The input glitch is a triangle from the held level with peak height h and equal rise and fall, each lasting w, so that w is its width at half height. It starts 0.1 ns into the run. The receiver's other inputs sit at the path's levels, and its output drives a capacitor C. Each run gives the output's peak deviation from its held level (the first sample, the DC operating point) and the output's width at half that peak. The peak is the vertex of the parabola through the three highest samples, and the input's own peak and width are read back from the raw file and must match the triangle's parameters within 0.1% of the supply and 1% of the width.

The run lasts two widths of glitch and then 0.6 ns plus half a width. On buf_8 A at 25 C the output was back within 1% of the supply at most 390 ps after the glitch, in 3000 runs drawn from a refinement (exploratory run of 2026-12-21 on the characterizer before its first commit, 688b312). The output must be back below half its peak by the stop, and otherwise the run is repeated alone with a step five times smaller and three times the recovery. The largest step is a tenth of the width, at most 10 ps, and never less than a two-hundredth of the width. Against a 5 ps step, 10 ps moved a peak of 750 mV on the steep part of the response by 2.2 mV and 20 ps by 6.8 mV (exploratory runs of 2026-12-21 on session decks of that same characterizer).

One ngspice session covers one glitch width and held level, with every load and height of the table. The session alters the load capacitor and the input source between transients, and saves only the input and output, which took a session of 24 runs at 25 C from 2.24 to 1.51 s of CPU time (exploratory run of 2026-12-21). The arc sessions likewise hold every load of a state.

Tables
------

The grid starts from the plan's:

.. list-table::
   :header-rows: 1

   * - Index
     - Start
     - Refined
   * - input_noise_width (ns)
     - 0.05, 0.1, 0.2, 0.4, 0.8
     - for each held level
   * - input_noise_height (share of VDD)
     - 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0
     - for each held level
   * - total_output_net_capacitance (fF)
     - 2, 8, 32, 128
     - shared by both held levels

The tables go into the timing group of the pin under the names of the noise section of the Liberty Reference Manual: ``propagated_noise_height_high`` and ``propagated_noise_width_high`` (templates of ``propagation_lut_template``, on width, height and load), and ``noise_immunity_high`` (``noise_lut_template``, on width and load), and the same with ``_low``. ``_high`` holds the input held high with a glitch toward ground, and ``_low`` the input held low with a glitch toward the supply. Heights and immunities are positive magnitudes in volts, widths in ns and loads in pF, in the library's units. Each held level has its own width and height index, because the two levels bend in different places.

The immunity is the input height at which the output peak first reaches half the supply, by linear interpolation along the height index of the measured table, starting from a glitch of no height. Where a glitch as deep as the supply never gets there (D23), the point is immune, its immunity is written as the supply voltage and the bench's notes flag it. A column that reaches half the supply only at a glitch as deep as the supply counts as immune too.

OpenSTA 3.1.0 and Yosys read a library with these groups with no warning (``tests/test_liberty.py``). Neither checks their contents, so ``drive_couple/receivers/tables.py`` reads them back for the bench, and a missing or garbled table fails.

Refinement
----------

``make noise-indexes`` refines the receiver pins of ``config/receivers.toml``. Every round simulates the midpoints of every interval of each held level's width and height index and of the load index, and compares the table's linear interpolation with ngspice there:

- propagated height at width midpoints, height midpoints and both together, at each grid load,
- propagated height at load midpoints, at each grid width and height,
- immunity at width midpoints and load midpoints, and at each grid width against the column with the height midpoints.

The propagated height's error is counted at the output, or as the input height at which ngspice gives the table's value where that lies nearer (D24), with the input height taken from the column with the height midpoints. An index gains the midpoints of the intervals whose probes miss the target, worst first, two a round, up to 24 points. The target is the playback limit of 25 mV. The load index was fixed in the plan, and gains points here because the playback misses between loads otherwise (see "Status"). A pin with a probe past the limit after the last round is left out of the noise tables of its library, and ``signoff/pending`` lists it by name with its worst probe. ``python3 -m drive_couple noise-indexes`` writes the refined indexes and the probes past the limit to ``config/noise_indexes.toml``, a generated file whose first lines name its generator and run, and ``make receivers`` characterizes on them.

Playback
--------

``python3 -m drive_couple.receivers.bench`` reads the tables of each receiver of the run's paths (the stage after each coupled net of ``config/paths.toml``) from the written library, or, where the library left them out for their misses, writes a library of the cell alone from its characterized tables and reads them from there. At each corner it runs:

- Propagated height at points between grid points on all three axes: interval midpoints, stepping through the intervals of the three axes together, so that every interval of each axis, the last included, holds a point. ngspice runs the same triangle. Where its largest output sample lies more than half the limit from the table's value, a bisection of 14 steps on the input height finds where ngspice gives that value. The error is the output's, or the input's where that is smaller.
- Immunity at points between grid points of width and load, stepping through both axes the same way: a bisection of 14 steps on h for the output reaching half the supply. A point that ngspice does not trip with a glitch as deep as the supply passes only where the table holds the supply too, and any shortfall of the table is its error.
- The second reference: the immunity of a 10 ns triangle into 8 fF, by the same bisection, against the input level at which a DC sweep puts the output at half the supply, both as heights from the held level.

Each bisection runs inside the ngspice session and writes the runs at both ends of its last bracket. The bench reads the bracket from those raw files, and a bracket that does not hold or is wider than the 14 steps leave cannot decide, and fails. The bench prints ``propagated_height_error_mv``, ``immunity_error_mv`` and ``noise_reference_error_pct``, and writes every case to ``receivers.json``. ``python3 -m drive_couple.receivers.report`` writes ``reports/receivers.md`` from the bench and characterization runs.

The planted fault ``tests/faults/noise_held_swapped.patch`` writes each held level's tables under the other level's names. ``tests/test_receivers.py`` applies it to a copy and shows the swap in the library it writes. It waits for the bench to enter signoff.

Status
------

We refined and played back buf_8 A at 25 C only. ``make noise-indexes`` of 2026-12-21 (source cc63de0, ``config/noise_indexes.toml``) ran 462 sessions, 136.0 core-minutes of ngspice in 28.6 minutes on 6 workers, and simulated 128,122 points:

.. list-table::
   :header-rows: 1

   * - Index
     - Held high
     - Held low
   * - widths
     - 24, none between 0.05 and 0.1 ns, 6.25 to 25 ps apart from 0.1 to 0.35 ns
     - 24, 6.25 to 12.5 ps apart from 0.05 to 0.15 ns
   * - heights
     - 24, 18 of them above 0.6 of the supply
     - 24, 19 of them above 0.5 of the supply
   * - loads
     - 15, shared: 2, 2.75, 3.5, 5, 6.5, 8, 14, 20, 32, 44, 56, 80, 92, 104 and 128 fF
     -

Both held levels reached the cap of 24 points on width and height, and 78 of the last round's 67,200 probes still lay past 25 mV: 62 propagated heights held low, 14 held high and 2 immunities held low. The worst was a propagated height held low at 0.09375 ns, 0.925 of the supply and 2 fF, where the table gives 1.733 V against 1.836 V in ngspice, 32.1 mV counted at the input. The misses sit where the output leaves its rail or saturates at the other, and there it overshoots the other rail by up to 81 mV, so the output is shallow and counting at the input does not help. By the plan's rule the pin is left out of its library, and ``signoff/pending`` lists it.

``make receivers`` of 2026-12-21 (``reports/receivers.md``) characterized the tables on those indexes from source 3526bec, and its bench, run again from source a176c3b, which changed only notes, played back the characterized tables, which the library leaves out:

- 17,280 points in 48 sessions took 19.81 core-minutes of ngspice at 25 C.
- The propagated height's worst playback point was 16.43 mV and the immunity's 10.98 mV, against 25 mV, on 46 and 46 points between grid points.
- 162 of the 720 immunity points are immune.
- The DC reference missed its 5%: the 10 ns immunity lay 5.01% (held high) and 5.14% (held low) above the DC switching height. It comes closer with longer glitches, 3.1% and 3.2% at 20 ns and 1.9% at 40 ns (exploratory run of 2026-12-21 on the bench before source 0e6af8f).
- The bench took 1.14 core-minutes.

So the bench's own points pass at 25 C while the refinement's probes do not, and the tables of one corner cost nearly a third of CI's whole run, where CI's 2-core ``.ci/run`` of source 4ca9e21 took 63.9 core-minutes in 33.9 minutes and must end within 60. Five corners would add about five times 19.81 core-minutes, and the refinement of the other four corners would take about 136 core-minutes each. We keep the tables, the bench, the fault and the report out of CI and out of ``signoff/drive_couple.toml`` until a review decides between the limit, the cap of 24 points, the probe rule and the corners that CI characterizes. Findings R1 to R4 of ``doc/design_review.rst`` hold these runs.
