# ============================================================================
# test_loop_command.py: argument checks and deck parameters of make loop
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from wigmat import loop

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("freq", [849e6, 951e6, 2.4e9, 0.0])
def test_frequency_outside_band_refused(freq, capsys):
    assert loop.main(["--freq", str(freq)]) == 2
    assert "outside the band" in capsys.readouterr().err


@pytest.mark.parametrize("resistance", [0.0, -12.5])
def test_non_positive_resistance_refused(resistance, capsys):
    assert loop.main(["--resistance", str(resistance)]) == 2
    assert "must be positive" in capsys.readouterr().err


def test_nan_refused(capsys):
    assert loop.main(["--reactance", "nan"]) == 2


def test_band_edges_accepted():
    loop.check(63, 83, 850e6)
    loop.check(63, -83, 950e6)


def test_deck_takes_load_and_frequency():
    text = (ROOT / "benches/loop.sp").read_text()
    deck = loop.deck_for(text, 12.5, -40, 870e6)
    assert ".param freq=8.7e+08 rload=12.5 xload=-40" in deck
    assert ".param freq=900e6" not in deck


def test_deck_without_parameter_line_fails():
    with pytest.raises(loop.LoadError):
        loop.deck_for("* no parameters\n", 63, 83, 900e6)


def test_configuration_includes_the_signoff_netlists(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = loop.configuration(Path("build/loop/loop.sp"))
    assert 'include = ["signoff/wigmat.limits.toml", "signoff/wigmat.netlists.toml"]' in text
    assert 'deck    = "build/loop/loop.sp"' in text
    netlists = tomllib.loads(Path(loop.NETLISTS).read_text())
    assert "wigmat_bank" in netlists["library"]["cells"]
    core = [cell for cell in netlists["cell"] if cell["name"] == "wigmat_core"]
    assert core and core[0]["extracted"].endswith("wigmat_core_merged.spice")