# Integrator report

Written by `python3 -m drive_couple report` at the end of `make`, from the integrator bench that `signoff run` ran at each corner.

Run: source cd76ae1. Cf = 800 fF, Vref = 1 V, Vdd = 3.3 V, offset capacitor 0.49 fF, 20 ns clock. The usable range is 2 to 5.5 fF of charge Ccp, and the limit there is 3% or 0.1 fF, whichever is larger.

Counts are given with the sign of their trip. Counter Ccp uses both counts at the centres of their last interval. The error is counter Ccp less charge Ccp (the capacitor's value for an ideal point), and the predicted error is (9) of Section V with the count quantization as its noise term.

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

## tt_n40C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node, measure / calibrate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.813 / 1.559 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.856 / 1.584 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.820 / 1.562 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.841 / 1.579 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.849 / 1.591 |

Worst in-range share 0.217 (met1_l35_s0p14), 2 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF. Points outside the range: met1_l50_s0p14.

## tt_025C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node, measure / calibrate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.813 / 1.560 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.856 / 1.584 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.820 / 1.563 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.841 / 1.580 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.849 / 1.592 |

Worst in-range share 0.217 (met1_l35_s0p14), 2 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF. Points outside the range: met1_l50_s0p14.

## tt_100C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node, measure / calibrate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.814 / 1.561 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.856 / 1.585 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.820 / 1.564 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.841 / 1.580 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.849 / 1.592 |

Worst in-range share 0.217 (met1_l35_s0p14), 2 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF. Points outside the range: met1_l50_s0p14.

## tt_125C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node, measure / calibrate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.814 / 1.561 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.856 / 1.585 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.820 / 1.564 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.841 / 1.580 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.849 / 1.592 |

Worst in-range share 0.217 (met1_l35_s0p14), 2 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF. Points outside the range: met1_l50_s0p14.

## tt_150C_1v80 (extrapolates the device models)

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node, measure / calibrate (V) |
|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.814 / 1.561 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.856 / 1.585 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.820 / 1.564 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.841 / 1.581 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.849 / 1.592 |

Worst in-range share 0.217 (met1_l35_s0p14), 2 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF. Points outside the range: met1_l50_s0p14.

## Cost

| corners | cycles | ngspice CPU (core-min) | ms a cycle | wall (min) |
|---|---|---|---|---|
| 5 | 14790 | 6.24 | 25.3 | 5.91 |

The plan's target for the bench is 8 core-minutes. The cost per cycle includes the direct charge runs and the resistance run.
