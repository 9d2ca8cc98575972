# Analytic report

Written by `python3 -m drive_couple report` from the analytic bench. No corner bears on it, and `signoff run` ran it in the folder of each corner (5 runs, whose figures agree within 1e-9, relative or in their own unit).

Run: source 4ca9e21.

## Stack

The stack is read at run time from the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, style ngspice and variant (), the one the wires extraction uses. Heights are those of each layer's bottom above the substrate surface, which is the ground plane of the formulas.

| layer | height h (um) | thickness t (um) | plate to substrate (aF/um2) | relative permittivity | height and thickness from | plate from |
|---|---|---|---|---|---|---|
| met1 | 1.3761 | 0.36 | 25.78 | 4.0067 | $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:4925 | $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:5192 |
| met2 | 2.0061 | 0.36 | 17.5 | 3.9650 | $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:4928 | $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:5214 |

The kit states no permittivity for the dielectric around its metals. The only one it prints is the gate oxide's, in the device models. We take the permittivity that Magic's plate capacitance implies at each layer's height (eps = C h), so formula (1) equals Magic's area term by construction and the ground errors below are those of the fringe terms.

## Formulas

Section II of "Characterization of On-chip Interconnections and Capacitive Coupling Effect on CMOS Operational Amplifier" gives, per line of length L, width W, thickness t, spacing s and height d = h above the ground plane:

- (1) C_s = eps W L / d, face to face to the ground plane
- (2) C_i = eps t L / s, face to face between the lines
- (3) C_fs = eps L / pi ln((d + t + sqrt(t^2 + d t)) / s), fringe to the ground plane
- (4) C_fi = eps L / pi ln((s + 2 W) / s), fringe between the lines
- (5) C_fc = eps W / pi ln((h + t + sqrt(t^2 + h t)) / h), edge-to-edge fringe

Formula (3) is printed with the spacing in the logarithm's denominator, while the conformal-mapping paper it cites has the height there, so both are evaluated. Formula (5) is printed with W where (3) has L, so it is taken as it stands and does not grow with the line.

Section II pairs C_s with C_fs for a line over wide metal and obtains the coupling from (2) and (4). The victim's ground takes C_fs at its 2 sidewalls and C_fc at its 2 ends.

| estimate | terms | compared with Magic's |
|---|---|---|
| ground_formula1 | (1) | victim ground |
| ground_formulas_1_3_printed_5 | (1) + 2 (3) as printed + 2 (5) | victim ground |
| ground_formulas_1_3_height_5 | (1) + 2 (3) with h + 2 (5) | victim ground |
| coupling_formula2 | (2) | coupling |
| coupling_formulas_2_4 | (2) + (4) | coupling |

## Error against Magic

Over the 56 structures of the wire sweep. The median is that of the signed errors, the worst is the largest in size with its sign. These figures are reported and not gated.

| estimate | median (%) | worst (%) | worst structure |
|---|---|---|---|
| ground_formula1 | -94.0 | -95.1 | met2_l10_s1p12 |
| ground_formulas_1_3_printed_5 | +1.4 | +76.3 | met2_l500_s0p14 |
| ground_formulas_1_3_height_5 | -68.1 | -72.8 | met2_l10_s1p12 |
| coupling_formula2 | -52.8 | -68.0 | met2_l20_s1p12 |
| coupling_formulas_2_4 | -44.1 | -60.9 | met2_l20_s1p12 |

Each cell gives the lowest and highest error (%) over the lengths (10, 20, 35, 50, 100, 200, 500 um).

| layer | spacing (um) | ground_formula1 | ground_formulas_1_3_printed_5 | ground_formulas_1_3_height_5 | coupling_formula2 | coupling_formulas_2_4 |
|---|---|---|---|---|---|---|
| met1 | 0.14 | -92.3 to -92.2 | +46.6 to +49.7 | -62.9 to -62.4 | -19.1 to -19.1 | -8.1 to -8.1 |
| met1 | 0.28 | -92.6 to -92.5 | +9.1 to +11.3 | -64.2 to -63.8 | -45.1 to -45.1 | -35.6 to -35.6 |
| met1 | 0.56 | -93.1 to -93.0 | -28.0 to -26.9 | -66.7 to -66.3 | -58.0 to -58.0 | -49.6 to -49.6 |
| met1 | 1.12 | -93.9 to -93.7 | -62.3 to -61.9 | -70.2 to -70.0 | -64.5 to -64.5 | -56.6 to -56.6 |
| met2 | 0.14 | -94.2 to -94.1 | +72.4 to +76.3 | -67.8 to -67.4 | -20.6 to -20.6 | -9.8 to -9.8 |
| met2 | 0.28 | -94.4 to -94.2 | +32.2 to +35.1 | -68.7 to -68.3 | -47.6 to -47.6 | -38.7 to -38.7 |
| met2 | 0.56 | -94.7 to -94.5 | -8.2 to -6.4 | -70.3 to -69.9 | -61.2 to -61.2 | -53.4 to -53.4 |
| met2 | 1.12 | -95.1 to -95.0 | -46.9 to -46.1 | -72.8 to -72.6 | -68.0 to -68.0 | -60.9 to -60.9 |
