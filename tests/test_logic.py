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
