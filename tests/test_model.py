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
import model as bench

LSB = model.LSB


def ideal_taps():
    return model.ladder_taps(model.ladder_units(model.ideal_ladder()))


def transition(taps, comparator, code, step=LSB / 2000, offset=None):
    """Lowest input that gives at least code, by bisection."""
    low, high = (code - 1) * LSB, (code + 1) * LSB
    while high - low > step:
        middle = (low + high) / 2
        if model.convert(middle, taps, comparator, offset)[0] >= code:
            high = middle
        else:
            low = middle
    return high


def fine_tap(row, k):
    """Tap of row that comparator k reads in the fine step. Odd rows are
    drawn mirrored."""
    return model.UNITS - k if row % 2 else k


# ----------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------

def test_ideal_codes_at_centres():
    centres = (np.arange(model.CODES) + 0.5) * LSB
    assert (model.convert(centres, ideal_taps(), model.Comparator()) == np.arange(model.CODES)).all()


def test_ideal_ramp_gives_each_code_once():
    ramp = np.arange(1, 8 * model.CODES) * LSB / 8
    codes = model.convert(ramp, ideal_taps(), model.Comparator())
    assert (np.diff(codes) >= 0).all()
    assert (np.unique(codes) == np.arange(model.CODES)).all()


@pytest.mark.parametrize("row", [4, 5])
def test_fine_word_comes_in_comparator_order(row):
    code, coarse, fine = model.convert((16 * row + 3.5) * LSB, ideal_taps(), model.Comparator(), words=True)
    assert code[0] == 16 * row + 3
    assert (coarse[0] == (np.arange(1, 16) <= row)).all()
    assert list(np.flatnonzero(fine[0]) + 1) == ([13, 14, 15] if row % 2 else [1, 2, 3])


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


# Comparators 1 to r saw the input above their coarse taps. In row 5 tap
# 12 is read by comparator 4 and tap 3 by comparator 13.
@pytest.mark.parametrize("row, above, below", [(6, 3, 9), (5, 12, 3)])
def test_fine_step_takes_the_shift_of_its_coarse_side(row, above, below):
    taps = ideal_taps()
    comparator = model.Comparator(after_above=0.3e-3, after_below=-0.6e-3)
    code = 16 * row + above
    assert transition(taps, comparator, code) == pytest.approx(code * LSB + 0.3e-3, abs=LSB / 500)
    code = 16 * row + below
    assert transition(taps, comparator, code) == pytest.approx(code * LSB - 0.6e-3, abs=LSB / 500)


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


@pytest.mark.parametrize("row", range(1, model.ROWS))
def test_comparator_of_the_row_takes_the_after_above_shift(row):
    taps = ideal_taps()
    comparator = model.Comparator(after_above=0.3e-3, after_below=-0.6e-3)

    # Comparator k = row saw the input above its coarse tap 16 row, and
    # comparator row + 1 saw it below
    code = 16 * row + fine_tap(row, row)
    assert transition(taps, comparator, code) == pytest.approx(code * LSB + 0.3e-3, abs=LSB / 500)
    if row < model.COMPARATORS:
        code = 16 * row + fine_tap(row, row + 1)
        assert transition(taps, comparator, code) == pytest.approx(code * LSB - 0.6e-3, abs=LSB / 500)


@pytest.mark.parametrize("shift", [0.8e-3, -0.8e-3])
@pytest.mark.parametrize("k", [1, 8, 15])
def test_offset_moves_its_coarse_transition_only(k, shift):
    taps = ideal_taps()
    offset = np.zeros(model.COMPARATORS)
    offset[k - 1] = shift
    for row in range(1, model.ROWS):
        expected = 16 * row * LSB + (shift if row == k else 0.0)
        assert transition(taps, model.Comparator(), 16 * row, offset=offset) \
            == pytest.approx(expected, abs=LSB / 500)


@pytest.mark.parametrize("k", [1, 4, 15])
def test_offset_moves_its_fine_transition_in_every_row(k):
    taps = ideal_taps()
    shift = 0.8e-3
    offset = np.zeros(model.COMPARATORS)
    offset[k - 1] = shift
    for row in range(model.ROWS):
        for tap in range(1, model.UNITS):
            code = 16 * row + tap
            expected = code * LSB + (shift if tap == fine_tap(row, k) else 0.0)
            assert transition(taps, model.Comparator(), code, offset=offset) \
                == pytest.approx(expected, abs=LSB / 500), f"row {row} tap {tap}"


# ----------------------------------------------------------------------
# Mismatch and noise draws
# ----------------------------------------------------------------------

def test_offset_draws_have_their_spread():
    comparator = model.Comparator(offset_sigma=0.2e-3)
    rng = np.random.default_rng(11)
    draws = np.array([model.offsets(comparator, rng) for _ in range(2000)])
    assert draws.shape == (2000, model.COMPARATORS)
    assert np.std(draws) == pytest.approx(0.2e-3, rel=0.1)
    assert np.std(draws, axis=0) == pytest.approx(np.full(model.COMPARATORS, 0.2e-3), rel=0.1)
    assert (model.offsets(comparator) == 0).all()


# Code 100 is a fine transition (row 6) and code 96 a coarse one. One
# sigma above a transition, 84.1 % of the decisions land on the upper side.
@pytest.mark.parametrize("code", [100, 96])
@pytest.mark.parametrize("sigmas, upper", [(1, 0.841), (-1, 0.159)])
def test_noise_at_one_sigma_from_a_transition(code, sigmas, upper):
    taps = ideal_taps()
    noise = 1e-3
    inputs = np.full(20000, code * LSB + sigmas * noise)
    codes = model.convert(inputs, taps, model.Comparator(noise_rms=noise), rng=np.random.default_rng(5))
    assert np.mean(codes >= code) == pytest.approx(upper, abs=0.02)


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
# Block parameters from stubbed deck runs
# ----------------------------------------------------------------------

# Nominal units alternate by row between 0.99 and 1.01 LSB. The mismatch
# draw moves the units by +0.4 % and -0.4 % in turn, so its spread is
# 0.4 % and every row keeps its total.
UNIT_SPREAD = 0.004

# Offset bench figures in mV for coarse = 0, 1 and -1, and the spread of
# the ten seeded runs around the first
OFFSET_CASES  = {0: 0.25, 1: 0.40, -1: -0.10}
OFFSET_SPREAD = 0.03
NOISE_MV_RMS  = 0.168


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def ladder_drops(seed):
    drops = LSB * np.repeat(np.where(np.arange(model.ROWS) % 2, 1.01, 0.99), model.UNITS)
    if seed is not None:
        drops = drops * (1 + UNIT_SPREAD * np.where(np.arange(model.CODES) % 2, -1.0, 1.0))
    return drops


def write_operating_point(path, levels):
    """ngspice binary raw file of one point, as the ladder deck writes it."""
    names = list(levels)
    lines = ["Title: ladder units", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(np.array([levels[name] for name in names], dtype="<f8").tobytes())


def ladder_nodes():
    """Node of every tap from vrefn to vrefp, as the deck names them."""
    nodes = []
    for row in range(model.ROWS):
        nodes.append("vrefn" if row == 0 else f"xladder.j{row}")
        nodes += [f"xladder.xrow{row}.t{tap}" for tap in range(1, model.UNITS)]
    return nodes + ["vrefp"]


def test_ladder_parameters_from_stubbed_runs(run_folder, monkeypatch):
    calls = []

    def run_deck(name, path, params=None, seed=None, figures=()):
        calls.append((name, path, seed))
        levels = np.concatenate(([0.0], np.cumsum(ladder_drops(seed))))
        (run_folder / name).mkdir(exist_ok=True)
        write_operating_point(run_folder / name / "ladder.raw", dict(zip(ladder_nodes(), levels)))
        return {}

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    ladder = blocks.ladder()

    assert calls == [("ladder_nominal", blocks.LADDER_DECK, None),
                     ("ladder_mismatch", blocks.LADDER_DECK, blocks.LADDER_SEED)]
    assert ladder.units == pytest.approx(ladder_drops(None), rel=1e-9)
    assert ladder.unit_sigma == pytest.approx(UNIT_SPREAD, rel=0.01)


def test_comparator_parameters_from_stubbed_runs(monkeypatch):
    # Ten figures of equal size and alternate sign have a sample spread of
    # their size times sqrt(10 / 9).
    count = len(blocks.OFFSET_SEEDS)
    signs = np.where(np.arange(count) % 2, -1.0, 1.0)
    seeded = dict(zip(blocks.OFFSET_SEEDS,
                      OFFSET_CASES[0] + OFFSET_SPREAD * np.sqrt((count - 1) / count) * signs))
    calls = []

    def run_deck(name, path, params=None, seed=None, figures=()):
        calls.append((name, path, dict(params or {}), seed))
        if path == blocks.NOISE_DECK:
            return {"noise_mv_rms": NOISE_MV_RMS}
        assert path == blocks.OFFSET_DECK
        if seed is None:
            return {"offset_signed_mv": OFFSET_CASES[params["coarse"]]}
        assert params["coarse"] == 0
        return {"offset_signed_mv": seeded[seed]}

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    comparator = blocks.comparator()

    # coarse = 1 parks the reference line above the input, as for a
    # comparator that saw the input below its coarse tap
    assert comparator.injection == pytest.approx(-0.25e-3)
    assert comparator.after_below == pytest.approx(-0.40e-3)
    assert comparator.after_above == pytest.approx(0.10e-3)
    assert comparator.offset_sigma == pytest.approx(OFFSET_SPREAD * 1e-3, rel=1e-6)
    assert comparator.noise_rms == pytest.approx(NOISE_MV_RMS * 1e-3)
    assert sorted(call[3] for call in calls if call[3] is not None) == list(blocks.OFFSET_SEEDS)


# ----------------------------------------------------------------------
# SNDR of the model bench
# ----------------------------------------------------------------------

# Samples out of order barely move a near-Nyquist tone, whose adjacent
# samples nearly repeat with opposite sign, so a low tone is checked too.
LOW_CYCLES    = 127
IDEAL_SNDR_DB = 6.02 * model.BITS + 1.76 + 20 * np.log10(bench.SINE_AMPLITUDE / (model.VREF / 2))


@pytest.mark.parametrize("cycles", [bench.SINE_CYCLES, LOW_CYCLES])
def test_ideal_converter_sndr_at_each_tone(cycles):
    _, sndrs = bench.draws(model.ideal_ladder(), model.Comparator(), count=1, cycles=cycles)
    assert sndrs[0] == pytest.approx(IDEAL_SNDR_DB, abs=0.3)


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
