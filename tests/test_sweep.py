# ----------------------------------------------------------------------
# test_sweep.py    Tests of the sweep's integration method by corner
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "sweep"))

import sweep  # noqa: E402


def test_ss_cold_runs_with_trap():
    assert sweep.options("ss_cold") == [".options method=trap"]


def test_other_corners_keep_the_deck_method():
    for corner in ("tt", "ss_hot", "ff_cold", ""):
        assert sweep.options(corner) == []
