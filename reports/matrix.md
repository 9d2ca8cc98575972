# Capacitance matrix report

Written by `python3 -m drive_couple report` from the matrix bench. No corner bears on it, and `signoff run` ran it in the folder of each corner (5 runs, whose figures agree within 1e-9, relative or in their own unit).

Run: source 4ca9e21, bench result build/signoff/drive_couple/spec/matrix/tt_025C_1v80/matrix.json.

Three parallel lines of minimum width (0.14 um), 100 um long and 0.14 um apart, are drawn and extracted in Magic on met1 and met2. The structures are those of Figure 2 in Section 2 of "A Method for On-Chip Interconnect Characterization", measured by charge in ngspice on Magic's own capacitor netlist.

## Structures

Each structure's capacitance is the charge of the source that ramps its joined lines, over the swing, with the other lines at 0 V.

| structure | lines | met1 (fF) | met2 (fF) |
|---|---|---|---|
| A | line 1 measured, lines 2 and 3 grounded | 15.8982 | 15.5135 |
| B | line 2 measured, lines 1 and 3 grounded | 23.3097 | 23.2191 |
| C | line 3 measured, lines 1 and 2 grounded | 15.8982 | 15.5135 |
| D | lines 1 and 2 joined, line 3 grounded | 16.6427 | 16.0045 |
| E | lines 1 and 3 joined, line 2 grounded | 31.7963 | 31.0270 |
| F | lines 2 and 3 joined, line 1 grounded | 16.6427 | 16.0045 |
| G | all three lines joined | 9.9757 | 8.7898 |

## Matrix against Magic

The entries come from the six structures A, B, C, D, E and G through system (5). C11, C22 and C33 are each line's capacitance to the substrate, the others the coupling between two lines. Magic's entries are its own capacitors between the same nodes. Magic gives no C13 capacitor, because it couples a line only to its nearest neighbour on the layer, so such an entry has its error taken against the smaller total capacitance of its two lines.

| layer | entry | matrix (fF) | Magic (fF) | error (%) | error against |
|---|---|---|---|---|---|
| met1 | C11 | 4.61558 | 4.61539 | 4.16e-03 | Magic's entry |
| met1 | C12 | 11.28257 | 11.28210 | 4.16e-03 | Magic's entry |
| met1 | C13 | 0.00000 | 0.00000 | 1.45e-12 | line total |
| met1 | C22 | 0.74452 | 0.74449 | 4.15e-03 | Magic's entry |
| met1 | C23 | 11.28257 | 11.28210 | 4.16e-03 | Magic's entry |
| met1 | C33 | 4.61558 | 4.61539 | 4.16e-03 | Magic's entry |
| met2 | C11 | 4.14943 | 4.14926 | 4.16e-03 | Magic's entry |
| met2 | C12 | 11.36407 | 11.36360 | 4.16e-03 | Magic's entry |
| met2 | C13 | 0.00000 | 0.00000 | 1.44e-12 | line total |
| met2 | C22 | 0.49098 | 0.49096 | 4.15e-03 | Magic's entry |
| met2 | C23 | 11.36407 | 11.36360 | 4.16e-03 | Magic's entry |
| met2 | C33 | 4.14943 | 4.14926 | 4.16e-03 | Magic's entry |

The worst entry is met2 C23 at 4.16e-03% against the limit of 1%: pass.

## Seventh structure

Structure F (lines 2 and 3 joined, line 1 grounded) is predicted from the matrix as C12 + C13 + C22 + C33 and set against its own measurement. For a linear network of three conductors it equals A + B + C - D - E + G exactly, so this row catches an error in one structure's run, and the entry row catches an error that all seven share.

| layer | predicted (fF) | measured (fF) | error (%) |
|---|---|---|---|
| met1 | 16.64267 | 16.64267 | 8.09e-07 |
| met2 | 16.00449 | 16.00449 | 8.86e-07 |

The worst layer is met2 at 8.86e-07% against the limit of 1%: pass. The coefficient matrix of (5) has determinant 8.000 and 2-norm condition number 5.83, so a measurement error grows by at most that factor in the entries.

## Cost

Over the bench's 5 runs in signoff together.

| part | runs | CPU (s) |
|---|---|---|
| Magic | 10 | 7.12 |
| ngspice | 70 | 1.07 |
| whole bench | | 8.48 |

The bench took 7.6 s of wall time on 2 workers and 0.141 core-minutes, against the plan's 2 for the matrix and analytic benches together.
