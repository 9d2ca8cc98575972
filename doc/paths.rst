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
