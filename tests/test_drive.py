# ============================================================================
# test_drive.py: drive table from known bench lines
# ============================================================================

import re
from pathlib import Path

import pytest

from wigmat import drive
from wigmat.drive import DriveError

CASES = Path(__file__).parent / "cases"


def run_text(cell="both", rsrc=1290, sharp=3.1, reference=0.0, nulls=None, drift=0.01, amplitudes=drive.AMPLITUDES):
    """Lines of one bench run; nulls map amplitude to null."""
    nulls = nulls or {amp: -amp for amp in drive.AMPLITUDES}
    h3 = 0.17 if sharp == 3.1 else 0.03
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             f"drive cell {cell} rsrc {rsrc} sharp 3.1 amp 0.40 null_deg {reference} drift_deg {drift} "
             f"vb_pk 0.77 rise_ps 185 h3_ratio 0.17"]
    for amp in amplitudes:
        lines.append(f"drive cell {cell} rsrc {rsrc} sharp {sharp} amp {amp:.2f} null_deg {nulls[amp]} "
                     f"drift_deg {drift} vb_pk {2 * amp} rise_ps 200 h3_ratio {h3}")
    return "\n".join(lines) + "\n"


def write_log(folder, name, text):
    path = folder / name / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def corner_folder(folder, shapes=(3.1, 1), cells=drive.CELLS, rsrc=1290, **values):
    for sharp in shapes:
        for cell in cells:
            write_log(folder, f"{rsrc}_{sharp}_{cell}", run_text(cell=cell, rsrc=rsrc, sharp=sharp, **values))
    return folder


# ----------------------------------------------------------------------------
# Half-cell netlists
# ----------------------------------------------------------------------------

def gate(text, device):
    return re.search(rf"(?m)^{device} \S+ (\S+) ", text)[1]


def test_halves_turn_off_one_tail(tmp_path):
    aq, bq = drive.halves(CASES / "drive_gilbert.spice", tmp_path)
    assert (gate(aq.read_text(), "XM2"), gate(aq.read_text(), "XM3")) == ("IBIAS", "VSS")
    assert (gate(bq.read_text(), "XM2"), gate(bq.read_text(), "XM3")) == ("VSS", "IBIAS")
    assert gate(aq.read_text(), "XM1") == "IBIAS"
    assert aq.read_text().startswith(".subckt wigmat_gilbert AP AN")


def test_halves_need_both_tails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(re.sub(r"(?m)^XM3 .*\n(\+.*\n)*", "", (CASES / "drive_gilbert.spice").read_text()))
    with pytest.raises(DriveError, match="XM3"):
        drive.halves(source, tmp_path)


def test_halves_missing_netlist(tmp_path):
    with pytest.raises(DriveError):
        drive.halves(tmp_path / "none.spice", tmp_path)


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

def test_read_bench_log():
    run = drive.read_run(CASES / "drive_run.log")
    assert (run["cell"], run["rsrc"], run["sharp"]) == ("both", 1290, 3.1)
    assert run["reference"]["null_deg"] == pytest.approx(-0.00024)
    assert sorted(run["points"]) == [0.15, 0.20, 0.25]
    assert run["points"][0.15]["null_deg"] == pytest.approx(-7.50067)
    assert run["points"][0.25]["vb_pk"] == pytest.approx(0.486664)
    assert run["points"][0.20]["h3_ratio"] == pytest.approx(0.158064)


def test_garbled_line_fails(tmp_path):
    text = run_text().replace("null_deg -0.25", "null_deg x")
    with pytest.raises(DriveError, match="not a number"):
        drive.read_run(write_log(tmp_path, "a", text))


def test_field_out_of_order_fails(tmp_path):
    text = run_text().replace("amp 0.30 null_deg", "null_deg 0.30 amp")
    with pytest.raises(DriveError, match="garbled"):
        drive.read_run(write_log(tmp_path, "a", text))


def test_unknown_amplitude_fails(tmp_path):
    text = run_text().replace(" amp 0.20 ", " amp 0.22 ")
    with pytest.raises(DriveError, match="amplitudes"):
        drive.read_run(write_log(tmp_path, "a", text))


def test_groups_merge_into_one_drive(tmp_path):
    corner_folder(tmp_path, shapes=(3.1,), cells=("aq", "bq"))
    write_log(tmp_path, "high", run_text(nulls=NULLS, amplitudes=(0.45, 0.35, 0.30)))
    write_log(tmp_path, "low", run_text(nulls=NULLS, amplitudes=(0.25, 0.20, 0.15)))
    runs = drive.read_corner([tmp_path])
    assert runs[1290, 3.1, "both"]["points"][0.15]["null_deg"] == pytest.approx(-7.5)
    assert runs[1290, 3.1, "both"]["points"][0.45]["null_deg"] == pytest.approx(0.6)


def test_group_missing_fails(tmp_path):
    corner_folder(tmp_path, shapes=(3.1,), cells=("aq", "bq"))
    write_log(tmp_path, "high", run_text(amplitudes=(0.45, 0.35, 0.30)))
    with pytest.raises(DriveError, match=r"no null at \[0.25, 0.2, 0.15\]"):
        drive.read_corner([tmp_path])


def test_groups_with_other_references_fail(tmp_path):
    corner_folder(tmp_path, shapes=(3.1,), cells=("aq", "bq"))
    write_log(tmp_path, "high", run_text(amplitudes=(0.45, 0.35, 0.30)))
    write_log(tmp_path, "low", run_text(amplitudes=(0.25, 0.20, 0.15), reference=0.5))
    with pytest.raises(DriveError, match="reference null"):
        drive.read_corner([tmp_path])


def test_unsettled_null_fails(tmp_path):
    with pytest.raises(DriveError, match="moved"):
        drive.read_run(write_log(tmp_path, "a", run_text(drift=0.2)))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(DriveError, match="cell none"):
        drive.read_run(write_log(tmp_path, "a", run_text(cell="none")))


def test_log_without_lines_fails(tmp_path):
    with pytest.raises(DriveError, match="no drive line"):
        drive.read_run(write_log(tmp_path, "a", "Error: something broke\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(DriveError):
        drive.read_run(tmp_path / "run.log")


def test_corner_without_a_half_fails(tmp_path):
    corner_folder(tmp_path, cells=("both", "aq"))
    with pytest.raises(DriveError, match="cell bq"):
        drive.read_corner([tmp_path])


def test_corner_with_two_equal_runs_fails(tmp_path):
    corner_folder(tmp_path)
    write_log(tmp_path, "again", run_text(cell="aq"))
    with pytest.raises(DriveError, match="second run"):
        drive.read_corner([tmp_path])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

NULLS = {0.45: 0.6, 0.35: -0.9, 0.30: -2.0, 0.25: -3.5, 0.20: -5.4, 0.15: -7.5}


def test_movement_and_needed_amplitude(tmp_path):
    run = drive.read_run(write_log(tmp_path, "a", run_text(nulls=NULLS)))
    assert drive.movement(run) == pytest.approx(8.1)
    assert drive.needed_amplitude(run) == pytest.approx(0.35)


def test_movement_in_either_order(tmp_path):
    lines = run_text(nulls=NULLS).splitlines()
    reordered = "\n".join(lines[:2] + lines[:1:-1]) + "\n"
    run = drive.read_run(write_log(tmp_path, "a", reordered))
    assert drive.movement(run) == pytest.approx(8.1)
    assert drive.needed_amplitude(run) == pytest.approx(0.35)


def test_needed_amplitude_follows_the_reference(tmp_path):
    nulls = {0.45: -1.6, 0.35: -2.1, 0.30: -2.6, 0.25: -3.2, 0.20: -3.9, 0.15: -5.0}
    run = drive.read_run(write_log(tmp_path, "a", run_text(nulls=nulls, reference=-2.5)))
    assert drive.needed_amplitude(run) == pytest.approx(0.25)
    run = drive.read_run(write_log(tmp_path, "b", run_text(nulls=nulls, reference=0.0)))
    assert drive.needed_amplitude(run) is None


def test_needed_amplitude_stops_at_first_miss(tmp_path):
    nulls = NULLS | {0.35: -1.5, 0.30: -0.5}
    run = drive.read_run(write_log(tmp_path, "a", run_text(nulls=nulls)))
    assert drive.needed_amplitude(run) == pytest.approx(0.45)


def test_needed_amplitude_none_when_largest_misses(tmp_path):
    run = drive.read_run(write_log(tmp_path, "a", run_text(nulls=NULLS | {0.45: 1.2})))
    assert drive.needed_amplitude(run) is None


def test_closest_entry_by_shape_then_swing(tmp_path):
    for order in ((3.1, 1), (1, 3.1)):
        runs = drive.read_corner([corner_folder(tmp_path / str(order), shapes=order)])
        assert drive.closest(runs, 0.59, 0.013, 1290)[1:3] == (1, 0.30)
        assert drive.closest(runs, 0.41, 0.15, 1290)[1:3] == (3.1, 0.20)
        with pytest.raises(DriveError):
            drive.closest(runs, 0.41, 0.15, 400)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_table_command(tmp_path, capsys):
    corner_folder(tmp_path / "tt_both", cells=("both",), nulls=NULLS)
    corner_folder(tmp_path / "tt_halves", cells=("aq", "bq"), nulls=NULLS)
    corner_folder(tmp_path / "ss", cells=("both",), nulls=NULLS | {0.15: -9.0})
    corner_folder(tmp_path / "ss", cells=("aq",), nulls={amp: -14 + 10 * amp for amp in drive.AMPLITUDES})
    corner_folder(tmp_path / "ss", cells=("bq",), nulls={amp: 14 + 20 * amp for amp in drive.AMPLITUDES})
    write_log(tmp_path, "waves", (CASES / "drive_waves.log").read_text())
    assert drive.main(["table", f"tt={tmp_path / 'tt_both'}", f"ss_hot={tmp_path / 'ss'}", f"tt={tmp_path / 'tt_halves'}",
                       "--waves", f"tt={tmp_path / 'waves'}"]) == 0
    out = capsys.readouterr().out
    assert "| 1290 | 3.1 | 0.15 | -7.50 | -7.50 | -7.50 | -9.00 | -12.50 | +17.00 |" in out
    assert "| 1290 | 3.1 | 0.40 ref | +0.00 |" in out
    assert "| ss_hot | 1290 | 1 | 9.60 | 3.00 | 6.00 | 0.35 | 0.300 | 0.900 |" in out
    assert "| tt | reflected | 850 | 0.2 | 0.593 | 351 | 0.013 | 1290 ohm, shape 1, 0.30 V |" in out


def test_table_command_bad_pair(tmp_path, capsys):
    assert drive.main(["table", str(tmp_path)]) == 1
    assert "CORNER=FOLDER" in capsys.readouterr().err


def test_table_command_empty_folder(tmp_path, capsys):
    assert drive.main(["table", f"tt={tmp_path}"]) == 1
    assert "no run.log" in capsys.readouterr().err
