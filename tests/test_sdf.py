import math
import re
from pathlib import Path

import pytest

from drive_couple import tools

from drive_couple.paths import timing
from drive_couple.paths.timing import TimingError, parse_output, path_timing
from drive_couple.sdf import Increment, SdfError, sdf_text

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "drive_couple__tt_025C_1v80.lib"
TOP = "s1"
INPUT_TRANSITION_PS = 100.0  # as config/paths.toml gives s1
OUTPUT_LOAD_FF = 5.0
COUPLED = Increment("stage0/Y", "stage1/A", rise=(-12.5, 34.25), fall=(-7.75, 19.5))
WARNING = re.compile(r"^\s*warning\b", re.IGNORECASE | re.MULTILINE)

S1 = """\
module s1 (vin, vout);
  input vin;
  output vout;
  wire n0, n1, n2, n3;

  sky130_fd_sc_hd__a21oi_2 stage0 (.A1(vin), .A2(1'b1), .B1(1'b0), .Y(n0));
  sky130_fd_sc_hd__buf_8 stage1 (.A(n0), .X(n1));
  sky130_fd_sc_hd__a21oi_2 stage2 (.A1(n1), .A2(1'b1), .B1(1'b0), .Y(n2));
  sky130_fd_sc_hd__buf_8 stage3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__a21oi_2 stage4 (.A1(n3), .A2(1'b1), .B1(1'b0), .Y(vout));
endmodule
"""

# One RC section on n0, so that OpenSTA's own wire delay there is some 30 ps
N0_SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "s1"
*DATE "0"
*VENDOR "drive_couple"
*PROGRAM "test_sdf"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n0 20
*CONN
*I stage0:Y O
*I stage1:A I
*CAP
1 stage0:Y 10
2 stage1:A 10
*RES
1 stage0:Y stage1:A 2000
*END
"""


# SDF TEXT

def test_sdf_text_of_one_increment():
    assert sdf_text(TOP, [COUPLED]) == """\
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "s1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "s1")
    (INSTANCE)
    (DELAY
      (INCREMENT
        (INTERCONNECT stage0/Y stage1/A (-12.5::34.25) (-7.75::19.5))
      )
    )
  )
)
"""


@pytest.mark.parametrize("increments, message", [
    ([Increment("stage0/Y", "stage1/A", (math.nan, 1.0), (-1.0, 1.0))], "not finite"),
    ([Increment("stage0/Y", "stage1/A", (-1.0, 1.0), (-1.0, math.inf))], "not finite"),
    ([Increment("stage0/Y", "stage1/A", (-1.0, 1.0), (2.0, 1.0))], "min 2 ps is above max 1 ps"),
    ([], "no increment"),
])
def test_sdf_text_refuses(increments, message):
    with pytest.raises(SdfError, match=message):
        sdf_text(TOP, increments)


# OPENSTA

@pytest.fixture(scope="module")
def design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("s1")
    files = {"netlist": folder / "s1.v", "spef": folder / "n0.spef", "sdf": folder / "s1.sdf"}
    files["netlist"].write_text(S1)
    files["spef"].write_text(N0_SPEF)
    files["sdf"].write_text(sdf_text(TOP, [COUPLED]))
    return folder, files


def timed(design, name, spef, sdf):
    folder, files = design
    return path_timing(LIBERTY, files["netlist"], TOP, folder / name, INPUT_TRANSITION_PS, OUTPUT_LOAD_FF,
                       spef=files["spef"] if spef else None, sdf=files["sdf"] if sdf else None)


@pytest.fixture(scope="module", params=["bare", "spef"])
def runs(request, design):
    name, spef = request.param, request.param == "spef"
    return name, timed(design, f"{name}_quiet", spef, False), timed(design, f"{name}_sdf", spef, True)


def test_opensta_reads_sdf_without_warning(design, runs):
    log = (design[0] / f"{runs[0]}_sdf" / "path.log").read_text()
    assert "### paths" in log
    assert not WARNING.search(log)


def test_increment_reference(runs):
    name, quiet, annotated = runs
    edges = set()
    for key, path in quiet.items():
        before, after = path.at("stage1/A"), annotated[key].at("stage1/A")
        assert after.edge == before.edge
        edges.add(before.edge)
        assert (before.delay_ps > 20) == (name == "spef")  # OpenSTA's own wire delay on n0
        low, high = getattr(COUPLED, before.edge)
        expected = high if path.path_delay == "max" else low
        assert after.arrival_ps - before.arrival_ps == pytest.approx(expected, abs=0.01), key
    assert edges == {"rise", "fall"}


def test_increment_keeps_slew(runs):
    _, quiet, annotated = runs
    for key, path in quiet.items():
        assert annotated[key].at("stage1/A").slew_ps == path.at("stage1/A").slew_ps, key


def test_garbled_sdf_fails(design):
    folder, files = design
    text = sdf_text(TOP, [COUPLED])
    garbled = folder / "garbled.sdf"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(TimingError, match="garbled.sdf"):
        path_timing(LIBERTY, files["netlist"], TOP, folder / "garbled", INPUT_TRANSITION_PS, OUTPUT_LOAD_FF,
                    sdf=garbled)


def test_missing_sdf_fails(design, monkeypatch):
    folder, files = design
    started = []
    monkeypatch.setattr(tools, "run_tool", lambda *arguments, **options: started.append(arguments))
    with pytest.raises(TimingError, match="absent.sdf"):
        path_timing(LIBERTY, files["netlist"], TOP, folder / "absent", INPUT_TRANSITION_PS, OUTPUT_LOAD_FF,
                    sdf=folder / "absent.sdf")
    assert started == []


# REPORT PARSING

@pytest.fixture(scope="module")
def report(design):
    timed(design, "report", False, True)
    text = (design[0] / "report" / "path.log").read_text()
    assert set(parse_output(text)) == {(path_delay, edge) for path_delay in ("max", "min") for edge in ("rise", "fall")}
    return text


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: garble(text, "data arrival time", "data arrival time\nstray line"), "not understood: 'stray line'"),
    (lambda text: text + "Warning 186: s1.sdf line 10, pin stage9/A not found.\n", "Warning 186"),
    (lambda text: text[:text.index("### paths")], "no paths report"),
    (lambda text: text[:text.rindex("Startpoint:")], "no min path from vin falling to vout"),
])
def test_report_faults_fail(report, change, message):
    with pytest.raises(TimingError, match=re.escape(message)):
        parse_output(change(report))
