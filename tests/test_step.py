import subprocess

import pytest

from drive_couple import kit
from drive_couple.cells import characterize
from drive_couple.cells.characterize import CellSpec, Thresholds, arc_job
from drive_couple.cells.logic import arc_states
from drive_couple.spice.runner import Pool

# The arc deck's tolerances with a 50 ps print step must give the same delay and slew
# as a run held to a 1 ps step, on the extracted inv_2 at 25 C.
CELL = "sky130_fd_sc_hd__inv_2"
LOAD = 0.002  # pF


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/drive_couple.toml", CELL, "--to", str(folder)],
                            capture_output=True, text=True, timeout=300)
    path = folder / f"{CELL}.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def run(folder, netlist, attempts):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(kit.corner_header("tt_025C_1v80", 25.0, 1.8))
    spec = CellSpec(CELL, {"Y": "!A"}, ["A"], characterize.subckt_ports(netlist, CELL), max_load=0.16)
    state = arc_states("!A", ["A"])[0]
    thresholds = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    job = arc_job(spec, state, 0.025, [LOAD], header, netlist.resolve(), 1.8, thresholds,
                  {"A": 0.0, "!A": 0.0}, "step", attempts)
    pool = Pool(folder / "runs", workers=1)
    try:
        return pool.run([job])[0].value[LOAD]
    finally:
        pool.close()


def test_print_step_does_not_move_the_tables(tmp_path, netlist):
    assert characterize.ATTEMPTS[0]["step"] == 50e-12
    coarse = run(tmp_path / "coarse", netlist, characterize.ATTEMPTS[:1])
    fine = run(tmp_path / "fine", netlist, ({"step": 1e-12, "stretch": 1.0},))
    for edge in ("rise", "fall"):
        for figure in ("delay", "transition"):
            assert coarse[edge][figure] == pytest.approx(fine[edge][figure], abs=0.0002), (edge, figure)
