# ============================================================================
# test_flow.py: figures of the stock flow from known reports
# ============================================================================

from pathlib import Path

import pytest

from wigmat import flow
from wigmat.flow import FlowError, main

CASES = Path(__file__).parent / "cases"


def lay_out(work, changes=None):
    """A work folder holding the sample reports; changes replace a file's text, None leaves it out."""
    files = {
        "figures/slow.log": (CASES / "flow_slow.log").read_text(),
        "figures/fast.log": (CASES / "flow_fast.log").read_text(),
        "figures/typical.log": (CASES / "flow_typical.log").read_text(),
        "figures/slow_check.rpt": "",
        "figures/fast_check.rpt": "",
        "figures/typical_check.rpt": "",
        f"{flow.ORFS_LOGS}/5_2_route.log": (CASES / "flow_route.log").read_text(),
        f"{flow.ORFS_REPORTS}/5_route_drc.rpt": "",
        f"{flow.ORFS_LOGS}/6_report.json": (CASES / "flow_report.json").read_text(),
    }
    files.update(changes or {})
    for name, text in files.items():
        if text is None:
            continue
        path = work / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return work


def corner_log(corner, setup, hold):
    return f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_sample_reports_give_their_figures(tmp_path):
    values = flow.figures(lay_out(tmp_path))
    assert values["slow_setup_slack_ns"] == "0.4252"
    assert values["slow_hold_slack_ns"] == "0.5159"
    assert values["fast_setup_slack_ns"] == "1.3372"
    assert values["fast_hold_slack_ns"] == "0.1216"
    assert values["setup_slack_ns"] == "0.4252"
    assert values["hold_slack_ns"] == "0.1216"
    assert values["route_violations"] == "0"
    assert values["logic_power_uw"] == "12.33"
    assert float(values["logic_ma"]) == pytest.approx(1.232788e-05 / 1.8 * 1e3, rel=1e-3)
    assert values["cells"] == "75"
    assert values["die_area_um2"] == "2500"


def test_main_prints_the_judged_figures_first(tmp_path, capsys):
    assert main([str(lay_out(tmp_path)), "--wall", "54.8", "--cpu", "61.9"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[:4]] == \
        ["setup_slack_ns", "hold_slack_ns", "route_violations", "logic_ma"]
    assert "flow_wall_s = 54.8" in lines


@pytest.mark.parametrize("slow, fast", [((0.9, 0.3), (2.1, -0.05)), ((2.1, -0.05), (0.9, 0.3))])
def test_worst_of_two_unequal_corners_in_either_order(tmp_path, slow, fast):
    work = lay_out(tmp_path, {"figures/slow.log": None, "figures/fast.log": None})
    (work / "figures/slow.log").write_text(corner_log("slow", *slow))
    (work / "figures/fast.log").write_text(corner_log("fast", *fast))
    values = flow.figures(work)
    assert values["setup_slack_ns"] == "0.9000"
    assert values["hold_slack_ns"] == "-0.0500"


def test_route_violations_add_drc_and_antennas(tmp_path):
    typical = (CASES / "flow_typical.log").read_text()
    typical = typical.replace("Found 0 net violations", "Found 2 net violations")
    typical = typical.replace("Found 0 pin violations", "Found 3 pin violations")
    work = lay_out(tmp_path, {"figures/typical.log": typical})
    (work / flow.ORFS_LOGS / "5_2_route.log").write_text((CASES / "flow_route_violations.log").read_text())
    (work / flow.ORFS_REPORTS / "5_route_drc.rpt").write_text((CASES / "flow_drc_violations.rpt").read_text())
    values = flow.figures(work)
    assert values["drc_violations"] == "4"
    assert values["antenna_violations"] == "2"
    assert values["route_violations"] == "6"


def test_current_include_holds_one_parameter(tmp_path):
    target = tmp_path / "logic_current.sp"
    assert main([str(lay_out(tmp_path)), "--write-current", str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* ====")
    assert "make flow" in text and "tt_025C_1v80" in text
    parameters = [line for line in text.splitlines() if not line.startswith("*")]
    assert parameters == [".csparam logic_ma = 0.006849"]


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

def fails_silently(work, capsys):
    assert main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")


@pytest.mark.parametrize("name", [
    "figures/slow.log",
    "figures/fast.log",
    "figures/typical.log",
    "figures/fast_check.rpt",
    f"{flow.ORFS_LOGS}/5_2_route.log",
    f"{flow.ORFS_REPORTS}/5_route_drc.rpt",
    f"{flow.ORFS_LOGS}/6_report.json",
])
def test_missing_report_fails(tmp_path, capsys, name):
    work = lay_out(tmp_path)
    (work / name).unlink()
    fails_silently(work, capsys)


@pytest.mark.parametrize("name, old, new", [
    ("figures/slow.log", "worst slack max 0.4252", "worst slack max 0.42.52"),
    ("figures/fast.log", "worst slack min 0.1216", "worst slack min nan"),
    ("figures/fast.log", "worst slack min 0.1216", ""),
    ("figures/slow.log", "worst slack max 0.4252", "worst slack max 100000000000000007629769841091887003294964970946560.0000"),
    ("figures/slow.log", "corner slow", "corner fast"),
    ("figures/typical.log", "Total                8.436409e-06", "Total                8.4x6409e-06"),
    ("figures/typical.log", "Found 0 net violations", "Found some net violations"),
    ("figures/typical.log", "100.0%", ""),
    (f"{flow.ORFS_LOGS}/5_2_route.log", "Number of violations = 0.", "Number of violations = ?"),
    (f"{flow.ORFS_LOGS}/6_report.json", '"finish__design__die__area"', '"die"'),
])
def test_garbled_report_fails(tmp_path, capsys, name, old, new):
    work = lay_out(tmp_path)
    path = work / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    fails_silently(work, capsys)


def test_unconstrained_design_fails(tmp_path, capsys):
    work = lay_out(tmp_path, {"figures/slow_check.rpt": "Warning: There are 2 unconstrained endpoints.\n"})
    fails_silently(work, capsys)


def test_drc_report_that_disagrees_with_the_router_fails(tmp_path):
    work = lay_out(tmp_path)
    (work / flow.ORFS_REPORTS / "5_route_drc.rpt").write_text((CASES / "flow_drc_violations.rpt").read_text())
    with pytest.raises(FlowError, match="lists 4 violations"):
        flow.figures(work)


def test_unknown_line_in_drc_report_fails():
    report = (CASES / "flow_drc_violations.rpt").read_text() + "garbage\n"
    log = (CASES / "flow_route_violations.log").read_text()
    with pytest.raises(FlowError, match="unexpected line"):
        flow.route_drc(log, report)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks({})

