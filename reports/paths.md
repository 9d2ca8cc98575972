# Path report

Written by `python3 -m drive_couple report` at the end of `make`, from the path bench that `signoff run` ran at each corner.

Run: source 1e32b06.

## Path delays

Delays from the path input to its output in ps. STA runs at Miller 0, 1 and 2 without the SDF, and at Miller 1 with the SDF, whose min times same switching and whose max times opposite switching. Errors are of the SPICE delay.

| corner | path | victim | SPICE quiet | STA M0 | STA M1 | STA M2 | quiet error | SPICE same | STA M1 + SDF min | same error | SPICE opposite | STA M1 + SDF max | opposite error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | fall | 528.1 | 480.7 | 524.9 | 569.3 | -0.61% | 480.6 | 477.4 | -0.68% | 575.0 | 571.9 | -0.54% |
| tt_n40C_1v80 | s1 | rise | 710.9 | 591.4 | 714.0 | 832.4 | +0.44% | 533.3 | 536.6 | +0.61% | 912.6 | 915.5 | +0.32% |
| tt_025C_1v80 | s1 | fall | 533.4 | 480.4 | 530.0 | 579.5 | -0.65% | 478.9 | 475.3 | -0.74% | 589.1 | 585.5 | -0.60% |
| tt_025C_1v80 | s1 | rise | 676.2 | 568.3 | 678.3 | 784.5 | +0.31% | 520.4 | 522.2 | +0.36% | 857.3 | 859.1 | +0.21% |
| tt_100C_1v80 | s1 | fall | 542.6 | 485.8 | 540.5 | 595.0 | -0.37% | 480.1 | 478.0 | -0.43% | 607.3 | 605.2 | -0.35% |
| tt_100C_1v80 | s1 | rise | 648.4 | 551.0 | 650.5 | 745.2 | +0.33% | 510.5 | 512.5 | +0.38% | 812.2 | 814.2 | +0.24% |
| tt_125C_1v80 | s1 | fall | 545.8 | 488.3 | 544.6 | 600.3 | -0.23% | 480.8 | 479.4 | -0.29% | 613.1 | 611.9 | -0.21% |
| tt_125C_1v80 | s1 | rise | 640.8 | 546.1 | 643.0 | 735.0 | +0.34% | 507.6 | 509.7 | +0.43% | 799.9 | 802.1 | +0.27% |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | 549.3 | 491.1 | 548.7 | 605.2 | -0.12% | 481.8 | 481.1 | -0.14% | 619.4 | 618.8 | -0.10% |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | 634.1 | 541.8 | 636.4 | 726.1 | +0.36% | 505.0 | 507.4 | +0.47% | 789.0 | 791.4 | +0.29% |

## Deltas per victim arc class

The SDF delta is the net bench's worst delta, and the path delta is the SPICE path delay at the skew that the search on the whole path chose, less the quiet path delay. The share is of 5% of the path delta or 3 ps, whichever is larger.

| corner | path | class (cell, arc, victim edge, switching) | SDF delta (ps) | path delta (ps) | share |
|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -47.56 | -47.52 | 0.012 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +46.96 | +46.84 | 0.039 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -177.47 | -177.57 | 0.012 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +201.45 | +201.70 | 0.025 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -54.64 | -54.53 | 0.037 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +55.55 | +55.66 | 0.038 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -156.02 | -155.81 | 0.027 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +180.85 | +181.09 | 0.026 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -62.52 | -62.47 | 0.016 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +64.62 | +64.72 | 0.029 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -137.99 | -137.83 | 0.024 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +163.70 | +163.87 | 0.020 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -65.12 | -64.98 | 0.044 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +67.29 | +67.32 | 0.008 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -133.22 | -133.21 | 0.002 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +159.09 | +159.10 | 0.002 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -67.55 | -67.53 | 0.005 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +70.15 | +70.15 | 0.000 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -129.03 | -129.09 | 0.010 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +154.93 | +154.91 | 0.003 |

## Error histograms

The errors of STA against ngspice over every path, victim edge and condition (quiet at Miller 1, opposite switching with the SDF max and same switching with the SDF min) are counted in percent of the SPICE path delay, and the SDF deltas of every victim arc class as the share of their limit given above. The bins are fixed, so corners and runs compare. A value exactly on an edge is counted in the bin nearer zero, and zero in the bin above it, which keeps a value at its limit within it. The tables list the bins that hold a value. Each corner's histograms are also drawn in `build/reports/paths_CORNER.png`.

### tt_n40C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_n40C_1v80 | -1% to 0% | 3 |
| tt_n40C_1v80 | 0% to +1% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_n40C_1v80 | 0 to 0.1 | 4 |

### tt_025C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_025C_1v80 | -1% to 0% | 3 |
| tt_025C_1v80 | 0% to +1% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_025C_1v80 | 0 to 0.1 | 4 |

### tt_100C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_100C_1v80 | -1% to 0% | 3 |
| tt_100C_1v80 | 0% to +1% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_100C_1v80 | 0 to 0.1 | 4 |

### tt_125C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_125C_1v80 | -1% to 0% | 3 |
| tt_125C_1v80 | 0% to +1% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_125C_1v80 | 0 to 0.1 | 4 |

### tt_150C_1v80 (extrapolates the device models)

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_150C_1v80 (extrapolates the device models) | -1% to 0% | 3 |
| tt_150C_1v80 (extrapolates the device models) | 0% to +1% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_150C_1v80 (extrapolates the device models) | 0 to 0.1 | 4 |

## Glitches, read-back and the SDF

| corner | path | net glitch high / low (mV) | path glitch high / low (mV) | worst SPEF read-back error | SDF increment error (ps) | timed from characterized tables |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | -565.2 / +140.5 | -565.2 / +140.5 | 1.4e-05% (n0, 0) | 6.5e-05 | none |
| tt_025C_1v80 | s1 | -532.4 / +179.7 | -532.4 / +179.7 | 3.5e-05% (n1, coupling) | 1.9e-05 | none |
| tt_100C_1v80 | s1 | -498.4 / +221.2 | -498.4 / +221.2 | 9.1e-05% (n2, coupling) | 8.9e-05 | none |
| tt_125C_1v80 | s1 | -488.7 / +233.3 | -488.7 / +233.3 | 3.5e-05% (n1, coupling) | 6.8e-05 | none |
| tt_150C_1v80 (extrapolates the device models) | s1 | -479.5 / +244.4 | -479.5 / +244.4 | 3.5e-05% (n1, coupling) | 1.8e-05 | none |

## Miller bracket

Same switching is set against STA at Miller 0 to 1 and opposite switching against Miller 1 to 2. Each path and direction outside its bracket is listed with the effective Miller factor, the factor on the straight line through the bracket's two STA delays at which STA would give the SPICE delay. The misses are a result of grounded coupling and are not gated.

20 of 20 evaluated path directions lie outside their bracket, and 0 could not be evaluated.

| corner | path | victim | switching | SPICE (ps) | STA bracket (ps) | effective Miller factor |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | fall | same | 480.6 | 480.7 to 524.9 | -0.00 |
| tt_n40C_1v80 | s1 | fall | opposite | 575.0 | 524.9 to 569.3 | 2.13 |
| tt_n40C_1v80 | s1 | rise | same | 533.3 | 591.4 to 714.0 | -0.47 |
| tt_n40C_1v80 | s1 | rise | opposite | 912.6 | 714.0 to 832.4 | 2.68 |
| tt_025C_1v80 | s1 | fall | same | 478.9 | 480.4 to 530.0 | -0.03 |
| tt_025C_1v80 | s1 | fall | opposite | 589.1 | 530.0 to 579.5 | 2.19 |
| tt_025C_1v80 | s1 | rise | same | 520.4 | 568.3 to 678.3 | -0.44 |
| tt_025C_1v80 | s1 | rise | opposite | 857.3 | 678.3 to 784.5 | 2.69 |
| tt_100C_1v80 | s1 | fall | same | 480.1 | 485.8 to 540.5 | -0.10 |
| tt_100C_1v80 | s1 | fall | opposite | 607.3 | 540.5 to 595.0 | 2.22 |
| tt_100C_1v80 | s1 | rise | same | 510.5 | 551.0 to 650.5 | -0.41 |
| tt_100C_1v80 | s1 | rise | opposite | 812.2 | 650.5 to 745.2 | 2.71 |
| tt_125C_1v80 | s1 | fall | same | 480.8 | 488.3 to 544.6 | -0.13 |
| tt_125C_1v80 | s1 | fall | opposite | 613.1 | 544.6 to 600.3 | 2.23 |
| tt_125C_1v80 | s1 | rise | same | 507.6 | 546.1 to 643.0 | -0.40 |
| tt_125C_1v80 | s1 | rise | opposite | 799.9 | 643.0 to 735.0 | 2.71 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | same | 481.8 | 491.1 to 548.7 | -0.16 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | opposite | 619.4 | 548.7 to 605.2 | 2.25 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | same | 505.0 | 541.8 to 636.4 | -0.39 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | opposite | 789.0 | 636.4 to 726.1 | 2.70 |

## Cost

The bench took 7.94 core-minutes over 5 corners (446 ngspice runs), against the plan's 11. The net bench that gives the SDF increments was taken from the crosstalk bench of the same signoff run for 5 of 5 paths at their corners and run by the path bench itself, at its own cost, for 0.
