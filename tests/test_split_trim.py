# ============================================================================
# test_split_trim.py: RR length that balances the zc_corners errors
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("split_trim", Path(__file__).parents[1] / "tools" / "split_trim.py")
split_trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(split_trim)

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"zc_corners,{where},{value},deg,configured\n" for where, value in rows))
    return path


def test_known_balance(tmp_path):
    # from 20 to 24 um one condition moves from -2 to +2 deg and the other
    # from +3 to -1 deg, so both are 0.5 deg at 22.5 um
    a = split_trim.read_errors(values(tmp_path, "a.csv", [("tt g=0.2", -2.0), ("tt g=0.6", 3.0)]))
    b = split_trim.read_errors(values(tmp_path, "b.csv", [("tt g=0.2", 2.0), ("tt g=0.6", -1.0)]))
    table = split_trim.sweep(20.0, a, 24.0, b, [20.0 + 0.5 * k for k in range(9)])
    length, worst, lowest, highest = split_trim.best(table)
    assert length == 22.5
    assert worst == pytest.approx(0.5)
    assert (lowest, highest) == (pytest.approx(0.5), pytest.approx(0.5))


def test_runs_in_either_order(tmp_path):
    a = split_trim.read_errors(values(tmp_path, "a.csv", [("x", -3.0), ("y", 1.0)]))
    b = split_trim.read_errors(values(tmp_path, "b.csv", [("x", 1.0), ("y", 1.0)]))
    lengths = [20.0 + 0.5 * k for k in range(9)]
    forward = split_trim.best(split_trim.sweep(20.0, a, 24.0, b, lengths))
    backward = split_trim.best(split_trim.sweep(24.0, b, 20.0, a, lengths))
    assert forward == pytest.approx(backward)
    assert forward[0] == 22.0


def test_worst_is_the_magnitude_of_either_sign():
    table = split_trim.sweep(0.0, {"a": -5.0, "b": 1.0}, 1.0, {"a": -5.0, "b": 1.0}, [0.0])
    assert table[0][1] == 5.0
    table = split_trim.sweep(0.0, {"a": 5.0, "b": -1.0}, 1.0, {"a": 5.0, "b": -1.0}, [0.0])
    assert table[0][1] == 5.0


def test_other_rows_are_ignored(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "zc_mismatch,tt g=0.2,9.0,deg,configured\nzc_corners,tt g=0.2,1.5,deg,configured\n")
    assert split_trim.read_errors(path) == {"tt g=0.2": 1.5}


def test_missing_file_fails(tmp_path):
    with pytest.raises(split_trim.TrimError):
        split_trim.read_errors(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "zc_corners,tt g=0.2,nan?,deg,configured\n")
    with pytest.raises(split_trim.TrimError):
        split_trim.read_errors(path)


def test_no_zc_corners_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "limiter_gain,tt,30,dB,configured\n")
    with pytest.raises(split_trim.TrimError):
        split_trim.read_errors(path)


def test_different_conditions_fail():
    with pytest.raises(split_trim.TrimError):
        split_trim.sweep(20.0, {"a": 1.0}, 24.0, {"b": 1.0}, [22.0])


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    path = values(tmp_path, "a.csv", [("x", 1.0)])
    assert split_trim.main(["20", str(path), "24", str(tmp_path / "none.csv")]) == 1
