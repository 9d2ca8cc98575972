# Crosstalk report

Written by `python3 -m drive_couple report` at the end of `make`, from the crosstalk bench that `signoff run` ran at each corner and from `make references`.

Run: source 1e32b06.

## Delta delay

Each cell gives the delta (ps), the skew of the aggressor edge at its line's near end from the quiet victim edge at the receiver input (ps), and the runs the search took of its limit.

| corner | path | victim | quiet delay (ps) | window (ps) | same switching | opposite switching |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | 480.3 | -446.8 to +496.6 | -177.5 / -215.2 / 22 of 22 | +201.5 / +37.7 / 22 of 22 |
| tt_n40C_1v80 | s1 | fall | 380.4 | -119.2 to +124.4 | -47.6 / -60.0 / 19 of 19 | +47.0 / -57.9 / 19 of 19 |
| tt_025C_1v80 | s1 | rise | 455.3 | -413.8 to +467.0 | -156.0 / -197.5 / 22 of 22 | +180.9 / +38.8 / 22 of 22 |
| tt_025C_1v80 | s1 | fall | 380.4 | -143.7 to +152.8 | -54.6 / -76.7 / 19 of 19 | +55.6 / -54.1 / 19 of 19 |
| tt_100C_1v80 | s1 | rise | 435.9 | -387.6 to +446.1 | -138.0 / -179.1 / 22 of 22 | +163.7 / +40.2 / 22 of 22 |
| tt_100C_1v80 | s1 | fall | 382.2 | -173.3 to +187.6 | -62.5 / -91.4 / 20 of 20 | +64.6 / -48.2 / 20 of 20 |
| tt_125C_1v80 | s1 | rise | 430.8 | -380.8 to +441.1 | -133.2 / -172.7 / 22 of 22 | +159.1 / +37.9 / 22 of 22 |
| tt_125C_1v80 | s1 | fall | 382.9 | -183.2 to +199.4 | -65.1 / -96.1 / 20 of 20 | +67.3 / -45.7 / 20 of 20 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | 426.5 | -374.8 to +436.8 | -129.0 / -168.3 / 22 of 22 | +154.9 / +41.3 / 22 of 22 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | 383.8 | -193.4 to +211.5 | -67.5 / -99.8 / 20 of 20 | +70.1 / -47.1 / 20 of 20 |

## Glitch

The signed peak at the receiver input, from the held level, with the aggressor's edge at its line's near end.

| corner | path | held high (mV) | aggressor fall (ps) | held low (mV) | aggressor rise (ps) |
|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | -565.2 | 43.5 | +140.5 | 118.3 |
| tt_025C_1v80 | s1 | -532.4 | 47.2 | +179.7 | 109.1 |
| tt_100C_1v80 | s1 | -498.4 | 52.0 | +221.2 | 102.1 |
| tt_125C_1v80 | s1 | -488.7 | 53.7 | +233.3 | 100.7 |
| tt_150C_1v80 (extrapolates the device models) | s1 | -479.5 | 55.3 | +244.4 | 99.2 |

## Directions, limits and crossings

Runs of each search whose coupled edge crossed 50% at the receiver input more than once. The opposite-switching delay takes the last crossing in the final direction and same switching the first.

| corner | path | direction errors | searches at their limit | several crossings, rise opposite | several crossings, fall opposite |
|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | 0 | 0 | 5, from +39.6 to +142.8 ps | none |
| tt_025C_1v80 | s1 | 0 | 0 | 4, from +45.0 to +136.7 ps | none |
| tt_100C_1v80 | s1 | 0 | 0 | 3, from +53.9 to +133.5 ps | none |
| tt_125C_1v80 | s1 | 0 | 0 | 3, from +54.4 to +132.9 ps | none |
| tt_150C_1v80 (extrapolates the device models) | s1 | 0 | 0 | 2, from +54.9 to +84.5 ps | none |

## Second references

Both run at tt_025C_1v80 on s1.

The exhaustive sweep ran 297 skews 1 ps apart over the window of victim fall, opposite switching.

| | delta (ps) | skew (ps) | runs |
|---|---|---|---|
| exhaustive sweep | +55.548 | -52.7 | 297 |
| adaptive search | +55.550 | -54.1 | 19 |

The search differs from the sweep by +0.002 ps against the limit of 0.5 ps: pass.

The glitch is set against the single-pole ramp response Vdd Cc/(Cc+Cg) (tau/tr)(1 - exp(-tr/tau)), tau = Rh (Cc + Cg). Rh comes from a DC run of the holding driver with 1 uA drawn from its output, tr from the aggressor's 20% to 80% time at its line's near end as a full ramp, Cc from Magic, and Cg from Magic's ground capacitance of the victim line and the receiver's pin capacitance in the corner's library. The driver's own output capacitance is not in Cg.

| held | glitch (mV) | single pole (mV) | error | Rh (ohm) | tr (ps) | Cc (fF) | Cg (fF) | result |
|---|---|---|---|---|---|---|---|---|
| high | -532.4 | -598.6 | -11.0% | 4175 | 78.7 | 11.282 | 11.956 | pass |
| low | +179.7 | +156.0 | +15.2% | 1402 | 181.8 | 11.282 | 11.959 | pass |

The limit is 30% with the right sign.

## Cost

| part | runs | CPU (core-min) | plan (core-min) |
|---|---|---|---|
| crosstalk bench, 5 corners (inside signoff run) | 446 | 7.64 | 8 |
| exhaustive sweep at tt_025C_1v80 (ngspice) | 297 | 3.58 | 4 |
| all of make references, the sweep included | 323 | 3.86 | |

The references' 26 other runs are the quiet, glitch, holding and search runs that the sweep and the glitch are set against. CPU time is the bench's own and its ngspice runs', measured in the run named above.
