# ============================================================================
# test_crossings.py: crossing table from known figures
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from wigmat import crossings

CONFIG = """
kind = "models"
[[corner]]
name = "a"
[[corner]]
name = "b"
[[spec]]
name = "gain"
min = 28
unit = "dB"
[[spec]]
name = "spread"
max = 1.5
unit = "deg"
[[spec]]
name = "offset"
min = -8
max = 8
"""


def write(tmp_path, values):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + values)
    return str(config), str(table)


def test_known_figures(tmp_path, capsys):
    config, values = write(tmp_path, "gain,a,30.5,dB,schematic\ngain,b,27.9,dB,schematic\n"
                                     "spread,a,1.2,deg,schematic\nspread,b,1.6,deg,schematic\n"
                                     "offset,a,-8.5,,schematic\noffset,b,0.1,,schematic\n")
    assert crossings.main([config, values]) == 0
    out = capsys.readouterr().out
    assert "| gain | at least 28 dB | 30.5 | 27.9 | missed at b |" in out
    assert "| spread | at most 1.5 deg | 1.2 | 1.6 | missed at b |" in out
    assert "| offset | -8 to 8 | -8.5 | 0.1 | missed at a |" in out
    assert "rows missed somewhere: 3 of 3" in out


def test_met_in_either_order(tmp_path, capsys):
    for order in ("spread,a,1.4,deg,s\nspread,b,0.2,deg,s\n", "spread,b,0.2,deg,s\nspread,a,1.4,deg,s\n"):
        config, values = write(tmp_path, order + "gain,a,29,dB,s\ngain,b,31,dB,s\noffset,a,1,,s\noffset,b,-1,,s\n")
        assert crossings.main([config, values]) == 0
        out = capsys.readouterr().out
        assert "| spread | at most 1.5 deg | 1.4 | 0.2 | met |" in out


def test_missing_figure_is_a_miss(tmp_path, capsys):
    config, values = write(tmp_path, "gain,a,30,dB,s\n")
    assert crossings.main([config, values]) == 0
    out = capsys.readouterr().out
    assert "| gain | at least 28 dB | 30 | none | missed at b |" in out


@pytest.mark.parametrize("values", ["gain,a,lots,dB,s\n", "gain,c,30,dB,s\n", "slope,a,3,,s\n"])
def test_garbled_values_fail(tmp_path, values):
    config, table = write(tmp_path, values)
    assert crossings.main([config, table]) == 1


def test_missing_file_fails(tmp_path):
    config, _ = write(tmp_path, "")
    assert crossings.main([config, str(tmp_path / "none.csv")]) == 1


def test_wrong_header_fails(tmp_path):
    config, table = write(tmp_path, "")
    (tmp_path / "values.csv").write_text("name,corner,figure\ngain,a,30\n")
    assert crossings.main([config, table]) == 1


def test_crossing_rows_carry_the_signoff_limits():
    """The crossings configuration copies its rows; each keeps the limits of
    the row of that name in the sign-off configuration or its locked file."""
    root = Path(__file__).parents[1]
    signoff = {}
    for name in ("signoff/wigmat.limits.toml", "signoff/wigmat.toml"):
        for spec in tomllib.loads((root / name).read_text()).get("spec", []):
            signoff.setdefault(spec["name"], spec)
    _, rows = crossings.read_rows(root / "crossings" / "wigmat_crossings.toml")
    for name, spec in rows.items():
        assert name in signoff, name
        for bound in ("min", "max"):
            assert spec.get(bound) == signoff[name].get(bound), (name, bound)
