import pytest

from drive_couple.pending import PendingError, gate_rows, main, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_reads_and_holds_no_gate():
    rows = read_pending("signoff/pending")
    assert rows and not gate_rows(rows)
    assert any(key.startswith("unbuilt:") for key, _ in rows)


@pytest.mark.parametrize("key", [
    "drive_couple:reference", "drive_couple:arcs", "drive_couple:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80",
    "*:reference", "drive_couple:spec:ccp_counter_vs_charge", "drive_couple:spec:glitch_peak",
    "drive_couple:spec:delta_per_class", "drive_couple:spec:whole_path_quiet",
    "drive_couple:spec:quiet_error_pct", "drive_couple:spec:opposite_error_pct", "drive_couple:spec:same_error_pct",
    "drive_couple-release:spec:glitch_difference_mv", "drive_couple_release:arcs",
    "drive_couple-release:spec:delta_class_share", "drive_couple:spec:propagated_height_error_mv",
    "drive_couple:spec:immunity_error_mv", "drive_couple-release:spec:propagated_height_error_mv",
])
def test_accuracy_gate_rows_are_refused(tmp_path, key):
    path = write(tmp_path, f"{key}  a reason\n")
    assert gate_rows(read_pending(path)) == [key]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("key", [
    "unbuilt:paths:p1", "drive_couple:liberty:sky130_fd_sc_hd__buf_8/tt_150C_1v80/present",
    "arc:sky130_fd_sc_hd__inv_2/tt_150C_1v80/A/cell_fall", "drive_couple:spec:direction_errors",
    "drive_couple-release:spec:readback_delay_pct", "other_project:arcs",
    "noise:sky130_fd_sc_hd__buf_8/A/tt_025C_1v80",
])
def test_other_rows_stand(tmp_path, key):
    path = write(tmp_path, f"# comment\n\n{key}  a reason\n")
    assert gate_rows(read_pending(path)) == []
    assert main([str(path)]) == 0


@pytest.mark.parametrize("text", ["unbuilt:paths:p1\n", "no_colon  reason\n", "unbuilt:paths:p1 a\nunbuilt:paths:p1 b\n"])
def test_garbled_list_fails(tmp_path, text):
    with pytest.raises(PendingError):
        read_pending(write(tmp_path, text))
    assert main([str(tmp_path / "pending")]) == 1


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")
