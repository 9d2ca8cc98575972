# CI sample report

Written by `python3 -m drive_couple report` at the end of `make`, from the build of the run named below.

Run: characterized 2026-12-20 22:18 UTC from source 4ca9e21; sign-off and this report from source 4ca9e21, on 2 cores.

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
| kit median error at tt_025C_1v80 | 7.48% (limit 10%) |
| kit median error at tt_100C_1v80 | 7.09% (limit 10%) |

## Worst arc per corner

Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.

| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/A-Y@B/fall/between | 58.67 | 60.64 | -1.97 | 0.65 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1/tt_100C_1v80/slew/A-Y@B/fall/between | 55.92 | 54.39 | +1.53 | 0.56 |
| tt_125C_1v80 | sky130_fd_sc_hd__nand2_1/tt_125C_1v80/slew/A-Y@B/rise/between | 214.92 | 222.13 | -7.21 | 0.65 |
| tt_150C_1v80 (extrapolates the device models) | sky130_fd_sc_hd__nand2_1/tt_150C_1v80/delay/A-Y@B/fall/between | 173.58 | 178.13 | -4.55 | 0.51 |
| tt_n40C_1v80 | sky130_fd_sc_hd__nand2_1/tt_n40C_1v80/delay/B-Y@A/fall/between | 105.94 | 109.39 | -3.44 | 0.63 |

## Cost

| step | wall (min) | CPU (core-min) |
|---|---|---|
| install | 0.23 | 0.20 |
| tests | 4.57 | 6.95 |
| extract | 0.07 | 0.10 |
| characterize | 5.56 | 10.84 |
| liberty | 0.01 | 0.01 |
| map | 0.03 | 0.03 |
| sta | 0.01 | 0.01 |
| wires | 0.41 | 0.77 |
| signoff | 17.70 | 35.11 |
| references | 5.29 | 9.93 |

Characterization ran ngspice 65 times, 45 of them sessions that each run every slew of one arc state at one corner, and the rest leakage decks and slews run again alone. It took 10.7 core-minutes of ngspice CPU time in 5.55 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 2 cores is 1.04.
It wrote 4257 table points: 0.150 s of ngspice CPU time per written point, against 0.34 s for one a21oi_2 transient alone in a deck in the plan's measurement (a written point is one slew and load, with both input edges).
Retried runs: 0.

The Liberty step (characterize and liberty) took 10.85 core-minutes on 2 cores, against the plan's target of 12: it meets the target. The sample was characterized on config/indexes.toml.
The last `.ci/run` that ran one deck a slew, of source 6fc5ace on 2 cores, took 14.25 core-minutes for the Liberty step and 0.199 s of ngspice CPU time per written point, against 10.85 and 0.150 here with one session an arc state.

## Planted faults

Wall time of each fault's build and of its run of the check it must fail, from signoff's logs. The faults run side by side on the run's cores, so their wall times overlap and are not core-minutes. The whole faults check took 7.44 minutes of wall time.

| fault | result | build (min) | run (min) | plan (core-min) |
|---|---|---|---|---|
| spef_pf_as_ff | pass: caught by spec:readback_error_pct: 73.2195 % (at most 1) at tt_n40C_1v80; 5 values from 73.219 to 73.219, 5 outside | none | 0.40 | 1 |
| nmos_length | pass: caught by arcs:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/delay/A1-Y@A2&!B1/fall: the table gives 257.4 ps at slew 1150 ps (a straight ramp), load 8.944 fF; ngspice 187.4 ps (+37.4%, allowed 9.37 ps) from A1=0 A2=1 B1=0 | 1.89 | 0.51 | 4 |
| ccp_nc_added | pass: caught by spec:ccp_error_share: 9.67731 (at most 1) at tt_n40C_1v80; 5 values from 9.677 to 9.6773, 5 outside | none | 5.87 | 8 |
| aggressor_polarity | pass: caught by spec:direction_errors: 5 (at most 0) at tt_n40C_1v80; 5 values from 5 to 5, 5 outside | none | 4.94 | 8 |
