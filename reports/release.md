# Release report

Written by `python3 -m drive_couple report --release` at the end of `make release`, from the build of the run named below.

Run: characterized 2026-12-20 21:04 UTC from source cc19ee2, refined between grid points; sign-off and this report from source 9afee49, on 6 cores.

Cells: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__o2bb2ai_4, sky130_fd_sc_hd__buf_4.

Corners: tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80, tt_150C_1v80. The tt_150C_1v80 corner lies beyond the temperature range of the device models, so its tables extrapolate them.

## Sign-off

`signoff run signoff/drive_couple_release.toml` verdict: SIGNOFF PASS.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | pass |
| arcs | pass |
| reference | pass |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

| figure | value |
|---|---|
| kit median error at tt_025C_1v80 | 5.51% (limit 10%) |
| kit median error at tt_100C_1v80 | 5.25% (limit 10%) |

## States and arcs per corner

An arc state is one related pin, output and side state, written as one timing group with `when` and `sdf_cond`. A timing arc is one related pin and output of a cell.

| corner | cells | arc states | states written | timing arcs written | states left out |
|---|---|---|---|---|---|
| tt_n40C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_025C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_100C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_125C_1v80 | 9 | 58 | 58 | 24 | 0 |
| tt_150C_1v80 (extrapolates the device models) | 9 | 58 | 58 | 24 | 0 |

No arc state was left out.

## Worst arc per corner

Each row is the compared delay or slew nearest its limit of 5% or 2 ps, from signoff's arcs check.

| corner | arc | table (ps) | ngspice (ps) | error (ps) | share of limit |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/slew/A1-Y@!A0&S/fall/between | 31.74 | 30.31 | +1.44 | 0.72 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_100C_1v80/delay/A1-Y@A0&S/fall/between | 260.95 | 270.61 | -9.66 | 0.71 |
| tt_125C_1v80 | sky130_fd_sc_hd__o2bb2ai_4/tt_125C_1v80/delay/B1-Y@!A1_N&A2_N&!B2/fall/between | 210.05 | 217.34 | -7.29 | 0.67 |
| tt_150C_1v80 (extrapolates the device models) | sky130_fd_sc_hd__o2bb2ai_4/tt_150C_1v80/delay/B2-Y@!A1_N&A2_N&!B1/fall/between | 98.21 | 101.51 | -3.30 | 0.65 |
| tt_n40C_1v80 | sky130_fd_sc_hd__mux2i_1/tt_n40C_1v80/delay/A1-Y@!A0&S/fall/between | 435.04 | 450.30 | -15.26 | 0.68 |

## Cost per cell

Over the 5 corners. A simulated point is one slew and load, grid points and probes between them alike; a written point is one of the tables' grid points.

| cell | arc states | ngspice runs | simulated points | written points | ngspice CPU (core-min) | s per written point |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 5 | 21 | 2741 | 745 | 2.3 | 0.185 |
| sky130_fd_sc_hd__nand2_1 | 10 | 23 | 2214 | 630 | 1.4 | 0.136 |
| sky130_fd_sc_hd__a21oi_2 | 25 | 64 | 9571 | 2637 | 38.9 | 0.885 |
| sky130_fd_sc_hd__buf_8 | 5 | 10 | 845 | 245 | 7.1 | 1.748 |
| sky130_fd_sc_hd__mux2i_1 | 30 | 47 | 5762 | 1655 | 17.8 | 0.646 |
| sky130_fd_sc_hd__xnor3_1 | 60 | 81 | 10648 | 3076 | 76.6 | 1.494 |
| sky130_fd_sc_hd__fa_2 | 90 | 104 | 15460 | 4477 | 192.6 | 2.581 |
| sky130_fd_sc_hd__o2bb2ai_4 | 60 | 113 | 13158 | 3744 | 200.2 | 3.209 |
| sky130_fd_sc_hd__buf_4 | 5 | 10 | 845 | 245 | 2.4 | 0.578 |

## Release paths

From the crosstalk and path benches of `signoff run signoff/drive_couple_release.toml` at each corner, on p1, p2, p3, p4, p5, p6.

### Delta delay

Each cell gives the delta (ps), the skew of the aggressor edge at its line's near end from the quiet victim edge at the receiver input (ps), and the runs of the coarse scan and golden section against their limit, with the runs of any window extension after them.

| corner | path | victim | quiet delay (ps) | window (ps) | same switching | opposite switching |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | rise | 769.1 | -361.1 to +396.1 | -168.8 / -183.3 / 21 of 21 | +200.0 / +35.4 / 21 of 21 |
| tt_n40C_1v80 | p1 | fall | 709.6 | -102.4 to +103.5 | -49.1 / -88.4 / 19 of 19 | +45.2 / -47.3 / 19 of 19 |
| tt_n40C_1v80 | p2 | rise | 1757.3 | -1213.3 to +1329.3 | -666.9 / -589.7 / 24 of 24 | +793.7 / +239.8 / 24 of 24 |
| tt_n40C_1v80 | p2 | fall | 933.2 | -327.1 to +343.9 | -211.4 / -193.4 / 21 of 21 | +217.5 / +97.8 / 21 of 21 |
| tt_n40C_1v80 | p3 | rise | 1095.2 | -820.6 to +898.4 | -346.7 / -312.2 / 23 of 23 | +432.5 / +114.9 / 23 of 23 |
| tt_n40C_1v80 | p3 | fall | 1362.4 | -335.2 to +336.3 | -157.2 / -344.3 / 21 of 21 + 4 in 1 extensions | +131.1 / -113.9 / 21 of 21 |
| tt_n40C_1v80 | p4 | rise | 488.1 | -266.3 to +289.4 | -103.9 / -130.8 / 21 of 21 | +110.6 / +23.4 / 21 of 21 |
| tt_n40C_1v80 | p4 | fall | 867.8 | -202.8 to +194.6 | -67.6 / -56.3 / 20 of 20 | +51.8 / +20.3 / 20 of 20 |
| tt_n40C_1v80 | p5 | rise | 579.6 | -681.7 to +743.6 | -258.0 / -198.0 / 23 of 23 | +427.2 / +86.6 / 23 of 23 |
| tt_n40C_1v80 | p5 | fall | 317.9 | -136.8 to +149.2 | -70.0 / -90.7 / 19 of 19 | +45.4 / -17.1 / 19 of 19 |
| tt_n40C_1v80 | p6 | rise | 273.8 | -203.4 to +235.9 | -73.2 / +3.3 / 20 of 20 | +121.7 / -1.9 / 20 of 20 |
| tt_n40C_1v80 | p6 | fall | 258.9 | -93.7 to +102.9 | -50.6 / -31.6 / 19 of 19 | -2.1 / -43.2 / 19 of 19 |
| tt_025C_1v80 | p1 | rise | 751.1 | -330.9 to +369.2 | -148.6 / -167.7 / 21 of 21 | +178.9 / +33.2 / 21 of 21 |
| tt_025C_1v80 | p1 | fall | 696.4 | -121.3 to +126.2 | -55.7 / -90.0 / 19 of 19 | +53.7 / -46.6 / 19 of 19 |
| tt_025C_1v80 | p2 | rise | 1630.0 | -1116.0 to +1241.4 | -592.5 / -539.7 / 24 of 24 | +717.9 / +237.4 / 24 of 24 |
| tt_025C_1v80 | p2 | fall | 968.4 | -383.8 to +407.7 | -237.8 / -226.2 / 21 of 21 | +251.1 / +120.6 / 21 of 21 |
| tt_025C_1v80 | p3 | rise | 1066.7 | -758.9 to +839.8 | -312.2 / -307.5 / 23 of 23 | +391.9 / +103.9 / 23 of 23 |
| tt_025C_1v80 | p3 | fall | 1309.8 | -372.3 to +376.4 | -180.4 / -323.2 / 21 of 21 | +151.7 / -95.8 / 21 of 21 |
| tt_025C_1v80 | p4 | rise | 488.5 | -253.3 to +275.2 | -95.0 / -124.8 / 21 of 21 | +99.7 / +11.8 / 21 of 21 |
| tt_025C_1v80 | p4 | fall | 828.5 | -217.8 to +208.9 | -73.5 / -81.9 / 20 of 20 | +57.4 / +14.9 / 20 of 20 |
| tt_025C_1v80 | p5 | rise | 536.3 | -628.7 to +702.9 | -227.9 / -199.7 / 23 of 23 | +384.1 / +82.4 / 23 of 23 |
| tt_025C_1v80 | p5 | fall | 330.2 | -170.9 to +191.5 | -82.8 / -110.6 / 20 of 20 | +59.7 / -46.9 / 20 of 20 |
| tt_025C_1v80 | p6 | rise | 263.4 | -193.1 to +233.7 | -65.6 / -13.1 / 20 of 20 | +104.0 / -21.8 / 20 of 20 |
| tt_025C_1v80 | p6 | fall | 256.9 | -104.9 to +120.6 | -52.3 / -48.9 / 19 of 19 | +3.6 / -52.5 / 19 of 19 |
| tt_100C_1v80 | p1 | rise | 737.8 | -307.2 to +349.9 | -131.8 / -152.9 / 21 of 21 | +161.0 / +34.2 / 21 of 21 |
| tt_100C_1v80 | p1 | fall | 693.5 | -145.0 to +154.1 | -62.5 / -96.9 / 19 of 19 | +62.9 / -43.3 / 19 of 19 |
| tt_100C_1v80 | p2 | rise | 1532.6 | -1041.0 to +1175.4 | -534.3 / -496.7 / 24 of 24 | +655.4 / +245.8 / 24 of 24 |
| tt_100C_1v80 | p2 | fall | 1003.0 | -449.8 to +483.7 | -264.8 / -262.7 / 22 of 22 | +288.7 / +140.6 / 22 of 22 |
| tt_100C_1v80 | p3 | rise | 1047.8 | -712.6 to +798.3 | -284.5 / -311.6 / 23 of 23 | +358.0 / +100.9 / 23 of 23 |
| tt_100C_1v80 | p3 | fall | 1267.2 | -414.6 to +424.4 | -202.1 / -331.4 / 22 of 22 | +172.4 / -83.5 / 22 of 22 |
| tt_100C_1v80 | p4 | rise | 493.7 | -246.7 to +268.8 | -88.3 / -124.8 / 21 of 21 | +91.2 / +5.4 / 21 of 21 |
| tt_100C_1v80 | p4 | fall | 791.6 | -233.8 to +224.9 | -80.4 / -109.9 / 20 of 20 | +63.1 / -1.3 / 20 of 20 |
| tt_100C_1v80 | p5 | rise | 501.0 | -589.0 to +677.8 | -203.8 / -201.6 / 22 of 22 | +345.3 / +68.9 / 22 of 22 |
| tt_100C_1v80 | p5 | fall | 343.2 | -214.8 to +248.0 | -95.1 / -134.9 / 20 of 20 | +79.4 / -67.0 / 20 of 20 |
| tt_100C_1v80 | p6 | rise | 257.7 | -188.6 to +237.4 | -59.9 / -28.2 / 20 of 20 | +89.4 / -34.1 / 20 of 20 |
| tt_100C_1v80 | p6 | fall | 255.5 | -119.5 to +142.9 | -52.6 / -59.4 / 19 of 19 | +11.6 / -33.9 / 19 of 19 |
| tt_125C_1v80 | p1 | rise | 734.1 | -301.2 to +345.4 | -127.3 / -147.5 / 21 of 21 | +156.0 / +33.8 / 21 of 21 |
| tt_125C_1v80 | p1 | fall | 694.4 | -153.1 to +163.6 | -64.7 / -99.3 / 20 of 20 | +65.8 / -42.0 / 20 of 20 |
| tt_125C_1v80 | p2 | rise | 1508.9 | -1022.3 to +1158.0 | -519.9 / -486.7 / 24 of 24 | +639.6 / +247.6 / 24 of 24 |
| tt_125C_1v80 | p2 | fall | 1012.6 | -471.5 to +509.2 | -273.0 / -274.9 / 22 of 22 | +300.8 / +144.6 / 22 of 22 |
| tt_125C_1v80 | p3 | rise | 1043.4 | -701.7 to +788.8 | -277.6 / -311.9 / 23 of 23 | +349.4 / +94.3 / 23 of 23 |
| tt_125C_1v80 | p3 | fall | 1255.3 | -428.4 to +440.6 | -207.5 / -335.4 / 22 of 22 | +178.8 / -85.4 / 22 of 22 |
| tt_125C_1v80 | p4 | rise | 495.7 | -245.9 to +268.0 | -86.7 / -118.2 / 21 of 21 | +89.0 / +1.6 / 21 of 21 |
| tt_125C_1v80 | p4 | fall | 780.2 | -238.4 to +229.5 | -82.2 / -118.2 / 20 of 20 | +64.8 / -4.3 / 20 of 20 |
| tt_125C_1v80 | p5 | rise | 492.0 | -579.5 to +672.9 | -197.7 / -201.2 / 22 of 22 | +333.8 / +68.4 / 22 of 22 |
| tt_125C_1v80 | p5 | fall | 347.3 | -230.0 to +267.9 | -98.8 / -143.2 / 21 of 21 | +86.0 / -75.5 / 21 of 21 |
| tt_125C_1v80 | p6 | rise | 257.1 | -188.5 to +239.5 | -58.8 / -36.1 / 20 of 20 | +85.9 / -36.6 / 20 of 20 |
| tt_125C_1v80 | p6 | fall | 255.4 | -124.5 to +150.6 | -52.6 / -61.8 / 19 of 19 | +14.3 / -35.7 / 19 of 19 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | 730.7 | -296.0 to +341.6 | -123.3 / -142.4 / 21 of 21 | +151.6 / +33.2 / 21 of 21 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | 696.1 | -160.9 to +173.0 | -66.7 / -101.6 / 20 of 20 | +68.6 / -42.3 / 20 of 20 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | 1489.0 | -1006.3 to +1142.5 | -507.5 / -477.4 / 24 of 24 | +626.1 / +251.9 / 24 of 24 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | 1021.4 | -492.9 to +534.7 | -280.8 / -286.9 / 22 of 22 | +312.5 / +147.6 / 22 of 22 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | 1039.9 | -692.7 to +781.0 | -271.9 / -311.7 / 23 of 23 | +341.7 / +88.1 / 23 of 23 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | 1244.6 | -441.9 to +456.8 | -212.1 / -346.5 / 22 of 22 | +184.9 / -86.5 / 22 of 22 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | 498.0 | -245.7 to +267.9 | -85.7 / -121.9 / 21 of 21 | +87.0 / +7.3 / 21 of 21 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | 769.1 | -242.9 to +234.1 | -83.4 / -125.4 / 20 of 20 | +66.5 / -7.7 / 20 of 20 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | 484.4 | -571.5 to +669.4 | -192.8 / -201.7 / 22 of 22 | +323.1 / +61.7 / 22 of 22 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | 351.2 | -245.1 to +287.8 | -102.2 / -149.2 / 21 of 21 | +92.8 / -80.6 / 21 of 21 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | 256.9 | -188.9 to +241.9 | -58.0 / -39.2 / 20 of 20 | +83.0 / -37.7 / 20 of 20 |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | 255.1 | -129.4 to +158.1 | -52.5 / -66.0 / 19 of 19 | +17.0 / -39.1 / 19 of 19 |

### Alignment and the receiver input

The nominal skew places the aggressor's near-end edge as it would fall beside a quiet victim. The measured offset is the aggressor's first 50% crossing at its line's near end less the quiet victim edge at the receiver input, in the run at the chosen skew. The direction check reads the sign of the change of the victim's 50% crossing at the receiver input against the quiet run, and the delta of the span is the reported figure and the SDF's source.

| corner | path | victim | switching | nominal skew (ps) | measured offset (ps) | receiver input change (ps) | span delta (ps) |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | rise | same | -183.3 | -198.7 | -147.6 | -168.8 |
| tt_n40C_1v80 | p1 | rise | opposite | +35.4 | +45.3 | +204.0 | +200.0 |
| tt_n40C_1v80 | p1 | fall | same | -88.4 | -88.5 | -55.2 | -49.1 |
| tt_n40C_1v80 | p1 | fall | opposite | -47.3 | -49.7 | +36.8 | +45.2 |
| tt_n40C_1v80 | p2 | rise | same | -589.7 | -596.4 | -567.1 | -666.9 |
| tt_n40C_1v80 | p2 | rise | opposite | +239.8 | +242.1 | +802.3 | +793.7 |
| tt_n40C_1v80 | p2 | fall | same | -193.4 | -194.1 | -173.8 | -211.4 |
| tt_n40C_1v80 | p2 | fall | opposite | +97.8 | +117.9 | +198.0 | +217.5 |
| tt_n40C_1v80 | p3 | rise | same | -312.2 | -353.4 | -281.1 | -346.7 |
| tt_n40C_1v80 | p3 | rise | opposite | +114.9 | +127.8 | +448.1 | +432.5 |
| tt_n40C_1v80 | p3 | fall | same | -344.3 | -345.6 | -259.9 | -157.2 |
| tt_n40C_1v80 | p3 | fall | opposite | -113.9 | -102.7 | +125.3 | +131.1 |
| tt_n40C_1v80 | p4 | rise | same | -130.8 | -139.5 | -95.6 | -103.9 |
| tt_n40C_1v80 | p4 | rise | opposite | +23.4 | +31.3 | +114.3 | +110.6 |
| tt_n40C_1v80 | p4 | fall | same | -56.3 | -64.0 | -56.1 | -67.6 |
| tt_n40C_1v80 | p4 | fall | opposite | +20.3 | +37.5 | +42.2 | +51.8 |
| tt_n40C_1v80 | p5 | rise | same | -198.0 | -285.1 | -217.5 | -258.0 |
| tt_n40C_1v80 | p5 | rise | opposite | +86.6 | +124.0 | +429.2 | +427.2 |
| tt_n40C_1v80 | p5 | fall | same | -90.7 | -92.4 | -56.7 | -70.0 |
| tt_n40C_1v80 | p5 | fall | opposite | -17.1 | +351.4 | +38.5 | +45.4 |
| tt_n40C_1v80 | p6 | rise | same | +3.3 | -70.6 | -54.3 | -73.2 |
| tt_n40C_1v80 | p6 | rise | opposite | -1.9 | +48.9 | +117.2 | +121.7 |
| tt_n40C_1v80 | p6 | fall | same | -31.6 | -46.0 | -30.5 | -50.6 |
| tt_n40C_1v80 | p6 | fall | opposite | -43.2 | -72.9 | +6.9 | -2.1 |
| tt_025C_1v80 | p1 | rise | same | -167.7 | -179.2 | -130.5 | -148.6 |
| tt_025C_1v80 | p1 | rise | opposite | +33.2 | +44.7 | +183.4 | +178.9 |
| tt_025C_1v80 | p1 | fall | same | -90.0 | -90.7 | -57.6 | -55.7 |
| tt_025C_1v80 | p1 | fall | opposite | -46.6 | -40.1 | +46.5 | +53.7 |
| tt_025C_1v80 | p2 | rise | same | -539.7 | -543.5 | -512.9 | -592.5 |
| tt_025C_1v80 | p2 | rise | opposite | +237.4 | +240.1 | +727.6 | +717.9 |
| tt_025C_1v80 | p2 | fall | same | -226.2 | -226.6 | -202.3 | -237.8 |
| tt_025C_1v80 | p2 | fall | opposite | +120.6 | +134.6 | +245.5 | +251.1 |
| tt_025C_1v80 | p3 | rise | same | -307.5 | -337.2 | -261.1 | -312.2 |
| tt_025C_1v80 | p3 | rise | opposite | +103.9 | +119.8 | +407.9 | +391.9 |
| tt_025C_1v80 | p3 | fall | same | -323.2 | -324.7 | -235.5 | -180.4 |
| tt_025C_1v80 | p3 | fall | opposite | -95.8 | -60.8 | +146.0 | +151.7 |
| tt_025C_1v80 | p4 | rise | same | -124.8 | -132.3 | -89.3 | -95.0 |
| tt_025C_1v80 | p4 | rise | opposite | +11.8 | +20.8 | +102.3 | +99.7 |
| tt_025C_1v80 | p4 | fall | same | -81.9 | -88.5 | -72.8 | -73.5 |
| tt_025C_1v80 | p4 | fall | opposite | +14.9 | +28.2 | +55.5 | +57.4 |
| tt_025C_1v80 | p5 | rise | same | -199.7 | -264.7 | -195.3 | -227.9 |
| tt_025C_1v80 | p5 | rise | opposite | +82.4 | +130.0 | +386.5 | +384.1 |
| tt_025C_1v80 | p5 | fall | same | -110.6 | -111.9 | -66.5 | -82.8 |
| tt_025C_1v80 | p5 | fall | opposite | -46.9 | +293.9 | +51.1 | +59.7 |
| tt_025C_1v80 | p6 | rise | same | -13.1 | -68.7 | -48.4 | -65.6 |
| tt_025C_1v80 | p6 | rise | opposite | -21.8 | +32.5 | +96.7 | +104.0 |
| tt_025C_1v80 | p6 | fall | same | -48.9 | -58.2 | -34.8 | -52.3 |
| tt_025C_1v80 | p6 | fall | opposite | -52.5 | -75.5 | +10.2 | +3.6 |
| tt_100C_1v80 | p1 | rise | same | -152.9 | -161.3 | -115.5 | -131.8 |
| tt_100C_1v80 | p1 | rise | opposite | +34.2 | +47.5 | +166.4 | +161.0 |
| tt_100C_1v80 | p1 | fall | same | -96.9 | -97.9 | -61.7 | -62.5 |
| tt_100C_1v80 | p1 | fall | opposite | -43.3 | -27.8 | +57.2 | +62.9 |
| tt_100C_1v80 | p2 | rise | same | -496.7 | -499.1 | -466.5 | -534.3 |
| tt_100C_1v80 | p2 | rise | opposite | +245.8 | +249.1 | +668.8 | +655.4 |
| tt_100C_1v80 | p2 | fall | same | -262.7 | -262.8 | -233.6 | -264.8 |
| tt_100C_1v80 | p2 | fall | opposite | +140.6 | +150.9 | +289.8 | +288.7 |
| tt_100C_1v80 | p3 | rise | same | -311.6 | -331.4 | -246.9 | -284.5 |
| tt_100C_1v80 | p3 | rise | opposite | +100.9 | +120.2 | +376.4 | +358.0 |
| tt_100C_1v80 | p3 | fall | same | -331.4 | -333.0 | -232.5 | -202.1 |
| tt_100C_1v80 | p3 | fall | opposite | -83.5 | -40.3 | +168.3 | +172.4 |
| tt_100C_1v80 | p4 | rise | same | -124.8 | -131.0 | -85.7 | -88.3 |
| tt_100C_1v80 | p4 | rise | opposite | +5.4 | +15.4 | +93.8 | +91.2 |
| tt_100C_1v80 | p4 | fall | same | -109.9 | -115.4 | -90.2 | -80.4 |
| tt_100C_1v80 | p4 | fall | opposite | -1.3 | +9.0 | +67.1 | +63.1 |
| tt_100C_1v80 | p5 | rise | same | -201.6 | -247.9 | -175.9 | -203.8 |
| tt_100C_1v80 | p5 | rise | opposite | +68.9 | +130.5 | +345.8 | +345.3 |
| tt_100C_1v80 | p5 | fall | same | -134.9 | -135.7 | -77.7 | -95.1 |
| tt_100C_1v80 | p5 | fall | opposite | -67.0 | +245.7 | +68.4 | +79.4 |
| tt_100C_1v80 | p6 | rise | same | -28.2 | -68.8 | -44.4 | -59.9 |
| tt_100C_1v80 | p6 | rise | opposite | -34.1 | +26.4 | +79.1 | +89.4 |
| tt_100C_1v80 | p6 | fall | same | -59.4 | -66.3 | -37.0 | -52.6 |
| tt_100C_1v80 | p6 | fall | opposite | -33.9 | +160.0 | +14.2 | +11.6 |
| tt_125C_1v80 | p1 | rise | same | -147.5 | -155.2 | -111.1 | -127.3 |
| tt_125C_1v80 | p1 | rise | opposite | +33.8 | +47.6 | +161.8 | +156.0 |
| tt_125C_1v80 | p1 | fall | same | -99.3 | -100.5 | -63.2 | -64.7 |
| tt_125C_1v80 | p1 | fall | opposite | -42.0 | -24.0 | +60.4 | +65.8 |
| tt_125C_1v80 | p2 | rise | same | -486.7 | -488.7 | -455.0 | -519.9 |
| tt_125C_1v80 | p2 | rise | opposite | +247.6 | +251.0 | +653.4 | +639.6 |
| tt_125C_1v80 | p2 | fall | same | -274.9 | -274.9 | -243.6 | -273.0 |
| tt_125C_1v80 | p2 | fall | opposite | +144.6 | +154.2 | +303.0 | +300.8 |
| tt_125C_1v80 | p3 | rise | same | -311.9 | -329.6 | -243.2 | -277.6 |
| tt_125C_1v80 | p3 | rise | opposite | +94.3 | +114.9 | +366.8 | +349.4 |
| tt_125C_1v80 | p3 | fall | same | -335.4 | -337.0 | -232.4 | -207.5 |
| tt_125C_1v80 | p3 | fall | opposite | -85.4 | -43.7 | +175.6 | +178.8 |
| tt_125C_1v80 | p4 | rise | same | -118.2 | -125.0 | -83.8 | -86.7 |
| tt_125C_1v80 | p4 | rise | opposite | +1.6 | +11.9 | +91.3 | +89.0 |
| tt_125C_1v80 | p4 | fall | same | -118.2 | -123.4 | -94.6 | -82.2 |
| tt_125C_1v80 | p4 | fall | opposite | -4.3 | +5.5 | +69.2 | +64.8 |
| tt_125C_1v80 | p5 | rise | same | -201.2 | -243.1 | -170.5 | -197.7 |
| tt_125C_1v80 | p5 | rise | opposite | +68.4 | +134.8 | +334.0 | +333.8 |
| tt_125C_1v80 | p5 | fall | same | -143.2 | -143.8 | -81.2 | -98.8 |
| tt_125C_1v80 | p5 | fall | opposite | -75.5 | +226.6 | +74.7 | +86.0 |
| tt_125C_1v80 | p6 | rise | same | -36.1 | -70.8 | -43.8 | -58.8 |
| tt_125C_1v80 | p6 | rise | opposite | -36.6 | +27.2 | +74.6 | +85.9 |
| tt_125C_1v80 | p6 | fall | same | -61.8 | -68.4 | -37.6 | -52.6 |
| tt_125C_1v80 | p6 | fall | opposite | -35.7 | +153.6 | +15.8 | +14.3 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | same | -142.4 | -149.6 | -107.1 | -123.3 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | opposite | +33.2 | +47.6 | +157.5 | +151.6 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | same | -101.6 | -103.0 | -64.6 | -66.7 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | opposite | -42.3 | -23.5 | +63.7 | +68.6 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | same | -477.4 | -479.1 | -444.7 | -507.5 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | opposite | +251.9 | +255.5 | +640.9 | +626.1 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | same | -286.9 | -286.9 | -253.5 | -280.8 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | opposite | +147.6 | +156.8 | +315.7 | +312.5 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | same | -311.7 | -327.8 | -240.1 | -271.9 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | opposite | +88.1 | +110.0 | +358.3 | +341.7 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | same | -346.5 | -347.9 | -233.3 | -212.1 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | opposite | -86.5 | -45.8 | +182.5 | +184.9 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | same | -121.9 | -128.0 | -83.6 | -85.7 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | opposite | +7.3 | +17.9 | +90.9 | +87.0 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | same | -125.4 | -130.4 | -98.0 | -83.4 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | opposite | -7.7 | +1.7 | +71.0 | +66.5 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | same | -201.7 | -239.4 | -165.7 | -192.8 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | opposite | +61.7 | +133.3 | +321.9 | +323.1 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | same | -149.2 | -149.7 | -84.3 | -102.2 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | opposite | -80.6 | +208.9 | +81.1 | +92.8 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | same | -39.2 | -71.2 | -43.2 | -58.0 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | opposite | -37.7 | +30.5 | +70.6 | +83.0 |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | same | -66.0 | -71.5 | -38.4 | -52.5 |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | opposite | -39.1 | +146.4 | +17.5 | +17.0 |

### Glitch

The signed peak at the receiver input, from the held level, with the aggressor's edge at its line's near end.

| corner | path | held high (mV) | aggressor fall (ps) | held low (mV) | aggressor rise (ps) |
|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | -645.9 | 42.9 | +145.5 | 119.1 |
| tt_n40C_1v80 | p2 | -990.8 | 45.4 | +539.1 | 92.5 |
| tt_n40C_1v80 | p3 | -704.6 | 67.9 | +162.6 | 254.6 |
| tt_n40C_1v80 | p4 | -483.4 | 43.8 | +134.2 | 77.2 |
| tt_n40C_1v80 | p5 | -664.9 | 95.7 | +114.4 | 402.5 |
| tt_n40C_1v80 | p6 | -467.7 | 87.0 | +114.2 | 253.8 |
| tt_025C_1v80 | p1 | -602.0 | 46.6 | +187.9 | 110.2 |
| tt_025C_1v80 | p2 | -956.8 | 48.2 | +620.2 | 82.2 |
| tt_025C_1v80 | p3 | -662.4 | 76.1 | +211.8 | 232.4 |
| tt_025C_1v80 | p4 | -457.5 | 46.0 | +170.2 | 72.5 |
| tt_025C_1v80 | p5 | -608.5 | 110.4 | +152.9 | 372.7 |
| tt_025C_1v80 | p6 | -448.6 | 94.8 | +152.8 | 236.8 |
| tt_100C_1v80 | p1 | -561.2 | 51.2 | +234.7 | 103.4 |
| tt_100C_1v80 | p2 | -918.8 | 52.2 | +680.0 | 76.6 |
| tt_100C_1v80 | p3 | -619.6 | 86.7 | +265.6 | 213.9 |
| tt_100C_1v80 | p4 | -431.7 | 48.9 | +206.6 | 69.7 |
| tt_100C_1v80 | p5 | -560.1 | 129.0 | +198.3 | 348.2 |
| tt_100C_1v80 | p6 | -432.6 | 105.6 | +197.0 | 223.2 |
| tt_125C_1v80 | p1 | -548.1 | 53.0 | +248.6 | 102.0 |
| tt_125C_1v80 | p2 | -908.1 | 53.2 | +693.8 | 75.6 |
| tt_125C_1v80 | p3 | -607.0 | 90.4 | +281.8 | 208.8 |
| tt_125C_1v80 | p4 | -423.5 | 50.2 | +217.0 | 69.3 |
| tt_125C_1v80 | p5 | -546.8 | 135.4 | +213.0 | 341.8 |
| tt_125C_1v80 | p6 | -428.3 | 109.5 | +211.0 | 219.8 |
| tt_150C_1v80 (extrapolates the device models) | p1 | -537.5 | 54.6 | +261.5 | 100.5 |
| tt_150C_1v80 (extrapolates the device models) | p2 | -898.3 | 54.5 | +706.2 | 74.9 |
| tt_150C_1v80 (extrapolates the device models) | p3 | -595.2 | 94.0 | +296.8 | 204.4 |
| tt_150C_1v80 (extrapolates the device models) | p4 | -415.9 | 51.5 | +226.5 | 69.0 |
| tt_150C_1v80 (extrapolates the device models) | p5 | -534.6 | 142.2 | +227.2 | 336.1 |
| tt_150C_1v80 (extrapolates the device models) | p6 | -424.3 | 113.4 | +224.4 | 216.8 |

### Directions, limits and crossings

Runs of each search whose coupled edge crossed 50% at the receiver input more than once. The opposite-switching delay takes the last crossing in the final direction and same switching the first.

| corner | path | direction errors | searches at their limit | searches at a window edge | several crossings, rise opposite | several crossings, fall opposite |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | 0 | 0 | 0 | 9, from +35.4 to +206.8 ps | none |
| tt_n40C_1v80 | p2 | 0 | 0 | 0 | 19, from +58.0 to +1329.3 ps | 12, from +72.5 to +112.1 ps |
| tt_n40C_1v80 | p3 | 0 | 0 | 0 | 14, from +89.6 to +468.7 ps | none |
| tt_n40C_1v80 | p4 | 0 | 0 | 0 | 3, from +35.7 to +81.0 ps | none |
| tt_n40C_1v80 | p5 | 0 | 0 | 0 | 14, from +73.0 to +387.3 ps | none |
| tt_n40C_1v80 | p6 | 0 | 0 | 0 | none | none |
| tt_025C_1v80 | p1 | 0 | 0 | 0 | 3, from +49.5 to +106.7 ps | none |
| tt_025C_1v80 | p2 | 0 | 0 | 0 | 19, from +62.7 to +1241.4 ps | 13, from +87.5 to +163.1 ps |
| tt_025C_1v80 | p3 | 0 | 0 | 0 | 13, from +87.7 to +240.3 ps | none |
| tt_025C_1v80 | p4 | 0 | 0 | 0 | 1, from +45.9 to +45.9 ps | none |
| tt_025C_1v80 | p5 | 0 | 0 | 0 | 12, from +76.4 to +203.5 ps | none |
| tt_025C_1v80 | p6 | 0 | 0 | 0 | none | none |
| tt_100C_1v80 | p1 | 0 | 0 | 0 | 3, from +49.9 to +103.5 ps | none |
| tt_100C_1v80 | p2 | 0 | 0 | 0 | 19, from +67.2 to +1175.4 ps | 14, from +72.0 to +161.2 ps |
| tt_100C_1v80 | p3 | 0 | 0 | 0 | 13, from +74.4 to +231.7 ps | none |
| tt_100C_1v80 | p4 | 0 | 0 | 0 | none | none |
| tt_100C_1v80 | p5 | 0 | 0 | 0 | 5, from +75.1 to +202.8 ps | none |
| tt_100C_1v80 | p6 | 0 | 0 | 0 | none | none |
| tt_125C_1v80 | p1 | 0 | 0 | 0 | 2, from +64.8 to +102.9 ps | none |
| tt_125C_1v80 | p2 | 0 | 0 | 0 | 19, from +67.9 to +1158.0 ps | 15, from +76.7 to +264.0 ps |
| tt_125C_1v80 | p3 | 0 | 0 | 0 | 13, from +74.7 to +229.8 ps | none |
| tt_125C_1v80 | p4 | 0 | 0 | 0 | none | none |
| tt_125C_1v80 | p5 | 0 | 0 | 0 | 3, from +83.7 to +203.3 ps | none |
| tt_125C_1v80 | p6 | 0 | 0 | 0 | none | none |
| tt_150C_1v80 (extrapolates the device models) | p1 | 0 | 0 | 0 | 2, from +64.9 to +102.5 ps | none |
| tt_150C_1v80 (extrapolates the device models) | p2 | 0 | 0 | 0 | 19, from +68.1 to +1142.5 ps | 15, from +81.5 to +277.8 ps |
| tt_150C_1v80 (extrapolates the device models) | p3 | 0 | 0 | 0 | 13, from +75.0 to +228.4 ps | none |
| tt_150C_1v80 (extrapolates the device models) | p4 | 0 | 0 | 0 | none | none |
| tt_150C_1v80 (extrapolates the device models) | p5 | 0 | 0 | 0 | 2, from +85.6 to +130.8 ps | none |
| tt_150C_1v80 (extrapolates the device models) | p6 | 0 | 0 | 0 | none | none |

### Path delays

Delays from the path input to its output in ps. STA runs at Miller 0, 1 and 2 without the SDF, and at Miller 1 with the SDF, whose min times same switching and whose max times opposite switching. Errors are of the SPICE delay.

| corner | path | victim | SPICE quiet | STA M0 | STA M1 | STA M2 | quiet error | SPICE same | STA M1 + SDF min | same error | SPICE opposite | STA M1 + SDF max | opposite error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | fall | 1561.1 | 1523.7 | 1565.7 | 1608.7 | +0.29% | 1511.9 | 1502.1 | -0.65% | 1606.1 | 1610.9 | +0.30% |
| tt_n40C_1v80 | p1 | rise | 1232.2 | 1109.7 | 1247.4 | 1376.0 | +1.23% | 1063.1 | 1068.5 | +0.51% | 1432.4 | 1447.4 | +1.04% |
| tt_n40C_1v80 | p2 | rise | 2143.8 | 1682.1 | 2161.0 | 2597.9 | +0.80% | 1475.8 | 1480.7 | +0.33% | 2938.5 | 2954.8 | +0.55% |
| tt_n40C_1v80 | p2 | fall | 1325.2 | 1117.1 | 1298.0 | 1479.1 | -2.05% | 1109.5 | 1079.8 | -2.68% | 1543.3 | 1515.5 | -1.80% |
| tt_n40C_1v80 | p3 | fall | 1704.2 | 1595.1 | 1724.1 | 1844.9 | +1.17% | 1547.2 | 1551.6 | +0.29% | 1836.1 | 1855.2 | +1.04% |
| tt_n40C_1v80 | p3 | rise | 1483.3 | 1222.7 | 1495.5 | 1754.7 | +0.82% | 1136.5 | 1142.6 | +0.53% | 1916.4 | 1928.0 | +0.61% |
| tt_n40C_1v80 | p4 | fall | 1584.3 | 1534.4 | 1587.1 | 1630.6 | +0.18% | 1516.7 | 1504.4 | -0.81% | 1637.0 | 1639.0 | +0.12% |
| tt_n40C_1v80 | p4 | rise | 1174.0 | 1094.3 | 1169.4 | 1237.4 | -0.39% | 1070.0 | 1060.1 | -0.93% | 1284.9 | 1280.0 | -0.38% |
| tt_n40C_1v80 | p5 | rise | 1801.0 | 1614.6 | 1854.4 | 2077.1 | +2.97% | 1542.7 | 1581.9 | +2.54% | 2228.0 | 2281.7 | +2.41% |
| tt_n40C_1v80 | p5 | fall | 1172.4 | 1100.0 | 1193.9 | 1286.9 | +1.84% | 1101.9 | 1116.8 | +1.36% | 1217.8 | 1239.3 | +1.77% |
| tt_n40C_1v80 | p6 | rise | 1611.8 | 1545.9 | 1634.2 | 1712.8 | +1.39% | 1538.2 | 1546.4 | +0.54% | 1733.5 | 1755.8 | +1.29% |
| tt_n40C_1v80 | p6 | fall | 1144.5 | 1085.5 | 1136.8 | 1183.4 | -0.67% | 1093.6 | 1079.5 | -1.29% | 1142.4 | 1134.6 | -0.69% |
| tt_025C_1v80 | p1 | fall | 1503.6 | 1455.0 | 1501.9 | 1550.8 | -0.11% | 1448.5 | 1433.2 | -1.06% | 1557.9 | 1555.6 | -0.14% |
| tt_025C_1v80 | p1 | rise | 1221.2 | 1107.6 | 1232.9 | 1347.7 | +0.96% | 1072.5 | 1074.2 | +0.15% | 1400.4 | 1411.8 | +0.82% |
| tt_025C_1v80 | p2 | rise | 2010.3 | 1594.4 | 2021.3 | 2406.9 | +0.54% | 1416.5 | 1417.0 | +0.04% | 2728.6 | 2739.2 | +0.39% |
| tt_025C_1v80 | p2 | fall | 1351.2 | 1127.2 | 1327.2 | 1523.3 | -1.78% | 1109.1 | 1082.1 | -2.44% | 1602.4 | 1578.2 | -1.51% |
| tt_025C_1v80 | p3 | fall | 1652.5 | 1529.9 | 1664.2 | 1789.4 | +0.71% | 1472.1 | 1470.0 | -0.14% | 1804.9 | 1815.9 | +0.61% |
| tt_025C_1v80 | p3 | rise | 1446.6 | 1210.0 | 1455.7 | 1688.6 | +0.63% | 1134.2 | 1136.9 | +0.24% | 1838.3 | 1847.7 | +0.51% |
| tt_025C_1v80 | p4 | fall | 1526.1 | 1466.3 | 1521.6 | 1567.0 | -0.30% | 1452.4 | 1434.2 | -1.26% | 1583.6 | 1579.0 | -0.30% |
| tt_025C_1v80 | p4 | rise | 1171.1 | 1094.8 | 1163.4 | 1225.0 | -0.66% | 1076.1 | 1062.0 | -1.31% | 1271.1 | 1263.0 | -0.63% |
| tt_025C_1v80 | p5 | rise | 1703.5 | 1536.1 | 1751.7 | 1948.0 | +2.83% | 1476.2 | 1511.0 | +2.36% | 2088.1 | 2135.8 | +2.29% |
| tt_025C_1v80 | p5 | fall | 1190.5 | 1107.9 | 1213.3 | 1314.4 | +1.92% | 1107.1 | 1123.0 | +1.43% | 1249.7 | 1273.1 | +1.87% |
| tt_025C_1v80 | p6 | rise | 1540.5 | 1474.8 | 1557.6 | 1630.6 | +1.11% | 1474.2 | 1479.0 | +0.32% | 1644.6 | 1661.6 | +1.04% |
| tt_025C_1v80 | p6 | fall | 1153.6 | 1090.9 | 1147.5 | 1198.9 | -0.52% | 1101.0 | 1088.0 | -1.18% | 1157.3 | 1151.1 | -0.54% |
| tt_100C_1v80 | p1 | fall | 1463.0 | 1404.6 | 1457.6 | 1512.0 | -0.37% | 1400.4 | 1381.5 | -1.35% | 1526.0 | 1520.5 | -0.36% |
| tt_100C_1v80 | p1 | rise | 1218.7 | 1112.3 | 1227.0 | 1330.5 | +0.68% | 1087.0 | 1085.5 | -0.14% | 1379.7 | 1388.0 | +0.60% |
| tt_100C_1v80 | p2 | rise | 1908.0 | 1527.3 | 1912.9 | 2264.7 | +0.26% | 1371.5 | 1368.5 | -0.22% | 2563.7 | 2568.3 | +0.18% |
| tt_100C_1v80 | p2 | fall | 1378.7 | 1143.7 | 1360.7 | 1565.4 | -1.31% | 1108.9 | 1088.7 | -1.83% | 1667.3 | 1649.4 | -1.08% |
| tt_100C_1v80 | p3 | fall | 1614.4 | 1481.6 | 1620.2 | 1749.0 | +0.36% | 1412.2 | 1404.4 | -0.55% | 1786.8 | 1792.6 | +0.32% |
| tt_100C_1v80 | p3 | rise | 1421.7 | 1206.4 | 1429.4 | 1638.2 | +0.55% | 1137.2 | 1138.3 | +0.10% | 1779.9 | 1787.5 | +0.42% |
| tt_100C_1v80 | p4 | fall | 1481.3 | 1415.7 | 1472.7 | 1520.0 | -0.58% | 1400.9 | 1378.1 | -1.62% | 1544.5 | 1535.8 | -0.56% |
| tt_100C_1v80 | p4 | rise | 1175.0 | 1102.0 | 1165.2 | 1221.7 | -0.83% | 1086.4 | 1070.1 | -1.50% | 1266.1 | 1256.4 | -0.76% |
| tt_100C_1v80 | p5 | rise | 1631.2 | 1477.3 | 1673.7 | 1851.8 | +2.61% | 1427.9 | 1457.1 | +2.05% | 1976.5 | 2019.0 | +2.15% |
| tt_100C_1v80 | p5 | fall | 1211.9 | 1122.1 | 1239.1 | 1345.4 | +2.25% | 1116.3 | 1136.3 | +1.79% | 1290.5 | 1318.5 | +2.16% |
| tt_100C_1v80 | p6 | rise | 1488.3 | 1422.6 | 1501.5 | 1570.2 | +0.89% | 1427.5 | 1428.6 | +0.08% | 1578.0 | 1590.9 | +0.82% |
| tt_100C_1v80 | p6 | fall | 1166.3 | 1102.7 | 1164.3 | 1219.6 | -0.17% | 1113.2 | 1104.4 | -0.79% | 1178.2 | 1175.9 | -0.19% |
| tt_125C_1v80 | p1 | fall | 1453.2 | 1392.3 | 1447.2 | 1503.1 | -0.41% | 1388.5 | 1369.4 | -1.38% | 1519.0 | 1513.0 | -0.40% |
| tt_125C_1v80 | p1 | rise | 1218.4 | 1113.5 | 1225.4 | 1326.1 | +0.57% | 1091.0 | 1088.7 | -0.21% | 1374.5 | 1381.4 | +0.50% |
| tt_125C_1v80 | p2 | rise | 1882.8 | 1510.7 | 1886.8 | 2231.1 | +0.21% | 1360.7 | 1357.2 | -0.25% | 2522.7 | 2526.4 | +0.14% |
| tt_125C_1v80 | p2 | fall | 1386.0 | 1148.2 | 1369.8 | 1576.7 | -1.17% | 1108.0 | 1089.8 | -1.64% | 1686.5 | 1670.6 | -0.95% |
| tt_125C_1v80 | p3 | fall | 1604.2 | 1469.4 | 1609.2 | 1738.3 | +0.31% | 1396.6 | 1388.7 | -0.57% | 1783.1 | 1787.9 | +0.27% |
| tt_125C_1v80 | p3 | rise | 1415.9 | 1205.7 | 1423.1 | 1625.8 | +0.51% | 1138.0 | 1138.8 | +0.07% | 1765.2 | 1772.5 | +0.42% |
| tt_125C_1v80 | p4 | fall | 1469.7 | 1402.9 | 1460.1 | 1507.7 | -0.66% | 1387.5 | 1364.3 | -1.67% | 1534.5 | 1524.9 | -0.63% |
| tt_125C_1v80 | p4 | rise | 1176.3 | 1103.9 | 1165.9 | 1221.0 | -0.89% | 1089.2 | 1072.3 | -1.55% | 1265.2 | 1254.9 | -0.82% |
| tt_125C_1v80 | p5 | rise | 1613.7 | 1462.5 | 1653.7 | 1828.5 | +2.48% | 1416.4 | 1443.8 | +1.94% | 1947.6 | 1987.6 | +2.05% |
| tt_125C_1v80 | p5 | fall | 1217.8 | 1126.1 | 1245.5 | 1353.7 | +2.27% | 1118.7 | 1139.2 | +1.83% | 1303.2 | 1331.5 | +2.17% |
| tt_125C_1v80 | p6 | rise | 1475.8 | 1409.3 | 1487.9 | 1555.9 | +0.82% | 1416.0 | 1416.6 | +0.04% | 1562.1 | 1573.8 | +0.75% |
| tt_125C_1v80 | p6 | fall | 1169.7 | 1105.9 | 1168.5 | 1224.1 | -0.11% | 1116.5 | 1108.6 | -0.71% | 1184.2 | 1182.8 | -0.12% |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | 1445.1 | 1382.3 | 1439.0 | 1496.4 | -0.42% | 1378.3 | 1359.5 | -1.36% | 1513.7 | 1507.6 | -0.40% |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | 1218.3 | 1115.4 | 1224.7 | 1323.0 | +0.53% | 1095.0 | 1092.4 | -0.24% | 1369.8 | 1376.3 | +0.47% |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | 1861.7 | 1497.0 | 1865.1 | 2203.3 | +0.18% | 1351.7 | 1348.4 | -0.24% | 2487.9 | 2491.2 | +0.13% |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | 1392.3 | 1153.2 | 1379.0 | 1587.7 | -0.96% | 1106.6 | 1091.4 | -1.38% | 1704.7 | 1691.4 | -0.78% |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | 1595.4 | 1459.1 | 1599.7 | 1729.4 | +0.27% | 1383.3 | 1375.3 | -0.58% | 1780.4 | 1784.6 | +0.23% |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | 1410.7 | 1206.0 | 1418.4 | 1615.8 | +0.54% | 1138.8 | 1140.0 | +0.10% | 1752.5 | 1760.0 | +0.43% |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | 1459.5 | 1392.4 | 1449.5 | 1497.1 | -0.69% | 1376.0 | 1353.1 | -1.67% | 1526.0 | 1515.9 | -0.66% |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | 1177.6 | 1106.5 | 1167.4 | 1221.5 | -0.86% | 1091.7 | 1075.1 | -1.52% | 1264.7 | 1254.4 | -0.82% |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | 1599.2 | 1450.4 | 1637.8 | 1809.9 | +2.41% | 1407.0 | 1433.3 | +1.87% | 1922.4 | 1960.9 | +2.00% |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | 1223.2 | 1130.8 | 1251.9 | 1362.2 | +2.34% | 1121.0 | 1142.6 | +1.92% | 1315.5 | 1344.7 | +2.22% |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | 1465.6 | 1399.8 | 1476.9 | 1544.9 | +0.77% | 1406.6 | 1406.8 | +0.02% | 1549.0 | 1559.8 | +0.70% |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | 1172.6 | 1109.5 | 1173.8 | 1230.3 | +0.10% | 1119.5 | 1114.4 | -0.46% | 1189.9 | 1190.8 | +0.08% |

### Deltas per victim arc class

The SDF delta is the net bench's worst delta, and the path delta is the SPICE path delay at the skew that the search on the whole path chose, less the quiet path delay. The share is of 5% of the path delta or 3 ps, whichever is larger.

| corner | path | class (cell, arc, victim edge, switching) | SDF delta (ps) | path delta (ps) | share |
|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -49.08 | -49.18 | 0.035 |
| tt_n40C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +45.18 | +44.95 | 0.076 |
| tt_n40C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -168.82 | -169.10 | 0.032 |
| tt_n40C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +200.01 | +200.25 | 0.024 |
| tt_n40C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, same | -666.90 | -668.02 | 0.034 |
| tt_n40C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, opposite | +793.75 | +794.72 | 0.024 |
| tt_n40C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, same | -211.35 | -215.61 | 0.395 |
| tt_n40C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, opposite | +217.46 | +218.12 | 0.061 |
| tt_n40C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, same | -157.19 | -157.06 | 0.017 |
| tt_n40C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, opposite | +131.07 | +131.89 | 0.123 |
| tt_n40C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, same | -346.73 | -346.78 | 0.003 |
| tt_n40C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, opposite | +432.46 | +433.10 | 0.030 |
| tt_n40C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, same | -67.64 | -67.58 | 0.019 |
| tt_n40C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, opposite | +51.81 | +52.64 | 0.279 |
| tt_n40C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, same | -103.95 | -103.97 | 0.004 |
| tt_n40C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, opposite | +110.58 | +110.88 | 0.055 |
| tt_n40C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, same | -258.03 | -258.31 | 0.022 |
| tt_n40C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, opposite | +427.23 | +427.06 | 0.008 |
| tt_n40C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, same | -70.02 | -70.53 | 0.144 |
| tt_n40C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, opposite | +45.38 | +45.37 | 0.003 |
| tt_n40C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, same | -73.15 | -73.63 | 0.131 |
| tt_n40C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, opposite | +121.66 | +121.67 | 0.002 |
| tt_n40C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, same | -50.64 | -50.90 | 0.087 |
| tt_n40C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, opposite | -2.15 | -2.02 | 0.042 |
| tt_025C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -55.70 | -55.13 | 0.189 |
| tt_025C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +53.71 | +54.25 | 0.178 |
| tt_025C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -148.60 | -148.66 | 0.008 |
| tt_025C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +178.88 | +179.18 | 0.034 |
| tt_025C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, same | -592.45 | -593.89 | 0.048 |
| tt_025C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, opposite | +717.87 | +718.23 | 0.010 |
| tt_025C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, same | -237.79 | -242.05 | 0.352 |
| tt_025C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, opposite | +251.06 | +251.22 | 0.012 |
| tt_025C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, same | -180.44 | -180.41 | 0.003 |
| tt_025C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, opposite | +151.74 | +152.35 | 0.080 |
| tt_025C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, same | -312.17 | -312.46 | 0.019 |
| tt_025C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, opposite | +391.93 | +391.64 | 0.015 |
| tt_025C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, same | -73.48 | -73.70 | 0.057 |
| tt_025C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, opposite | +57.40 | +57.51 | 0.039 |
| tt_025C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, same | -94.97 | -95.01 | 0.009 |
| tt_025C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, opposite | +99.67 | +99.98 | 0.062 |
| tt_025C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, same | -227.86 | -227.38 | 0.043 |
| tt_025C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, opposite | +384.11 | +384.52 | 0.021 |
| tt_025C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, same | -82.79 | -83.36 | 0.137 |
| tt_025C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, opposite | +59.74 | +59.27 | 0.155 |
| tt_025C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, same | -65.59 | -66.23 | 0.192 |
| tt_025C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, opposite | +104.02 | +104.08 | 0.011 |
| tt_025C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, same | -52.25 | -52.53 | 0.092 |
| tt_025C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, opposite | +3.55 | +3.79 | 0.080 |
| tt_100C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -62.55 | -62.54 | 0.003 |
| tt_100C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +62.91 | +63.04 | 0.039 |
| tt_100C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -131.75 | -131.70 | 0.008 |
| tt_100C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +160.95 | +161.00 | 0.005 |
| tt_100C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, same | -534.26 | -536.51 | 0.084 |
| tt_100C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, opposite | +655.42 | +655.66 | 0.007 |
| tt_100C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, same | -264.79 | -269.74 | 0.367 |
| tt_100C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, opposite | +288.72 | +288.63 | 0.006 |
| tt_100C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, same | -202.11 | -202.12 | 0.001 |
| tt_100C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, opposite | +172.42 | +172.48 | 0.008 |
| tt_100C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, same | -284.48 | -284.44 | 0.003 |
| tt_100C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, opposite | +358.04 | +358.25 | 0.012 |
| tt_100C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, same | -80.38 | -80.43 | 0.013 |
| tt_100C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, opposite | +63.12 | +63.16 | 0.013 |
| tt_100C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, same | -88.28 | -88.64 | 0.082 |
| tt_100C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, opposite | +91.17 | +91.05 | 0.027 |
| tt_100C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, same | -203.83 | -203.26 | 0.056 |
| tt_100C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, opposite | +345.25 | +345.32 | 0.004 |
| tt_100C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, same | -95.06 | -95.57 | 0.107 |
| tt_100C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, opposite | +79.37 | +78.65 | 0.184 |
| tt_100C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, same | -59.90 | -60.81 | 0.298 |
| tt_100C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, opposite | +89.42 | +89.76 | 0.076 |
| tt_100C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, same | -52.56 | -53.09 | 0.177 |
| tt_100C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, opposite | +11.58 | +11.84 | 0.087 |
| tt_125C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -64.65 | -64.65 | 0.001 |
| tt_125C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +65.79 | +65.84 | 0.017 |
| tt_125C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -127.30 | -127.40 | 0.016 |
| tt_125C_1v80 | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +156.03 | +156.09 | 0.008 |
| tt_125C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, same | -519.90 | -522.13 | 0.085 |
| tt_125C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, opposite | +639.62 | +639.92 | 0.009 |
| tt_125C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, same | -273.00 | -277.99 | 0.359 |
| tt_125C_1v80 | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, opposite | +300.76 | +300.56 | 0.013 |
| tt_125C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, same | -207.53 | -207.58 | 0.005 |
| tt_125C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, opposite | +178.76 | +178.91 | 0.016 |
| tt_125C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, same | -277.61 | -277.83 | 0.016 |
| tt_125C_1v80 | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, opposite | +349.39 | +349.31 | 0.005 |
| tt_125C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, same | -82.15 | -82.17 | 0.006 |
| tt_125C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, fall, opposite | +64.79 | +64.81 | 0.006 |
| tt_125C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, same | -86.73 | -87.15 | 0.097 |
| tt_125C_1v80 | p4 | sky130_fd_sc_hd__fa_2 A, rise, opposite | +88.99 | +88.91 | 0.017 |
| tt_125C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, same | -197.70 | -197.29 | 0.041 |
| tt_125C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, opposite | +333.84 | +333.86 | 0.001 |
| tt_125C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, same | -98.77 | -99.10 | 0.067 |
| tt_125C_1v80 | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, opposite | +86.03 | +85.38 | 0.153 |
| tt_125C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, same | -58.80 | -59.79 | 0.331 |
| tt_125C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, rise, opposite | +85.89 | +86.23 | 0.079 |
| tt_125C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, same | -52.65 | -53.18 | 0.178 |
| tt_125C_1v80 | p6 | sky130_fd_sc_hd__buf_8 A, fall, opposite | +14.28 | +14.52 | 0.078 |
| tt_150C_1v80 (extrapolates the device models) | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, same | -66.68 | -66.77 | 0.027 |
| tt_150C_1v80 (extrapolates the device models) | p1 | sky130_fd_sc_hd__a21oi_2 A1, fall, opposite | +68.56 | +68.59 | 0.010 |
| tt_150C_1v80 (extrapolates the device models) | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, same | -123.29 | -123.25 | 0.007 |
| tt_150C_1v80 (extrapolates the device models) | p1 | sky130_fd_sc_hd__a21oi_2 A1, rise, opposite | +151.60 | +151.56 | 0.004 |
| tt_150C_1v80 (extrapolates the device models) | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, same | -507.50 | -510.04 | 0.099 |
| tt_150C_1v80 (extrapolates the device models) | p2 | sky130_fd_sc_hd__mux2i_1 A0, rise, opposite | +626.06 | +626.19 | 0.004 |
| tt_150C_1v80 (extrapolates the device models) | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, same | -280.79 | -285.65 | 0.340 |
| tt_150C_1v80 (extrapolates the device models) | p2 | sky130_fd_sc_hd__mux2i_1 A0, fall, opposite | +312.46 | +312.38 | 0.005 |
| tt_150C_1v80 (extrapolates the device models) | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, same | -212.09 | -212.17 | 0.008 |
| tt_150C_1v80 (extrapolates the device models) | p3 | sky130_fd_sc_hd__xnor3_1 A, fall, opposite | +184.90 | +184.99 | 0.010 |
| tt_150C_1v80 (extrapolates the device models) | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, same | -271.94 | -271.96 | 0.001 |
| tt_150C_1v80 (extrapolates the device models) | p3 | sky130_fd_sc_hd__xnor3_1 A, rise, opposite | +341.66 | +341.77 | 0.006 |
| tt_150C_1v80 (extrapolates the device models) | p4 | sky130_fd_sc_hd__fa_2 A, fall, same | -83.39 | -83.49 | 0.024 |
| tt_150C_1v80 (extrapolates the device models) | p4 | sky130_fd_sc_hd__fa_2 A, fall, opposite | +66.46 | +66.47 | 0.004 |
| tt_150C_1v80 (extrapolates the device models) | p4 | sky130_fd_sc_hd__fa_2 A, rise, same | -85.66 | -85.88 | 0.050 |
| tt_150C_1v80 (extrapolates the device models) | p4 | sky130_fd_sc_hd__fa_2 A, rise, opposite | +86.97 | +87.14 | 0.039 |
| tt_150C_1v80 (extrapolates the device models) | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, same | -192.77 | -192.16 | 0.063 |
| tt_150C_1v80 (extrapolates the device models) | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, rise, opposite | +323.09 | +323.28 | 0.012 |
| tt_150C_1v80 (extrapolates the device models) | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, same | -102.16 | -102.26 | 0.021 |
| tt_150C_1v80 (extrapolates the device models) | p5 | sky130_fd_sc_hd__o2bb2ai_4 B1, fall, opposite | +92.80 | +92.22 | 0.127 |
| tt_150C_1v80 (extrapolates the device models) | p6 | sky130_fd_sc_hd__buf_8 A, rise, same | -58.03 | -59.02 | 0.332 |
| tt_150C_1v80 (extrapolates the device models) | p6 | sky130_fd_sc_hd__buf_8 A, rise, opposite | +82.96 | +83.38 | 0.102 |
| tt_150C_1v80 (extrapolates the device models) | p6 | sky130_fd_sc_hd__buf_8 A, fall, same | -52.49 | -53.04 | 0.186 |
| tt_150C_1v80 (extrapolates the device models) | p6 | sky130_fd_sc_hd__buf_8 A, fall, opposite | +17.03 | +17.29 | 0.086 |

### Error histograms

The errors of STA against ngspice over every path, victim edge and condition (quiet at Miller 1, opposite switching with the SDF max and same switching with the SDF min) are counted in percent of the SPICE path delay, and the SDF deltas of every victim arc class as the share of their limit given above. The bins are fixed, so corners and runs compare. A value exactly on an edge is counted in the bin nearer zero, and zero in the bin above it, which keeps a value at its limit within it. The tables list the bins that hold a value. Each corner's histograms are also drawn in `build/release/reports/paths_CORNER.png`.

#### tt_n40C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_n40C_1v80 | -3% to -2% | 2 |
| tt_n40C_1v80 | -2% to -1% | 2 |
| tt_n40C_1v80 | -1% to 0% | 7 |
| tt_n40C_1v80 | 0% to +1% | 13 |
| tt_n40C_1v80 | +1% to +2% | 9 |
| tt_n40C_1v80 | +2% to +3% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_n40C_1v80 | 0 to 0.1 | 19 |
| tt_n40C_1v80 | 0.1 to 0.2 | 3 |
| tt_n40C_1v80 | 0.2 to 0.3 | 1 |
| tt_n40C_1v80 | 0.3 to 0.4 | 1 |

#### tt_025C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_025C_1v80 | -3% to -2% | 1 |
| tt_025C_1v80 | -2% to -1% | 6 |
| tt_025C_1v80 | -1% to 0% | 9 |
| tt_025C_1v80 | 0% to +1% | 12 |
| tt_025C_1v80 | +1% to +2% | 5 |
| tt_025C_1v80 | +2% to +3% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_025C_1v80 | 0 to 0.1 | 18 |
| tt_025C_1v80 | 0.1 to 0.2 | 5 |
| tt_025C_1v80 | 0.3 to 0.4 | 1 |

#### tt_100C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_100C_1v80 | -2% to -1% | 6 |
| tt_100C_1v80 | -1% to 0% | 12 |
| tt_100C_1v80 | 0% to +1% | 12 |
| tt_100C_1v80 | +1% to +2% | 1 |
| tt_100C_1v80 | +2% to +3% | 5 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_100C_1v80 | 0 to 0.1 | 19 |
| tt_100C_1v80 | 0.1 to 0.2 | 3 |
| tt_100C_1v80 | 0.2 to 0.3 | 1 |
| tt_100C_1v80 | 0.3 to 0.4 | 1 |

#### tt_125C_1v80

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_125C_1v80 | -2% to -1% | 5 |
| tt_125C_1v80 | -1% to 0% | 13 |
| tt_125C_1v80 | 0% to +1% | 12 |
| tt_125C_1v80 | +1% to +2% | 2 |
| tt_125C_1v80 | +2% to +3% | 4 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_125C_1v80 | 0 to 0.1 | 20 |
| tt_125C_1v80 | 0.1 to 0.2 | 2 |
| tt_125C_1v80 | 0.3 to 0.4 | 2 |

#### tt_150C_1v80 (extrapolates the device models)

| corner | STA error of the SPICE path delay | count |
|---|---|---|
| tt_150C_1v80 (extrapolates the device models) | -2% to -1% | 4 |
| tt_150C_1v80 (extrapolates the device models) | -1% to 0% | 12 |
| tt_150C_1v80 (extrapolates the device models) | 0% to +1% | 14 |
| tt_150C_1v80 (extrapolates the device models) | +1% to +2% | 3 |
| tt_150C_1v80 (extrapolates the device models) | +2% to +3% | 3 |

| corner | SDF delta error, share of its limit | count |
|---|---|---|
| tt_150C_1v80 (extrapolates the device models) | 0 to 0.1 | 19 |
| tt_150C_1v80 (extrapolates the device models) | 0.1 to 0.2 | 3 |
| tt_150C_1v80 (extrapolates the device models) | 0.3 to 0.4 | 2 |

### Glitches, read-back and the SDF

| corner | path | net glitch high / low (mV) | path glitch high / low (mV) | worst SPEF read-back error | SDF increment error (ps) | timed from characterized tables |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | -645.9 / +145.5 | -645.9 / +145.5 | 9.1e-05% (n2, coupling) | 7.1e-05 | none |
| tt_n40C_1v80 | p2 | -990.8 / +539.1 | -989.9 / +536.3 | 9.1e-05% (n2, coupling) | 0.00011 | none |
| tt_n40C_1v80 | p3 | -704.6 / +162.6 | -704.6 / +162.6 | 9.1e-05% (n3, coupling) | 8.4e-05 | none |
| tt_n40C_1v80 | p4 | -483.4 / +134.2 | -483.4 / +134.2 | 9.1e-05% (n2, coupling) | 0.0001 | none |
| tt_n40C_1v80 | p5 | -664.9 / +114.4 | -664.7 / +114.4 | 9.1e-05% (n2, coupling) | 0.00013 | none |
| tt_n40C_1v80 | p6 | -467.7 / +114.2 | -467.7 / +114.2 | 9.1e-05% (n2, coupling) | 0.00016 | none |
| tt_025C_1v80 | p1 | -602.0 / +187.9 | -602.0 / +187.9 | 3.5e-05% (n5, coupling) | 6e-05 | none |
| tt_025C_1v80 | p2 | -956.8 / +620.2 | -955.6 / +617.3 | 3.5e-05% (n5, coupling) | 5.9e-05 | none |
| tt_025C_1v80 | p3 | -662.4 / +211.8 | -662.4 / +211.8 | 3.5e-05% (n5, coupling) | 7.2e-05 | none |
| tt_025C_1v80 | p4 | -457.5 / +170.2 | -457.5 / +170.2 | 3.5e-05% (n5, coupling) | 0.00016 | none |
| tt_025C_1v80 | p5 | -608.5 / +152.9 | -608.3 / +152.8 | 3.5e-05% (n5, coupling) | 9.1e-05 | none |
| tt_025C_1v80 | p6 | -448.6 / +152.8 | -448.6 / +152.8 | 3.5e-05% (n6, coupling) | 0.00021 | none |
| tt_100C_1v80 | p1 | -561.2 / +234.7 | -561.2 / +234.7 | 9.1e-05% (n2, coupling) | 4.4e-05 | none |
| tt_100C_1v80 | p2 | -918.8 / +680.0 | -917.5 / +677.3 | 9.1e-05% (n2, coupling) | 6e-05 | none |
| tt_100C_1v80 | p3 | -619.6 / +265.6 | -619.6 / +265.6 | 9.1e-05% (n4, coupling) | 6.9e-05 | none |
| tt_100C_1v80 | p4 | -431.7 / +206.6 | -431.7 / +206.6 | 9.1e-05% (n2, coupling) | 0.00013 | none |
| tt_100C_1v80 | p5 | -560.1 / +198.3 | -559.9 / +198.2 | 9.1e-05% (n2, coupling) | 0.00013 | none |
| tt_100C_1v80 | p6 | -432.6 / +197.0 | -432.6 / +197.0 | 9.1e-05% (n2, coupling) | 0.00018 | none |
| tt_125C_1v80 | p1 | -548.1 / +248.6 | -548.1 / +248.6 | 9.1e-05% (n4, coupling) | 7.5e-05 | none |
| tt_125C_1v80 | p2 | -908.1 / +693.8 | -906.7 / +691.3 | 9.1e-05% (n4, coupling) | 0.00011 | none |
| tt_125C_1v80 | p3 | -607.0 / +281.8 | -607.0 / +281.8 | 9.1e-05% (n4, coupling) | 4.4e-05 | none |
| tt_125C_1v80 | p4 | -423.5 / +217.0 | -423.5 / +217.0 | 9.1e-05% (n4, coupling) | 7.7e-05 | none |
| tt_125C_1v80 | p5 | -546.8 / +213.0 | -546.6 / +212.9 | 1.4e-05% (n0, coupling) | 8.8e-05 | none |
| tt_125C_1v80 | p6 | -428.3 / +211.0 | -428.3 / +211.0 | 9.1e-05% (n4, coupling) | 0.00016 | none |
| tt_150C_1v80 (extrapolates the device models) | p1 | -537.5 / +261.5 | -537.5 / +261.5 | 9.1e-05% (n4, coupling) | 2e-05 | none |
| tt_150C_1v80 (extrapolates the device models) | p2 | -898.3 / +706.2 | -896.9 / +703.8 | 9.1e-05% (n4, coupling) | 3.9e-05 | none |
| tt_150C_1v80 (extrapolates the device models) | p3 | -595.2 / +296.8 | -595.2 / +296.8 | 9.1e-05% (n4, coupling) | 8.2e-05 | none |
| tt_150C_1v80 (extrapolates the device models) | p4 | -415.9 / +226.5 | -415.9 / +226.5 | 9.1e-05% (n4, coupling) | 0.0001 | none |
| tt_150C_1v80 (extrapolates the device models) | p5 | -534.6 / +227.2 | -534.4 / +227.2 | 1.4e-05% (n0, coupling) | 0.0001 | none |
| tt_150C_1v80 (extrapolates the device models) | p6 | -424.3 / +224.4 | -424.3 / +224.4 | 9.1e-05% (n4, coupling) | 0.00014 | none |

### Alignment and the receiver input on the whole path

The nominal skew places the aggressor's near-end edge as it would fall beside a quiet victim. The measured offset is the aggressor's first 50% crossing at its line's near end less the quiet victim edge at the receiver input, in the run at the chosen skew. The direction check reads the sign of the change of the victim's 50% crossing at the receiver input against the quiet run, and the delta of the span is the reported figure and the SDF's source.

| corner | path | victim | switching | nominal skew (ps) | measured offset (ps) | receiver input change (ps) | span delta (ps) |
|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | rise | same | -183.3 | -198.7 | -147.6 | -169.1 |
| tt_n40C_1v80 | p1 | rise | opposite | +31.8 | +41.6 | +203.4 | +200.2 |
| tt_n40C_1v80 | p1 | fall | same | -88.4 | -88.5 | -55.2 | -49.2 |
| tt_n40C_1v80 | p1 | fall | opposite | -44.8 | -45.3 | +36.6 | +44.9 |
| tt_n40C_1v80 | p2 | rise | same | -591.7 | -598.6 | -568.8 | -668.0 |
| tt_n40C_1v80 | p2 | rise | opposite | +240.2 | +242.6 | +802.6 | +794.7 |
| tt_n40C_1v80 | p2 | fall | same | -192.8 | -194.0 | -175.5 | -215.6 |
| tt_n40C_1v80 | p2 | fall | opposite | +99.7 | +119.5 | +197.6 | +218.1 |
| tt_n40C_1v80 | p3 | rise | same | -314.5 | -355.2 | -281.7 | -346.8 |
| tt_n40C_1v80 | p3 | rise | opposite | +111.4 | +124.3 | +447.3 | +433.1 |
| tt_n40C_1v80 | p3 | fall | same | -352.9 | -354.1 | -263.6 | -157.1 |
| tt_n40C_1v80 | p3 | fall | opposite | -112.6 | -100.1 | +125.1 | +131.9 |
| tt_n40C_1v80 | p4 | rise | same | -128.9 | -137.9 | -95.5 | -104.0 |
| tt_n40C_1v80 | p4 | rise | opposite | +27.9 | +35.7 | +115.4 | +110.9 |
| tt_n40C_1v80 | p4 | fall | same | -55.3 | -63.1 | -55.5 | -67.6 |
| tt_n40C_1v80 | p4 | fall | opposite | +21.3 | +38.6 | +41.4 | +52.6 |
| tt_n40C_1v80 | p5 | rise | same | -192.0 | -282.0 | -216.5 | -258.3 |
| tt_n40C_1v80 | p5 | rise | opposite | +83.8 | +121.2 | +428.7 | +427.1 |
| tt_n40C_1v80 | p5 | fall | same | -83.4 | -86.4 | -55.7 | -70.5 |
| tt_n40C_1v80 | p5 | fall | opposite | -39.0 | +334.8 | +39.0 | +45.4 |
| tt_n40C_1v80 | p6 | rise | same | -8.7 | -74.9 | -55.1 | -73.6 |
| tt_n40C_1v80 | p6 | rise | opposite | -2.1 | +48.7 | +117.2 | +121.7 |
| tt_n40C_1v80 | p6 | fall | same | -44.9 | -54.8 | -34.2 | -50.9 |
| tt_n40C_1v80 | p6 | fall | opposite | -58.6 | -84.9 | +7.2 | -2.0 |
| tt_025C_1v80 | p1 | rise | same | -167.7 | -179.2 | -130.5 | -148.7 |
| tt_025C_1v80 | p1 | rise | opposite | +36.9 | +48.3 | +184.0 | +179.2 |
| tt_025C_1v80 | p1 | fall | same | -90.0 | -90.7 | -57.6 | -55.1 |
| tt_025C_1v80 | p1 | fall | opposite | -46.6 | -40.1 | +46.5 | +54.2 |
| tt_025C_1v80 | p2 | rise | same | -541.1 | -545.0 | -514.1 | -593.9 |
| tt_025C_1v80 | p2 | rise | opposite | +239.2 | +241.8 | +728.3 | +718.2 |
| tt_025C_1v80 | p2 | fall | same | -228.8 | -229.3 | -206.7 | -242.1 |
| tt_025C_1v80 | p2 | fall | opposite | +123.3 | +137.1 | +245.7 | +251.2 |
| tt_025C_1v80 | p3 | rise | same | -312.5 | -341.0 | -262.3 | -312.5 |
| tt_025C_1v80 | p3 | rise | opposite | +115.7 | +131.4 | +410.8 | +391.6 |
| tt_025C_1v80 | p3 | fall | same | -327.2 | -328.7 | -237.1 | -180.4 |
| tt_025C_1v80 | p3 | fall | opposite | -91.5 | -53.5 | +145.5 | +152.3 |
| tt_025C_1v80 | p4 | rise | same | -131.2 | -138.2 | -90.6 | -95.0 |
| tt_025C_1v80 | p4 | rise | opposite | +16.3 | +25.2 | +103.3 | +100.0 |
| tt_025C_1v80 | p4 | fall | same | -70.9 | -78.2 | -66.2 | -73.7 |
| tt_025C_1v80 | p4 | fall | opposite | +15.5 | +28.8 | +55.2 | +57.5 |
| tt_025C_1v80 | p5 | rise | same | -205.5 | -267.8 | -195.1 | -227.4 |
| tt_025C_1v80 | p5 | rise | opposite | +79.2 | +126.9 | +385.9 | +384.5 |
| tt_025C_1v80 | p5 | fall | same | -110.3 | -111.6 | -67.6 | -83.4 |
| tt_025C_1v80 | p5 | fall | opposite | -71.9 | -110.9 | +51.2 | +59.3 |
| tt_025C_1v80 | p6 | rise | same | -21.3 | -72.3 | -49.4 | -66.2 |
| tt_025C_1v80 | p6 | rise | opposite | -22.5 | +31.4 | +97.0 | +104.1 |
| tt_025C_1v80 | p6 | fall | same | -50.5 | -59.5 | -35.5 | -52.5 |
| tt_025C_1v80 | p6 | fall | opposite | -54.4 | -77.9 | +10.1 | +3.8 |
| tt_100C_1v80 | p1 | rise | same | -152.9 | -161.3 | -115.5 | -131.7 |
| tt_100C_1v80 | p1 | rise | opposite | +32.9 | +46.1 | +166.2 | +161.0 |
| tt_100C_1v80 | p1 | fall | same | -98.8 | -99.7 | -62.1 | -62.5 |
| tt_100C_1v80 | p1 | fall | opposite | -43.3 | -27.8 | +57.2 | +63.0 |
| tt_100C_1v80 | p2 | rise | same | -499.4 | -501.7 | -469.1 | -536.5 |
| tt_100C_1v80 | p2 | rise | opposite | +248.4 | +251.7 | +669.8 | +655.7 |
| tt_100C_1v80 | p2 | fall | same | -263.7 | -264.0 | -236.8 | -269.7 |
| tt_100C_1v80 | p2 | fall | opposite | +141.0 | +151.2 | +289.7 | +288.6 |
| tt_100C_1v80 | p3 | rise | same | -310.9 | -330.8 | -246.8 | -284.4 |
| tt_100C_1v80 | p3 | rise | opposite | +93.5 | +113.0 | +374.5 | +358.3 |
| tt_100C_1v80 | p3 | fall | same | -339.5 | -340.9 | -233.9 | -202.1 |
| tt_100C_1v80 | p3 | fall | opposite | -79.7 | -34.7 | +168.0 | +172.5 |
| tt_100C_1v80 | p4 | rise | same | -124.6 | -131.0 | -85.8 | -88.6 |
| tt_100C_1v80 | p4 | rise | opposite | +10.1 | +20.1 | +94.7 | +91.1 |
| tt_100C_1v80 | p4 | fall | same | -109.0 | -114.5 | -89.7 | -80.4 |
| tt_100C_1v80 | p4 | fall | opposite | +1.2 | +11.6 | +67.1 | +63.2 |
| tt_100C_1v80 | p5 | rise | same | -201.1 | -247.7 | -175.2 | -203.3 |
| tt_100C_1v80 | p5 | rise | opposite | +69.8 | +131.2 | +345.9 | +345.3 |
| tt_100C_1v80 | p5 | fall | same | -137.9 | -138.5 | -79.3 | -95.6 |
| tt_100C_1v80 | p5 | fall | opposite | -70.9 | +241.9 | +67.8 | +78.6 |
| tt_100C_1v80 | p6 | rise | same | -26.5 | -69.3 | -45.5 | -60.8 |
| tt_100C_1v80 | p6 | rise | opposite | -34.7 | +25.1 | +79.5 | +89.8 |
| tt_100C_1v80 | p6 | fall | same | -60.5 | -67.6 | -37.8 | -53.1 |
| tt_100C_1v80 | p6 | fall | opposite | -33.7 | +160.2 | +14.3 | +11.8 |
| tt_125C_1v80 | p1 | rise | same | -147.5 | -155.2 | -111.1 | -127.4 |
| tt_125C_1v80 | p1 | rise | opposite | +34.8 | +48.6 | +162.0 | +156.1 |
| tt_125C_1v80 | p1 | fall | same | -99.3 | -100.5 | -63.2 | -64.6 |
| tt_125C_1v80 | p1 | fall | opposite | -42.0 | -24.0 | +60.4 | +65.8 |
| tt_125C_1v80 | p2 | rise | same | -488.8 | -490.8 | -457.6 | -522.1 |
| tt_125C_1v80 | p2 | rise | opposite | +245.5 | +249.0 | +653.0 | +639.9 |
| tt_125C_1v80 | p2 | fall | same | -276.5 | -276.6 | -247.4 | -278.0 |
| tt_125C_1v80 | p2 | fall | opposite | +144.7 | +154.3 | +302.9 | +300.6 |
| tt_125C_1v80 | p3 | rise | same | -310.8 | -328.7 | -243.0 | -277.8 |
| tt_125C_1v80 | p3 | rise | opposite | +94.7 | +115.4 | +366.9 | +349.3 |
| tt_125C_1v80 | p3 | fall | same | -339.2 | -340.7 | -233.1 | -207.6 |
| tt_125C_1v80 | p3 | fall | opposite | -83.2 | -40.6 | +175.5 | +178.9 |
| tt_125C_1v80 | p4 | rise | same | -122.7 | -129.0 | -84.7 | -87.2 |
| tt_125C_1v80 | p4 | rise | opposite | +6.4 | +16.7 | +92.2 | +88.9 |
| tt_125C_1v80 | p4 | fall | same | -117.6 | -122.8 | -94.3 | -82.2 |
| tt_125C_1v80 | p4 | fall | opposite | -6.2 | +3.5 | +69.3 | +64.8 |
| tt_125C_1v80 | p5 | rise | same | -199.8 | -242.3 | -169.8 | -197.3 |
| tt_125C_1v80 | p5 | rise | opposite | +66.5 | +132.9 | +333.8 | +333.9 |
| tt_125C_1v80 | p5 | fall | same | -141.0 | -141.6 | -81.8 | -99.1 |
| tt_125C_1v80 | p5 | fall | opposite | -81.6 | +220.5 | +74.2 | +85.4 |
| tt_125C_1v80 | p6 | rise | same | -38.9 | -73.1 | -45.1 | -59.8 |
| tt_125C_1v80 | p6 | rise | opposite | -38.9 | +22.2 | +75.7 | +86.2 |
| tt_125C_1v80 | p6 | fall | same | -63.4 | -69.9 | -38.4 | -53.2 |
| tt_125C_1v80 | p6 | fall | opposite | -36.1 | +153.3 | +16.0 | +14.5 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | same | -142.4 | -149.6 | -107.1 | -123.3 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | opposite | +28.8 | +43.3 | +156.7 | +151.6 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | same | -101.6 | -103.0 | -64.6 | -66.8 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | opposite | -42.0 | -23.0 | +63.7 | +68.6 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | same | -479.7 | -481.5 | -447.7 | -510.0 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | opposite | +247.5 | +251.2 | +639.6 | +626.2 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | same | -288.3 | -288.2 | -257.2 | -285.7 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | opposite | +147.7 | +156.8 | +315.5 | +312.4 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | same | -311.5 | -327.6 | -240.1 | -272.0 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | opposite | +88.4 | +110.3 | +358.3 | +341.8 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | same | -349.5 | -350.8 | -233.5 | -212.2 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | opposite | -86.6 | -45.8 | +182.5 | +185.0 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | same | -121.1 | -127.5 | -83.9 | -85.9 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | opposite | +3.7 | +14.2 | +90.2 | +87.1 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | same | -119.8 | -125.1 | -95.2 | -83.5 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | opposite | -9.3 | +0.0 | +71.0 | +66.5 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | same | -203.0 | -240.1 | -165.2 | -192.2 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | opposite | +59.9 | +131.4 | +321.8 | +323.3 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | same | -152.6 | -153.0 | -85.8 | -102.3 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | opposite | -78.7 | +210.0 | +80.2 | +92.2 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | same | -41.6 | -73.4 | -44.5 | -59.0 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | opposite | -37.9 | +29.9 | +71.2 | +83.4 |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | same | -66.5 | -72.4 | -39.0 | -53.0 |
| tt_150C_1v80 (extrapolates the device models) | p6 | fall | opposite | -38.5 | +146.8 | +17.8 | +17.3 |

### Miller bracket

Same switching is set against STA at Miller 0 to 1 and opposite switching against Miller 1 to 2. Each path and direction outside its bracket is listed with the effective Miller factor, the factor on the straight line through the bracket's two STA delays at which STA would give the SPICE delay. The misses are a result of grounded coupling and are not gated.

99 of 120 evaluated path directions lie outside their bracket, and 0 could not be evaluated.

| corner | path | victim | switching | SPICE (ps) | STA bracket (ps) | effective Miller factor |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | p1 | fall | same | 1511.9 | 1523.7 to 1565.7 | -0.28 |
| tt_n40C_1v80 | p1 | rise | same | 1063.1 | 1109.7 to 1247.4 | -0.34 |
| tt_n40C_1v80 | p1 | rise | opposite | 1432.4 | 1247.4 to 1376.0 | 2.44 |
| tt_n40C_1v80 | p2 | rise | same | 1475.8 | 1682.1 to 2161.0 | -0.43 |
| tt_n40C_1v80 | p2 | rise | opposite | 2938.5 | 2161.0 to 2597.9 | 2.78 |
| tt_n40C_1v80 | p2 | fall | same | 1109.5 | 1117.1 to 1298.0 | -0.04 |
| tt_n40C_1v80 | p2 | fall | opposite | 1543.3 | 1298.0 to 1479.1 | 2.35 |
| tt_n40C_1v80 | p3 | fall | same | 1547.2 | 1595.1 to 1724.1 | -0.37 |
| tt_n40C_1v80 | p3 | rise | same | 1136.5 | 1222.7 to 1495.5 | -0.32 |
| tt_n40C_1v80 | p3 | rise | opposite | 1916.4 | 1495.5 to 1754.7 | 2.62 |
| tt_n40C_1v80 | p4 | fall | same | 1516.7 | 1534.4 to 1587.1 | -0.33 |
| tt_n40C_1v80 | p4 | fall | opposite | 1637.0 | 1587.1 to 1630.6 | 2.15 |
| tt_n40C_1v80 | p4 | rise | same | 1070.0 | 1094.3 to 1169.4 | -0.32 |
| tt_n40C_1v80 | p4 | rise | opposite | 1284.9 | 1169.4 to 1237.4 | 2.70 |
| tt_n40C_1v80 | p5 | rise | same | 1542.7 | 1614.6 to 1854.4 | -0.30 |
| tt_n40C_1v80 | p5 | rise | opposite | 2228.0 | 1854.4 to 2077.1 | 2.68 |
| tt_n40C_1v80 | p6 | rise | same | 1538.2 | 1545.9 to 1634.2 | -0.09 |
| tt_n40C_1v80 | p6 | rise | opposite | 1733.5 | 1634.2 to 1712.8 | 2.26 |
| tt_025C_1v80 | p1 | fall | same | 1448.5 | 1455.0 to 1501.9 | -0.14 |
| tt_025C_1v80 | p1 | fall | opposite | 1557.9 | 1501.9 to 1550.8 | 2.15 |
| tt_025C_1v80 | p1 | rise | same | 1072.5 | 1107.6 to 1232.9 | -0.28 |
| tt_025C_1v80 | p1 | rise | opposite | 1400.4 | 1232.9 to 1347.7 | 2.46 |
| tt_025C_1v80 | p2 | rise | same | 1416.5 | 1594.4 to 2021.3 | -0.42 |
| tt_025C_1v80 | p2 | rise | opposite | 2728.6 | 2021.3 to 2406.9 | 2.83 |
| tt_025C_1v80 | p2 | fall | same | 1109.1 | 1127.2 to 1327.2 | -0.09 |
| tt_025C_1v80 | p2 | fall | opposite | 1602.4 | 1327.2 to 1523.3 | 2.40 |
| tt_025C_1v80 | p3 | fall | same | 1472.1 | 1529.9 to 1664.2 | -0.43 |
| tt_025C_1v80 | p3 | fall | opposite | 1804.9 | 1664.2 to 1789.4 | 2.12 |
| tt_025C_1v80 | p3 | rise | same | 1134.2 | 1210.0 to 1455.7 | -0.31 |
| tt_025C_1v80 | p3 | rise | opposite | 1838.3 | 1455.7 to 1688.6 | 2.64 |
| tt_025C_1v80 | p4 | fall | same | 1452.4 | 1466.3 to 1521.6 | -0.25 |
| tt_025C_1v80 | p4 | fall | opposite | 1583.6 | 1521.6 to 1567.0 | 2.37 |
| tt_025C_1v80 | p4 | rise | same | 1076.1 | 1094.8 to 1163.4 | -0.27 |
| tt_025C_1v80 | p4 | rise | opposite | 1271.1 | 1163.4 to 1225.0 | 2.75 |
| tt_025C_1v80 | p5 | rise | same | 1476.2 | 1536.1 to 1751.7 | -0.28 |
| tt_025C_1v80 | p5 | rise | opposite | 2088.1 | 1751.7 to 1948.0 | 2.71 |
| tt_025C_1v80 | p5 | fall | same | 1107.1 | 1107.9 to 1213.3 | -0.01 |
| tt_025C_1v80 | p6 | rise | same | 1474.2 | 1474.8 to 1557.6 | -0.01 |
| tt_025C_1v80 | p6 | rise | opposite | 1644.6 | 1557.6 to 1630.6 | 2.19 |
| tt_100C_1v80 | p1 | fall | same | 1400.4 | 1404.6 to 1457.6 | -0.08 |
| tt_100C_1v80 | p1 | fall | opposite | 1526.0 | 1457.6 to 1512.0 | 2.26 |
| tt_100C_1v80 | p1 | rise | same | 1087.0 | 1112.3 to 1227.0 | -0.22 |
| tt_100C_1v80 | p1 | rise | opposite | 1379.7 | 1227.0 to 1330.5 | 2.48 |
| tt_100C_1v80 | p2 | rise | same | 1371.5 | 1527.3 to 1912.9 | -0.40 |
| tt_100C_1v80 | p2 | rise | opposite | 2563.7 | 1912.9 to 2264.7 | 2.85 |
| tt_100C_1v80 | p2 | fall | same | 1108.9 | 1143.7 to 1360.7 | -0.16 |
| tt_100C_1v80 | p2 | fall | opposite | 1667.3 | 1360.7 to 1565.4 | 2.50 |
| tt_100C_1v80 | p3 | fall | same | 1412.2 | 1481.6 to 1620.2 | -0.50 |
| tt_100C_1v80 | p3 | fall | opposite | 1786.8 | 1620.2 to 1749.0 | 2.29 |
| tt_100C_1v80 | p3 | rise | same | 1137.2 | 1206.4 to 1429.4 | -0.31 |
| tt_100C_1v80 | p3 | rise | opposite | 1779.9 | 1429.4 to 1638.2 | 2.68 |
| tt_100C_1v80 | p4 | fall | same | 1400.9 | 1415.7 to 1472.7 | -0.26 |
| tt_100C_1v80 | p4 | fall | opposite | 1544.5 | 1472.7 to 1520.0 | 2.52 |
| tt_100C_1v80 | p4 | rise | same | 1086.4 | 1102.0 to 1165.2 | -0.25 |
| tt_100C_1v80 | p4 | rise | opposite | 1266.1 | 1165.2 to 1221.7 | 2.79 |
| tt_100C_1v80 | p5 | rise | same | 1427.9 | 1477.3 to 1673.7 | -0.25 |
| tt_100C_1v80 | p5 | rise | opposite | 1976.5 | 1673.7 to 1851.8 | 2.70 |
| tt_100C_1v80 | p5 | fall | same | 1116.3 | 1122.1 to 1239.1 | -0.05 |
| tt_100C_1v80 | p6 | rise | opposite | 1578.0 | 1501.5 to 1570.2 | 2.11 |
| tt_125C_1v80 | p1 | fall | same | 1388.5 | 1392.3 to 1447.2 | -0.07 |
| tt_125C_1v80 | p1 | fall | opposite | 1519.0 | 1447.2 to 1503.1 | 2.28 |
| tt_125C_1v80 | p1 | rise | same | 1091.0 | 1113.5 to 1225.4 | -0.20 |
| tt_125C_1v80 | p1 | rise | opposite | 1374.5 | 1225.4 to 1326.1 | 2.48 |
| tt_125C_1v80 | p2 | rise | same | 1360.7 | 1510.7 to 1886.8 | -0.40 |
| tt_125C_1v80 | p2 | rise | opposite | 2522.7 | 1886.8 to 2231.1 | 2.85 |
| tt_125C_1v80 | p2 | fall | same | 1108.0 | 1148.2 to 1369.8 | -0.18 |
| tt_125C_1v80 | p2 | fall | opposite | 1686.5 | 1369.8 to 1576.7 | 2.53 |
| tt_125C_1v80 | p3 | fall | same | 1396.6 | 1469.4 to 1609.2 | -0.52 |
| tt_125C_1v80 | p3 | fall | opposite | 1783.1 | 1609.2 to 1738.3 | 2.35 |
| tt_125C_1v80 | p3 | rise | same | 1138.0 | 1205.7 to 1423.1 | -0.31 |
| tt_125C_1v80 | p3 | rise | opposite | 1765.2 | 1423.1 to 1625.8 | 2.69 |
| tt_125C_1v80 | p4 | fall | same | 1387.5 | 1402.9 to 1460.1 | -0.27 |
| tt_125C_1v80 | p4 | fall | opposite | 1534.5 | 1460.1 to 1507.7 | 2.56 |
| tt_125C_1v80 | p4 | rise | same | 1089.2 | 1103.9 to 1165.9 | -0.24 |
| tt_125C_1v80 | p4 | rise | opposite | 1265.2 | 1165.9 to 1221.0 | 2.80 |
| tt_125C_1v80 | p5 | rise | same | 1416.4 | 1462.5 to 1653.7 | -0.24 |
| tt_125C_1v80 | p5 | rise | opposite | 1947.6 | 1653.7 to 1828.5 | 2.68 |
| tt_125C_1v80 | p5 | fall | same | 1118.7 | 1126.1 to 1245.5 | -0.06 |
| tt_125C_1v80 | p6 | rise | opposite | 1562.1 | 1487.9 to 1555.9 | 2.09 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | same | 1378.3 | 1382.3 to 1439.0 | -0.07 |
| tt_150C_1v80 (extrapolates the device models) | p1 | fall | opposite | 1513.7 | 1439.0 to 1496.4 | 2.30 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | same | 1095.0 | 1115.4 to 1224.7 | -0.19 |
| tt_150C_1v80 (extrapolates the device models) | p1 | rise | opposite | 1369.8 | 1224.7 to 1323.0 | 2.48 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | same | 1351.7 | 1497.0 to 1865.1 | -0.39 |
| tt_150C_1v80 (extrapolates the device models) | p2 | rise | opposite | 2487.9 | 1865.1 to 2203.3 | 2.84 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | same | 1106.6 | 1153.2 to 1379.0 | -0.21 |
| tt_150C_1v80 (extrapolates the device models) | p2 | fall | opposite | 1704.7 | 1379.0 to 1587.7 | 2.56 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | same | 1383.3 | 1459.1 to 1599.7 | -0.54 |
| tt_150C_1v80 (extrapolates the device models) | p3 | fall | opposite | 1780.4 | 1599.7 to 1729.4 | 2.39 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | same | 1138.8 | 1206.0 to 1418.4 | -0.32 |
| tt_150C_1v80 (extrapolates the device models) | p3 | rise | opposite | 1752.5 | 1418.4 to 1615.8 | 2.69 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | same | 1376.0 | 1392.4 to 1449.5 | -0.29 |
| tt_150C_1v80 (extrapolates the device models) | p4 | fall | opposite | 1526.0 | 1449.5 to 1497.1 | 2.61 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | same | 1091.7 | 1106.5 to 1167.4 | -0.24 |
| tt_150C_1v80 (extrapolates the device models) | p4 | rise | opposite | 1264.7 | 1167.4 to 1221.5 | 2.80 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | same | 1407.0 | 1450.4 to 1637.8 | -0.23 |
| tt_150C_1v80 (extrapolates the device models) | p5 | rise | opposite | 1922.4 | 1637.8 to 1809.9 | 2.65 |
| tt_150C_1v80 (extrapolates the device models) | p5 | fall | same | 1121.0 | 1130.8 to 1251.9 | -0.08 |
| tt_150C_1v80 (extrapolates the device models) | p6 | rise | opposite | 1549.0 | 1476.9 to 1544.9 | 2.06 |

### Path bench cost

The crosstalk bench took 73.08 core-minutes and the path bench 111.88 over the 5 corners, measured inside the run.

## Integrator sweep

Cf = 800 fF, Vref = 1 V, Vdd = 3.3 V, offset capacitor 0.49 fF, 20 ns clock. The usable range is 2 to 5.5 fF of charge Ccp, and the limit there is 3% or 0.1 fF, whichever is larger.

Counts are given with the sign of their trip. Counter Ccp uses both counts at the centres of their last interval. The error is counter Ccp less charge Ccp (the capacitor's value for an ideal point), and the predicted error is (9) of Section V with the count quantization as its noise term. The excursion is the farthest either summing node lay from the common mode after the reset cycle, in the measurement and the calibration pass.

### Usable range in micrometres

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

### Line pairs and ideal capacitors

#### tt_n40C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.69 / 1.61 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.77 / 1.59 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.22 / 1.61 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.66 / 1.59 |
| met1_l35_s0p28 | 101 (+) | 499 (-) | 2.898 | 2.906 | 2.906 | -0.0072 | 0.0124 | 0.07 | 1.6498 / 1.6494 | 4.52 / 1.60 |
| met1_l50_s0p28 | 67 (+) | 499 (-) | 4.132 | 4.151 | 4.151 | -0.0192 | 0.0277 | 0.15 | 1.6499 / 1.6494 | 7.01 / 1.59 |
| met1_l50_s0p56 | 109 (+) | 499 (-) | 2.721 | 2.716 | 2.716 | 0.0046 | 0.0107 | 0.05 | 1.6497 / 1.6494 | 4.12 / 1.59 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.35 / 1.57 |
| met1_l100_s1p12 | 89 (+) | 500 (-) | 3.225 | 3.212 | 3.212 | 0.0129 | 0.0159 | 0.13 | 1.6498 / 1.6494 | 5.04 / 1.57 |
| met2_l20_s0p14 | 136 (+) | 498 (-) | 2.276 | 2.273 | 2.273 | 0.0037 | 0.0071 | 0.04 | 1.6497 / 1.6494 | 3.24 / 1.60 |
| met2_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.977 | 3.977 | -0.0029 | 0.0254 | 0.02 | 1.6499 / 1.6494 | 6.71 / 1.59 |
| met2_l35_s0p28 | 96 (+) | 499 (-) | 3.025 | 3.017 | 3.017 | 0.0075 | 0.0137 | 0.08 | 1.6498 / 1.6494 | 4.75 / 1.60 |
| met2_l35_s0p56 | 157 (+) | 498 (-) | 2.036 | 2.035 | 2.035 | 0.0014 | 0.0054 | 0.01 | 1.6497 / 1.6494 | 2.73 / 1.60 |
| met2_l50_s0p28 | 64 (+) | 499 (-) | 4.304 | 4.310 | 4.310 | -0.0063 | 0.0303 | 0.05 | 1.6499 / 1.6494 | 7.34 / 1.59 |
| met2_l50_s0p56 | 101 (+) | 499 (-) | 2.898 | 2.907 | 2.907 | -0.0085 | 0.0124 | 0.08 | 1.6498 / 1.6494 | 4.52 / 1.59 |
| met2_l100_s1p12 | 80 (+) | 500 (-) | 3.535 | 3.521 | 3.521 | 0.0136 | 0.0196 | 0.13 | 1.6498 / 1.6494 | 5.70 / 1.58 |
| met1_l35_s0p56 | 172 (+) | 498 (-) | 1.901 | 1.901 | 1.901 | -0.0004 | 0.0046 | outside the range | 1.6497 / 1.6494 | 2.47 / 1.60 |
| met2_l50_s1p12 | 191 (+) | 498 (-) | 1.760 | 1.761 | 1.761 | -0.0007 | 0.0038 | outside the range | 1.6497 / 1.6494 | 2.16 / 1.60 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.94 / 1.58 |
| met2_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.682 | 5.682 | 0.0169 | 0.0560 | outside the range | 1.6500 / 1.6494 | 10.04 / 1.58 |

Worst in-range share 0.311 (met1_l100_s0p56), 14 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.77 mV (ideal_5p50) over the gated points. Points outside the range: met1_l35_s0p56, met2_l50_s1p12, met1_l50_s0p14, met2_l50_s0p14.

#### tt_025C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.66 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.68 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0068 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.16 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.56 / 1.60 |
| met1_l35_s0p28 | 101 (+) | 499 (-) | 2.898 | 2.906 | 2.906 | -0.0072 | 0.0124 | 0.07 | 1.6498 / 1.6494 | 4.46 / 1.60 |
| met1_l50_s0p28 | 67 (+) | 499 (-) | 4.132 | 4.151 | 4.151 | -0.0192 | 0.0277 | 0.15 | 1.6499 / 1.6494 | 6.95 / 1.60 |
| met1_l50_s0p56 | 109 (+) | 499 (-) | 2.721 | 2.716 | 2.716 | 0.0046 | 0.0107 | 0.05 | 1.6497 / 1.6494 | 4.07 / 1.60 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.26 / 1.57 |
| met1_l100_s1p12 | 89 (+) | 500 (-) | 3.225 | 3.212 | 3.212 | 0.0129 | 0.0159 | 0.13 | 1.6498 / 1.6494 | 4.95 / 1.58 |
| met2_l20_s0p14 | 136 (+) | 498 (-) | 2.276 | 2.273 | 2.273 | 0.0037 | 0.0071 | 0.04 | 1.6497 / 1.6494 | 3.23 / 1.61 |
| met2_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.977 | 3.977 | -0.0029 | 0.0254 | 0.02 | 1.6499 / 1.6494 | 6.64 / 1.60 |
| met2_l35_s0p28 | 96 (+) | 499 (-) | 3.025 | 3.017 | 3.017 | 0.0075 | 0.0137 | 0.08 | 1.6498 / 1.6494 | 4.72 / 1.61 |
| met2_l35_s0p56 | 157 (+) | 498 (-) | 2.036 | 2.035 | 2.035 | 0.0014 | 0.0054 | 0.01 | 1.6497 / 1.6494 | 2.71 / 1.61 |
| met2_l50_s0p28 | 64 (+) | 499 (-) | 4.304 | 4.310 | 4.310 | -0.0063 | 0.0303 | 0.05 | 1.6499 / 1.6494 | 7.28 / 1.59 |
| met2_l50_s0p56 | 101 (+) | 499 (-) | 2.898 | 2.907 | 2.907 | -0.0085 | 0.0124 | 0.08 | 1.6498 / 1.6494 | 4.48 / 1.61 |
| met2_l100_s1p12 | 80 (+) | 500 (-) | 3.535 | 3.521 | 3.521 | 0.0136 | 0.0196 | 0.13 | 1.6498 / 1.6494 | 5.60 / 1.58 |
| met1_l35_s0p56 | 172 (+) | 498 (-) | 1.901 | 1.901 | 1.901 | -0.0004 | 0.0046 | outside the range | 1.6497 / 1.6494 | 2.44 / 1.62 |
| met2_l50_s1p12 | 191 (+) | 499 (-) | 1.759 | 1.761 | 1.761 | -0.0017 | 0.0038 | outside the range | 1.6497 / 1.6494 | 2.14 / 1.61 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.84 / 1.58 |
| met2_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.682 | 5.682 | 0.0169 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.95 / 1.59 |

Worst in-range share 0.311 (met1_l100_s0p56), 14 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.68 mV (ideal_5p50) over the gated points. Points outside the range: met1_l35_s0p56, met2_l50_s1p12, met1_l50_s0p14, met2_l50_s0p14.

#### tt_100C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.64 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.59 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.14 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.51 / 1.61 |
| met1_l35_s0p28 | 101 (+) | 499 (-) | 2.898 | 2.906 | 2.906 | -0.0072 | 0.0124 | 0.07 | 1.6498 / 1.6494 | 4.44 / 1.60 |
| met1_l50_s0p28 | 67 (+) | 499 (-) | 4.132 | 4.151 | 4.151 | -0.0192 | 0.0277 | 0.15 | 1.6499 / 1.6494 | 6.89 / 1.59 |
| met1_l50_s0p56 | 109 (+) | 499 (-) | 2.721 | 2.716 | 2.716 | 0.0046 | 0.0107 | 0.05 | 1.6497 / 1.6494 | 4.02 / 1.61 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.14 / 1.57 |
| met1_l100_s1p12 | 89 (+) | 500 (-) | 3.225 | 3.212 | 3.212 | 0.0129 | 0.0159 | 0.13 | 1.6498 / 1.6494 | 4.91 / 1.58 |
| met2_l20_s0p14 | 136 (+) | 498 (-) | 2.276 | 2.273 | 2.273 | 0.0037 | 0.0071 | 0.04 | 1.6497 / 1.6494 | 3.17 / 1.63 |
| met2_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.977 | 3.977 | -0.0029 | 0.0254 | 0.02 | 1.6499 / 1.6494 | 6.59 / 1.61 |
| met2_l35_s0p28 | 96 (+) | 499 (-) | 3.025 | 3.017 | 3.017 | 0.0075 | 0.0137 | 0.08 | 1.6498 / 1.6494 | 4.69 / 1.61 |
| met2_l35_s0p56 | 157 (+) | 498 (-) | 2.036 | 2.035 | 2.035 | 0.0014 | 0.0054 | 0.01 | 1.6497 / 1.6494 | 2.68 / 1.61 |
| met2_l50_s0p28 | 64 (+) | 499 (-) | 4.304 | 4.310 | 4.310 | -0.0063 | 0.0303 | 0.05 | 1.6499 / 1.6494 | 7.22 / 1.60 |
| met2_l50_s0p56 | 101 (+) | 499 (-) | 2.898 | 2.907 | 2.907 | -0.0085 | 0.0124 | 0.08 | 1.6498 / 1.6494 | 4.42 / 1.61 |
| met2_l100_s1p12 | 80 (+) | 500 (-) | 3.535 | 3.521 | 3.521 | 0.0136 | 0.0196 | 0.13 | 1.6498 / 1.6494 | 5.49 / 1.58 |
| met1_l35_s0p56 | 172 (+) | 498 (-) | 1.901 | 1.901 | 1.901 | -0.0004 | 0.0046 | outside the range | 1.6497 / 1.6494 | 2.39 / 1.62 |
| met2_l50_s1p12 | 191 (+) | 499 (-) | 1.759 | 1.761 | 1.761 | -0.0017 | 0.0038 | outside the range | 1.6497 / 1.6494 | 2.12 / 1.62 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.74 / 1.59 |
| met2_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.682 | 5.682 | 0.0169 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.84 / 1.60 |

Worst in-range share 0.311 (met1_l100_s0p56), 14 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.59 mV (ideal_5p50) over the gated points. Points outside the range: met1_l35_s0p56, met2_l50_s1p12, met1_l50_s0p14, met2_l50_s0p14.

#### tt_125C_1v80

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.62 / 1.62 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.57 / 1.60 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.14 / 1.62 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.52 / 1.60 |
| met1_l35_s0p28 | 101 (+) | 499 (-) | 2.898 | 2.906 | 2.906 | -0.0072 | 0.0124 | 0.07 | 1.6498 / 1.6494 | 4.43 / 1.61 |
| met1_l50_s0p28 | 67 (+) | 499 (-) | 4.132 | 4.151 | 4.151 | -0.0192 | 0.0277 | 0.15 | 1.6499 / 1.6494 | 6.87 / 1.60 |
| met1_l50_s0p56 | 109 (+) | 499 (-) | 2.721 | 2.716 | 2.716 | 0.0046 | 0.0107 | 0.05 | 1.6497 / 1.6494 | 4.02 / 1.61 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.10 / 1.57 |
| met1_l100_s1p12 | 89 (+) | 500 (-) | 3.225 | 3.212 | 3.212 | 0.0129 | 0.0159 | 0.13 | 1.6498 / 1.6494 | 4.90 / 1.59 |
| met2_l20_s0p14 | 136 (+) | 498 (-) | 2.276 | 2.273 | 2.273 | 0.0036 | 0.0071 | 0.04 | 1.6497 / 1.6494 | 3.17 / 1.63 |
| met2_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.977 | 3.977 | -0.0029 | 0.0254 | 0.02 | 1.6499 / 1.6494 | 6.55 / 1.61 |
| met2_l35_s0p28 | 96 (+) | 499 (-) | 3.025 | 3.017 | 3.017 | 0.0075 | 0.0137 | 0.08 | 1.6498 / 1.6494 | 4.65 / 1.62 |
| met2_l35_s0p56 | 157 (+) | 498 (-) | 2.036 | 2.035 | 2.035 | 0.0014 | 0.0054 | 0.01 | 1.6497 / 1.6494 | 2.68 / 1.62 |
| met2_l50_s0p28 | 64 (+) | 499 (-) | 4.304 | 4.310 | 4.310 | -0.0063 | 0.0303 | 0.05 | 1.6499 / 1.6494 | 7.19 / 1.61 |
| met2_l50_s0p56 | 101 (+) | 499 (-) | 2.898 | 2.907 | 2.907 | -0.0085 | 0.0124 | 0.08 | 1.6498 / 1.6494 | 4.43 / 1.61 |
| met2_l100_s1p12 | 80 (+) | 500 (-) | 3.535 | 3.521 | 3.521 | 0.0136 | 0.0196 | 0.13 | 1.6498 / 1.6494 | 5.51 / 1.59 |
| met1_l35_s0p56 | 172 (+) | 498 (-) | 1.901 | 1.901 | 1.901 | -0.0004 | 0.0046 | outside the range | 1.6497 / 1.6494 | 2.40 / 1.62 |
| met2_l50_s1p12 | 191 (+) | 499 (-) | 1.759 | 1.761 | 1.761 | -0.0017 | 0.0038 | outside the range | 1.6497 / 1.6494 | 2.11 / 1.62 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.73 / 1.59 |
| met2_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.682 | 5.682 | 0.0169 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.79 / 1.60 |

Worst in-range share 0.311 (met1_l100_s0p56), 14 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.57 mV (ideal_5p50) over the gated points. Points outside the range: met1_l35_s0p56, met2_l50_s1p12, met1_l50_s0p14, met2_l50_s0p14.

#### tt_150C_1v80 (extrapolates the device models)

| point | N | Nc | counter Ccp (fF) | charge Ccp (fF) | Magic Ccp (fF) | error (fF) | predicted (fF) | share of limit | summing node mean, measure / calibrate (V) | excursion, measure / calibrate (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal_2p00 | 161 (+) | 498 (-) | 1.998 | 2.000 | ideal | -0.0023 | 0.0052 | ideal | 1.6497 / 1.6494 | 2.61 / 1.64 |
| ideal_5p50 | 49 (+) | 499 (-) | 5.485 | 5.500 | ideal | -0.0153 | 0.0515 | ideal | 1.6500 / 1.6494 | 9.55 / 1.61 |
| met1_l20_s0p14 | 137 (+) | 498 (-) | 2.263 | 2.256 | 2.256 | 0.0069 | 0.0070 | 0.07 | 1.6497 / 1.6494 | 3.12 / 1.63 |
| met1_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.949 | 3.949 | 0.0257 | 0.0254 | 0.22 | 1.6499 / 1.6494 | 6.50 / 1.61 |
| met1_l35_s0p28 | 101 (+) | 499 (-) | 2.898 | 2.906 | 2.906 | -0.0072 | 0.0124 | 0.07 | 1.6498 / 1.6494 | 4.43 / 1.62 |
| met1_l50_s0p28 | 67 (+) | 499 (-) | 4.132 | 4.151 | 4.151 | -0.0192 | 0.0277 | 0.15 | 1.6499 / 1.6494 | 6.79 / 1.60 |
| met1_l50_s0p56 | 109 (+) | 499 (-) | 2.721 | 2.716 | 2.716 | 0.0046 | 0.0107 | 0.05 | 1.6497 / 1.6494 | 4.01 / 1.61 |
| met1_l100_s0p56 | 49 (+) | 501 (-) | 5.483 | 5.432 | 5.432 | 0.0507 | 0.0515 | 0.31 | 1.6500 / 1.6494 | 9.07 / 1.57 |
| met1_l100_s1p12 | 89 (+) | 500 (-) | 3.225 | 3.212 | 3.212 | 0.0129 | 0.0159 | 0.13 | 1.6498 / 1.6494 | 4.85 / 1.59 |
| met2_l20_s0p14 | 136 (+) | 498 (-) | 2.276 | 2.273 | 2.273 | 0.0036 | 0.0071 | 0.04 | 1.6497 / 1.6494 | 3.15 / 1.63 |
| met2_l35_s0p14 | 70 (+) | 499 (-) | 3.974 | 3.977 | 3.977 | -0.0029 | 0.0254 | 0.02 | 1.6499 / 1.6494 | 6.52 / 1.61 |
| met2_l35_s0p28 | 96 (+) | 499 (-) | 3.025 | 3.017 | 3.017 | 0.0075 | 0.0137 | 0.08 | 1.6498 / 1.6494 | 4.64 / 1.62 |
| met2_l35_s0p56 | 157 (+) | 498 (-) | 2.036 | 2.035 | 2.035 | 0.0014 | 0.0054 | 0.01 | 1.6497 / 1.6494 | 2.64 / 1.63 |
| met2_l50_s0p28 | 64 (+) | 499 (-) | 4.304 | 4.310 | 4.310 | -0.0063 | 0.0303 | 0.05 | 1.6499 / 1.6494 | 7.11 / 1.61 |
| met2_l50_s0p56 | 101 (+) | 499 (-) | 2.898 | 2.907 | 2.907 | -0.0085 | 0.0124 | 0.09 | 1.6498 / 1.6494 | 4.39 / 1.62 |
| met2_l100_s1p12 | 80 (+) | 500 (-) | 3.535 | 3.521 | 3.521 | 0.0136 | 0.0196 | 0.13 | 1.6498 / 1.6494 | 5.46 / 1.59 |
| met1_l35_s0p56 | 172 (+) | 498 (-) | 1.901 | 1.901 | 1.901 | -0.0004 | 0.0046 | outside the range | 1.6497 / 1.6494 | 2.38 / 1.63 |
| met2_l50_s1p12 | 191 (+) | 498 (-) | 1.760 | 1.761 | 1.761 | -0.0007 | 0.0038 | outside the range | 1.6497 / 1.6494 | 2.07 / 1.63 |
| met1_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.641 | 5.641 | 0.0577 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.72 / 1.59 |
| met2_l50_s0p14 | 47 (+) | 500 (-) | 5.699 | 5.682 | 5.682 | 0.0169 | 0.0560 | outside the range | 1.6500 / 1.6494 | 9.78 / 1.59 |

Worst in-range share 0.311 (met1_l100_s0p56), 14 points in range, 0 failed trips, ideal-capacitor error 0.0153 fF, worst summing-node excursion 9.55 mV (ideal_5p50) over the gated points. Points outside the range: met1_l35_s0p56, met2_l50_s1p12, met1_l50_s0p14, met2_l50_s0p14.

### Mismatch cases

Each case widens one switch onto a summing node and leaves out both offset capacitors, so the offset comes from the switches alone and differs between the passes. The row is a stretch row at these corners, and a case that misses is listed in `signoff/pending`.

#### tt_n40C_1v80

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 55 (+) | 462 (+) | 3.923 | 3.949 | -0.0259 | 0.22 |
| victim_pfet | 4.2 | 71 (+) | 460 (-) | 3.966 | 3.949 | 0.0175 | 0.15 |
| dummy_nfet | 2.25 | 71 (+) | 468 (-) | 3.957 | 3.949 | 0.0085 | 0.07 |
| dummy_pfet | 4.2 | 54 (+) | 453 (+) | 3.996 | 3.949 | 0.0468 | 0.40 |

Worst share 0.395 (dummy_pfet). Every case tripped in both passes.

#### tt_025C_1v80

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 453 (+) | 3.996 | 3.949 | 0.0468 | 0.40 |
| victim_pfet | 4.2 | 72 (+) | 431 (-) | 3.954 | 3.949 | 0.0049 | 0.04 |
| dummy_nfet | 2.25 | 71 (+) | 459 (-) | 3.967 | 3.949 | 0.0187 | 0.16 |
| dummy_pfet | 4.2 | 54 (+) | 426 (+) | 3.962 | 3.949 | 0.0128 | 0.11 |

Worst share 0.395 (victim_nfet). Every case tripped in both passes.

#### tt_100C_1v80

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 443 (+) | 3.983 | 3.949 | 0.0347 | 0.29 |
| victim_pfet | 4.2 | 73 (+) | 406 (-) | 3.942 | 3.949 | -0.0071 | 0.06 |
| dummy_nfet | 2.25 | 72 (+) | 449 (-) | 3.931 | 3.949 | -0.0177 | 0.15 |
| dummy_pfet | 4.2 | 54 (+) | 401 (+) | 3.926 | 3.949 | -0.0227 | 0.19 |

Worst share 0.293 (victim_nfet). Every case tripped in both passes.

#### tt_125C_1v80

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 440 (+) | 3.980 | 3.949 | 0.0310 | 0.26 |
| victim_pfet | 4.2 | 73 (+) | 399 (-) | 3.952 | 3.949 | 0.0034 | 0.03 |
| dummy_nfet | 2.25 | 72 (+) | 446 (-) | 3.935 | 3.949 | -0.0140 | 0.12 |
| dummy_pfet | 4.2 | 53 (+) | 395 (+) | 4.003 | 3.949 | 0.0544 | 0.46 |

Worst share 0.459 (dummy_pfet). Every case tripped in both passes.

#### tt_150C_1v80 (extrapolates the device models)

Line pair met1_l35_s0p14.

| case | width (um) | N | Nc | counter Ccp (fF) | charge Ccp (fF) | error (fF) | share of limit |
|---|---|---|---|---|---|---|---|
| victim_nfet | 2.25 | 54 (+) | 437 (+) | 3.976 | 3.949 | 0.0272 | 0.23 |
| victim_pfet | 4.2 | 73 (+) | 393 (-) | 3.961 | 3.949 | 0.0127 | 0.11 |
| dummy_nfet | 2.25 | 72 (+) | 443 (-) | 3.938 | 3.949 | -0.0103 | 0.09 |
| dummy_pfet | 4.2 | 53 (+) | 388 (+) | 3.992 | 3.949 | 0.0433 | 0.37 |

Worst share 0.365 (dummy_pfet). Every case tripped in both passes.

### Integrator cost

| bench | corners | cycles | ngspice CPU (core-min) | ms a cycle | wall (min) |
|---|---|---|---|---|---|
| integrator | 5 | 59868 | 26.02 | 26.1 | 24.85 |
| integrator_mismatch | 5 | 9911 | 4.39 | 26.6 | 4.87 |


## Steps

| step | wall (min) | CPU (core-min) |
|---|---|---|
| extract | 0.06 | 0.18 |
| characterize | 91.58 | 542.20 |
| liberty | 0.02 | 0.03 |
| map | 0.04 | 0.03 |
| sta | 0.01 | 0.01 |
| indexes | 0.01 | 0.02 |
| signoff | 37.55 | 221.65 |

Characterization ran ngspice 473 times, 428 of them sessions that each run every slew of one arc state at one corner, and the rest leakage decks and slews run again alone. It took 539.3 core-minutes of ngspice CPU time in 91.57 minutes of wall time. The ratio of wall time to the summed ngspice CPU time over 6 cores is 1.02.
It wrote 17454 table points: 1.854 s of ngspice CPU time per written point, against 0.34 s for one a21oi_2 transient alone in a deck in the plan's measurement (a written point is one slew and load, with both input edges).
Retried runs: 0.
