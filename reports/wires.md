# Wires report

Written by `python3 -m drive_couple report` at the end of `make`, from the Magic extraction in `build/wires` and the wires bench that `signoff run` ran at each corner.

Run: source 4ca9e21, 56 structures on 2 cores.

## Capacitance per micrometre

Slope and intercept of a straight line through the 7 lengths, from Magic (`ext2spice cthresh 0`). Ground is each line's capacitance to substrate.

| layer | spacing (um) | coupling (fF/um) | coupling at the ends (fF) | ground (fF/um) | ground at the ends (fF) |
|---|---|---|---|---|---|
| met1 | 0.14 | 0.11282 | +0.0000 | 0.04604 | +0.0114 |
| met1 | 0.28 | 0.08302 | +0.0000 | 0.04788 | +0.0114 |
| met1 | 0.56 | 0.05432 | +0.0000 | 0.05144 | +0.0114 |
| met1 | 1.12 | 0.03212 | +0.0000 | 0.05770 | +0.0114 |
| met2 | 0.14 | 0.11364 | +0.0000 | 0.04139 | +0.0106 |
| met2 | 0.28 | 0.08621 | +0.0000 | 0.04256 | +0.0106 |
| met2 | 0.56 | 0.05814 | +0.0000 | 0.04486 | +0.0106 |
| met2 | 1.12 | 0.03521 | +0.0000 | 0.04919 | +0.0106 |

## Path pairs

Line pairs of the release paths that the sweep does not hold, drawn and extracted like the sweep into `path_pairs.csv` and read back with it.

| structure | victim ground (fF) | aggressor ground (fF) | coupling (fF) |
|---|---|---|---|
| met1_l300_s0p28 | 14.3760 | 14.3760 | 24.9057 |
| met2_l150_s0p28 | 6.3943 | 6.3943 | 12.9310 |
| met1_l400_s0p14 | 18.4275 | 18.4275 | 45.1282 |

## Resistance per micrometre

Measured in ngspice on the kit's metal resistor models at the drawn width (met1 0.14 um, met2 0.14 um), with the corner header that signoff gave the bench.

| corner | met1 (ohm/um) | met2 (ohm/um) |
|---|---|---|
| tt_n40C_1v80 | 0.95638 | 0.95169 |
| tt_025C_1v80 | 1.20822 | 1.20830 |
| tt_100C_1v80 | 1.50279 | 1.49501 |
| tt_125C_1v80 | 1.60193 | 1.58834 |
| tt_150C_1v80 | 1.70154 | 1.68057 |

## Ladder and read-back

| corner | sections | worst ladder change (%) | at | worst read-back error (%) | net | worst Elmore error (%) | at | structures read | path pairs read |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 10 | 0.0201 | met2_l500_s0p14/rise | 2.81e-05 | met2_l10_s1p12_victim | 7.17e-06 | met1_l500_s0p14/rise | 56 | 3 |
| tt_025C_1v80 | 10 | 0.0232 | met2_l500_s0p14/rise | 2.81e-05 | met2_l10_s1p12_victim | 5.08e-06 | met1_l500_s0p14/fall | 56 | 3 |
| tt_100C_1v80 | 10 | 0.0263 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 1.12e-05 | met1_l500_s0p14/fall | 56 | 3 |
| tt_125C_1v80 | 10 | 0.0264 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 4.74e-06 | met2_l500_s0p14/rise | 56 | 3 |
| tt_150C_1v80 | 10 | 0.0275 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 6.56e-06 | met1_l500_s0p14/rise | 56 | 3 |

## Wire delay

OpenSTA's wire delay (`report_edges`, `dmp_ceff_elmore`) from the inv_2 driver pin to the receiver pin of each checked line, and its gap to the Elmore constant of the ladder. The gap is printed for information and is not gated.

| corner | line | receiver input | OpenSTA (ps) | Elmore (ps) | gap (%) |
|---|---|---|---|---|---|
| tt_n40C_1v80 | met1_l500_s0p14 | rise | 21.073 | 21.189 | 0.55 |
| tt_n40C_1v80 | met1_l500_s0p14 | fall | 20.697 | 21.189 | 2.32 |
| tt_n40C_1v80 | met2_l500_s0p14 | rise | 20.516 | 20.629 | 0.55 |
| tt_n40C_1v80 | met2_l500_s0p14 | fall | 20.153 | 20.629 | 2.31 |
| tt_025C_1v80 | met1_l500_s0p14 | rise | 26.627 | 26.839 | 0.79 |
| tt_025C_1v80 | met1_l500_s0p14 | fall | 26.107 | 26.839 | 2.73 |
| tt_025C_1v80 | met2_l500_s0p14 | rise | 26.053 | 26.261 | 0.79 |
| tt_025C_1v80 | met2_l500_s0p14 | fall | 25.544 | 26.261 | 2.73 |
| tt_100C_1v80 | met1_l500_s0p14 | rise | 33.101 | 33.474 | 1.11 |
| tt_100C_1v80 | met1_l500_s0p14 | fall | 32.427 | 33.474 | 3.13 |
| tt_100C_1v80 | met2_l500_s0p14 | rise | 32.222 | 32.583 | 1.11 |
| tt_100C_1v80 | met2_l500_s0p14 | fall | 31.571 | 32.583 | 3.11 |
| tt_125C_1v80 | met1_l500_s0p14 | rise | 35.276 | 35.717 | 1.23 |
| tt_125C_1v80 | met1_l500_s0p14 | fall | 34.560 | 35.717 | 3.24 |
| tt_125C_1v80 | met2_l500_s0p14 | rise | 34.229 | 34.652 | 1.22 |
| tt_125C_1v80 | met2_l500_s0p14 | fall | 33.542 | 34.652 | 3.20 |
| tt_150C_1v80 | met1_l500_s0p14 | rise | 37.459 | 37.974 | 1.36 |
| tt_150C_1v80 | met1_l500_s0p14 | fall | 36.704 | 37.975 | 3.34 |
| tt_150C_1v80 | met2_l500_s0p14 | rise | 36.210 | 36.700 | 1.34 |
| tt_150C_1v80 | met2_l500_s0p14 | fall | 35.493 | 36.700 | 3.29 |

## Cost

| part | wall (min) | CPU (core-min) |
|---|---|---|
| Magic extraction, 56 line pairs, 3 path pairs and 1 isolated line (make wires) | 0.41 | 0.77 |
| wires bench, 5 corners (inside signoff run) | 0.17 | 0.14 |

The plan's target for this step is 1 core-minute. Magic used 0.76 core-minutes of its own CPU time.
