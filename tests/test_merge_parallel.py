# ============================================================================
# test_merge_parallel.py: parallel units merged from known netlists
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_parallel", Path(__file__).parents[1] / "tools" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* test
.subckt cell a b c VSS
X0 a b c VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.15
X1 c b a VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.2 ps=1.4 w=3 l=0.15
X2 a b c VSS sky130_fd_pr__nfet_01v8 ad=1k pd=1 as=1 ps=1 w=2 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X4 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X5 a c VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a VSS 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text if line.startswith("X")}


def test_units_with_swapped_terminals_merge():
    merged = devices(merge_parallel.merge(NETLIST.splitlines()))
    # X1 runs c to a, so its source area joins X0's drain area and back
    assert merged["X0"] == ("X0 a b c VSS sky130_fd_pr__nfet_01v8 "
                            "ad=0.5 pd=4 as=1.1 ps=9.2 w=5 l=0.15 nf=2")
    assert "X1" not in merged


def test_other_length_stays_apart_and_suffix_is_read():
    merged = devices(merge_parallel.merge(NETLIST.splitlines()))
    assert "X2" in merged and "ad=1000 " in merged["X2"] and "nf=1" in merged["X2"]


def test_shorted_dummies_dropped_and_the_rest_kept():
    text = merge_parallel.merge(NETLIST.splitlines())
    merged = devices(text)
    assert "X3" not in merged and "X4" not in merged
    assert "X5" in merged
    assert "Cw0 a VSS 1.5e-15" in text and ".ends cell" in text


def test_garbled_parameter_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b c VSS sky130_fd_pr__nfet_01v8 w=two l=0.15"])


def test_missing_width_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b c VSS sky130_fd_pr__nfet_01v8 l=0.15"])


def test_missing_or_empty_file_fails(tmp_path):
    assert merge_parallel.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_parallel.main(["merge", str(empty), str(tmp_path / "out.spice")]) == 1
