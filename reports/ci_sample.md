# CI sample report

Written by `python3 -m drive_couple report` at the end of `make`, from the build of the run named below.

Run: characterized 2026-12-19 23:56 UTC from source 131a48d; sign-off and this report from source 131a48d, on 2 cores.

## Sample

Cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__buf_8.

Corners: tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80, tt_150C_1v80. The tt_150C_1v80 corner extrapolates the device models.

## Sign-off

`signoff run` verdict: SIGNOFF PASS.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | pass |
| rebuilt | pass |
| goals | n/a |
| faults | pass |

| figure | value |
|---|---|
| kit median error at tt_025C_1v80 | 7.50% (limit 10%) |
| kit median error at tt_100C_1v80 | 7.11% (limit 10%) |

## Worst arc per corner

Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.

| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/A-Y@B/fall/between | 58.70 | 60.64 | -1.94 | 0.64 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1/tt_100C_1v80/slew/A-Y@B/fall/between | 55.93 | 54.39 | +1.54 | 0.57 |
| tt_125C_1v80 | sky130_fd_sc_hd__nand2_1/tt_125C_1v80/slew/A-Y@B/rise/between | 214.93 | 222.13 | -7.20 | 0.65 |
| tt_150C_1v80 | sky130_fd_sc_hd__nand2_1/tt_150C_1v80/delay/A-Y@B/fall/between | 173.64 | 178.13 | -4.50 | 0.51 |
| tt_n40C_1v80 | sky130_fd_sc_hd__nand2_1/tt_n40C_1v80/delay/B-Y@A/fall/between | 105.95 | 109.39 | -3.44 | 0.63 |

## Cost

| step | wall (min) | CPU (core-min) |
|---|---|---|
| install | 0.20 | 0.18 |
| tests | 0.25 | 0.25 |
| extract | 0.06 | 0.09 |
| characterize | 35.22 | 70.28 |
| liberty | 0.01 | 0.01 |
| map | 0.03 | 0.03 |
| sta | 0.01 | 0.01 |
| wires | 0.42 | 0.79 |
| signoff | 0.97 | 1.69 |

Characterization ran 1127 ngspice decks, 69.6 core-minutes of ngspice CPU time in 35.22 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 2 cores is 1.01.
Retried decks: 0.
