Wires
=====

The wires stage turns parallel sky130 line pairs into the parasitics that the later benches and OpenSTA use. Magic gives the capacitances once, ngspice gives the resistance of each line at each corner, and one in-memory network per structure and corner is written both as a SPICE subcircuit and as SPEF. OpenSTA then reads every SPEF back. Each coupled net must carry the capacitance that Magic extracted, and the longest lines must show the wire delay of their ladder.

Drawing and extraction
----------------------

``magic/pair.tcl`` draws one structure from its layer, length and spacing. The victim line lies on the left and the aggressor on the right, both at the minimum width of the layer (0.14 um on met1 and met2, as in the kit's technology LEF). Each line carries its own label at both ends. Magic runs in batch with the kit's ``sky130A.magicrc``, ``extract all`` and ``ext2spice cthresh 0``, so that no coupling capacitance is dropped. Every structure gets its own run folder under ``build/wires/magic/`` and the structures run in parallel.

The sweep in ``config/wires.toml`` covers met1 and met2, lengths of 10, 20, 35, 50, 100, 200 and 500 um and spacings of 0.14, 0.28, 0.56 and 1.12 um, which is 56 structures. ``python3 -m drive_couple wires`` (``make wires``) writes the wire table ``build/wires/table.csv`` with each line's capacitance to substrate and the coupling capacitance in fF.

Our reader of the ``ext2spice`` output accepts comments, subcircuit lines and capacitors between the two lines and ``VSUBS``. Any other line, a capacitor to another node, a missing coupling or ground capacitance, a missing file or a failed Magic run is an error that names the structure.

The coupling that Magic extracts is proportional to length. The capacitance to substrate has a small end term, about 0.011 fF a line on both layers. The table below gives the slope of a straight line through the seven lengths (2-core ``.ci/run`` of source 131a48d, whose report is ``reports/wires.md``).

.. list-table::
   :header-rows: 1

   * - Layer
     - Spacing (um)
     - Coupling (fF/um)
     - To substrate (fF/um)
   * - met1
     - 0.14
     - 0.11282
     - 0.04604
   * - met1
     - 0.28
     - 0.08302
     - 0.04788
   * - met1
     - 0.56
     - 0.05432
     - 0.05144
   * - met1
     - 1.12
     - 0.03212
     - 0.05770
   * - met2
     - 0.14
     - 0.11364
     - 0.04139
   * - met2
     - 0.28
     - 0.08621
     - 0.04256
   * - met2
     - 0.56
     - 0.05814
     - 0.04486
   * - met2
     - 1.12
     - 0.03521
     - 0.04919

A 100 um met1 pair at 0.14 um comes to 11.28 fF of coupling and 4.62 fF to substrate on each line, the figures that the drive-couple architecture gives in its section Wires.

Path pairs
----------

Three release paths couple their nets on line pairs that the sweep does not hold: p3 (met1, 300 um at 0.28 um), p4 (met2, 150 um at 0.28 um) and p5 (met1, 400 um at 0.14 um). They are listed as ``[[pair]]`` entries in ``config/wires.toml``, and ``make wires`` draws them with ``magic/pair.tcl`` and extracts them with the settings of the sweep. Their capacitances go into a table of their own, ``build/wires/path_pairs.csv``, with the columns of the wire table, so that ``build/wires/table.csv`` still holds exactly the 56 structures of the sweep. A path pair whose name repeats a structure of the sweep, another path pair or an isolated line fails the loading of the sweep, and each table is read against the structures it must hold.

.. list-table:: Path pairs (``python3 -m drive_couple wires``, the command of ``make wires``, of 2026-12-20 on source 641a06f with uncommitted changes, 2 cores)
   :header-rows: 1

   * - Structure
     - Path
     - Victim to substrate (fF)
     - Aggressor to substrate (fF)
     - Coupling (fF)
   * - met1_l300_s0p28
     - p3
     - 14.376
     - 14.376
     - 24.9057
   * - met2_l150_s0p28
     - p4
     - 6.39431
     - 6.39431
     - 12.931
   * - met1_l400_s0p14
     - p5
     - 18.4275
     - 18.4275
     - 45.1282

The wires bench treats the path pairs like the sweep. It measures their resistance at the corner, writes their ladders and SPEF, and reads them back in OpenSTA in the same design, so their six nets count in ``readback_error_pct``. They are counted apart in ``path_pairs_read``, so that ``structures_read`` and its minimum of 56 still cover the sweep alone. The spec row ``path_pairs_read`` requires all three. The ladder check stays on the 500 um lines, which have the largest RC. The crosstalk and path benches look up the coupled pair of a path among the structures of the sweep and the path pairs. A wires bench run at tt_025C_1v80 on the same source and tables read back all three path pairs (``path_pairs_read`` 3, ``structures_read`` 56), with a worst error of 8.6e-6% on their nets (3.5e-5% over all 118 nets). The 2-core ``.ci/run`` of source 4ca9e21 read back all three at every corner (``reports/wires.md``).

Resistance at each corner
-------------------------

Magic's extraction does not depend on the corner, but the resistance does. The wires bench measures it in ngspice at each corner with ``decks/wire_resistance.sp``, one kit resistor a line (``sky130_fd_pr__res_generic_m1`` or ``_m2``) at the drawn width and length, each across its own 1 V source. The kit scales ``w`` and ``l`` by 1 um, and its models narrow the drawn width by 0.039 um (``m1_dw`` and ``m2_dw``), so a 0.14 um line conducts like one of 0.101 um.

The kit states the reference temperature of the metal models as ``tref = 30``. ngspice 45 does not know that parameter. It prints "unrecognized parameter (tref) - ignored" and takes its own nominal temperature of 27 C instead, which put every metal resistance 0.95% high at 30 C and 0.70% high at 150 C in an exploratory ngspice 45 run of 2026-12-19 on a deck without the option (619.7 and 856.8 ohm for a 500 um met1 line, against 613.9 and 850.8 ohm with the reference at 30 C). The trial figures in the section Wires of the drive-couple architecture are those of the ignored ``tref``. The deck therefore sets ``.option tnom`` to the reference temperature read from the kit's model file, and the deck holds no other device, so the option reaches nothing else.

A hand calculation from the sheet resistance, ``dw``, ``tc1``, ``tc2`` and ``tref`` read from the kit's model files checks the 500 um met1 line at 150 C and at 30 C within 0.1% (``tests/test_wires_tools.py``).

.. list-table:: Resistance per micrometre (2-core ``.ci/run`` of source 131a48d)
   :header-rows: 1

   * - Corner
     - met1 (ohm/um)
     - met2 (ohm/um)
   * - tt_n40C_1v80
     - 0.95638
     - 0.95169
   * - tt_025C_1v80
     - 1.20822
     - 1.20830
   * - tt_100C_1v80
     - 1.50279
     - 1.49501
   * - tt_125C_1v80
     - 1.60193
     - 1.58834
   * - tt_150C_1v80
     - 1.70154
     - 1.68057

By the kit's tc1 and tc2 for met1, a line at 150 C is 38.6% above its value at 30 C (1 + tc1 dT + tc2 dT\ :sup:`2` with dT = 120 K).

Ladder
------

Each line is a uniform pi ladder of K sections. The resistance is split into K equal parts, and the capacitance to substrate and the coupling capacitance are split evenly over the K + 1 nodes with half a share at each end. Node i of the victim couples to node i of the aggressor.

The bench checks the ladder at every corner. inv_2 drives each 500 um victim line into an inv_2 with an 80 ps input slew while an inv_2 holds the aggressor line low, and the delay from the driver input at 50% to the far end at 50% must move by less than 0.5% when K doubles. The check runs on the 500 um line pair with the most capacitance on its victim line in each layer, which is the 0.14 um spacing on both met1 and met2. The resistance is the same for a layer and length, so these lines have the largest RC. Both input edges of both pairs run at K and at 2K in one deck, so that they share one time step. The input ramp and the delay thresholds are those of the kit's Liberty header. A trial script (not committed) ran the deck of source e7b39da, which still held all eight 500 um pairs, at 150 C for several K. The worst change came on met2 at 500 um and 0.14 um with a rising input every time:

.. list-table::
   :header-rows: 1

   * - K
     - 1
     - 2
     - 3
     - 5
     - 10
   * - Worst change (%)
     - 2.71
     - 0.69
     - 0.31
     - 0.11
     - 0.027

The smallest K that meets the rule is 3. We keep K = 10, the figure of the architecture's section Wires, because the crosstalk benches will drive the same ladders with a fast aggressor edge, which has not been checked at a smaller K. In an exploratory run before the first commit (1 ps step), the delay from the driver output to the far end changed about ten times less than the delay from the driver input (0.030% against 0.30% at K = 3), because most of the change is in the load that the driver sees. The bench therefore holds the delay from the driver input.

SPEF and read-back
------------------

``drive_couple.spef`` writes IEEE 1481 SPEF with ``*C_UNIT 1 FF`` and ``*R_UNIT 1 OHM`` from the same in-memory network as the SPICE subcircuit. A coupling capacitance must appear in the ``*CAP`` section of both of its nets. In an exploratory run of OpenSTA 3.1.0 on 2026-12-19, a hand-written SPEF of the 100 um met1 pair at 0.14 um that listed the coupling under the victim only gave the aggressor 4.616 fF of wire capacitance against 15.896 fF with the coupling under both nets. The writer lists each coupling capacitance under both nets, and both pins of each net in ``*CONN``.

The read-back design holds the 56 structures and the three path pairs, with inv_2 driving each line into an inv_2. OpenSTA reads the corner's written Liberty, the netlist and every SPEF file, and ``report_net`` gives the wire capacitance of each of the 118 nets in fF (``set_cmd_units -capacitance fF``, 8 digits). On some nets it prints a range whose ends differ in the last digits, and the error takes the end farther from Magic's value. Any warning or error, and any line of the report that our parser does not know, fails the bench.

The bench prints ``readback_error_pct`` (the worst net), ``readback_elmore_pct`` (the worst line and edge, see below), ``ladder_change_pct`` (the worst line and edge), ``structures_read``, ``path_pairs_read``, ``wire_delay_gap_pct`` and ``ladder_sections``. The project's spec rows bound the first five at 1%, 0.1%, 0.5%, 56 and 3, and ``wire_delay_gap_pct`` is printed for information only. A structure counts in ``structures_read`` only when OpenSTA annotated both of its nets. The bench reads this from ``report_parasitic_annotation -report_unannotated``, which must list every input port and receiver output of the design (they carry no parasitics) and neither driver of the pair. A read-back without SPEF counts no structure. The planted fault ``tests/faults/spef_pf_as_ff.patch`` writes each coupling capacitance in pF under the FF unit and must fail the read-back row. In the 2-core ``.ci/run`` of source 131a48d the worst read-back error was 3.5e-5% or less at every corner and the worst ladder change 0.027% (at 150 C, met2 500 um at 0.14 um, rising input), and the fault read 73.2% on the net where the coupling is the largest share of the capacitance (the victim of the met2 pair of 500 um at 0.14 um).

The ladders and SPEF of a corner are written into the bench's own run folder (``$SIGNOFF_DIR`` under signoff, ``build/wires/CORNER`` when the bench runs by hand). The bench uses inv_2 from the corner's written library, so a corner whose library has left inv_2 out cannot be read back. This case is not handled yet and stands in ``signoff/pending`` as ``unbuilt:wires:withdrawn_cell``.

Resistance read-back
--------------------

The capacitance rows do not see the resistance, so the bench also reads back OpenSTA's Elmore time constant at the receiver pin. The comparison runs on the lines of the ladder check (500 um at 0.14 um on met1 and met2). Once the delays are calculated (``sta::find_delays``), ``sta/readback.tcl`` calls ``sta::find_elmore`` from the inv_2 driver pin Y to the receiver pin A of each victim, for a rising and a falling receiver input, and prints one line for each line and edge. The command takes pin objects (``get_pins``), not names, and returns seconds whatever the command units. In OpenSTA 3.1.0 it returns 0 before the delays are calculated and on a net without parasitics. A missing, doubled or garbled line fails the bench, and so does an empty, non-numeric or non-positive value.

For a uniform pi ladder of K sections the Elmore constant at the far end is R C / 2 + R Cpin at any K. R is the victim's measured resistance at the corner, C its ground plus coupling capacitance from the wire table (OpenSTA grounds the coupling capacitance at factor 1), and Cpin the receiver's ``rise_capacitance`` or ``fall_capacitance`` of pin A in the corner's Liberty (``capacitance`` where the edge has none). A unit test sums resistor times downstream capacitance over the ladder that the bench writes at K = 1, 3 and 10 and gets the same value. The error is \|OpenSTA - ladder\| / ladder, and the spec row ``readback_elmore_pct`` allows 0.1% on the worst line and edge.

OpenSTA keeps parasitics in single precision, so 0.1% leaves at least three decades for rounding. A 1% error in the receiver's capacitance moves the figure of the 500 um met1 line by about 0.1%, because Cpin is about a tenth of C / 2 + Cpin there.

On the committed SPEF of the 100 um met1 pair at 0.14 um with the 25 C sample Liberty (``tests/test_wires_tools.py``), OpenSTA 3.1.0 gives 1.5289581 ps for a rising and 1.5289783 ps for a falling receiver input. The sums over the same SPEF give 1.52895808 and 1.52897838 ps, an error of 2.8e-6% or less. With every ``*RES`` value doubled the error is 100%. A 2-core bench run at tt_025C_1v80 of source bc453bd with the committed 25 C sample Liberty gave these constants:

.. list-table::
   :header-rows: 1

   * - Line
     - Receiver input
     - OpenSTA (ps)
     - Ladder (ps)
     - Error (%)
   * - met1 500 um at 0.14 um
     - rise
     - 26.8386
     - 26.8386
     - 1.8e-6
   * - met1 500 um at 0.14 um
     - fall
     - 26.8387
     - 26.8387
     - 5.1e-6
   * - met2 500 um at 0.14 um
     - rise
     - 26.2605
     - 26.2605
     - 2.9e-6
   * - met2 500 um at 0.14 um
     - fall
     - 26.2606
     - 26.2606
     - 3.5e-7

In the 2-core ``.ci/run`` of source 4ca9e21 (``reports/wires.md``) the row ``readback_elmore_pct`` held at every corner against 0.1%, with ``path_pairs_read`` 3 and ``structures_read`` 56. Its worst line and edge were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error (%)
     - Line and receiver input
   * - tt_n40C_1v80
     - 7.17e-6
     - met1 500 um at 0.14 um, rise
   * - tt_025C_1v80
     - 5.08e-6
     - met1 500 um at 0.14 um, fall
   * - tt_100C_1v80
     - 1.12e-5
     - met1 500 um at 0.14 um, fall
   * - tt_125C_1v80
     - 4.74e-6
     - met2 500 um at 0.14 um, rise
   * - tt_150C_1v80
     - 6.56e-6
     - met1 500 um at 0.14 um, rise

Wire delay
----------

OpenSTA's wire delay from the driver pin to the receiver pin (``report_edges``) stays in the bench's result, in ``reports/wires.md`` and among the printed figures as ``wire_delay_gap_pct``, its worst gap to the ladder's Elmore constant over the lines and edges. It is not gated, because it measures OpenSTA's delay calculator rather than the resistance. The default calculator, ``dmp_ceff_elmore``, passes the driver pin waveform, a ramp behind a drive resistance, through one pole at the Elmore constant, so the wire delay falls 0.55% to 3.34% short of the Elmore constant, most on the falling edge of inv_2 (2-core ``.ci/run`` of source 4ca9e21, ``reports/wires.md``). On the committed case above the gap is 0.13% rising and 0.32% falling.

The calculator reduces each driver's network to a pi model and keeps the Elmore time constant of each load pin. In trial runs on source 9fc62cc with the change in its working tree, OpenSTA's debug output gave 38 and 36.7 ps for the two receiver pins at 150 C, the same as our Elmore constants to the digits it prints, so the resistance and capacitance come back as written. The driver is modelled as a saturated voltage ramp behind a resistance Rd, fitted to the Liberty tables at an effective capacitance (the method of "Performance Computation for Precharacterized CMOS Gates with RC Loads"), and the driver pin waveform is the response of that source into the pi model. The load pin waveform is the driver pin waveform through a single pole at the Elmore time constant, and the wire delay is the time between the two 50% crossings. A single pole delays a straight ramp that is long against its time constant by that time constant. The driver pin waveform is still steepening when it crosses 50%, because its load has not yet caught up with the source ramp, so the pole delays it by less. The falling output of inv_2 has the lower Rd and the shorter ramp, bends faster and comes out further below the Elmore constant.

We checked this with a trial script (not committed) on the same trial runs. It integrates the ramp, Rd, the pi model and the pole numerically, with the driver parameters that OpenSTA's ``dmp_ceff`` debug output gives for met1 at 150 C, and gets 36.71 ps falling and 37.46 ps rising, against OpenSTA's 36.71 and 37.47 ps. A plain ramp of the driver's Liberty slew (192 ps falling and 380 ps rising between 20% and 80%) through one pole of the Elmore time constant comes out only 0.54% (falling) and 0.01% (rising) below the Elmore delay, so the shape of the driver waveform and not its slew accounts for the gap.

The 2-core ``.ci/run`` of source 4ca9e21 (``reports/wires.md``) gave these figures on the 500 um lines at 0.14 um, for a rising and a falling receiver input:

.. list-table::
   :header-rows: 1

   * - Corner
     - Line
     - OpenSTA, rise / fall (ps)
     - Elmore (ps)
     - Gap, rise / fall (%)
   * - tt_n40C_1v80
     - met1
     - 21.073 / 20.697
     - 21.189
     - 0.55 / 2.32
   * - tt_n40C_1v80
     - met2
     - 20.516 / 20.153
     - 20.629
     - 0.55 / 2.31
   * - tt_025C_1v80
     - met1
     - 26.627 / 26.107
     - 26.839
     - 0.79 / 2.73
   * - tt_025C_1v80
     - met2
     - 26.053 / 25.544
     - 26.261
     - 0.79 / 2.73
   * - tt_100C_1v80
     - met1
     - 33.101 / 32.427
     - 33.474
     - 1.11 / 3.13
   * - tt_100C_1v80
     - met2
     - 32.222 / 31.571
     - 32.583
     - 1.11 / 3.11
   * - tt_125C_1v80
     - met1
     - 35.276 / 34.560
     - 35.717
     - 1.23 / 3.24
   * - tt_125C_1v80
     - met2
     - 34.229 / 33.542
     - 34.652
     - 1.22 / 3.20
   * - tt_150C_1v80
     - met1
     - 37.459 / 36.704
     - 37.974 / 37.975
     - 1.36 / 3.34
   * - tt_150C_1v80
     - met2
     - 36.210 / 35.493
     - 36.700
     - 1.34 / 3.29

The Elmore constant of an edge takes the receiver's capacitance for that edge, and the two differ enough to show in the last digit only on met1 at 150 C. The 2-core ``.ci/run`` of source 9d8b103 gave the same worst gap at every corner. That run still gated the gap at 2% as ``readback_delay_pct``, and the falling edge missed at every corner.

Cost
----

The 2-core ``.ci/run`` of source 131a48d spent 0.79 core-minutes on the Magic extraction of the 56 structures and 0.20 on the wires bench at the five corners, against the target of 1 core-minute that the drive-couple architecture sets for this step in its section CI and budgets. The pF fault runs the bench again at the five corners inside signoff's faults check, which took 12 s. The bench first checked all eight 500 um pairs and used 0.69 core-minutes at the five corners in the 2-core run of source e7b39da, which took the step to 1.39, so the check now runs on the two pairs with the largest RC.
