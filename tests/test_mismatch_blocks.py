# ============================================================================
# test_mismatch_blocks.py: one block's mismatch, the others frozen
# ============================================================================

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("mismatch_blocks", Path(__file__).parents[1] / "tools" / "mismatch_blocks.py")
mismatch_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_blocks)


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
