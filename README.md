# drive-couple

drive-couple measures the capacitive coupling between parallel sky130 wires and turns it into timing models that OpenSTA reads. It characterizes the sky130_fd_sc_hd cells of victim paths with ngspice at -40, 25, 100, 125 and 150 C and writes Liberty for them. The wires stage draws met1 and met2 line pairs in Magic, measures their resistance at each corner and writes their SPICE ladders and SPEF, which OpenSTA reads back. The integrator bench measures the coupling of line pairs with a switched-capacitor integrator in ngspice and checks it against a direct charge run. The crosstalk bench simulates the coupled net of the CI path s1 in its path context and searches the skew of a switching neighbour for the worst delta delay, and measures the glitch on a held victim. The path bench writes the Verilog, SPEF at Miller factors 0, 1 and 2 and SDF increments of s1, times it in OpenSTA and sets it against the same path in ngspice, quiet and with its neighbour at the worst skew. The matrix bench measures the capacitance matrix of three Magic lines from seven structures by charge, and the analytic bench sets the face-to-face and fringing formulas of the op-amp coupling paper against Magic's table. Outside CI, `make receivers` writes Liberty noise tables for s1's receiver (buf_8 input A) and plays them back in ngspice (`doc/receivers.rst`). `make release` runs the crosstalk and path benches on the release paths p1 to p6 as well, with the integrator on every line pair of the sweep in its usable range.

## Commands

On a fresh machine, from the repository root:

```
make          # the CI sample: extraction, characterization, Liberty, checks, signoff run, report
make test     # the unit tests, which .ci/run calls
make release  # the nine cells of the release, refined between grid points, and signoff run on them
make noise-indexes  # the receiver pins' noise tables refined on the noise grid, indexes to config/noise_indexes.toml
make receivers      # the receiver pins' noise tables on those indexes, written and played back in ngspice
```

Each installs the package and its Python dependencies (NumPy, SciPy, matplotlib, pytest) with pip on its first run.

`make` characterizes the CI sample afresh (sky130_fd_sc_hd__inv_2, nand2_1, a21oi_2 and buf_8 at tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80 and tt_150C_1v80), writes `build/lib/drive_couple__<corner>.lib`, maps a small design onto each library with Yosys, reads each into OpenSTA, extracts the 56 line pairs and the paths' isolated line of `config/wires.toml` with Magic (`make wires`), prints the pending list and runs `signoff run signoff/drive_couple.toml`, which runs the wires, integrator, crosstalk and path benches at every corner, the matrix and analytic benches once, the integrator's mismatch cases at 25 C and 150 C, and the planted faults. `make references` then sets the crosstalk bench against its second references at 25 C (an exhaustive 1 ps skew sweep, 5 ps sweeps over the final windows of the other three skew searches, and a single-pole glitch), and fails `make` on a miss. It then writes `reports/ci_sample.md`, `reports/wires.md`, `reports/integrator.md`, `reports/crosstalk.md`, `reports/paths.md`, `reports/matrix.md` and `reports/analytic.md`, draws the path error histograms into `build/reports/`, and prints the paths outside their Miller bracket. `make sample` copies the 25 C library over the committed sample in `lib/` after a change to the characterizer.

CI characterizes the sample at the grid points of `config/indexes.toml` alone, a generated file that `make release` writes. `make release` characterizes the nine cells of `config/release.toml` (the sample's four, mux2i_1, xnor3_1, fa_2, o2bb2ai_4 and buf_4) at the five corners, probing every midpoint and cell centre of every table and refining the index where a probe misses. It writes `build/release/lib/`, maps and reads each library as `make` does, writes the refined indexes over `config/indexes.toml`, and ends in `signoff run signoff/drive_couple_release.toml`, which runs the wires, integrator, mismatch, crosstalk and path benches at every corner and the matrix and analytic benches once, and `reports/release.md`. The characterization prints one line on standard error as each ngspice session or deck ends, with the count done, the count handed in so far and the core-minutes so far. The integrator, mismatch, crosstalk and path benches print the same lines, which signoff keeps in each bench's `command.log` under `build/signoff/drive_couple-release/spec/`. It fails when a committed index lacked points that the release needed; commit the new file then, and run CI again. Its characterization took 91.6 minutes on 6 workers in the release run of 2026-12-20 (characterization on source cc19ee2, `reports/release.md`) and is kept in `build/release/cells/run.json`, so a later `make release` (after a change to the pending list, say) starts from it.

`make noise-indexes` and `make receivers` work on the receiver pins of `config/receivers.toml` at its corners, in `build/receivers/`, and are not part of CI: the noise tables miss their playback limit after refinement and cost more than CI has room for (`doc/receivers.rst`, Status). `make receivers` characterizes the pins' cells on the committed delay and noise indexes, writes their libraries, runs the receivers bench at each corner and writes `reports/receivers.md`.

## Tools

The project needs these tools where they lie on the machine, and `PDK_ROOT` pointing at the folder that holds sky130A:

| tool | used for |
|---|---|
| `signoff` | sign-off of the written libraries; `signoff extract` writes the extracted cell netlists that are characterized |
| ngspice | every simulation, in batch mode with one thread a run; the characterizer runs every slew of an arc state in one session, under coreutils' `stdbuf` so that its log keeps each error in place |
| Magic | the line pairs of the wires stage, and the kit layout extraction inside `signoff extract` |
| OpenSTA (`sta`) | reading each library, timing a two-cell path, reading the wires and path SPEF back, and timing each path with its SDF |
| Yosys | mapping a small design onto each library with `abc -liberty` |

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `drive_couple/` | Python package: the base modules (`kit.py`, `commands.py`, `liberty.py`, `spef.py`, `sdf.py`, `tools.py`, `spice/` with the runner, raw reader and measurements, `reporting.py` and `benches.py`, the helpers that every report and every bench share), then one folder a stage: `cells/` (logic, characterizer, committed indexes, flow, the CI sample's report), `wires/` (sweep, Magic extraction, resistance, ladder, read-back, bench, report), `integrator/` (deck, Ccp formula, bench, mismatch cases, report), `crosstalk/` (paths, path writer, stimulus, skew search, direction check, glitch, bench, second references, report), `paths/` (Verilog and SPEF views, OpenSTA timing, bench, histograms, report), `receivers/` (noise table reader, playback, bench, report; the noise characterization itself is `cells/noise.py` and `cells/receivers.py`), `matrix/` and `analytic/` (bench and report each), and above them the commands `cli.py`, `report.py`, `checks.py`, `pending.py` and `steps.py`. `tests/test_layers.py` holds the order: no module imports a higher one, and none imports in a circle |
| `decks/` | SPICE deck templates |
| `magic/` | the Magic Tcl templates of a line pair, an isolated line and three lines |
| `sta/` | OpenSTA Tcl |
| `config/` | the cell list, the CI sample, the release, the release's refined indexes (generated), the receiver pins and their noise grid and refined noise indexes (generated), the wire sweep, the integrator's circuit and sample, the victim paths, the three-line matrix and the analytic stack's sources |
| `signoff/` | `drive_couple.toml` (the CI sample), `drive_couple_release.toml` (the release), the copy of the locked `drive_couple.limits.toml` that it includes, and `pending`, the one list of what is unmet or unbuilt |
| `lib/` | the committed 25 C sample library, with the run that wrote it |
| `reports/` | the short reports of the CI sample run, the release run, the wires stage, the integrator bench, the crosstalk bench, the path bench, the matrix bench, the analytic bench and the receivers bench |
| `doc/` | engineering notes and the design review table |
| `tests/` | unit tests, `cases/` (inputs the project writes), `fixtures/` (files from elsewhere, each with its source), `faults/` (planted faults for signoff) |
