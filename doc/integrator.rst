Integrator bench
================

The integrator bench measures the coupling capacitance of a line pair the way the on-chip circuit of "A Circuit Technique for Accurately Measuring Coupling Capacitance" (Sections III and IV) does. A clock on the aggressor line couples charge into a switched-capacitor integrator, a comparator stops a counter when the integrator output reaches the reference, and a second pass with the aggressor grounded calibrates out the offset. We simulate the whole circuit in ngspice and derive Ccp from the two counts, then hold it to a direct charge measurement on the same line pair netlist.

Circuit
-------

The deck is ``decks/integrator.sp``, filled in by ``drive_couple/integrator/circuit.py`` from ``config/integrator.toml``. It runs on its own 3.3 V supply at the corner's temperature, with the corner header that signoff hands the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Model
   * - Supply, common mode, reference
     - 3.3 V, 1.65 V, 1.0 V differential
   * - Feedback capacitors
     - 800 fF on each side
   * - Op-amp
     - behavioural and fully differential: gain 10^4, one pole at 100 kHz (1 GHz gain-bandwidth), 1 mV input offset, outputs clamped to 0 and 3.3 V with their common mode held at 1.65 V, and the input common mode held at 1.65 V by equal currents of 1 mS times its error into both summing nodes
   * - Switches
     - transmission gates of ``sky130_fd_pr__nfet_g5v0d10v5`` (1 um / 0.5 um) and ``pfet_g5v0d10v5`` (2 um / 0.5 um) at 3.3 V, four equal gates
   * - Comparator
     - behavioural, sampled at the end of each integrate phase, one XSPICE JK latch for each polarity, both armed in both passes
   * - Counter
     - a 12-bit XSPICE ripple counter of toggle flip-flops, clocked by the sample clock until a latch trips or the count reaches 4095
   * - Offset
     - a 0.49 fF capacitor from the victim line to a step that falls while the line sits on the summing node, so it opposes the coupling
   * - Dummy
     - a second copy of the line pair with its aggressor grounded, and a matching 0.49 fF capacitor to ground, on the other summing node

The victim line and the offset capacitor are switched between 1.65 V and the positive summing node, and the dummy pair between 1.65 V and the negative one. Charge Q on the positive node moves the differential output by Q/Cf.

Input common mode
~~~~~~~~~~~~~~~~~

The paper holds the victim at the common mode in both phases. An op-amp that holds only its output common mode does not, because charge on one summing node moves both summing nodes by half the differential output. The first built bench (source cd76ae1) had its summing nodes at 1.81 to 1.86 V in the measurement pass and 1.56 to 1.59 V in calibration. The switches then saw a different overdrive in each pass, and an offset that comes from the switches no longer cancels (finding D10 of the design review). The behavioural op-amp therefore also holds its input common mode. Two equal currents, 1 mS times the error of the summing nodes' mean from 1.65 V, flow out of both nodes. They put equal charge on both feedback capacitors, so the differential output and the counts are untouched.

With this loop, a deck with one switch widened found its operating point only by source stepping, which the runner refuses as a failed run. The deck therefore starts the summing nodes and the op-amp outputs from 1.65 V with ``.nodeset``, where the reset holds them, and every deck reaches its operating point directly.

The bench prints the farthest either summing node lies from 1.65 V after the reset cycle, in either pass, over the points that the Ccp row gates (line pairs in the usable range and the ideal capacitors). It must stay within 20 mV. The excursion grows with the charge of an aggressor edge, mostly during the 0.5 ns edge itself, so points outside the range print theirs in the report and are not gated (finding D13). The raw file holds every time point of the transient, so the edge is resolved. Halving the maximum step once and twice moved the excursion of the 5.50 fF ideal point's measurement pass from 9.678 mV to 9.681 and 9.675 mV, with the same count (runs of source a0a4d1e at tt_025C_1v80).

Timing
~~~~~~

The clock period is 20 ns. All times below are within a cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Signal
     - On
     - Note
   * - phi1 (integrate)
     - 0.5 to 9.7 ns
     - 0.2 ns edges
   * - phi2 (back to 1.65 V)
     - 10.5 to 19.7 ns
     - starts on at time 0, so that the lines have a DC path
   * - aggressor and offset step
     - edges at 2.0 and 12.0 ns
     - 0.5 ns edges, aggressor rising while the victim is on the summing node
   * - sample
     - rises at 9.0 ns
     - before phi1 opens
   * - reset
     - cycle 0
     - ideal switches across both feedback capacitors open at 20 ns

Cycle 0 resets the feedback capacitors, and the counter counts the samples from cycle 1 on. The transient stops 1 ns after the counter stops, through ngspice's ``stop when``, so a pass costs its own count of cycles. The deck sets its maximum time step to the phase over 20 (0.5 ns). Halving it does not move the count of the 5.50 fF ideal point (``tests/test_integrator.py``).

ngspice prints "Too many iterations without convergence" when ``stop when`` ends a transient. The reader does not trust the log for the end of a pass: it requires the ``done`` signal high at the last point, and a run that ends without it fails.

Reading the counts
~~~~~~~~~~~~~~~~~~

N, Nc and the signs of the trips are read from the raw file by ``read_count``, never by ``.measure``. The twelve counter bits and both latches must sit at a logic level at the last point. The count must equal the number of samples up to the first time the latch is set, which catches a counter that miscounts. A pass without a trip must have run the counter to 4095. The aggressor must have swung the full 3.3 V in the measurement pass and stayed quiet in calibration.

Deriving Ccp
------------

Per cycle the differential output moves by (Ccp Vdd + e) / Cf in the measurement pass and by e / Cf in calibration, where e is the offset charge of a cycle (the switches, the op-amp offset and the offset capacitor). This is (2) of Section IV with the offset terms gathered into e. A pass trips after the whole count in which the output first passes plus or minus Vref, so (5) and (6) become

    Ccp Vdd + e = sN Cf Vref / N        e = sc Cf Vref / Nc

with sN and sc the signs of the two trips. Subtracting gives

    Ccp = Cf (Vref / Vdd) (sN / N - sc / Nc)

The comparator samples once a cycle, so the true crossing lies anywhere in the last interval (N - 1, N]. We take the count at the centre of that interval, N - 1/2, and likewise Nc - 1/2, which halves the worst quantization error:

    Ccp = Cf (Vref / Vdd) (sN / (N - 1/2) - sc / (Nc - 1/2))

Cf Vref / Vdd is 242.4 fF. With the paper's counts (N = 102, Nc = 680, both trips positive and whole counts) the form gives 2.0202 fF, the paper's 2.02 fF. Printed equation (7), Cf Nc N / (Nc + N) Vref / Vdd, does not follow from (5) and (6). Their solution holds the reciprocal counts 1/N and 1/Nc, so Ccp is proportional to (Nc - N) / (N Nc), while (7) multiplies Cf by a count and gives 21,502 fF for the same counts. The paper's calculated code of 91 for 2 fF is not reproduced either: without offset the count is Vref Cf / (Ccp Vdd) = 121.2. The slope of (10) is 8.25 mV a cycle at 2 fF. Equation (4) puts Ccp in the offset term where (2) has Cp; our e follows (2) and is the same in both passes. ``tests/test_integrator.py`` recomputes each of these figures.

Sign of the offset
~~~~~~~~~~~~~~~~~~

The paper's offset aids the signal, and a large one would make N small and the quantization error large. Ours opposes it: the offset capacitor puts -1.6 fC a cycle on the node, so calibration trips at minus Vref after about 500 cycles and the measurement pass at plus Vref after about 160 cycles at 2 fF and 48 at 5.5 fF. An opposing offset larger than the coupling makes the measurement pass trip at minus Vref as well, and a nearly equal one makes it never trip. The signed formula covers each case, and the tests run it with an offset of each sign.

Quantization and the error of (9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One count is worth about 242.4 / N^2 fF. At 5.5 fF (N = 48, Nc = 500) the worst quantization error, with each true crossing at either end of its last interval, is 0.055 fF, against 0.14 fF for whole counts with the paper's Nc = 680. The bench prints the error predicted by (9) of Section V beside each measured error. In our form (9) reads Ccp D / (Vdd + D), where D is the difference of the per-cycle noise of the two passes referred to the line's swing. We set the noise to the count quantization, half a count in each pass with opposing signs, which gives ``D = (|q_N| / Ccp) / (2 (N - 1/2)) + (|e| / Ccp) / (2 (Nc - 1/2))``, with q_N the charge of a measurement cycle.

Direct charge reference
-----------------------

``decks/coupling_charge.sp`` holds the victim line's near end at 1.65 V with a source and ramps the aggressor's near end from 0 to 3.3 V in 0.5 ns. The source current is integrated from the start of the ramp until it has fallen for the last time below 0.1% of its peak, and Ccp is that charge over 3.3 V. The deck runs on the same line pair subcircuit as the integrator. A negative charge, which a swapped edge would give, is kept with its sign. It falls outside the usable range, so the point no longer counts among the in-range points. Magic's coupling capacitance from the wire table is printed beside both.

Line pairs and the usable range
-------------------------------

The line pairs are those of the wires stage: the same Magic capacitances, the resistance that the kit's metal resistor models give at the corner, and the same ten-section pi ladder (``doc/wires.rst``). Section VI of the paper calls 2 to 5.5 fF usable at a 1 V reference. The report turns the range into line lengths per layer and spacing with the coupling per micrometre of the wire table. At 0.14 um spacing it is 17.7 to 48.7 um on met1 and 17.6 to 48.4 um on met2.

A point gates when its charge Ccp lies in the usable range. There the counter Ccp must match the charge Ccp within 3% or 0.1 fF, whichever is larger, and a pass that does not trip within 4095 cycles is a failed run. A point outside the range is measured and reported, and a pass there without a trip is listed as no trip at 4095 cycles. Two ideal capacitors of 2.00 and 5.50 fF, with 0.9 fF and 2.2 fF to ground on the victim and aggressor, check the integrator alone and must read back within 0.05 fF.

The CI sample is met1 at 0.14 um spacing and 20, 35 and 50 um (2.26, 3.95 and 5.64 fF by Magic), the last above the range, and met1 100 um at 0.56 um (5.43 fF), near the top of the range where the count quantization is worst (finding D12), with the two ideal points, at all five corners.

The release takes its line pairs from the wire table instead of a list (``--sample release``). Every pair of the sweep whose Magic coupling lies in the usable range runs, which is 14 of the 56 in the current ``build/wires/table.csv``. So do the pairs that ``[release] outside`` names in ``config/integrator.toml``, the nearest below and above the range on each layer:

.. list-table::
   :header-rows: 1

   * - Line pair
     - Magic Ccp (fF)
     - Side
   * - met2_l50_s1p12
     - 1.76
     - below
   * - met1_l35_s0p56
     - 1.90
     - below
   * - met1_l50_s0p14
     - 5.64
     - above
   * - met2_l50_s0p14
     - 5.68
     - above

The bench fails before any run when a listed pair is not in the sweep or lies in the range by Magic's coupling, or when no pair lies in it. Gating follows the charge Ccp as in CI, so the outside pairs are listed with their counts and summing-node excursion and gate nothing.

In the release run of 2026-12-20 (sign-off on source 9afee49, ``reports/release.md``) all 14 pairs lay in the range by their charge Ccp at every corner, with a worst share of 0.311 of the limit (met1 100 um at 0.56 um) and a worst summing-node excursion of 9.77 mV, as in the earlier release runs on sources 838e6bb and 1e32b06. The mismatch cases ran at all five corners with worst shares of 0.29 to 0.46. The bench took 26.1 core-minutes and the cases 4.4.

The bench
---------

``python3 -m drive_couple.integrator.bench`` is the ``integrator`` bench of ``signoff/drive_couple.toml``, and with ``--sample release`` that of ``signoff/drive_couple_release.toml``. signoff runs it at each corner with ``$SIGNOFF_HEADER``. It prints these figures, which spec rows bound:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Row
     - Meaning
   * - ``ccp_error_share``
     - at most 1
     - worst in-range error as a share of its limit
   * - ``in_range_points``
     - at least 2
     - line pairs in the usable range
   * - ``failed_trips``
     - at most 0
     - in-range and ideal points with a pass that did not trip
   * - ``ideal_error_ff``
     - at most 0.05
     - worst error of the two ideal capacitors
   * - ``sum_node_excursion_mv``
     - at most 20
     - worst excursion of either summing node from 1.65 V, gated points only

It also prints, for every point, the trip signs and counts, counter, charge and Magic Ccp, the error, the error predicted by (9), the mean voltage of the victim's summing node and the summing-node excursion in each pass. The planted fault ``tests/faults/ccp_nc_added.patch`` adds the calibration term instead of subtracting it and must fail ``ccp_error_share``.

Mismatch cases
--------------

A fixed offset capacitor gives the same offset in both passes by construction, so the sized-offset points cannot show that calibration removes a real offset. Four mismatch cases do. Each leaves out the offset capacitor and the dummy's matching capacitor and widens one device of the switch between a line and its summing node (``xs1`` on the victim side, ``xs3`` on the dummy side): the NMOS from 1 to 2.25 um or the PMOS from 2 to 4.2 um. The offset then comes from the switches alone, and it depends on the voltage of the summing node in each pass.

The cases run on met1 35 um at 0.14 um (3.95 fF) as the bench ``integrator_mismatch`` (``python3 -m drive_couple.integrator.mismatch``), apart from the ``integrator`` bench so that the Nc fault does not run them again (finding D16). It prints ``mismatch_error_share``, the worst share of the four cases of the 3% or 0.1 fF limit, with each case's counts, counter and charge Ccp and share. Its row is a stretch row, printed and gating nothing, at 25 C and 150 C, because the CI budget holds 4 core-minutes for the cases. The row in ``signoff/drive_couple_release.toml`` names no corners, so the release runs the cases at all five. A case that misses stays in the bench and is listed in ``signoff/pending`` by name with its numbers.

Results
-------

These are the figures of the integrator bench in the 2-core ``.ci/run`` of source 9d8b103, and the 2-core ``.ci/run`` of source 4ca9e21 gave the same figures in the point and mismatch tables below and with the Nc fault (``reports/integrator.md``). Every integrator row passed at every corner in both runs. The counts were the same at all five corners, and so were the counter Ccp values. The charge Ccp moved by less than 0.1 aF between -40 C and 150 C. Temperature reaches the integrator only through the switches and the lines' resistance, and the switches on the two summing nodes are equal and carry the same charge. The 150 C corner extrapolates the device models and is flagged in the report.

.. list-table::
   :header-rows: 1

   * - Point
     - N
     - Nc
     - Counter Ccp (fF)
     - Charge Ccp (fF)
     - Error (fF)
     - Predicted by (9) (fF)
     - Share of limit
     - Excursion (mV)
   * - ideal 2.00 fF
     - 161
     - -498
     - 1.998
     - 2.000
     - -0.0023
     - 0.0052
     - (0.05 fF limit)
     - 2.61 to 2.69
   * - ideal 5.50 fF
     - 49
     - -499
     - 5.485
     - 5.500
     - -0.0153
     - 0.0515
     - (0.05 fF limit)
     - 9.55 to 9.77
   * - met1_l20_s0p14
     - 137
     - -498
     - 2.263
     - 2.256
     - 0.0068
     - 0.0070
     - 0.07
     - 3.12 to 3.22
   * - met1_l35_s0p14
     - 70
     - -499
     - 3.974
     - 3.949
     - 0.0257
     - 0.0254
     - 0.22
     - 6.50 to 6.66
   * - met1_l100_s0p56
     - 49
     - -501
     - 5.483
     - 5.432
     - 0.0507
     - 0.0515
     - 0.31
     - 9.07 to 9.35
   * - met1_l50_s0p14 (outside)
     - 47
     - -500
     - 5.699
     - 5.641
     - 0.0577
     - 0.0560
     - not gated
     - 9.72 to 9.94 (not gated)

A minus sign on Nc marks the trip at minus the reference. The excursion is the larger of the two passes, over the five corners, and the measurement pass set it on every point. Magic's coupling is 2.256, 3.949, 5.432 and 5.641 fF for the four line pairs, equal to the charge Ccp to 0.1 aF, because the ladder holds exactly Magic's capacitances. The line pairs' errors lie close to the worst quantization error that (9) predicts, so the count quantization sets them. met1_l100_s0p56 near the top of the range has the largest share, 0.31, as the quantization leads one to expect. The summing nodes averaged 1.6497 to 1.6500 V in the measurement passes and 1.6494 V in calibration.

With the patch ``tests/faults/ccp_nc_added.patch`` the worst share was 9.68 at every corner, and signoff's faults check caught it on ``ccp_error_share``.

The mismatch cases in the same run (met1_l35_s0p14, charge Ccp 3.949 fF):

.. list-table::
   :header-rows: 1

   * - Case
     - N, Nc at 25 C
     - Error at 25 C (fF)
     - Share at 25 C
     - N, Nc at 150 C
     - Error at 150 C (fF)
     - Share at 150 C
   * - victim_nfet
     - 54, 453
     - 0.0468
     - 0.40
     - 54, 437
     - 0.0272
     - 0.23
   * - victim_pfet
     - 72, -431
     - 0.0049
     - 0.04
     - 73, -393
     - 0.0127
     - 0.11
   * - dummy_nfet
     - 71, -459
     - 0.0187
     - 0.16
     - 72, -443
     - -0.0103
     - 0.09
   * - dummy_pfet
     - 54, 426
     - 0.0128
     - 0.11
     - 53, 388
     - 0.0433
     - 0.37

Every case tripped in both passes and met the limit, so none stands in ``signoff/pending``. A widened switch on the victim side puts its extra charge on the positive summing node and one on the dummy side on the negative node, so the calibration trip changes sign with the device (NMOS and PMOS inject charge of opposite sign) and with the side.

What the loop changed
~~~~~~~~~~~~~~~~~~~~~

We ran both benches at tt_025C_1v80 on source 9d8b103 once more with a settings file outside the repository that sets ``input_cm_ms`` to 1e-9 (1 nS, which leaves the loop in effect off and keeps everything else, the ``.nodeset`` included). The sized-offset points gave the same counts and counter Ccp to the digits shown, with or without the loop. Without it the summing nodes averaged 1.81 to 1.86 V in the measurement passes and 1.56 to 1.60 V in calibration, as in the first built bench, and the worst excursion over the gated points was 371 mV (5.50 fF ideal point) against 9.68 mV with the loop. Two mismatch cases then missed the limit, as in the review's copy of the first bench:

.. list-table::
   :header-rows: 1

   * - Case at 25 C
     - Error without the loop (fF)
     - Share
     - Error with the loop (fF)
     - Share
   * - victim_nfet
     - -0.0180
     - 0.15
     - 0.0468
     - 0.40
   * - victim_pfet
     - -0.1319
     - 1.11
     - 0.0049
     - 0.04
   * - dummy_nfet
     - 0.0503
     - 0.42
     - 0.0187
     - 0.16
   * - dummy_pfet
     - 0.1424
     - 1.20
     - 0.0128
     - 0.11

With the loop the summing nodes see the same voltage in both passes, so the switch charge is the same in both and calibration removes it. The victim-side NMOS case is the one whose error grew, from 0.15 to 0.40 of the limit, and it stays within the limit.

Outside the CI sample, a bench run at 25 C on source cd76ae1, with a settings file that named five other line pairs, gave these errors. None was committed as a sample.

.. list-table::
   :header-rows: 1

   * - Line pair
     - N
     - Counter Ccp (fF)
     - Charge Ccp (fF)
     - Error (fF)
   * - met1_l10_s0p14 (below the range)
     - 379
     - 1.128
     - 1.128
     - -0.0005
   * - met2_l20_s0p14
     - 136
     - 2.276
     - 2.273
     - 0.0037
   * - met1_l50_s0p28
     - 67
     - 4.132
     - 4.151
     - -0.0192
   * - met1_l100_s1p12
     - 89
     - 3.225
     - 3.212
     - 0.0129
   * - met2_l100_s0p14 (above the range)
     - 23
     - 11.258
     - 11.364
     - -0.1058

The simulated circuit stays accurate outside the paper's range. Its upper end is set here by the count quantization alone, which grows as 242.4 / N^2 fF, because the deck carries none of the random noise that Section V analyses. Its lower end is set by the offset. A coupling near 0.49 fF would leave the measurement pass with almost no charge a cycle and no trip within 4095 cycles, which we reason from the formula and did not simulate.

Cost
~~~~

In the CI run of source 9d8b103 the integrator bench took 7.19 core-minutes of ngspice CPU time at the five corners for 17,540 cycles (24.6 ms a cycle, including the charge and resistance runs), against the plan's 9, and the mismatch bench 1.57 core-minutes at two corners for 3933 cycles, against the plan's 4. A pass costs its own count of cycles, so a corner of the integrator bench costs about (N + Nc) summed over its six points, 3508 cycles. The first built bench, with five points, took 6.24 core-minutes in the CI run of source cd76ae1. The Nc fault ran the integrator bench again at the five corners inside signoff's faults check, which took 222 s in all with the pF fault, and it does not run the mismatch bench.
