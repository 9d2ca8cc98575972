# Path report

Written by `python3 -m drive_couple report` at the end of `make`, from the path bench that `signoff run` ran at each corner.

Run: source 4ca9e21.

## Path delays

Delays from the path input to its output in ps. STA runs at Miller 0, 1 and 2 without the SDF, and at Miller 1 with the SDF, whose min times same switching and whose max times opposite switching. Errors are of the SPICE delay.

| corner | path | victim | SPICE quiet | STA M0 | STA M1 | STA M2 | quiet error | SPICE same | STA M1 + SDF min | same error | SPICE opposite | STA M1 + SDF max | opposite error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | 627.8 | 510.9 | 633.1 | 751.0 | +0.84% | 456.7 | 462.3 | +1.22% | 829.3 | 834.5 | +0.63% |
| tt_n40C_1v80 | s1 | fall | 610.7 | 561.2 | 606.1 | 651.0 | -0.76% | 563.8 | 559.1 | -0.84% | 655.6 | 650.7 | -0.74% |
| tt_025C_1v80 | s1 | rise | 609.6 | 504.1 | 613.5 | 719.2 | +0.65% | 458.9 | 463.1 | +0.90% | 790.4 | 794.4 | +0.51% |
| tt_025C_1v80 | s1 | fall | 599.7 | 544.7 | 594.7 | 644.7 | -0.84% | 545.6 | 540.8 | -0.87% | 654.0 | 648.8 | -0.79% |
| tt_100C_1v80 | s1 | rise | 599.0 | 503.7 | 602.8 | 697.1 | +0.62% | 465.0 | 469.0 | +0.85% | 762.7 | 766.5 | +0.50% |
| tt_100C_1v80 | s1 | fall | 591.4 | 533.1 | 588.3 | 642.9 | -0.52% | 529.8 | 526.9 | -0.55% | 655.6 | 652.4 | -0.49% |
| tt_125C_1v80 | s1 | rise | 597.1 | 504.6 | 601.0 | 692.6 | +0.65% | 467.6 | 471.7 | +0.86% | 756.3 | 760.2 | +0.51% |
| tt_125C_1v80 | s1 | fall | 588.6 | 529.8 | 586.4 | 642.4 | -0.37% | 524.8 | 523.0 | -0.35% | 655.8 | 653.6 | -0.33% |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | 596.2 | 506.0 | 600.1 | 689.4 | +0.65% | 470.5 | 474.5 | +0.86% | 751.2 | 755.0 | +0.51% |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | 586.1 | 526.9 | 584.8 | 641.6 | -0.22% | 519.9 | 518.9 | -0.19% | 656.1 | 654.8 | -0.20% |

## Deltas per victim arc class

The SDF delta is the net bench's worst delta, and the path delta is the SPICE path delay at the skew that the search on the whole path chose, less the quiet path delay. The share is of 5% of the path delta or 3 ps, whichever is larger.

| corner | path | class (cell, arc, victim edge, switching) | SDF delta (ps) | path delta (ps) | share |
|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -170.77 | -171.08 | 0.036 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +201.41 | +201.45 | 0.004 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -46.96 | -46.83 | 0.042 |
| tt_n40C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +44.68 | +44.93 | 0.084 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -150.46 | -150.66 | 0.027 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +180.92 | +180.84 | 0.009 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -53.87 | -54.14 | 0.093 |
| tt_025C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +54.12 | +54.28 | 0.054 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -133.75 | -133.99 | 0.036 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +163.75 | +163.69 | 0.008 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -61.42 | -61.59 | 0.055 |
| tt_100C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +64.12 | +64.26 | 0.043 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -129.36 | -129.52 | 0.024 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +159.15 | +159.14 | 0.001 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -63.45 | -63.79 | 0.109 |
| tt_125C_1v80 | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +67.23 | +67.18 | 0.014 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -125.60 | -125.78 | 0.029 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +154.92 | +154.97 | 0.007 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -65.94 | -66.24 | 0.091 |
| tt_150C_1v80 (extrapolates the device models) | s1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +69.99 | +70.01 | 0.005 |

## Error histograms

The errors of STA against ngspice over every path, victim edge and condition (quiet at Miller 1, opposite switching with the SDF max and same switching with the SDF min) are counted in percent of the SPICE path delay, and the SDF deltas of every victim arc class as the share of their limit given above. The bins are fixed, so corners and runs compare. A value exactly on an edge is counted in the bin nearer zero, and zero in the bin above it, which keeps a value at its limit within it. The tables list the bins that hold a value. Each corner's histograms are also drawn in `build/reports/paths_CORNER.png`.

### tt_n40C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_n40C_1v80 | -1% to 0% | 3 |
| tt_n40C_1v80 | 0% to +1% | 2 |
| tt_n40C_1v80 | +1% to +2% | 1 |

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
| tt_125C_1v80 | 0 to 0.1 | 3 |
| tt_125C_1v80 | 0.1 to 0.2 | 1 |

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
| tt_n40C_1v80 | s1 | -565.2 / +140.5 | -565.1 / +140.4 | 1.4e-05% (n2, 0) | 7.5e-05 | none |
| tt_025C_1v80 | s1 | -532.4 / +179.7 | -532.4 / +179.6 | 3.5e-05% (n1, coupling) | 5.4e-05 | none |
| tt_100C_1v80 | s1 | -498.4 / +221.2 | -498.3 / +221.1 | 9.1e-05% (n0, coupling) | 3.3e-05 | none |
| tt_125C_1v80 | s1 | -488.7 / +233.3 | -488.7 / +233.2 | 3.5e-05% (n1, coupling) | 9.6e-05 | none |
| tt_150C_1v80 (extrapolates the device models) | s1 | -479.5 / +244.4 | -479.5 / +244.3 | 3.5e-05% (n1, coupling) | 6.5e-05 | none |

## Alignment and the receiver input on the whole path

The nominal skew places the aggressor's near-end edge as it would fall beside a quiet victim. The measured offset is the aggressor's first 50% crossing at its line's near end less the quiet victim edge at the receiver input, in the run at the chosen skew. The direction check reads the sign of the change of the victim's 50% crossing at the receiver input against the quiet run, and the delta of the span is the reported figure and the SDF's source.

| corner | path | victim | switching | nominal skew (ps) | measured offset (ps) | receiver input change (ps) | span delta (ps) |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | same | -180.9 | -196.8 | -149.4 | -171.1 |
| tt_n40C_1v80 | s1 | rise | opposite | +38.1 | +46.8 | +204.4 | +201.4 |
| tt_n40C_1v80 | s1 | fall | same | -26.6 | -36.1 | -27.8 | -46.8 |
| tt_n40C_1v80 | s1 | fall | opposite | -36.7 | -8.4 | +35.4 | +44.9 |
| tt_025C_1v80 | s1 | rise | same | -170.7 | -182.1 | -134.2 | -150.7 |
| tt_025C_1v80 | s1 | rise | opposite | +39.8 | +49.8 | +184.4 | +180.8 |
| tt_025C_1v80 | s1 | fall | same | -61.4 | -64.6 | -44.1 | -54.1 |
| tt_025C_1v80 | s1 | fall | opposite | -35.3 | -6.4 | +45.2 | +54.3 |
| tt_100C_1v80 | s1 | rise | same | -160.6 | -168.7 | -120.7 | -134.0 |
| tt_100C_1v80 | s1 | rise | opposite | +40.5 | +51.9 | +167.7 | +163.7 |
| tt_100C_1v80 | s1 | fall | same | -70.6 | -74.8 | -51.6 | -61.6 |
| tt_100C_1v80 | s1 | fall | opposite | -38.8 | -13.7 | +57.6 | +64.3 |
| tt_125C_1v80 | s1 | rise | same | -151.4 | -160.0 | -115.9 | -129.5 |
| tt_125C_1v80 | s1 | rise | opposite | +38.7 | +50.7 | +162.9 | +159.1 |
| tt_125C_1v80 | s1 | fall | same | -71.3 | -76.3 | -53.2 | -63.8 |
| tt_125C_1v80 | s1 | fall | opposite | -40.0 | -15.8 | +61.3 | +67.2 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | same | -149.0 | -156.9 | -112.6 | -125.8 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | opposite | +37.9 | +50.5 | +158.8 | +155.0 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | same | -82.0 | -85.7 | -57.8 | -66.2 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | opposite | -39.5 | -14.8 | +64.5 | +70.0 |

## Miller bracket

Same switching is set against STA at Miller 0 to 1 and opposite switching against Miller 1 to 2. Each path and direction outside its bracket is listed with the effective Miller factor, the factor on the straight line through the bracket's two STA delays at which STA would give the SPICE delay. The misses are a result of grounded coupling and are not gated.

18 of 20 evaluated path directions lie outside their bracket, and 0 could not be evaluated.

| corner | path | victim | switching | SPICE (ps) | STA bracket (ps) | effective Miller factor |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | same | 456.7 | 510.9 to 633.1 | -0.44 |
| tt_n40C_1v80 | s1 | rise | opposite | 829.3 | 633.1 to 751.0 | 2.66 |
| tt_n40C_1v80 | s1 | fall | opposite | 655.6 | 606.1 to 651.0 | 2.10 |
| tt_025C_1v80 | s1 | rise | same | 458.9 | 504.1 to 613.5 | -0.41 |
| tt_025C_1v80 | s1 | rise | opposite | 790.4 | 613.5 to 719.2 | 2.67 |
| tt_025C_1v80 | s1 | fall | opposite | 654.0 | 594.7 to 644.7 | 2.19 |
| tt_100C_1v80 | s1 | rise | same | 465.0 | 503.7 to 602.8 | -0.39 |
| tt_100C_1v80 | s1 | rise | opposite | 762.7 | 602.8 to 697.1 | 2.70 |
| tt_100C_1v80 | s1 | fall | same | 529.8 | 533.1 to 588.3 | -0.06 |
| tt_100C_1v80 | s1 | fall | opposite | 655.6 | 588.3 to 642.9 | 2.23 |
| tt_125C_1v80 | s1 | rise | same | 467.6 | 504.6 to 601.0 | -0.38 |
| tt_125C_1v80 | s1 | rise | opposite | 756.3 | 601.0 to 692.6 | 2.70 |
| tt_125C_1v80 | s1 | fall | same | 524.8 | 529.8 to 586.4 | -0.09 |
| tt_125C_1v80 | s1 | fall | opposite | 655.8 | 586.4 to 642.4 | 2.24 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | same | 470.5 | 506.0 to 600.1 | -0.38 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | opposite | 751.2 | 600.1 to 689.4 | 2.69 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | same | 519.9 | 526.9 to 584.8 | -0.12 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | opposite | 656.1 | 584.8 to 641.6 | 2.26 |

## Cost

The bench took 6.56 core-minutes over 5 corners (446 ngspice runs), against the plan's 11. The net bench that gives the SDF increments was taken from the crosstalk bench of the same signoff run for 5 of 5 paths at their corners and run by the path bench itself, at its own cost, for 0.
