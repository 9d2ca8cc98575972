# CI sample report

Written by `python3 -m drive_couple report` at the end of `make`, from the build of the run named below.

Run: characterized 2026-12-20 12:05 UTC from source 812ad21; sign-off and this report from source 812ad21, on 2 cores.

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
| install | 0.19 | 0.18 |
| tests | 1.11 | 1.22 |
| extract | 0.05 | 0.08 |
| characterize | 8.62 | 17.14 |
| liberty | 0.01 | 0.01 |
| map | 0.03 | 0.03 |
| sta | 0.01 | 0.01 |
| wires | 0.41 | 0.78 |
| signoff | 20.41 | 40.48 |
| references | 2.57 | 4.96 |

Characterization ran 427 ngspice decks, 17.0 core-minutes of ngspice CPU time in 8.61 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 2 cores is 1.01.
It wrote 4246 table points: 0.240 s of ngspice CPU time per written point, against 0.34 s for one a21oi_2 transient alone in a deck in the plan's measurement (a written point is one slew and load, with both input edges).
Retried decks: 0.

The Liberty step (characterize and liberty) took 17.15 core-minutes on 2 cores, against the plan's target of 20: it meets the target. The sample was characterized on config/indexes.toml.

## Planted faults

Wall time of each fault's build and of its run of the check it must fail, from signoff's logs. The faults run side by side on the run's cores, so their wall times overlap and are not core-minutes. The whole faults check took 8.55 minutes of wall time.

| fault | result | build (min) | run (min) | plan (core-min) |
|---|---|---|---|---|
| spef_pf_as_ff | pass: caught by spec:readback_error_pct: 73.2195 % (at most 1) at tt_n40C_1v80; 5 values from 73.219 to 73.219, 5 outside | none | 0.36 | 1 |
| nmos_length | pass: caught by arcs:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/delay/A1-Y@A2&!B1/fall: the table gives 257.4 ps at slew 1150 ps (a straight ramp), load 8.944 fF; ngspice 187.4 ps (+37.4%, allowed 9.37 ps) from A1=0 A2=1 B1=0 | 2.49 | 0.45 | 4 |
| ccp_nc_added | pass: caught by spec:ccp_error_share: 9.67731 (at most 1) at tt_n40C_1v80; 5 values from 9.677 to 9.6773, 5 outside | none | 6.79 | 8 |
| aggressor_polarity | pass: caught by spec:direction_errors: 6 (at most 0) at tt_n40C_1v80; 5 values from 5 to 6, 5 outside | none | 5.47 | 8 |
