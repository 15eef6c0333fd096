# ----------------------------------------------------------------------
# test_blocks.py    Tests of the block runs' solver fallback
# ----------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "model"))

import blocks


def recorder(fail_with_klu, fail_without):
    calls = []

    def run_once(name, path, params, seed, figures, options):
        calls.append(list(options))
        if not options and fail_with_klu:
            raise blocks.BlockError("no operating point")
        if options and fail_without:
            raise blocks.BlockError("no operating point either")
        return {"offset_signed_mv": 0.1}

    return calls, run_once


def test_offset_deck_runs_once_when_it_converges(monkeypatch):
    calls, run_once = recorder(False, False)
    monkeypatch.setattr(blocks, "run_once", run_once)
    assert blocks.run_deck("own", blocks.OFFSET_DECK) == {"offset_signed_mv": 0.1}
    assert calls == [[]]


def test_offset_deck_falls_back_to_the_default_solver(monkeypatch):
    calls, run_once = recorder(True, False)
    monkeypatch.setattr(blocks, "run_once", run_once)
    assert blocks.run_deck("own", blocks.OFFSET_DECK) == {"offset_signed_mv": 0.1}
    assert calls == [[], [".options sparse"]]


def test_failure_without_klu_still_fails(monkeypatch):
    calls, run_once = recorder(True, True)
    monkeypatch.setattr(blocks, "run_once", run_once)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("own", blocks.OFFSET_DECK)
    assert calls == [[], [".options sparse"]]


def test_other_decks_are_not_run_again(monkeypatch):
    calls, run_once = recorder(True, False)
    monkeypatch.setattr(blocks, "run_once", run_once)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("noise", blocks.NOISE_DECK)
    assert calls == [[]]

