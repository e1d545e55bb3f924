# ============================================================================
# test_datasheet_plots.py: parsers and drawing of the datasheet curves
# ============================================================================

import importlib.util
import shutil
import struct
import zlib
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet_plots",
                                              Path(__file__).parents[1] / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CASES   = Path(__file__).parent / "cases" / "datasheet"
SIGNOFF = CASES / "signoff"
MODEL   = CASES / "model_error.csv"
LIMITS  = CASES / "limits.toml"
PNGS    = ["zc_error.png", "loop_codes.png", "bank.png"]


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(cases, out):
    return plots.main(["--signoff", str(cases / "signoff"), "--model", str(cases / "model_error.csv"),
                       "--limits", str(cases / "limits.toml"), "--out", str(out)])


def png_facts(path):
    """Width, height and the tEXt chunks of a PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, size, texts = 8, None, {}
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        elif kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            texts[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, value = body.partition(b"\0")
            texts[key.decode("latin-1")] = zlib.decompress(value[1:]).decode("latin-1")
        position += 12 + length
    return size, texts


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def test_where_splits_corner_conditions_and_note():
    corner, conditions, note = plots.parse_where("tt freq=850000000.0 gamma=-0.2, 3sigma of 20 samples")
    assert corner == "tt"
    assert conditions == {"freq": 850e6, "gamma": -0.2}
    assert note == "3sigma of 20 samples"
    assert plots.parse_where("ss_hot") == ("ss_hot", {}, "")


def test_values_picked_by_row_corner_and_condition():
    records = plots.read_values(SIGNOFF / "spec" / "values.csv")
    assert plots.pick_one(records, "zc_corners", "tt", freq=850e6, gamma=0.2) == (3.0, "layout")
    assert plots.pick_one(records, "zc_corners", "tt", freq=950e6, gamma=-0.6) == (3.5, "layout")
    assert plots.pick_one(records, "zc_corners", "ss_hot", freq=950e6, gamma=0.6) == (-7.5, "layout")
    assert plots.pick_one(records, "loop_settle", "ss_hot") == (4.0, "layout")
    assert plots.pick_one(records, "bank_q", "tt") == (21.5, "schematic")


def test_mismatch_row_gives_low_and_high_end():
    records = plots.read_values(SIGNOFF / "spec" / "values.csv")
    found = plots.pick(records, "zc_mismatch", "tt", freq=850e6, gamma=-0.2)
    assert [value for value, _ in found] == [-6.5, 1.5]
    with pytest.raises(plots.PlotError, match="2 zc_mismatch lines"):
        plots.pick_one(records, "zc_mismatch", "tt", freq=850e6, gamma=-0.2)


def test_missing_row_and_missing_condition_fail():
    records = plots.read_values(SIGNOFF / "spec" / "values.csv")
    with pytest.raises(plots.PlotError, match="no zc_ripple row"):
        plots.pick(records, "zc_ripple", "tt")
    with pytest.raises(plots.PlotError, match="no zc_corners line at ff_hot"):
        plots.pick(records, "zc_corners", "ff_hot", freq=850e6, gamma=0.2)
    with pytest.raises(plots.PlotError, match="no zc_corners line at tt"):
        plots.pick(records, "zc_corners", "tt", freq=900e6, gamma=0.2)


def test_garbled_value_or_where_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nzc_corners,tt freq=850000000.0 gamma=0.2,3.o,deg,layout\n")
    with pytest.raises(plots.PlotError, match="'3.o' is not a number"):
        plots.pick(plots.read_values(path), "zc_corners", "tt", freq=850e6, gamma=0.2)
    path.write_text("row,where,value,unit,netlist\nzc_corners,tt freq=850000000.0 gamma,3.0,deg,layout\n")
    with pytest.raises(plots.PlotError, match="not key=value"):
        plots.pick(plots.read_values(path), "zc_corners", "tt", freq=850e6, gamma=0.2)


def test_values_with_wrong_header_or_short_line_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nbank_q,tt,21.5,\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_values(path)
    path.write_text("row,where,value,unit,netlist\nbank_q,tt,21.5\n")
    with pytest.raises(plots.PlotError, match="line 2: 3 fields"):
        plots.read_values(path)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_codes_read_in_period_order():
    assert plots.read_codes(CASES / "codes_out_of_order.log") == [0, 0, 1, 2, 3, 4, 3, 4]
    assert plots.read_codes(SIGNOFF / "spec" / "loop" / "tt" / "post.log") == [0, 0, 0, 1, 2, 3, 2, 3, 2, 3, 2, 3]


def test_gap_in_codes_fails():
    with pytest.raises(plots.PlotError, match=r"miss N = \[5\]"):
        plots.read_codes(CASES / "codes_gap.log")


def test_code_outside_bank_or_fractional_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("code_1 = 0\ncode_2 = 16\n")
    with pytest.raises(plots.PlotError, match="no bank code"):
        plots.read_codes(path)
    path.write_text("code_1 = 0\ncode_2 = 1.5\n")
    with pytest.raises(plots.PlotError, match="no bank code"):
        plots.read_codes(path)


def test_repeated_code_line_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("code_1 = 0\ncode_2 = 1\ncode_2 = 2\n")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.read_codes(path)


def test_bank_gives_sixteen_values_in_code_order():
    q, cap_pf = plots.read_bank(SIGNOFF / "spec" / "bank" / "tt" / "post.log")
    assert len(q) == len(cap_pf) == 16
    assert q[0] == 30.5
    assert q[2] == 28.8
    assert q[10] == 24.0
    assert q[15] == 21.5
    assert cap_pf[1] == 0.615
    assert cap_pf[10] == 1.65


def test_bank_with_fifteen_codes_fails(tmp_path):
    path = tmp_path / "post.log"
    lines = (SIGNOFF / "spec" / "bank" / "tt" / "post.log").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(("q15 ", "cap_pf_15 "))))
    with pytest.raises(plots.PlotError, match="15 qN values"):
        plots.read_bank(path)


def test_garbled_bank_number_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text((SIGNOFF / "spec" / "bank" / "tt" / "post.log").read_text().replace("q7 = 25.8", "q7 = 25.8x"))
    with pytest.raises(plots.PlotError, match="'25.8x' is not a number"):
        plots.read_bank(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_codes(tmp_path / "post.log")


# ----------------------------------------------------------------------------
# Model table and limits
# ----------------------------------------------------------------------------

def test_model_curve_sorted_by_magnitude_per_side():
    table = plots.read_model_table(MODEL)
    magnitude, error = plots.model_curve(table, 900, -1)
    assert list(magnitude) == pytest.approx([0.1 + 0.05 * step for step in range(11)])
    assert error[0] == -4.085
    assert error[-1] == 0.190
    magnitude, error = plots.model_curve(table, 850, 1)
    assert magnitude[2] == pytest.approx(0.2)
    assert error[2] == 2.259


def test_model_table_without_column_or_comment_fails(tmp_path):
    lines = MODEL.read_text().splitlines()
    path = tmp_path / "model.csv"
    path.write_text("\n".join([lines[0], lines[1].replace(",noise_deg", "")] + [line.rsplit(",", 1)[0] for line in lines[2:]]))
    with pytest.raises(plots.PlotError, match="no column noise_deg"):
        plots.read_model_table(path)
    path.write_text("\n".join(lines[1:]))
    with pytest.raises(plots.PlotError, match="generated by"):
        plots.read_model_table(path)


def test_garbled_model_number_fails(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text(MODEL.read_text().replace("900,+0.30,", "900,+0.3O,"))
    with pytest.raises(plots.PlotError, match="gamma"):
        plots.read_model_table(path)


def test_model_table_without_a_frequency_fails():
    table = plots.read_model_table(MODEL)
    with pytest.raises(plots.PlotError, match="0 rows at 915 MHz"):
        plots.model_curve(table, 915, 1)


def test_limits_read_from_spec_rows():
    limits = plots.read_limits(LIMITS)
    assert plots.limit(limits, "zc_corners", "min") == -8
    assert plots.limit(limits, "zc_corners", "max") == 8
    assert plots.limit(limits, "bank_q", "min") == 10
    with pytest.raises(plots.PlotError, match="no max for bank_q"):
        plots.limit(limits, "bank_q", "max")


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_all_three_plots_drawn(tmp_path):
    assert run(CASES, tmp_path / "out") == 0
    for name in PNGS:
        size, texts = png_facts(tmp_path / "out" / name)
        assert size == (640, 400)
        assert "Generated by tools/datasheet_plots.py" in texts["Comment"]
        assert (tmp_path / "out" / name).stat().st_size < 100_000
    assert "model_error.csv" in png_facts(tmp_path / "out" / "zc_error.png")[1]["Comment"]
    assert "limits.toml" not in png_facts(tmp_path / "out" / "loop_codes.png")[1]["Comment"]
    assert not list((tmp_path / "out").glob("*.part"))


@pytest.mark.parametrize("broken, change", [
    ("zc_error.png", ("signoff/spec/values.csv", "zc_corners,tt freq=950000000.0 gamma=0.6,-2.25,deg,layout\n", "")),
    ("zc_error.png", ("signoff/spec/values.csv", "gamma=-0.2,-3.25,", "gamma=-0.2,-3.2.5,")),
    ("zc_error.png", ("model_error.csv", "latch_deg,", "latch,")),
    ("loop_codes.png", ("signoff/spec/loop_band/tt_freq_950000000.0/post.log", "code_7 = 2\n", "")),
    ("loop_codes.png", ("signoff/spec/loop/tt/post.log", None, None)),
    ("bank.png", ("signoff/spec/bank/ss_hot/post.log", "cap_pf_3 = 0.845", "cap_pf_3 = nan")),
    ("bank.png", ("signoff/spec/bank/tt/post.log", None, None)),
])
def test_broken_input_fails_only_its_plot(tmp_path, capsys, broken, change):
    cases = copy_cases(tmp_path)
    name, old, new = change
    if old is None:
        (cases / name).unlink()
    else:
        edit(cases / name, old, new)
    out = tmp_path / "out"
    out.mkdir()
    (out / broken).write_bytes(b"stale")

    assert run(cases, out) == 1
    assert f"error: {broken}:" in capsys.readouterr().err
    assert not (out / broken).exists()
    for name in PNGS:
        if name != broken:
            assert png_facts(out / name)[0] == (640, 400)


def test_transistor_label_follows_netlist(tmp_path):
    assert plots.netlist_words(["layout", "layout"]) == "extracted core"
    assert plots.netlist_words(["schematic"]) == "schematic"
    with pytest.raises(plots.PlotError, match="not one known kind"):
        plots.netlist_words(["layout", "schematic"])


def test_missing_limits_file_fails_the_plots_with_limits(tmp_path, capsys):
    cases = copy_cases(tmp_path)
    (cases / "limits.toml").unlink()
    assert run(cases, tmp_path / "out") == 1
    assert "2 of 3 plots not drawn: zc_error.png, bank.png" in capsys.readouterr().err
    assert [path.name for path in (tmp_path / "out").glob("*.png")] == ["loop_codes.png"]


def test_limits_without_bank_row_fails(tmp_path, capsys):
    cases = copy_cases(tmp_path)
    edit(cases / "limits.toml", 'name   = "bank_q"', 'name   = "bank_q_stretch"')
    assert run(cases, tmp_path / "out") == 1
    assert "error: bank.png: limits have no min for bank_q" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kind of core behind the transistor points
# ----------------------------------------------------------------------------

def write_cells(root, text):
    folder = root / "spec" / "zc" / "tt_freq_850000000.0_gamma_0.2"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_extracted_core_read_from_the_run(tmp_path):
    write_cells(tmp_path, "* wigmat_core, extracted by the project\n.subckt wigmat_core A B\n.ends\n")
    assert plots.core_netlist(tmp_path, "zc", "tt_freq_850000000.0_gamma_0.2", "schematic") == "layout"


def test_schematic_core_keeps_the_column(tmp_path):
    write_cells(tmp_path, "** sch_path: wigmat_core.sch\n.subckt wigmat_core A B\n.ends\n")
    assert plots.core_netlist(tmp_path, "zc", "tt_freq_850000000.0_gamma_0.2", "schematic") == "schematic"


def test_run_without_core_or_cells_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.core_netlist(tmp_path, "zc", "tt_freq_850000000.0_gamma_0.2", "schematic")
    write_cells(tmp_path, ".subckt other A B\n.ends\n")
    with pytest.raises(plots.PlotError, match="no wigmat_core"):
        plots.core_netlist(tmp_path, "zc", "tt_freq_850000000.0_gamma_0.2", "schematic")
