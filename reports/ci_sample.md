# CI sample report

Written by `python3 -m drive_couple report` at the end of `make`, from the build of the run named below.

Run: characterized 2026-12-20 08:52 UTC from source 9d8b103; sign-off and this report from source 9d8b103, on 2 cores.

## Sample

Cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__buf_8.

Corners: tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80, tt_150C_1v80. The tt_150C_1v80 corner extrapolates the device models.

## Sign-off

`signoff run` verdict: SIGNOFF OPEN.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | open |
| rebuilt | pass |
| goals | n/a |
| faults | pass |

| figure | value |
|---|---|
| kit median error at tt_025C_1v80 | 7.49% (limit 10%) |
| kit median error at tt_100C_1v80 | 7.09% (limit 10%) |

## Worst arc per corner

Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.

| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/A-Y@B/fall/between | 58.70 | 60.64 | -1.94 | 0.64 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1/tt_100C_1v80/slew/A-Y@B/fall/between | 55.90 | 54.39 | +1.51 | 0.55 |
| tt_125C_1v80 | sky130_fd_sc_hd__nand2_1/tt_125C_1v80/slew/A-Y@B/rise/between | 214.91 | 222.13 | -7.22 | 0.65 |
| tt_150C_1v80 (extrapolates the device models) | sky130_fd_sc_hd__nand2_1/tt_150C_1v80/delay/A-Y@B/fall/between | 173.61 | 178.13 | -4.52 | 0.51 |
| tt_n40C_1v80 | sky130_fd_sc_hd__nand2_1/tt_n40C_1v80/delay/B-Y@A/fall/between | 105.95 | 109.39 | -3.44 | 0.63 |

## Cost

| step | wall (min) | CPU (core-min) |
|---|---|---|
| install | 0.19 | 0.16 |
| tests | 0.37 | 0.38 |
| extract | 0.06 | 0.08 |
| characterize | 8.76 | 17.39 |
| liberty | 0.01 | 0.01 |
| map | 0.03 | 0.03 |
| sta | 0.01 | 0.01 |
| wires | 0.41 | 0.76 |
| signoff | 8.90 | 17.30 |

Characterization ran 427 ngspice decks, 17.2 core-minutes of ngspice CPU time in 8.75 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 2 cores is 1.02.
It wrote 4246 table points: 0.243 s of ngspice CPU time per written point, against 0.34 s for one a21oi_2 transient alone in a deck in the plan's measurement (a written point is one slew and load, with both input edges).
Retried decks: 0.

The Liberty step (characterize and liberty) took 17.41 core-minutes on 2 cores, against the plan's target of 20: it meets the target. The sample was characterized on config/indexes.toml.
