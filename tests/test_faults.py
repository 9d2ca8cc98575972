import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
A21OI = "sky130_fd_sc_hd__a21oi_2"
BUF8 = "sky130_fd_sc_hd__buf_8"


# AGGRESSOR POLARITY

def test_polarity_fault_swaps_the_aggressor_edge(tmp_path):
    patch = ROOT / "tests" / "faults" / "aggressor_polarity.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    shutil.copytree(ROOT / "drive_couple", tmp_path / "drive_couple")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    probe = ("from drive_couple.crosstalk import stimulus;"
             "print(stimulus.aggressor_edge('rise', 'same'), stimulus.aggressor_edge('rise', 'opposite'))")
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["fall", "rise"]


# NETLIST PREPARATION AND THE NMOS-LENGTH FAULT

A21OI_NETLIST = """* a hand-made stand-in for an extracted a21oi_2
.subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
X0 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.07 ps=0.86 w=0.65 l=0.15
X1 a_27 B1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.36 pd=2.72 as=0.135 ps=1.27 w=1 l=0.15
X2 n1 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.86 as=0.09 ps=0.93 w=0.65 l=0.15
Cw0 A1 A2 2.2587e-16
.ends
"""


def prepared(package_root, tmp_path, name, text):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / f"{name}.spice").write_text(text)
    probe = ("import sys; from drive_couple.cells import flow; from drive_couple.cells.characterize import CellSpec;"
             "spec = CellSpec(sys.argv[1], {}, [], [], 0.16);"
             "print(open(flow.prepare_netlist(spec, sys.argv[2], sys.argv[3])).read(), end='')")
    result = subprocess.run([sys.executable, "-c", probe, name, str(extracted), str(tmp_path / "out")],
                            cwd=package_root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_netlist_preparation_copies_the_extracted_cell(tmp_path):
    assert prepared(ROOT, tmp_path, A21OI, A21OI_NETLIST) == A21OI_NETLIST
    with pytest.raises(Exception, match="no subcircuit"):
        from drive_couple.cells import flow
        from drive_couple.cells.characterize import CellSpec
        (tmp_path / "other").mkdir()
        (tmp_path / "other" / f"{BUF8}.spice").write_text(A21OI_NETLIST)
        flow.prepare_netlist(CellSpec(BUF8, {}, [], [], 0.64), tmp_path / "other", tmp_path / "out")


def test_nmos_length_fault_doubles_the_victim_drivers_nmos_alone(tmp_path):
    patch = ROOT / "tests" / "faults" / "nmos_length.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "drive_couple", copy / "drive_couple")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    text = prepared(copy, tmp_path, A21OI, A21OI_NETLIST)
    lengths = {line.split()[0]: line.split("l=")[-1] for line in text.splitlines() if line.startswith("X")}
    assert lengths == {"X0": "0.3", "X1": "0.15", "X2": "0.3"}
    inverter = A21OI_NETLIST.replace(A21OI, "sky130_fd_sc_hd__inv_2")
    assert prepared(copy, tmp_path, "sky130_fd_sc_hd__inv_2", inverter) == inverter
