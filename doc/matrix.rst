Capacitance matrix
==================

The matrix bench measures the capacitance matrix of three parallel lines the way Section 2 of "A Method for On-Chip Interconnect Characterization" sets it up, from seven structures in which some lines are joined and the rest grounded. In simulation it checks our charge measurement and the inversion of system (5) on Magic's own netlist, not Magic.

Structures
----------

``magic/three_lines.tcl`` draws three minimum-width lines of 100 um at 0.14 um spacing (``config/matrix.toml``), on met1 and on met2, each labelled at both ends, and Magic extracts them with ``ext2spice cthresh 0``. Each structure of Figure 2 ramps its joined lines from 0 to 1 V in 1 ns with the other lines at 0 V, and its capacitance is the source's charge over the swing (``decks/matrix_charge.sp``). The deck holds Magic's capacitors alone, with no device and no corner, so signoff runs the bench once (``no_corners``).

.. list-table::
   :header-rows: 1

   * - Structure
     - Joined and measured
     - Grounded
     - Capacitance
   * - A
     - line 1
     - lines 2 and 3
     - C11 + C12 + C13
   * - B
     - line 2
     - lines 1 and 3
     - C12 + C22 + C23
   * - C
     - line 3
     - lines 1 and 2
     - C13 + C23 + C33
   * - D
     - lines 1 and 2
     - line 3
     - C11 + C13 + C22 + C23
   * - E
     - lines 1 and 3
     - line 2
     - C11 + C12 + C23 + C33
   * - G
     - all three
     - none
     - C11 + C22 + C33
   * - F (the seventh)
     - lines 2 and 3
     - line 1
     - C12 + C13 + C22 + C33

Inversion and checks
--------------------

System (5) of Section 2, with the rows A, B, C, D, E and G, is solved for C11, C12, C13, C22, C23 and C33. Its coefficient matrix has determinant 8 and a condition number of 5.83 (2-norm), both recomputed in ``tests/test_matrix.py``, so an error in the measured capacitances grows by at most that factor in the entries.

Two rows gate the bench:

- ``seventh_error_pct``: structure F predicted from the matrix against its own charge measurement, within 1%. For any linear three-conductor network F equals A + B + C - D - E + G, so this row catches an error in one structure's run. A 2% error in one structure fails it, and the same error in all seven passes it.
- ``entry_error_pct``: every entry against Magic's direct extraction of the same three lines, within 1%. This catches an error shared by all seven runs, such as a factor of 2 or a pF and fF slip (Design review of the plan, D14), and a 2% error in all seven fails it.

Magic extracts no capacitance between the outer lines at this spacing: it couples each line to its nearest neighbour only, so line 2 shields line 1 from line 3, and the measured C13 is zero within the charge integration's rounding. An entry that Magic does not give is therefore set against the smaller total capacitance of its two lines (for C13, structure A of Magic's netlist) instead of its own value, and the bench and its report say so.

Results
-------

In the 2-core ``.ci/run`` of source 812ad21 (``reports/matrix.md``) the seventh structure agreed with its prediction within 8.9e-7% on both layers, and the worst entry was met2 C23 at 0.0042% from Magic's value, against 1% for both. The 0.0042% is a common offset of the charge integration at ngspice's first time step after the ramp, the same on every entry. On met1 the matrix is C11 = C33 = 4.616 fF, C12 = C23 = 11.283 fF and C22 = 0.745 fF, so the middle line keeps only a sixth of an outer line's capacitance to the substrate. signoff ran the bench in the folder of each of the five corners, with results that agree within 1e-9, and the five runs together took 0.12 core-minutes against the plan's 2 for the matrix and analytic benches.
