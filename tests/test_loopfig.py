# ============================================================================
# test_loopfig.py: settling, dither, flips and |G| from known tables
# ============================================================================

import math

import numpy as np
import pytest

from wigmat import loopfig
from wigmat.post import main
from wigmat.waves import WaveError

FREQ = 900e6
HIGH = 1.8


def walking(codes):
    """Decisions of a working loop: down (1) wherever the next code is lower."""
    decisions = [1 if after < before else 0 for before, after in zip(codes, codes[1:])]
    return decisions + [1 - decisions[-1]]


def test_settle_counts_periods_to_final_band():
    codes = [0, 0, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6, 5]
    assert loopfig.settle_periods(codes, walking(codes)) == 8


def test_settle_ignores_early_visit_to_band():
    codes = [5, 9, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6]
    assert loopfig.settle_periods(codes, walking(codes)) == 8


def test_settle_at_a_rail_pushed_by_the_decisions():
    codes = [0, 1, 2, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    assert loopfig.settle_periods(codes, [1] * len(codes)) == 4
    codes = [12, 13, 14, 15, 15, 15, 15, 15, 15, 15, 15, 15, 15]
    assert loopfig.settle_periods(codes, [0] * len(codes)) == 3


def test_settle_stuck_code_fails():
    codes = [0] * 24
    assert loopfig.settle_periods(codes, [0] * 24) == 25
    codes = [5] * 24
    assert loopfig.settle_periods(codes, [1] * 24) == 25


def test_settle_still_walking_fails():
    codes = [0] * 4 + list(range(14))
    assert loopfig.settle_periods(codes, walking(codes)) == len(codes) + 1


def test_settle_wide_dither_fails():
    codes = [0, 1, 2, 3] + [3, 5] * 6
    assert loopfig.settle_periods(codes, walking(codes)) == len(codes) + 1


def test_settle_too_short_fails():
    with pytest.raises(WaveError):
        loopfig.settle_periods([1, 2, 3], [0, 0, 1])


def test_settle_needs_a_decision_for_each_code():
    with pytest.raises(WaveError):
        loopfig.settle_periods([0] * 12, [0] * 11)


def test_dither_takes_worst_gamma_either_order():
    codes = [0] * 4 + [1, 2] * 4
    assert loopfig.dither(codes, [0.9] * 4 + [0.2, 0.3] * 4) == ([1, 2], 0.3)
    assert loopfig.dither(codes, [0.9] * 4 + [0.3, 0.2] * 4) == ([1, 2], 0.3)


def test_flips():
    assert loopfig.flips([0, 0, 0, 1, 1, 1]) == 1
    assert loopfig.flips([1, 1, 0, 0, 0, 0]) == 1
    assert loopfig.flips([0, 1, 0, 1]) == 3
    assert loopfig.flips([0, 0, 0]) == 0


def synthetic_loop(codes, gamma, periods, high=HIGH):
    """A table with EN, CODE bits and coupler waves of a known |G|."""
    stop = periods * 100e-9 + 50e-9
    time = np.linspace(0, stop, int(stop * FREQ * 40) + 1)
    phase = 2 * math.pi * FREQ * time
    table = {"time": time}
    table["v(wave_fwd)"] = 0.316 * np.cos(phase)
    table["v(wave_rev)"] = gamma * 0.316 * np.cos(phase + 1.0)
    en = ((time - 99.9e-9) % 100e-9) < 50e-9
    en &= time >= 99.9e-9
    table["v(en)"] = high * en
    period = np.clip(((time - 50e-9) // 100e-9).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[period]
    for bit in range(4):
        table[f"v(code{bit})"] = high * ((code >> bit) & 1)
    decisions = np.array(walking(list(codes)))
    table["v(xtop.dec)"] = high * decisions[period]
    return table


def test_gamma_before_known_value():
    table = synthetic_loop([0] * 12, 0.27, 12)
    edges = loopfig.decision_times(table, HIGH)
    gammas = loopfig.gamma_before(table, edges - 1e-9, FREQ)
    assert gammas == pytest.approx(0.27, rel=0.01)


def test_codes_at_reads_bit_order():
    codes = [0, 1, 2, 4, 8, 3, 12, 15, 9, 6]
    table = synthetic_loop(codes, 0.3, len(codes))
    edges = loopfig.decision_times(table, HIGH)
    assert list(loopfig.codes_at(table, edges - 1e-9, HIGH)) == codes


def test_codes_between_rails_fail():
    table = synthetic_loop([0] * 10, 0.3, 10)
    table["v(code2)"] = np.full_like(table["time"], 0.9)
    edges = loopfig.decision_times(table, HIGH)
    with pytest.raises(WaveError):
        loopfig.codes_at(table, edges - 1e-9, HIGH)


def write_loop_table(tmp_path, codes, gamma):
    table = synthetic_loop(codes, gamma, len(codes))
    path = tmp_path / "loop.dat"
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def test_post_loop_reports_figures(tmp_path, capsys):
    codes = [0, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6]
    path = write_loop_table(tmp_path, codes, 0.25)
    assert main(["loop", "--table", str(path), "--vddd", "1.8", "--freq", "900e6"]) == 0
    out = capsys.readouterr().out
    assert "settle_periods = 7" in out
    assert "dither_low = 5" in out and "dither_high = 6" in out
    figure = float(out.split("dither_gamma = ")[1].split()[0])
    assert figure == pytest.approx(0.25, rel=0.01)


def test_post_takes_carrier_from_the_row(tmp_path, capsys, monkeypatch):
    codes = [0, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6]
    path = write_loop_table(tmp_path, codes, 0.25)
    monkeypatch.setenv("SIGNOFF_FREQ", "900000000.0")
    assert main(["loop", "--table", str(path), "--vddd", "1.8"]) == 0
    figure = float(capsys.readouterr().out.split("dither_gamma = ")[1].split()[0])
    assert figure == pytest.approx(0.25, rel=0.01)


def test_post_at_half_the_carrier_misses_the_wave(tmp_path, capsys):
    codes = [0, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6]
    path = write_loop_table(tmp_path, codes, 0.25)
    assert main(["loop", "--table", str(path), "--vddd", "1.8", "--freq", "450e6"]) == 0
    figure = float(capsys.readouterr().out.split("dither_gamma = ")[1].split()[0])
    assert abs(figure - 0.25) > 0.1


def test_post_without_carrier_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FREQ", raising=False)
    codes = [0, 0, 1, 2, 3, 4, 5, 6, 5, 6, 5, 6, 5, 6, 5, 6]
    path = write_loop_table(tmp_path, codes, 0.25)
    assert main(["loop", "--table", str(path), "--vddd", "1.8"]) == 1


def test_post_missing_table_fails(tmp_path):
    assert main(["loop", "--table", str(tmp_path / "none.dat"), "--vddd", "1.8", "--freq", "900e6"]) == 1


def test_post_without_supply_level_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    path = tmp_path / "loop.dat"
    path.write_text(" time v(en)\n 0 0\n 1 1\n")
    assert main(["loop", "--table", str(path), "--freq", "900e6"]) == 1


def test_edge_at_the_end_of_the_record_is_dropped():
    table = synthetic_loop([0, 1, 2, 1, 2, 1, 2, 1, 2, 1], 0.3, 10)
    keep = table["time"] <= 10 * 100e-9 + 10e-9
    short = {name: values[keep] for name, values in table.items()}
    assert len(loopfig.decision_times(table, HIGH)) == 10
    assert len(loopfig.decision_times(short, HIGH)) == 9


# ============================================================================
# Tester sweep
# ============================================================================

def write_tester_table(tmp_path, codes, decisions):
    table = synthetic_loop(codes, 0.3, len(codes))
    period = np.clip(((table["time"] - 50e-9) // 100e-9).astype(int), 0, len(codes) - 1)
    table["v(dec_out)"] = HIGH * np.array(decisions)[period]
    del table["v(xtop.dec)"]
    path = tmp_path / "tester.dat"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    return path


SWEEP = [0, 0, 0] + list(range(16)) + [0, 15]


def test_post_tester_counts_flips_of_the_sweep(tmp_path, capsys):
    decisions = [1, 1, 1] + [0] * 6 + [1] * 10 + [0, 1]
    path = write_tester_table(tmp_path, SWEEP, decisions)
    assert main(["tester", "--table", str(path), "--vddd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "flips = 1" in out
    assert "dec_5 = 0" in out and "dec_6 = 1" in out


def test_post_tester_counts_every_flip(tmp_path, capsys):
    decisions = [0, 0, 0] + [0, 1] * 8 + [0, 0]
    path = write_tester_table(tmp_path, SWEEP, decisions)
    assert main(["tester", "--table", str(path), "--vddd", "1.8"]) == 0
    assert "flips = 15" in capsys.readouterr().out


def test_post_tester_without_sweep_fails(tmp_path):
    codes = [0, 0, 0] + list(range(15)) + [0, 15]
    path = write_tester_table(tmp_path, codes, [0] * len(codes))
    assert main(["tester", "--table", str(path), "--vddd", "1.8"]) == 1


def test_post_tester_without_jumps_fails(tmp_path):
    codes = [0, 0, 0] + list(range(16)) + [15, 15]
    path = write_tester_table(tmp_path, codes, [0] * len(codes))
    assert main(["tester", "--table", str(path), "--vddd", "1.8"]) == 1
