# ----------------------------------------------------------------------
# test_logic.py    Known answers for the logic bench's vectors
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "logic"))

import logic


@pytest.fixture(scope="module")
def rows():
    return logic.vectors()


def by_label(rows):
    return {label: (coarse, fine, row, code) for label, _, _, coarse, fine, row, code in rows}


def test_every_code_is_expected(rows):
    assert {code for *_, code in rows} == set(range(256))


# Code 147 lies in row 9, where taps 1 to 3 sit under comparators 15 to 13.
# comp_n is low for comparators above the input.
@pytest.mark.parametrize("code, fine_n", [(147, 0x0fff), (131, 0x7ff8)])
def test_centre_words_as_the_comparators_give_them(rows, code, fine_n):
    coarse, fine, row, expected = by_label(rows)[f"centre {(code + 0.5) * logic.LSB * 1e3:.3f} mV"]
    assert (row, expected) == (code // 16, code)
    assert logic.comp_n(coarse) == 0x7fff & ~((1 << row) - 1)
    assert logic.comp_n(fine) == fine_n


def test_directed_fine_words_reach_the_odd_row_reversed(rows):
    even, odd = logic.ROW_PARTNERS
    assert (even % 2, odd % 2) == (0, 1)
    labels = by_label(rows)
    pairs = [(label, label.replace(f"in row {even} ", f"in row {odd} "))
             for label in labels if label.startswith("fine ") and f"in row {even} " in label]
    assert len(pairs) == len(logic.directed_words())
    for low, high in pairs:
        _, fine_even, row_even, code_even = labels[low]
        _, fine_odd, row_odd, code_odd = labels[high]
        assert (row_even, row_odd) == (even, odd)
        assert (fine_odd == fine_even[::-1]).all()
        assert code_odd == code_even + 16 * (odd - even)


def test_fine_partner_of_an_odd_coarse_row_is_reversed(rows):
    coarse, fine, row, code = by_label(rows)["coarse all ones (111111111111111)"]
    assert (row, code) == (15, 15 * 16 + logic.FINE_PARTNER)
    assert (fine == (np.arange(logic.COMPARATORS) >= logic.COMPARATORS - logic.FINE_PARTNER)).all()


# ----------------------------------------------------------------------
# Wake count and reset test
# ----------------------------------------------------------------------

def test_wake_cycles_read_from_the_rtl():
    source = logic.RTL.read_text()
    assert logic.wake_cycles(source) >= 1
    assert logic.wake_cycles("module m #(\n    parameter int unsigned WAKE_CYCLES = 24\n) ();\n") == 24


@pytest.mark.parametrize("source", [
    "    parameter int WAKE_CYCLES = 18\n",
    "    parameter WAKE_CYCLES = 18\n",
    "    // parameter int unsigned WAKE_CYCLES = 18\n",
    "    parameter int unsigned WAKE_CYCLES = 18\n    parameter int unsigned WAKE_CYCLES = 20\n",
])
def test_wake_cycles_needs_one_line_in_its_form(source):
    with pytest.raises(logic.BenchError):
        logic.wake_cycles(source)


def test_power_down_vectors_are_random_ones(rows):
    first = logic.first_random(rows)
    assert rows[first][0].startswith("random ")
    assert not rows[first - 1][0].startswith("random ")


def reset_output(under="0" * 29, after="0" * 29, registers="0" * 64, conversions=4, wrong=0):
    return "\n".join([
        "reset test with pd 1",
        f"unknown output bits under reset: {under.count('1')} of 29 (mask {under})",
        f"unknown output bits after release: {after.count('1')} of 29 (mask {after})",
        f"unknown register bits at release: {registers.count('1')} of 64 (mask {registers})",
        f"conversions after release: {conversions}, {wrong} with wrong data",
    ]) + "\n"


def test_reset_figures_read_every_line():
    after = "1" + "0" * 28
    masks, conversions, wrong = logic.reset_figures(reset_output(after=after, conversions=3, wrong=1))
    assert masks == {"under reset": "0" * 29, "after release": after, "at release": "0" * 64}
    assert (conversions, wrong) == (3, 1)


def test_reset_figures_refuse_a_count_that_disagrees_with_its_mask():
    text = reset_output().replace("under reset: 0 of 29", "under reset: 2 of 29")
    with pytest.raises(logic.BenchError):
        logic.reset_figures(text)


def test_reset_figures_refuse_a_missing_register_line():
    text = "\n".join(line for line in reset_output().splitlines() if "register" not in line)
    with pytest.raises(logic.BenchError):
        logic.reset_figures(text)


def test_unknown_bits_count_once_across_runs():
    pd_low = {"under reset": "0" * 27 + "11", "after release": "0" * 28 + "1", "at release": "0" * 63 + "1"}
    pd_high = {"under reset": "0" * 29, "after release": "1" + "0" * 28, "at release": "0" * 62 + "11"}
    assert logic.unknown_count([pd_low]) == 3
    assert logic.unknown_count([pd_low, pd_high]) == 5
