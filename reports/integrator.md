# Integrator report

Written by `python3 -m drive_couple report` at the end of `make`, from the integrator bench that `signoff run` ran at each corner.

Run: source 4ca9e21. Cf = 800 fF, Vref = 1 V, Vdd = 3.3 V, offset capacitor 0.49 fF, 20 ns clock. The usable range is 2 to 5.5 fF of charge Ccp, and the limit there is 3% or 0.1 fF, whichever is larger.

Counts are given with the sign of their trip. Counter Ccp uses both counts at the centres of their last interval. The error is counter Ccp less charge Ccp (the capacitor's value for an ideal point), and the predicted error is (9) of Section V with the count quantization as its noise term. The excursion is the farthest either summing node lay from the common mode after the reset cycle, in the measurement and the calibration pass.

## Usable range in micrometres

| layer | spacing (um) | coupling (fF/um) | shortest (um) | longest (um) | sweep lengths inside (um) |
|---|---|---|---|---|---|
| met1 | 0.14 | 0.11282 | 17.7 | 48.7 | 20, 35 |
| met1 | 0.28 | 0.08302 | 24.1 | 66.3 | 35, 50 |
| met1 | 0.56 | 0.05432 | 36.8 | 101.2 | 50, 100 |
| met1 | 1.12 | 0.03212 | 62.3 | 171.2 | 100 |
| met2 | 0.14 | 0.11364 | 17.6 | 48.4 | 20, 35 |
| met2 | 0.28 | 0.08621 | 23.2 | 63.8 | 35, 50 |
| met2 | 0.56 | 0.05814 | 34.4 | 94.6 | 35, 50 |
| met2 | 1.12 | 0.03521 | 56.8 | 156.2 | 100 |

## Line pairs and ideal capacitors

### tt_n40C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.69 / 1.61 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.77 / 1.59 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.22 / 1.61 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.66 / 1.59 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.35 / 1.57 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.94 / 1.58 |

Worst in-range share 0.311 (met1_l100_s0p56), 3 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.77 mV (ideal_5p50) over the gated points. Points outside the range: met1_l50_s0p14.

### tt_025C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.66 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.68 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.16 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.56 / 1.60 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.26 / 1.57 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.84 / 1.58 |

Worst in-range share 0.311 (met1_l100_s0p56), 3 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.68 mV (ideal_5p50) over the gated points. Points outside the range: met1_l50_s0p14.

### tt_100C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.64 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.59 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.14 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.51 / 1.61 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.14 / 1.57 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.74 / 1.59 |

Worst in-range share 0.311 (met1_l100_s0p56), 3 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.59 mV (ideal_5p50) over the gated points. Points outside the range: met1_l50_s0p14.

### tt_125C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.62 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.57 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.14 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.52 / 1.60 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.10 / 1.57 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.73 / 1.59 |

Worst in-range share 0.311 (met1_l100_s0p56), 3 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.57 mV (ideal_5p50) over the gated points. Points outside the range: met1_l50_s0p14.

### tt_150C_1v80 (extrapolates the device models)

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.61 / 1.64 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.55 / 1.61 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.12 / 1.63 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.50 / 1.61 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.07 / 1.57 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.72 / 1.59 |

Worst in-range share 0.311 (met1_l100_s0p56), 3 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.55 mV (ideal_5p50) over the gated points. Points outside the range: met1_l50_s0p14.

## Mismatch cases

Each case widens one switch onto a summing node and leaves out both offset capacitors, so the offset comes from the switches alone and differs between the passes. The row is a stretch row at these corners, and a case that misses is listed in `signoff/pending`.

### tt_025C_1v80

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 453 (+) | 3.996 | 3.949 | 0.0468 | 0.40 |
| victim_pfet | 4.2 | 72 (+) | 431 (-) | 3.954 | 3.949 | 0.0049 | 0.04 |
| dummy_nfet | 2.25 | 71 (+) | 459 (-) | 3.967 | 3.949 | 0.0187 | 0.16 |
| dummy_pfet | 4.2 | 54 (+) | 426 (+) | 3.962 | 3.949 | 0.0128 | 0.11 |

Worst share 0.395 (victim_nfet). Every case tripped in both passes.

### tt_150C_1v80 (extrapolates the device models)

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 437 (+) | 3.976 | 3.949 | 0.0272 | 0.23 |
| victim_pfet | 4.2 | 73 (+) | 393 (-) | 3.961 | 3.949 | 0.0127 | 0.11 |
| dummy_nfet | 2.25 | 72 (+) | 443 (-) | 3.938 | 3.949 | -0.0103 | 0.09 |
| dummy_pfet | 4.2 | 53 (+) | 388 (+) | 3.992 | 3.949 | 0.0433 | 0.37 |

Worst share 0.365 (dummy_pfet). Every case tripped in both passes.

## Cost

| bench | corners | cycles | ngspice CPU (core-min) | ms a cycle | wall (min) |
|---|---|---|---|---|---|
| integrator | 5 | 17540 | 6.10 | 20.9 | 6.04 |
| integrator_mismatch | 2 | 3933 | 1.55 | 23.6 | 1.39 |

The plan's targets are 9 core-minutes for the integrator bench and 4 for the mismatch cases. The cost per cycle includes the direct charge runs and the resistance runs.
