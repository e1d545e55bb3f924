# ============================================================================
# test_logic.py: summary parsing and a clean run of the logic bench
# ============================================================================

from pathlib import Path

import pytest

from wigmat import logic

CASES = Path(__file__).resolve().parent / "cases"


def test_known_counts():
    assert logic.summary((CASES / "logic_failures.log").read_text()) == (250, 3)
    assert logic.summary((CASES / "logic_clean.log").read_text()) == (5018, 0)


@pytest.mark.parametrize("case", ["logic_no_summary", "logic_garbled", "logic_miscounted", "logic_two_summaries"])
def test_bad_log_fails(case):
    with pytest.raises(logic.BenchError):
        logic.summary((CASES / f"{case}.log").read_text())


def test_missing_tool_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_compile_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", [*logic.SOURCES, str(broken)])
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_time_out_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "COMPILE_SECONDS", 0.001)
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "limit" in captured.err


def test_clean_tree_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
