# Wires report

Written by `python3 -m drive_couple report` at the end of `make`, from the Magic extraction in `build/wires` and the wires bench that `signoff run` ran at each corner.

Run: source 1e32b06, 56 structures on 2 cores.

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

| corner | sections | worst ladder change (%) | at | worst read-back error (%) | net | worst wire delay error (%) | at | structures read | path pairs read |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 10 | 0.0201 | met2_l500_s0p14/rise | 2.81e-05 | met2_l10_s1p12_victim | 2.32 | met1_l500_s0p14/fall | 56 | 3 |
| tt_025C_1v80 | 10 | 0.0232 | met2_l500_s0p14/rise | 2.81e-05 | met2_l10_s1p12_victim | 2.73 | met2_l500_s0p14/fall | 56 | 3 |
| tt_100C_1v80 | 10 | 0.0263 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 3.13 | met1_l500_s0p14/fall | 56 | 3 |
| tt_125C_1v80 | 10 | 0.0264 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 3.24 | met1_l500_s0p14/fall | 56 | 3 |
| tt_150C_1v80 | 10 | 0.0275 | met2_l500_s0p14/rise | 2.98e-05 | met2_l10_s0p56_victim | 3.34 | met1_l500_s0p14/fall | 56 | 3 |

## Cost

| part | wall (min) | CPU (core-min) |
|---|---|---|
| Magic extraction, 56 line pairs, 3 path pairs and 1 isolated line (make wires) | 0.46 | 0.85 |
| wires bench, 5 corners (inside signoff run) | 0.28 | 0.21 |

The plan's target for this step is 1 core-minute. Magic used 0.84 core-minutes of its own CPU time.
