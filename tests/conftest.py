import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from drive_couple.spice import runner
from drive_couple.wires.extraction import PATH_TABLE, WireCaps, write_line_table, write_path_table, write_table
from drive_couple.wires.sweep import load_sweep

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
PORTS = {
    "sky130_fd_sc_hd__a21oi_2": "A1 A2 B1 VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__buf_8": "A VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__inv_2": "A VGND VNB VPB VPWR Y",
    "sky130_fd_sc_hd__buf_4": "A VGND VNB VPB VPWR X",
    "sky130_fd_sc_hd__nand2_1": "A B VGND VNB VPB VPWR Y",
}
# One cell in each place of the path, so that a missing input names its place
ROLES = {
    "stage": "sky130_fd_sc_hd__a21oi_2",
    "receiver": "sky130_fd_sc_hd__inv_2",
    "aggressor driver": "sky130_fd_sc_hd__buf_4",
    "aggressor receiver": "sky130_fd_sc_hd__nand2_1",
}
PATHS = """
[chain.c]
input_transition_ns = 0.1
last_load_ff = 5.0
nets = { layer = "met1", length_um = 10 }
stages = [
    { cell = "sky130_fd_sc_hd__a21oi_2", arc = "A1", output = "Y", sides = { A2 = 1, B1 = 0 } },
    { cell = "sky130_fd_sc_hd__buf_8", arc = "A", output = "X" },
]
receivers = [{ cell = "sky130_fd_sc_hd__inv_2", arc = "A", output = "Y" }]

[path.x]
runs = "ci"
chain = "c"

[path.x.coupled]
stage = 1
layer = "met1"
length_um = 100
spacing_um = 0.14
input_transition_ns = 0.1
driver = { cell = "sky130_fd_sc_hd__buf_4", arc = "A", output = "X" }
receiver = { cell = "sky130_fd_sc_hd__nand2_1", arc = "A", output = "Y", sides = { B = 1 } }
"""


@pytest.fixture
def no_runs(monkeypatch):
    """Any ngspice run, or a pool to run one, fails the test."""
    def refuse(*arguments, **keywords):
        raise AssertionError("a run started before the inputs were read")

    monkeypatch.setattr(runner.Pool, "__init__", refuse)
    monkeypatch.setattr(runner, "ngspice", refuse)


def write_extracted(folder, cells=PORTS):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {PORTS[cell]}\n.ends\n")


def write_tables(folder, corner=CORNER, cells=PORTS):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / corner / f"{cell}.json").write_text(json.dumps({"cell": cell, "corner": corner, "groups": []}))


def write_library(folder, corner=CORNER):
    folder.mkdir(parents=True, exist_ok=True)
    liberty = folder / f"drive_couple__{corner}.lib"
    shutil.copy(ROOT / "lib" / f"drive_couple__{CORNER}.lib", liberty)
    (folder / "misses.txt").write_text("")
    return liberty


@pytest.fixture
def bench_inputs(tmp_path, monkeypatch):
    """Every input of the benches at 25 C in the folders that make writes, in a project of its own:
    the configuration, the path x of one cell in each place, the netlists, the wire tables, the library
    with its misses.txt and the characterized tables."""
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                     "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "config"
    config.mkdir()
    for name in ("cells.toml", "wires.toml", "sample.toml", "release.toml", "integrator.toml"):
        shutil.copy(ROOT / "config" / name, config / name)
    (config / "paths.toml").write_text(PATHS)

    build = tmp_path / "build"
    write_extracted(build / "extracted")
    sweep = load_sweep(config / "wires.toml")
    table = build / "wires" / "table.csv"
    table.parent.mkdir(parents=True)
    write_table(table, sweep, {item.name: WireCaps(item.name, 1.5, 1.5, 3.0) for item in sweep.structures})
    write_path_table(table.with_name(PATH_TABLE), sweep,
                     {item.name: WireCaps(item.name, 1.5, 1.5, 3.0) for item in sweep.path_pairs})
    write_line_table(table.with_name("lines.csv"), sweep, {line.name: 0.86 for line in sweep.lines})
    liberty = write_library(build / "lib")
    write_tables(build / "cells")
    return SimpleNamespace(root=tmp_path, config=config, build=build, extracted=build / "extracted", table=table,
                           liberty=liberty, misses=liberty.with_name("misses.txt"), cells=build / "cells" / CORNER,
                           roles=ROLES)
