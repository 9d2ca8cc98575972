# Crosstalk report

Written by `python3 -m drive_couple report` at the end of `make`, from the crosstalk bench that `signoff run` ran at each corner and from `make references`.

Run: source 4ca9e21.

## Delta delay

Each cell gives the delta (ps), the skew of the aggressor edge at its line's near end from the quiet victim edge at the receiver input (ps), and the runs of the coarse scan and golden section against their limit, with the runs of any window extension after them.

| corner | path | victim | quiet delay (ps) | window (ps) | same switching | opposite switching |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | 440.2 | -447.0 to +496.7 | -170.8 / -179.8 / 22 of 22 | +201.4 / +38.1 / 22 of 22 |
| tt_n40C_1v80 | s1 | fall | 332.4 | -114.7 to +122.3 | -47.0 / -26.2 / 19 of 19 | +44.7 / -28.3 / 19 of 19 |
| tt_025C_1v80 | s1 | rise | 418.5 | -414.1 to +467.2 | -150.5 / -168.5 / 22 of 22 | +180.9 / +39.8 / 22 of 22 |
| tt_025C_1v80 | s1 | fall | 335.5 | -141.2 to +152.0 | -53.9 / -61.2 / 19 of 19 | +54.1 / -31.3 / 19 of 19 |
| tt_100C_1v80 | s1 | rise | 402.9 | -388.0 to +446.4 | -133.7 / -158.2 / 22 of 22 | +163.8 / +40.5 / 22 of 22 |
| tt_100C_1v80 | s1 | fall | 340.6 | -172.7 to +187.6 | -61.4 / -68.9 / 20 of 20 | +64.1 / -37.6 / 20 of 20 |
| tt_125C_1v80 | s1 | rise | 398.9 | -381.3 to +441.4 | -129.4 / -151.4 / 22 of 22 | +159.1 / +38.7 / 22 of 22 |
| tt_125C_1v80 | s1 | fall | 341.8 | -183.2 to +199.8 | -63.4 / -70.8 / 20 of 20 | +67.2 / -40.2 / 20 of 20 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | 396.1 | -375.4 to +437.1 | -125.6 / -148.3 / 22 of 22 | +154.9 / +37.9 / 22 of 22 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | 343.8 | -193.6 to +212.2 | -65.9 / -81.5 / 20 of 20 | +70.0 / -39.4 / 20 of 20 |

## Alignment and the receiver input

The nominal skew places the aggressor's near-end edge as it would fall beside a quiet victim. The measured offset is the aggressor's first 50% crossing at its line's near end less the quiet victim edge at the receiver input, in the run at the chosen skew. The direction check reads the sign of the change of the victim's 50% crossing at the receiver input against the quiet run, and the delta of the span is the reported figure and the SDF's source.

| corner | path | victim | switching | nominal skew (ps) | measured offset (ps) | receiver input change (ps) | span delta (ps) |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | rise | same | -179.8 | -196.0 | -148.9 | -170.8 |
| tt_n40C_1v80 | s1 | rise | opposite | +38.1 | +46.8 | +204.4 | +201.4 |
| tt_n40C_1v80 | s1 | fall | same | -26.2 | -35.7 | -27.5 | -47.0 |
| tt_n40C_1v80 | s1 | fall | opposite | -28.3 | +19.0 | +34.4 | +44.7 |
| tt_025C_1v80 | s1 | rise | same | -168.5 | -180.3 | -133.6 | -150.5 |
| tt_025C_1v80 | s1 | rise | opposite | +39.8 | +49.8 | +184.4 | +180.9 |
| tt_025C_1v80 | s1 | fall | same | -61.2 | -64.0 | -43.8 | -53.9 |
| tt_025C_1v80 | s1 | fall | opposite | -31.3 | +1.5 | +44.5 | +54.1 |
| tt_100C_1v80 | s1 | rise | same | -158.2 | -166.7 | -120.2 | -133.7 |
| tt_100C_1v80 | s1 | rise | opposite | +40.5 | +52.0 | +167.7 | +163.8 |
| tt_100C_1v80 | s1 | fall | same | -68.9 | -73.1 | -50.8 | -61.4 |
| tt_100C_1v80 | s1 | fall | opposite | -37.6 | -11.7 | +57.4 | +64.1 |
| tt_125C_1v80 | s1 | rise | same | -151.4 | -160.0 | -115.7 | -129.4 |
| tt_125C_1v80 | s1 | rise | opposite | +38.7 | +50.7 | +162.9 | +159.1 |
| tt_125C_1v80 | s1 | fall | same | -70.8 | -75.6 | -52.8 | -63.4 |
| tt_125C_1v80 | s1 | fall | opposite | -40.2 | -16.0 | +61.2 | +67.2 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | same | -148.3 | -156.3 | -112.2 | -125.6 |
| tt_150C_1v80 (extrapolates the device models) | s1 | rise | opposite | +37.9 | +50.5 | +158.8 | +154.9 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | same | -81.5 | -84.7 | -57.4 | -65.9 |
| tt_150C_1v80 (extrapolates the device models) | s1 | fall | opposite | -39.4 | -14.8 | +64.5 | +70.0 |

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

| corner | path | direction errors | searches at their limit | searches at a window edge | several crossings, rise opposite | several crossings, fall opposite |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | s1 | 0 | 0 | 0 | 6, from +39.6 to +142.8 ps | none |
| tt_025C_1v80 | s1 | 0 | 0 | 0 | 4, from +44.9 to +136.7 ps | none |
| tt_100C_1v80 | s1 | 0 | 0 | 0 | 3, from +53.8 to +133.5 ps | none |
| tt_125C_1v80 | s1 | 0 | 0 | 0 | 3, from +54.3 to +132.9 ps | none |
| tt_150C_1v80 (extrapolates the device models) | s1 | 0 | 0 | 0 | 2, from +54.8 to +84.5 ps | none |

## Second references

All run at tt_025C_1v80 on s1.

The exhaustive sweep ran 294 skews 1 ps apart over the window of victim fall, opposite switching.

| | delta (ps) | skew (ps) | runs |
|---|---|---|---|
| exhaustive sweep | +54.330 | -35.2 | 294 |
| adaptive search | +54.122 | -31.3 | 19 |

The search differs from the sweep by -0.208 ps against the limit of 0.5 ps: pass.

The other three searches are set against sweeps 5 ps apart over the window each search finally used, its extensions included. A search may go past its sweep's worst delta, but it must not fall short of it by more than 0.5 ps.

| victim | switching | window (ps) | extensions | sweep (ps) | sweep skew (ps) | sweep runs | search (ps) | search skew (ps) | search runs | CPU, sweep and search (s) | short by (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | same | -414.1 to +467.2 | 0 | -150.456 | -169.1 | 177 | -150.460 | -168.5 | 22 | 121 and 18 | 0.000 | pass |
| rise | opposite | -414.1 to +467.2 | 0 | +180.911 | +40.9 | 177 | +180.922 | +39.8 | 22 | 137 and 16 | 0.000 | pass |
| fall | same | -141.2 to +152.0 | 0 | -53.942 | -51.2 | 59 | -53.866 | -61.2 | 19 | 48 and 16 | 0.077 | pass |

The glitch is set against the single-pole ramp response Vdd Cc/(Cc+Cg) (tau/tr)(1 - exp(-tr/tau)), tau = Rh (Cc + Cg). Rh comes from a DC run of the holding driver with 1 uA drawn from its output, tr from the aggressor's 20% to 80% time at its line's near end as a full ramp, Cc from Magic, and Cg from Magic's ground capacitance of the victim line and the receiver's pin capacitance in the corner's library. The driver's own output capacitance is not in Cg.

| held | glitch (mV) | single pole (mV) | error | Rh (ohm) | tr (ps) | Cc (fF) | Cg (fF) | result |
|---|---|---|---|---|---|---|---|---|
| high | -532.4 | -598.6 | -11.0% | 4175 | 78.7 | 11.282 | 11.956 | pass |
| low | +179.7 | +156.0 | +15.2% | 1402 | 181.8 | 11.282 | 11.959 | pass |

The limit is 30% with the right sign.

## Cost

| part | runs | CPU (core-min) | plan (core-min) |
|---|---|---|---|
| crosstalk bench, 5 corners (inside signoff run) | 456 | 4.63 | 8 |
| exhaustive sweep at tt_025C_1v80 (ngspice) | 294 | 3.60 | |
| sweeps over the other three search windows (ngspice) | 413 | 5.10 | |
| all of make references, the sweeps included | 799 | 9.91 | 4 |

The references' 92 other runs are the quiet, glitch, holding and search runs that the sweeps and the glitch are set against. CPU time is the bench's own and its ngspice runs', measured in the run named above.
