Paths
=====

The path bench answers the question that drive-couple exists for: how far OpenSTA is from a transistor-level path with a switching neighbour. It writes the timing views of each CI path, times the path in OpenSTA at Miller factors 0, 1 and 2 and with the SDF increments of the net bench, and runs the same path in ngspice quiet and with its aggressor at the worst skew.

Views
-----

All views of a path come from one description of its nets at the corner, which the crosstalk bench also turns into SPICE (``doc/crosstalk.rst``, The path writer). ``drive_couple/paths/views.py`` writes them.

.. list-table::
   :header-rows: 1

   * - View
     - Contents
   * - Verilog
     - Module named after the path, with ports ``vin``, ``ain``, ``vout`` and ``aout``. Instances ``stage0`` onwards for the chain and ``aggressor_driver`` and ``aggressor_receiver``, side inputs tied to ``1'b0`` or ``1'b1``, an output that the arc does not use left unconnected. Nets ``n0`` onwards between stages and ``an`` for the aggressor line.
   * - SPEF with coupling
     - Every net between two chain elements and the aggressor line, with its ladder at the corner (ten pi sections), each pin in ``*CONN`` and each coupling capacitance under both of its nets.
   * - SPEF at Miller M
     - The same nets with every coupling capacitance moved to ground on both of its nodes as M times its value, for M = 0, 1 and 2.
   * - SDF
     - One ``INCREMENT`` ``INTERCONNECT`` from the coupled net's driver pin to its receiver pin, rise and fall apart by the edge at the receiver pin, with the net bench's same-switching delta as the min of each triple and its opposite-switching delta as the max. The typ value is left empty.

OpenSTA reads all four SPEF files back (``sta/path_readback.tcl``). The wire capacitance that ``report_net`` gives for each net must equal the ground capacitance plus M times the coupling in the Miller files, and plus the coupling in the coupling file, within 1%. This is the only row that would catch a writer that swaps two Miller factors, since the delay rows use Miller 1 alone. The isolated 10 um line of the other nets is read back here as well.

Timing in OpenSTA
-----------------

``sta/path.tcl`` reads the corner's library, the Verilog and one SPEF, sets the path's input transition on every input (0.1 ns from 20% to 80%, as the SPICE ramp) and its last load on every output (5 fF), and reports the unconstrained path from ``vin`` rising and falling to ``vout`` with ``report_checks -path_delay max`` and ``min``. The project's parser reads every line of the report, and a warning, an unparsed line or a missing path is an error.

OpenSTA adds an SDF ``INCREMENT`` to the interconnect delay that it holds when the SDF is read, and that delay is zero until delays have been calculated. The script therefore runs ``sta::find_delays`` before ``read_sdf``. The increment moves the arrival at the receiver pin and leaves its slew unchanged, which is why the net bench measures its delta past the receiver. Max analysis takes the max of each triple and min analysis the min.

The bench runs OpenSTA four times at each corner: at Miller 0, 1 and 2 without the SDF, and at Miller 1 with it. The SDF's own check compares the arrival at the receiver pin with the SDF against the arrival without it. The difference must equal the annotated increment within 0.01 ps for both edges there and both ends of the triple (row ``sdf_increment_error_ps``).

Timing in ngspice
-----------------

The path runs in ngspice from its input to its last load with the same extracted cells and ladders, through the crosstalk bench's runs over the whole path. The path's input ramp starts the chain, and the delay runs from its 50% crossing to the 50% crossing at ``vout``. The quiet runs hold the aggressor. The skew search, its window, its run limit, the crossing choice and the direction check are those of the net bench (``doc/crosstalk.rst``), with the delay taken at ``vout``. The glitch is measured at the receiver input with the path's input held.

The bench also runs the net bench itself, because its deltas are the SDF increments, so the path bench does not depend on the order in which signoff runs its benches.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``quiet_error_pct``
     - STA at Miller 1 against SPICE with a quiet aggressor, of the SPICE path delay, worst edge
     - 10%
   * - ``opposite_error_pct``
     - STA at Miller 1 with the SDF max against SPICE with opposite switching
     - 10%
   * - ``same_error_pct``
     - STA at Miller 1 with the SDF min against SPICE with same switching
     - 10%
   * - ``delta_class_share``
     - SDF delta against the SPICE path delta, as a share of 5% of the latter or 3 ps, whichever is larger, worst victim arc class (cell, arc, victim edge, switching)
     - 1
   * - ``glitch_difference_mv``
     - net-bench glitch against path glitch, worst of held high and held low
     - 25 mV
   * - ``miller_readback_pct``
     - wire capacitance of every path net in the four SPEF files, worst net
     - 1%
   * - ``bracket_unevaluated``
     - path directions whose Miller bracket was not evaluated
     - 0
   * - ``path_direction_errors``, ``path_searches_at_limit``
     - the direction check and the run limit of the searches on the whole path
     - 0
   * - ``sdf_increment_error_ps``
     - STA's shift at the receiver pin against the annotated increment
     - 0.01 ps

The Miller bracket is a reported result. Same switching is set against STA at Miller 0 to 1 and opposite switching against Miller 1 to 2. Every path and direction outside its bracket is listed in ``reports/paths.md`` with its delays and its effective Miller factor, the factor on the straight line through the bracket's two STA delays at which STA would give the SPICE delay. ``make`` prints the list. Misses are not gated and do not go on ``signoff/pending``, because no correct model removes them.

A cell left out of a library
----------------------------

The written library of a corner leaves out a cell or an arc whose table misses its limit. The wires and path benches (and the glitch reference of the crosstalk bench) then time the cells they need from a library of just those cells with every arc, written from their characterized tables in ``build/cells`` (``timing_library`` in ``drive_couple/cells/flow.py``). Every row still prints at every corner, and the bench prints ``liberty_misses`` and names each miss on standard error. The shipped library still leaves the cell out. ``tests/test_timing_library.py`` times inv_2 through such a library on a 25 C library that lacks it, and the arrival equals that of the written library of the same run.

Inputs
------

Each bench reads every input before its first ngspice run. The crosstalk and path benches read the path configuration, the netlist of every cell of their paths (the stages, the receivers, the aggressor driver and the aggressor receiver), the wire, path pair and line tables, and signoff's corner header where it hands one. Each path's circuit is built on the ports of those netlists. The path bench, the wires bench and the second references also read the corner's library, the ``misses.txt`` beside it and the characterized table of every cell they may time. A table is read even where the library holds the cell, because a stand-in library takes the tables of all the cells it times. The crosstalk bench times nothing in OpenSTA, so it reads no library and no table.

A missing or garbled input stops the bench with one line on standard error that names the file and the step that writes it. The step fits the folder given: ``make extract`` for ``build/extracted``, ``make release-characterize`` for ``build/release/cells``, and the command with ``--out`` for a folder that make does not write. Where a table is missing from ``build/cells`` for a cell outside ``config/sample.toml``, such as buf_4, the aggressor driver of p2, p4 and p6, the message says so, because ``make characterize`` would not write it.

Release paths
-------------

The bench runs the CI paths by default, and p1 to p6 with ``--runs release``. The release's inputs are given by options: ``--extracted`` for the netlists, ``--liberty`` for the corner's library and ``--cells-dir`` for the tables that stand in for a left-out cell. The ``paths`` bench of ``signoff/drive_couple_release.toml`` points them at ``build/release/extracted``, ``build/release/lib/drive_couple__$SIGNOFF_CORNER.lib`` and ``build/release/cells``, with the same rows as CI. Its net bench comes from the crosstalk bench of the same run, which also runs with ``--runs release``.

In the release run of 2026-12-20 (characterization on source cc19ee2, sign-off on source 9afee49, ``reports/release.md``) every accuracy row of the bench held on p1 to p6 at all five corners. The worst errors of STA against SPICE came at -40 C: 2.97% quiet, 2.41% with opposite and 2.68% with same switching, against 10%. The worst delta class came to 0.395 of its limit and the worst glitch difference to 2.92 mV. 99 of the 120 path directions lay outside their Miller bracket. No path search had a direction error under the receiver-input sign rule. On p6 at -40 C the falling victim with opposite switching still came out 2.0 ps faster than quiet at the end of the path at its worst skew, while its crossing at the receiver input came 7.2 ps late, so the direction is right at the coupled net. No path search stayed at a window edge. The bench took 111.9 core-minutes over the five corners. For p1 at two corners and p2 at one it ran the net bench itself, because signoff started it before the crosstalk bench of that corner had written its result.

Error histograms
----------------

``reports/paths.md`` counts, for each corner, the error of OpenSTA against ngspice over every path, victim edge and condition (quiet at Miller 1, opposite switching with the SDF max, same switching with the SDF min) in percent of the SPICE path delay, and the share of its limit that each victim arc class's delta error takes. ``make`` also draws both histograms of each corner with matplotlib into ``build/reports/paths_CORNER.png``, which are not committed (``drive_couple/paths/histograms.py``).

The bins are fixed so that corners and runs compare: 1% wide from -10% to +10% with one bin for anything beyond either end, and 0.1 of the limit wide from 0 to 1 with one bin above 1. A value exactly on an edge is counted in the bin nearer zero, so a value at its limit counts inside it, as the rows do. The tables list the bins that hold a value. A corner with no timed path says so. Every table and row at 150 C says that the corner extrapolates the device models.

To read them: a path model that tracks SPICE puts every count in the two bins around zero and every delta in the first bin. A count in an outer bin is a path or class that misses its row, and the row fails CI. A spread that grows with temperature points at the cell tables of the hot corners, and one that differs between same and opposite switching points at the SDF.

Results on s1
-------------

The 2-core ``.ci/run`` of source 4ca9e21 ran the bench at every corner in ``signoff run`` (``reports/paths.md``). Delays are from the path input to its output in ps, and errors are of the SPICE delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Victim
     - SPICE quiet
     - STA M1
     - Quiet error
     - Same error
     - Opposite error
   * - tt_n40C_1v80
     - fall / rise
     - 610.7 / 627.8
     - 606.1 / 633.1
     - -0.76% / +0.84%
     - -0.84% / +1.22%
     - -0.74% / +0.63%
   * - tt_025C_1v80
     - fall / rise
     - 599.7 / 609.6
     - 594.7 / 613.5
     - -0.84% / +0.65%
     - -0.87% / +0.90%
     - -0.79% / +0.51%
   * - tt_100C_1v80
     - fall / rise
     - 591.4 / 599.0
     - 588.3 / 602.8
     - -0.52% / +0.62%
     - -0.55% / +0.85%
     - -0.49% / +0.50%
   * - tt_125C_1v80
     - fall / rise
     - 588.6 / 597.1
     - 586.4 / 601.0
     - -0.37% / +0.65%
     - -0.35% / +0.86%
     - -0.33% / +0.51%
   * - tt_150C_1v80 (extrapolates the device models)
     - fall / rise
     - 586.1 / 596.2
     - 584.8 / 600.1
     - -0.22% / +0.65%
     - -0.19% / +0.86%
     - -0.20% / +0.51%

Every direction of s1 lies within 1.22% of SPICE, far inside the 10% rows. The worst is the rising victim with same switching at -40 C. The Liberty tables carry the cells and the ladders carry the wires, so STA at Miller 1 and SPICE with a held aggressor see the same circuit. With the SDF, STA follows SPICE with a switching neighbour nearly as closely. The net bench runs s1 from its third stage, with an ideal ramp at the coupled driver's input of the transition that the quiet path gives there, and the whole path adds its two real stages ahead of it. The SDF delta and the SPICE path delta still differed by at most 0.34 ps (the falling victim with same switching at 125 C), 0.109 of their 5% or 3 ps limit. No search on the whole path had a direction error, reached its limit or was left at a window edge.

The two benches no longer simulate one held deck, so ``glitch_difference_mv`` now compares two circuits (finding D19). The net bench's and the path's glitches differ by 0.1 mV or less in the report at every corner, and the bench printed differences of 0.072 mV at -40 C to 0.135 mV at 150 C, against 25 mV. The row read exactly 0 on the old s1, whose coupled net was the first stage's. With the victim held, the two stages ahead of the coupled driver only hold its input at a rail, so the difference is small. The worst SPEF read-back error was 9.1e-5% (100 C) and the worst SDF increment error 9.6e-5 ps (125 C).

The Miller bracket does not hold for s1, as the plan expected. Opposite switching needs an effective Miller factor of 2.10 to 2.70, and same switching, where it misses, one of -0.44 to -0.06, because the inv_2 aggressor edge (47 ps falling at 25 C) is several times faster than the a21oi_2 victim's (about 290 ps rising). 18 of the 20 path directions lie outside their bracket, and the falling victim with same switching lies inside it at -40 C and 25 C. Grounded coupling at a Miller factor of 2 is therefore not a worst case for this path, and the SDF increments are what carry the neighbour into STA.

The bench took 6.56 core-minutes over the five corners (446 ngspice runs) against the plan's 11. It took the net bench that gives the SDF from the crosstalk bench of the same signoff run at all five corners, and runs it itself only where that result is not there yet.
