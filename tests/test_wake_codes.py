# ----------------------------------------------------------------------
# test_wake_codes.py    Known answers for the wake bench's code reader
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "sim", "wake_codes"))

import wake_codes  # noqa: E402
from test_codes import PERIOD, VDDD, centres, figures, sweep, write_raw  # noqa: E402

FIRST = 30


def converter(results=None, inputs=None, periods=2, rises=1):
    """Four conversions from edge FIRST on, with rdy rising the given periods
    before the first sampling edge (and again, for rises = 2)."""
    inputs = inputs or wake_codes.CENTRES
    vectors = sweep(centres(inputs), results or wake_codes.CENTRES, first=FIRST)
    time = vectors["time"]
    ready = np.zeros_like(time)
    if rises:
        ready[time >= (FIRST - periods + 0.5) * PERIOD + 0.2e-9] = VDDD
    if rises == 2:
        ready[(time >= 10 * PERIOD) & (time < 12 * PERIOD)] = VDDD
    vectors["v(rdy)"] = ready
    return vectors


def run(tmp_path, vectors, capsys):
    write_raw(tmp_path / "wake_codes.raw", vectors)
    status = wake_codes.main(["wake_codes.py", str(tmp_path)])
    return status, capsys.readouterr()


def test_right_codes(tmp_path, capsys):
    status, out = run(tmp_path, converter(), capsys)
    assert status == 0
    result = figures(out.out)
    assert result["wrong_codes"] == 0
    assert result["code_error_lsb"] == 0
    assert result["rdy_us"] == pytest.approx((FIRST - 2 + 0.5) * PERIOD * 1e6, abs=1e-3)


@pytest.mark.parametrize("steps, wrong, worst", [
    ({0: 1, 3: -2}, 2, 2),
    ({0: -2, 3: 1}, 2, 2),
])
def test_wrong_codes_counted_and_worst_taken(tmp_path, capsys, steps, wrong, worst):
    results = [code + steps.get(index, 0) for index, code in enumerate(wake_codes.CENTRES)]
    status, out = run(tmp_path, converter(results), capsys)
    assert status == 0
    assert figures(out.out)["wrong_codes"] == wrong
    assert figures(out.out)["code_error_lsb"] == worst


@pytest.mark.parametrize("periods", [1, 3])
def test_first_conversion_not_on_the_edge_after_rdy_fails(tmp_path, capsys, periods):
    status, out = run(tmp_path, converter(periods=periods), capsys)
    assert status == 1
    assert "after rdy" in out.err


@pytest.mark.parametrize("rises", [0, 2])
def test_rdy_must_rise_once(tmp_path, capsys, rises):
    status, out = run(tmp_path, converter(rises=rises), capsys)
    assert status == 1
    assert "rdy rose" in out.err


def test_input_other_than_the_centres_fails(tmp_path, capsys):
    inputs = list(reversed(wake_codes.CENTRES))
    status, out = run(tmp_path, converter(results=inputs, inputs=inputs), capsys)
    assert status == 1
    assert "not the centre" in out.err


def test_missing_conversion_fails(tmp_path, capsys):
    vectors = converter()
    vectors["v(eoc)"][vectors["time"] > (FIRST + 13) * PERIOD] = 0.0
    status, out = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "3 conversions ended" in out.err


def test_missing_rdy_fails(tmp_path, capsys):
    vectors = converter()
    del vectors["v(rdy)"]
    status, out = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "no vector rdy" in out.err


def test_truncated_file_fails(tmp_path, capsys):
    write_raw(tmp_path / "wake_codes.raw", converter())
    path = tmp_path / "wake_codes.raw"
    path.write_bytes(path.read_bytes()[:-100])
    status = wake_codes.main(["wake_codes.py", str(tmp_path)])
    assert status == 1
