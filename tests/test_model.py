# ============================================================================
# test_model.py: model equations and block measurements, known answers
# ============================================================================

import math

import numpy as np
import pytest

from wigmat import model
from wigmat.waves import WaveError

FREQ = 900e6


def flat_detector(null_p=90.0, null_m=270.0, slope=-7.0, lag_ref=120.0, lag_inc=120.0):
    entry = {"amplitude_ref_v": [0.01, 0.05], "delay_ref_deg": [lag_ref, lag_ref],
             "amplitude_inc_v": 0.03, "delay_inc_deg": lag_inc}
    detector = {}
    for edge in model.BAND:
        detector[f"{int(edge)} +1"] = dict(entry, null_deg=[null_p, null_p], slope_mv_deg=[slope, slope])
        detector[f"{int(edge)} -1"] = dict(entry, null_deg=[null_m, null_m], slope_mv_deg=[-slope, -slope])
    return detector


def parameters(split=90.0, latch=0.0, **detector):
    return model.Parameters(freqs=[850e6, 950e6], split_phase_deg=[split, split],
                            split_gain_inc=[0.14, 0.14], split_gain_ref=[0.4, 0.4],
                            detector=flat_detector(**detector), latch_offset_mv=latch, noise_mv=0.7)


# ============================================================================
# Equations
# ============================================================================

def test_ideal_detector_has_no_error():
    for gamma in (-0.6, -0.2, 0.2, 0.6):
        assert model.error_terms(parameters(), gamma, FREQ)["error"] == pytest.approx(0.0, abs=1e-9)


def test_split_lead_moves_the_crossing_against_the_side():
    # a reflected arm leading by 2 deg more reads inductive 2 deg early
    assert model.error_terms(parameters(split=92.0), 0.4, FREQ)["error"] == pytest.approx(-2.0)
    assert model.error_terms(parameters(split=92.0), -0.4, FREQ)["error"] == pytest.approx(2.0)


def test_reflected_lag_adds_to_the_error():
    terms = model.error_terms(parameters(lag_ref=123.0), 0.4, FREQ)
    assert terms["delay"] == pytest.approx(3.0)
    assert terms["error"] == pytest.approx(3.0)


def test_gilbert_null_of_each_side():
    assert model.error_terms(parameters(null_p=91.5), 0.4, FREQ)["error"] == pytest.approx(1.5)
    assert model.error_terms(parameters(null_m=271.5), -0.4, FREQ)["error"] == pytest.approx(-1.5)


def test_latch_offset_over_the_slope():
    # DEC rises when filt_n - filt_p passes the offset: 7 mV at -7 mV/deg is 1 deg
    terms = model.error_terms(parameters(latch=7.0), 0.4, FREQ)
    assert terms["latch"] == pytest.approx(1.0)
    assert terms["noise"] == pytest.approx(0.1)


def test_worst_keeps_the_sign_in_either_order():
    assert model.worst([1.0, -3.0, 2.0]) == -3.0
    assert model.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert model.worst([-1.0, 4.0]) == 4.0


def test_agreement_takes_the_largest_difference():
    assert model.agreement([1.0, 2.0], [1.5, 0.5]) == pytest.approx(1.5)
    assert model.agreement([2.0, 1.0], [0.5, 1.5]) == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.agreement([1.0], [1.0, 2.0])


# ============================================================================
# Detector sweep from a synthetic run
# ============================================================================

def synthetic_sweep(side, null, slope, lag_ref, lag_inc, freq=FREQ):
    """Ten segments as the deck runs them, with a known null, slope and lags."""
    first, segment = model.FIRST, model.SEGMENT
    stop = first + 9 * segment
    time = np.linspace(0, stop, int(stop * freq * 64) + 1)
    index = np.clip(np.ceil((time - first) / segment).astype(int), 0, 9)
    offsets = model.OFFSET * np.array(model.SIGNS)[index]
    theta = null + side * offsets
    amplitude = np.array([0.01, 0.015, 0.02, 0.035, 0.06])[index // 2]
    omega = 2 * math.pi * freq * time
    table = {"time": time}
    table["v(xcore.sinc)"] = 0.03 * np.cos(omega + math.radians(lag_inc))
    table["v(inc_rtn)"] = np.zeros_like(time)
    table["v(xcore.ainc)"] = 0.4 * np.cos(omega)
    table["v(xcore.ainc_b)"] = -0.4 * np.cos(omega)
    table["v(xcore.sref)"] = amplitude * np.cos(omega + np.radians(theta + lag_ref))
    table["v(ref_rtn)"] = np.zeros_like(time)
    table["v(xcore.aref)"] = 0.4 * np.cos(omega + np.radians(theta))
    table["v(xcore.aref_b)"] = -0.4 * np.cos(omega + np.radians(theta))
    level = 1e-3 * slope * side * offsets
    table["v(xcore.filt_p)"] = 1.5 + level / 2
    table["v(xcore.filt_n)"] = 1.5 - level / 2
    return table


@pytest.mark.parametrize("side", [1, -1])
def test_sweep_finds_null_slope_and_lags(side):
    null = 93.0 if side > 0 else 272.0
    table = synthetic_sweep(side, null, -7.0 * side, lag_ref=121.0, lag_inc=118.0)
    entry = model.detector_sweep(table, FREQ, side)
    assert entry["null_deg"] == pytest.approx([null] * 5, abs=0.05)
    assert entry["slope_mv_deg"] == pytest.approx([-7.0 * side] * 5, rel=0.01)
    assert entry["delay_ref_deg"] == pytest.approx([121.0] * 5, abs=0.05)
    assert entry["delay_inc_deg"] == pytest.approx(118.0, abs=0.05)
    assert entry["amplitude_ref_v"] == pytest.approx([0.01, 0.015, 0.02, 0.035, 0.06], rel=0.01)


def test_sweep_with_the_wrong_side_fails():
    table = synthetic_sweep(1, 90.0, -7.0, 120.0, 120.0)
    with pytest.raises(WaveError):
        model.detector_sweep(table, FREQ, -1)


def test_sweep_without_filter_output_fails():
    table = synthetic_sweep(1, 90.0, -7.0, 120.0, 120.0)
    del table["v(xcore.filt_n)"]
    with pytest.raises(WaveError):
        model.detector_sweep(table, FREQ, 1)


def test_sweep_with_a_flat_filter_fails():
    table = synthetic_sweep(1, 90.0, -7.0, 120.0, 120.0)
    table["v(xcore.filt_p)"] = table["v(xcore.filt_n)"].copy()
    with pytest.raises(WaveError):
        model.detector_sweep(table, FREQ, 1)


# ============================================================================
# Printed values and the sweep table
# ============================================================================

def test_printed_takes_the_named_value():
    log = "offset_mv = 1.25e-01\nundecided = 0\nother = 3\n"
    assert model.printed(log, "offset_mv") == pytest.approx(0.125)
    assert model.printed(log, "undecided") == 0


@pytest.mark.parametrize("log", ["", "offset_mv = \n", "offset_mv = abc\n", "tran1.offset_mv = 1\n"])
def test_printed_missing_or_garbled_fails(log):
    with pytest.raises(model.ModelError):
        model.printed(log, "offset_mv")


def test_sweep_table_holds_the_model(tmp_path):
    path = tmp_path / "parameters.json"
    import dataclasses
    import json
    path.write_text(json.dumps(dataclasses.asdict(parameters(split=92.0))))
    table = tmp_path / "model.csv"
    assert model.main(["sweep", str(path), "--table", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated by")
    rows = [line.split(",") for line in lines[2:]]
    assert len(rows) == 5 * 22
    for row in rows:
        side = 1 if float(row[1]) > 0 else -1
        assert float(row[2]) == pytest.approx(-2.0 * side, abs=1e-3)


def test_sweep_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{not json")
    assert model.main(["sweep", str(path), "--table", str(tmp_path / "model.csv")]) == 1


# ============================================================================
# Decks written in place of their includes
# ============================================================================

def test_nested_includes_are_written_in_place():
    lines = model.expand([".include $ROOT/benches/include/samples.sp"])
    assert "linc_rtn INC_RTN inc_rtn_w 1n" in lines
    assert not any("$ROOT" in line for line in lines)


def test_the_cell_include_is_dropped():
    deck = (model.ROOT / "benches/zc.sp").read_text().splitlines()
    lines = model.expand(deck, drop_include="build/netlist/wigmat_core.spice")
    assert not any("wigmat_core.spice" in line for line in lines)
    assert any(line.startswith("let step = 8") for line in lines)


def test_missing_include_fails():
    with pytest.raises(OSError):
        model.expand([".include $ROOT/benches/include/nothing.sp"])


def test_parallel_runs_keep_their_order():
    import time
    slow_first = model.in_parallel(lambda value: (time.sleep(0.05 * (3 - value)), value * 10)[1], [0, 1, 2], 3)
    assert slow_first == [0, 10, 20]
    assert model.in_parallel(lambda value: -value, [2, 1], 1) == [-2, -1]


def test_parallel_runs_need_a_job():
    with pytest.raises(model.ModelError):
        model.in_parallel(lambda value: value, [1], 0)


def test_a_failed_parallel_run_fails_the_bench():
    def work(value):
        if value == 2:
            raise model.ModelError("run 2 failed")
        return value
    with pytest.raises(model.ModelError, match="run 2"):
        model.in_parallel(work, [1, 2, 3], 2)
