# drive-couple

drive-couple measures the capacitive coupling between parallel sky130 wires and turns it into timing models that OpenSTA reads. It characterizes the sky130_fd_sc_hd cells of victim paths with ngspice at -40, 25, 100, 125 and 150 C and writes Liberty for them. The coupling benches, the SPEF and SDF writers and the path comparison between OpenSTA and ngspice are planned and listed as unbuilt in `signoff/pending`.

## Commands

On a fresh machine, from the repository root:

```
make          # the CI sample: extraction, characterization, Liberty, checks, signoff run, report
make test     # the unit tests, which .ci/run calls
```

Both install the package and its Python dependencies (NumPy, SciPy, pytest) with pip on their first run.

`make` characterizes the CI sample afresh (sky130_fd_sc_hd__inv_2, nand2_1, a21oi_2 and buf_8 at tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80 and tt_150C_1v80), writes `build/lib/drive_couple__<corner>.lib`, maps a small design onto each library with Yosys, reads each into OpenSTA, prints the pending list and ends in `signoff run signoff/drive_couple.toml`. `make sample` copies the 25 C library over the committed sample in `lib/` after a change to the characterizer.

## Tools

The project needs these tools where they lie on the machine, and `PDK_ROOT` pointing at the folder that holds sky130A:

| tool | used for |
|---|---|
| `signoff` | sign-off of the written libraries; `signoff extract` writes the extracted cell netlists that are characterized |
| ngspice | every simulation, in batch mode with one thread a run |
| Magic | the kit layout extraction inside `signoff extract`, and the wire structures of the planned wires bench |
| OpenSTA (`sta`) | reading each library and timing a two-cell path |
| Yosys | mapping a small design onto each library with `abc -liberty` |

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `drive_couple/` | Python package: `spice/` (runner, raw reader, measurements), `cells/` (logic, characterizer, flow), `liberty.py`, `kit.py`, `checks.py`, `pending.py`, `report.py` |
| `decks/` | SPICE deck templates |
| `config/` | the cell list and the CI sample |
| `signoff/` | `drive_couple.toml` and `pending`, the one list of what is unmet or unbuilt |
| `lib/` | the committed 25 C sample library, with the run that wrote it |
| `reports/` | the short report of the CI sample run |
| `doc/` | engineering notes and the design review table |
| `tests/` | unit tests, `cases/` (inputs the project writes) |
