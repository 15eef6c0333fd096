# ----------------------------------------------------------------------
# test_model.py    Known answers for the converter model
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "model"))

import blocks
import lairs_model as model

LSB = model.LSB


def ideal_taps():
    return model.ladder_taps(model.ladder_units(model.ideal_ladder()))


def transition(taps, comparator, code, step=LSB / 2000):
    """Lowest input that gives at least code, by bisection."""
    low, high = (code - 1) * LSB, (code + 1) * LSB
    while high - low > step:
        middle = (low + high) / 2
        if model.convert(middle, taps, comparator)[0] >= code:
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------

def test_ideal_codes_at_centres():
    centres = (np.arange(model.CODES) + 0.5) * LSB
    assert (model.convert(centres, ideal_taps(), model.Comparator()) == np.arange(model.CODES)).all()


def test_double_unit_widens_its_code():
    units = np.ones(model.CODES)
    units[16 * 3 + 4] = 2
    taps = model.ladder_taps(units)
    unit = model.VREF / (model.CODES + 1)
    assert taps[16 * 3 + 4] == pytest.approx((16 * 3 + 4) * unit)
    assert taps[16 * 3 + 5] - taps[16 * 3 + 4] == pytest.approx(2 * unit)


def test_ladder_needs_every_unit():
    with pytest.raises(ValueError, match="256 positive units"):
        model.ladder_taps(np.ones(255))
    with pytest.raises(ValueError, match="256 positive units"):
        model.ladder_taps(np.r_[np.ones(255), 0.0])


def test_mismatch_draw_has_its_spread():
    ladder = model.Ladder(units=np.ones(model.CODES), unit_sigma=0.01)
    units = model.ladder_units(ladder, np.random.default_rng(1))
    assert np.std(units - 1) == pytest.approx(0.01, rel=0.15)
    assert (model.ladder_units(ladder) == 1).all()


# ----------------------------------------------------------------------
# Bubble removal
# ----------------------------------------------------------------------

def word(ones, flips=()):
    bits = np.arange(model.COMPARATORS) < ones
    for flip in flips:
        bits[flip] = not bits[flip]
    return bits


@pytest.mark.parametrize("ones", range(16))
def test_clean_thermometer_counts_its_ones(ones):
    assert model.thermometer_count(word(ones)) == ones


def test_lone_zero_and_lone_one_are_removed():
    assert model.thermometer_count(word(15, [7])) == 15
    assert model.thermometer_count(word(0, [7])) == 0
    assert model.thermometer_count(word(15, [0])) == 15
    assert model.thermometer_count(word(0, [14])) == 0


def test_ends_see_one_below_and_zero_above():
    # A one at comparator 2 alone pairs with the one below comparator 1
    assert model.thermometer_count(word(0, [1])) == 1
    # A one at comparator 15 after a zero meets the zero above it
    assert model.thermometer_count(word(13, [14])) == 14
    assert model.thermometer_count(word(12, [14])) == 12


# ----------------------------------------------------------------------
# Threshold shifts
# ----------------------------------------------------------------------

def test_injection_moves_every_transition_by_its_sign():
    taps = ideal_taps()
    shift = 0.4e-3
    for code in (5, 16, 100, 240, 255):
        assert transition(taps, model.Comparator(injection=shift, after_above=shift, after_below=shift), code) \
            == pytest.approx(code * LSB + shift, abs=LSB / 500)
        assert transition(taps, model.Comparator(injection=-shift, after_above=-shift, after_below=-shift), code) \
            == pytest.approx(code * LSB - shift, abs=LSB / 500)


def test_fine_step_takes_the_shift_of_its_coarse_side():
    taps = ideal_taps()
    comparator = model.Comparator(after_above=0.3e-3, after_below=-0.6e-3)
    # Row 5: comparators 1 to 5 saw the input above their coarse taps
    assert transition(taps, comparator, 16 * 5 + 3) == pytest.approx((16 * 5 + 3) * LSB + 0.3e-3, abs=LSB / 500)
    assert transition(taps, comparator, 16 * 5 + 9) == pytest.approx((16 * 5 + 9) * LSB - 0.6e-3, abs=LSB / 500)


def test_coarse_transition_takes_the_injection():
    taps = ideal_taps()
    comparator = model.Comparator(injection=0.5e-3, after_above=-0.2e-3, after_below=-0.2e-3)
    assert transition(taps, comparator, 16 * 7) == pytest.approx(16 * 7 * LSB + 0.5e-3, abs=LSB / 500)


def test_offset_of_one_comparator_moves_its_taps_only():
    taps = ideal_taps()
    offset = np.zeros(model.COMPARATORS)
    offset[2] = 1e-3
    comparator = model.Comparator()
    assert transition(taps, comparator, 16 * 4 + 3, ) == pytest.approx((16 * 4 + 3) * LSB, abs=LSB / 500)
    shifted = lambda code: (model.convert(code * LSB + 0.5e-3, taps, comparator, offset)[0])
    assert shifted(16 * 4 + 3) == 16 * 4 + 2
    assert shifted(16 * 4 + 4) == 16 * 4 + 4


def test_noise_spreads_a_transition():
    taps = ideal_taps()
    comparator = model.Comparator(noise_rms=1e-3)
    inputs = np.full(4000, 100 * LSB)
    codes = model.convert(inputs, taps, comparator, rng=np.random.default_rng(3))
    assert set(np.unique(codes)) == {99, 100}
    assert np.mean(codes == 100) == pytest.approx(0.5, abs=0.05)


def test_offset_bench_sign():
    # The reference trips 0.3 mV above the held input, so the input's own
    # threshold lies 0.3 mV below the tap.
    assert blocks.threshold_shift({"offset_signed_mv": 0.3}) == pytest.approx(-0.3e-3)


# ----------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.param vdd=3.3
"""


def test_header_takes_mismatch_sections_and_seed(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    lines = blocks.header_lines(str(path), seed=7)
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_tt" in lines
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    assert blocks.header_lines(str(path)) == HEADER.splitlines()


def test_header_without_seed_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("seed=1 ", ""))
    with pytest.raises(blocks.BlockError, match="no seed"):
        blocks.header_lines(str(path), seed=7)


def test_header_short_of_sections_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".lib /kit/cornerCAP.lib cap_typ\n", ""))
    with pytest.raises(blocks.BlockError, match="4 model sections"):
        blocks.header_lines(str(path), seed=7)


# ----------------------------------------------------------------------
# Sweep agreement
# ----------------------------------------------------------------------

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "sweep"))

import codes
import sweep


@pytest.mark.parametrize("transistors, predicted", [([10, 20, 30], [11, 17, 30]), ([30, 20, 10], [30, 17, 11])])
def test_model_difference_is_the_largest_distance(transistors, predicted):
    assert sweep.model_difference(transistors, predicted) == 3


def test_model_difference_counts_both_signs():
    assert sweep.model_difference([5, 5], [7, 5]) == 2
    assert sweep.model_difference([7, 5], [5, 5]) == 2


def test_model_difference_needs_every_code():
    with pytest.raises(codes.SweepError, match="31 transistor codes against 32"):
        sweep.model_difference([0] * 31, [0] * 32)
    with pytest.raises(codes.SweepError, match="0 transistor codes"):
        sweep.model_difference([], [])
