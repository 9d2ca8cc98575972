# Receiver noise report

Written by `python3 -m drive_couple.receivers.report` at the end of `make receivers`, from the build of the run named below. CI does not run it yet; doc/receivers.rst gives the reason.

Run: characterized 2026-12-21 01:41 UTC from source 3526bec on the noise indexes config/noise_indexes.toml; the bench from source a176c3b; this report from source a176c3b.

The written libraries leave out the noise tables of sky130_fd_sc_hd__buf_8/A at tt_025C_1v80 for their misses, which signoff/pending lists; the bench played back their characterized tables.

## Playback

Each row is one corner. Heights and immunities are from the noise tables that the bench read, the written library's or, where the library leaves them out, the characterized ones, against ngspice with the same triangle. The propagated height's error is counted at the output, or, where the output is steep, as the input height at which ngspice gives the table's value. The limits are 25 mV, 25 mV and 5% (the reference: the immunity of a 10 ns triangle into 8 fF against the DC switching level).

| corner | receiver | widths x heights | height points | worst height error (mV) | counted at | immunity points | worst immunity error (mV) | immune table points | DC reference (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8/A | high 24 x 24, low 24 x 24 | 46 | 16.43 | input | 46 | 10.98 | 162 of 720 | +5.14 (low) |

## Worst points

The point nearest its limit at each corner, for each kind.

| corner | kind | held | width (ns) | height (V) | load (fF) | table (V) | ngspice (V) | error (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | propagated height | low | 0.1625 | 1.238 | 50 | 0.04289 | 0.02565 | 16.43 |
| tt_025C_1v80 | immunity | low | 0.05937 | | 3.125 | 1.789 | immune | 10.98 |

## DC reference

The immunity of a 10 ns triangle into 8 fF, by bisection, against the input level at which a DC sweep puts the output at half the supply, both as a height from the held level.

| corner | held | 10 ns immunity (V) | DC level (V) | DC height (V) | difference (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | high | 1.0527 | 0.7975 | 1.0025 | +5.01 |
| tt_025C_1v80 | low | 0.8385 | 0.7975 | 0.7975 | +5.14 |

## Cost

The noise tables took 19.81 core-minutes of ngspice over 1 corner, in a characterize run of 20.15 core-minutes on 6 workers that also wrote the cells' delay tables. The receivers bench took 1.14 core-minutes.
