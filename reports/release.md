# Release report

Written by `python3 -m drive_couple report --release` at the end of `make release`, from the build of the run named below.

Run: characterized 2026-12-20 02:21 UTC from source a771844, refined between grid points; sign-off and this report from source 73d6feb-dirty, on 7 cores.

Cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__o2bb2ai_4, sky130_fd_sc_hd__buf_4.

Corners: tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80, tt_150C_1v80. The tt_150C_1v80 corner lies beyond the temperature range of the device models, so its tables extrapolate them.

## Sign-off

`signoff run signoff/drive_couple_release.toml` verdict: SIGNOFF PASS.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | n/a |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

| figure | value |
|---|---|
| kit median error at tt_025C_1v80 | 5.52% (limit 10%) |
| kit median error at tt_100C_1v80 | 5.27% (limit 10%) |

## States and arcs per corner

An arc state is one related pin, output and side state, written as one timing group with `when` and `sdf_cond`. A timing arc is one related pin and output of a cell.

| corner | cells | arc states | states written | timing arcs written | states left out |
|---|---|---|---|---|---|
| tt_n40C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_025C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_100C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_125C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_150C_1v80 (extrapolates the device models) | 9 | 58 | 58 | 24 | 0 |

No arc state was left out.

## Worst arc per corner

Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.

| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A1-Y@!A0&S/fall/between | 31.74 | 30.31 | +1.44 | 0.72 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_100C_1v80/delay/A1-Y@A0&S/fall/between | 260.95 | 270.61 | -9.66 | 0.71 |
| tt_125C_1v80 | sky130_fd_sc_hd__o2bb2ai_4/tt_125C_1v80/delay/B1-Y@!A1_N&A2_N&!B2/fall/between | 210.05 | 217.34 | -7.29 | 0.67 |
| tt_150C_1v80 (extrapolates the device models) | sky130_fd_sc_hd__o2bb2ai_4/tt_150C_1v80/delay/B2-Y@!A1_N&A2_N&!B1/fall/between | 98.21 | 101.51 | -3.30 | 0.65 |
| tt_n40C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_n40C_1v80/delay/A1-Y@!A0&S/fall/between | 435.04 | 450.30 | -15.26 | 0.68 |

## Cost per cell

Over the 5 corners. A simulated point is one slew and load, grid points and probes between them alike; a written point is one of the tables' grid points.

| cell | arc states | decks | simulated points | written points | ngspice CPU (core-min) | s per written point |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 5 | 185 | 2741 | 745 | 5.2 | 0.417 |
| sky130_fd_sc_hd__nand2_1 | 10 | 195 | 2214 | 630 | 4.0 | 0.380 |
| sky130_fd_sc_hd__a21oi_2 | 25 | 677 | 9529 | 2626 | 59.8 | 1.366 |
| sky130_fd_sc_hd__buf_8 | 5 | 70 | 845 | 245 | 10.4 | 2.542 |
| sky130_fd_sc_hd__mux2i_1 | 30 | 474 | 5762 | 1655 | 29.9 | 1.085 |
| sky130_fd_sc_hd__xnor3_1 | 60 | 892 | 10588 | 3060 | 117.4 | 2.303 |
| sky130_fd_sc_hd__fa_2 | 90 | 1235 | 15434 | 4470 | 286.3 | 3.843 |
| sky130_fd_sc_hd__o2bb2ai_4 | 60 | 1169 | 13158 | 3744 | 271.6 | 4.353 |
| sky130_fd_sc_hd__buf_4 | 5 | 70 | 845 | 245 | 4.7 | 1.144 |

## Steps

| step | wall (min) | CPU (core-min) |
|---|---|---|
| extract | 0.06 | 0.19 |
| characterize | 122.22 | 792.62 |
| liberty | 0.02 | 0.03 |
| map | 0.03 | 0.03 |
| sta | 0.01 | 0.01 |
| indexes | 0.01 | 0.03 |
| signoff | 0.75 | 4.86 |

Characterization ran 4967 ngspice decks, 789.3 core-minutes of ngspice CPU time in 122.21 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 7 cores is 1.08.
It wrote 17420 table points: 2.719 s of ngspice CPU time per written point, against 0.34 s for one a21oi_2 transient alone in a deck in the plan's measurement (a written point is one slew and load, with both input edges).
Retried decks: 0.
