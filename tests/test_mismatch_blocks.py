# ============================================================================
# test_mismatch_blocks.py: one block's or group's mismatch, the others frozen
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("mismatch_blocks", ROOT / "tools" / "mismatch_blocks.py")
mismatch_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_blocks)

EXTRACTED = (CASES / "mismatch_groups_extracted.spice").read_text()
SCHEMATIC = (CASES / "mismatch_groups_schematic.spice").read_text()

KNOWN = {
    "X1":  "limiter_bias",
    "X2":  "limiter_bias",
    "X3":  "limiter_bias",
    "X4":  "limiter_loads",
    "X5":  "limiter_pairs",
    "X6":  "limiter_tails",
    "X7":  "limiter_tails",
    "X8":  "limiter_bias",
    "X9":  "bias",
    "X10": "bias",
    "X11": "bias",
    "X12": "gilbert_bias",
    "X13": "gilbert_a",
    "X14": "gilbert_a",
    "X15": "gilbert_a",
    "X16": "gilbert_b",
    "X17": "gilbert_load",
    "X18": "gilbert_load",
    "X19": "gilbert_load",
    "X20": "gilbert_bias",
    "X21": "decoupling",
    "X22": "limiter_loads",
}


def placed(extracted=EXTRACTED, schematic=SCHEMATIC):
    _, parts = mismatch_blocks.read_extraction(extracted)
    return mismatch_blocks.assign(parts, mismatch_blocks.schematic_devices(schematic))


# ----------------------------------------------------------------------------
# Schematic mode
# ----------------------------------------------------------------------------

def test_every_unit_device_is_frozen():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1\n"
            "XR1 a b VSS sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1\n")
    out = mismatch_blocks.freeze(text)
    assert out.count("mult=1e12") == 2
    assert "mult=1 " not in out


def test_mim_gets_a_mult_and_other_mults_stay():
    text = ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1\n"
            "XM2 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=5 mult=12\n")
    out = mismatch_blocks.freeze(text).splitlines()
    assert out[0].endswith(" mult=1e12")
    assert out[1].endswith("mult=12")


def test_every_block_names_a_drawn_cell():
    for cells in mismatch_blocks.BLOCKS.values():
        assert set(cells) <= set(mismatch_blocks.CELLS) | {"wigmat_core"}


# ----------------------------------------------------------------------------
# Device groups of the extraction
# ----------------------------------------------------------------------------

def test_known_assignment():
    groups = {name: found[0] for name, found in placed().items()}
    assert groups == KNOWN
    assert set(groups.values()) <= set(mismatch_blocks.GROUPS)


def test_chain_and_shorted_dummy_are_reported():
    found = placed()
    assert found["X2"][1] == found["X3"][1] == "xlimi.XR1"
    assert found["X18"][2] == "chain of 2, l=179"
    assert found["X22"][2] == "shorted across one net"
    assert found["X7"][1] == "xlimi.XM16"


def test_size_picks_between_blocks_on_one_net():
    found = placed()
    assert found["X8"][1] == "xlimi.XC8"
    assert found["X9"][1] == "xbias.XCCM"


def test_frozen_variant_keeps_only_its_group():
    lines, parts = mismatch_blocks.read_extraction(EXTRACTED)
    found = placed()
    text = mismatch_blocks.freeze_extraction(lines, parts, found, "limiter_tails")
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert [name for name, line in devices.items() if not line.endswith(" mult=1e12")] == ["X6", "X7"]
    assert sum(line.count("mult=") for line in devices.values()) == len(devices) - 2
    assert "Cw1 net_40_7 VSS 2.25e-16" in text.splitlines()


@pytest.mark.parametrize("part, varying", [("limiter_diodes", ["X7"]), ("bias_outputs", ["X10"])])
def test_part_of_a_group_varies_alone(part, varying):
    lines, parts = mismatch_blocks.read_extraction(EXTRACTED)
    text = mismatch_blocks.freeze_extraction(lines, parts, placed(), part)
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X") and "mult=" not in line]
    assert devices == varying


def test_all_variant_is_the_extraction():
    lines, parts = mismatch_blocks.read_extraction(EXTRACTED)
    assert mismatch_blocks.freeze_extraction(lines, parts, placed(), "all") == EXTRACTED


def test_device_in_no_group_raises():
    stray = EXTRACTED.replace(".ends", "X30 ainc xgil_xp VSS sky130_fd_pr__res_high_po_1p41 l=5\n.ends")
    with pytest.raises(mismatch_blocks.GroupingError, match="X30 .*matches no schematic device"):
        placed(stray)


def test_device_between_two_groups_raises():
    between = EXTRACTED.replace("X9 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22",
                                "X9 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=18 w=18")
    with pytest.raises(mismatch_blocks.GroupingError, match="X9 .*matches no schematic device"):
        placed(between)


def test_core_device_without_a_rule_raises():
    schematic = SCHEMATIC.replace("XCDEC1 VDDA", "XRX ib1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=8 mult=1 m=1\nXCDEC1 VDDA")
    with pytest.raises(mismatch_blocks.GroupingError, match="XRX: no group"):
        placed(schematic=schematic)


@pytest.mark.parametrize("garbled", [
    "X30 ainc xlimi_g1p VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15",
    "X30 ainc VDDA VSS res_high_po l=3.6",
    "X30 ainc VDDA VSS sky130_fd_pr__res_high_po_1p41 l=3.6u5",
    "X30 ainc VDDA VSS sky130_fd_pr__res_high_po_1p41 l",
    "Cw9 ainc VSS",
    "ainc VDDA",
])
def test_garbled_line_fails(garbled):
    with pytest.raises(mismatch_blocks.GroupingError, match="extraction line 27"):
        placed(EXTRACTED.replace(".ends", f"{garbled}\n.ends"))


def test_empty_extraction_fails():
    with pytest.raises(mismatch_blocks.GroupingError, match="no device"):
        placed("* empty\n.subckt wigmat_core INC VSS\n.ends\n")


def test_corner_comes_from_the_limits():
    table = mismatch_blocks.corner_table("ss_hot", ROOT / mismatch_blocks.LIMITS)
    assert 'process = "ss"' in table
    assert "vdd     = 1.71" in table
    assert "temp    = 85" in table
    with pytest.raises(mismatch_blocks.GroupingError, match="no corner sf_hot"):
        mismatch_blocks.corner_table("sf_hot", ROOT / mismatch_blocks.LIMITS)


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

LOG = (CASES / "mismatch_zc_run.log").read_text()


def write_run(root, group, values, log=LOG):
    for sample, value in enumerate(values, 1):
        folder = root / group / "run" / "spec" / "zc" / f"ss_hot_freq_950000000.0_gamma_-0.6_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log.replace("7.8750000000e+00", f"{value:.10e}"))


def test_table_gives_sigma_mean_and_share(tmp_path):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    write_run(tmp_path, "limiter_pairs", [4.5, 5.5] * 10)
    write_run(tmp_path, "bias", [5.25] * 19 + [4.75])
    rows = mismatch_blocks.table(tmp_path, ["limiter_pairs", "bias"]).splitlines()
    assert rows[2] == "| limiter_pairs | 0.51 | 1.54 | +5.00 | 25.0 % |"
    assert rows[3] == "| bias | 0.11 | 0.34 | +5.22 | 1.2 % |"
    assert rows[4] == "| all | 1.03 | 3.08 | +5.00 | 100.0 % |"
    assert rows[5] == "| sum of the groups | | | | 26.2 % |"


def test_part_is_marked_and_left_out_of_the_sum(tmp_path):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    write_run(tmp_path, "limiter_tails", [4.5, 5.5] * 10)
    write_run(tmp_path, "limiter_diodes", [4.5, 5.5] * 10)
    rows = mismatch_blocks.table(tmp_path, ["limiter_tails", "limiter_diodes"]).splitlines()
    assert rows[3] == "| limiter_diodes (part of limiter_tails) | 0.51 | 1.54 | +5.00 | 25.0 % |"
    assert rows[5] == "| sum of the groups | | | | 25.0 % |"


def test_equal_samples_are_no_zero(tmp_path):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    write_run(tmp_path, "split", [4.625] * 20)
    rows = mismatch_blocks.table(tmp_path, ["split"]).splitlines()
    assert rows[2] == "| split | all 20 samples equal | | +4.62 | |"


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    write_run(tmp_path, "bias", [5.0, 5.25] * 9 + [5.0])
    with pytest.raises(mismatch_blocks.GroupingError, match="19 sample logs, not 20"):
        mismatch_blocks.table(tmp_path, ["bias"])


def test_missing_group_fails(tmp_path):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    with pytest.raises(mismatch_blocks.GroupingError, match="0 sample logs"):
        mismatch_blocks.table(tmp_path, ["latch"])


@pytest.mark.parametrize("log, message", [
    (LOG.replace("error_deg = 7.8750000000e+00", "error_deg = 7.875e+00x"), "not a number"),
    (LOG.replace("error_deg = 7.8750000000e+00\n", ""), "0 error_deg lines"),
    (LOG + "error_deg = 7.8750000000e+00\n", "2 error_deg lines"),
    (LOG.replace("7.8750000000e+00", "1.0487500000e+02"), "undecided"),
])
def test_bad_sample_log_fails(tmp_path, log, message):
    write_run(tmp_path, "all", [4.0, 6.0] * 10)
    folder = tmp_path / "latch" / "run" / "spec" / "zc"
    write_run(tmp_path, "latch", [5.0] * 20)
    (sorted(folder.iterdir())[7] / "run.log").write_text(log)
    with pytest.raises(mismatch_blocks.GroupingError, match=message):
        mismatch_blocks.table(tmp_path, ["latch"])


def test_constant_whole_run_fails(tmp_path):
    write_run(tmp_path, "all", [4.625] * 20)
    with pytest.raises(mismatch_blocks.GroupingError, match="gave the same error"):
        mismatch_blocks.table(tmp_path, [])
