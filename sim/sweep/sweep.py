# ----------------------------------------------------------------------
# sweep.py    Whole-converter sweep against the model
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import blocks
import codes
import lairs_model as model

DECK = blocks.SWEEP_DECK

# The start-up from zero supply stops with "timestep too small" under gear
# at ss_cold and under trap at ff_cold (sweep notes, The start-up stops),
# so these corners run with trap in place of the deck's gear.
TRAP_CORNERS = {"ss_cold"}


def options(corner):
    """Option lines that follow the deck's own at this corner."""
    return [".options method=trap"] if corner in TRAP_CORNERS else []


def model_codes(found):
    """Codes of the nominal model at the sweep's inputs, from blocks
    simulated at this corner and clock."""
    params = {}
    if os.environ.get("SIGNOFF_FCLK"):
        params["per"] = 1 / float(os.environ["SIGNOFF_FCLK"])

    ladder = model.Ladder(units=blocks.unit_drops("ladder_nominal"))
    comparator = blocks.comparator(spread=False, noise=False, params=params)

    result = []
    for conversion in found:
        taps = model.ladder_taps(model.ladder_units(ladder), vrefp=model.CODES * conversion.lsb)
        result.append(int(model.convert(conversion.relative, taps, comparator)[0]))
    return result


def model_difference(transistors, predicted):
    """Largest distance between the transistors' codes and the model's."""
    if len(transistors) != len(predicted) or not transistors:
        raise codes.SweepError(f"{len(transistors)} transistor codes against {len(predicted)} model codes")
    return max(abs(code - guess) for code, guess in zip(transistors, predicted))


def main():
    try:
        _, _, folder = blocks.environment()
        blocks.run_once("sweep", DECK, None, None, (), options(os.environ.get("SIGNOFF_CORNER", "")))
        vectors = codes.read_raw(os.path.join(folder, "sweep", "sweep.raw"))
        rows, slack = codes.analyse(vectors)
        codes.report(rows, slack)

        _, _, found = codes.conversions(vectors)
        predicted = model_codes(found)
        transistors = [code for _, code, _ in rows]
        difference = model_difference(transistors, predicted)
    except (OSError, blocks.BlockError, codes.SweepError) as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1

    print("conversion  transistors  model")
    for number, (code, guess) in enumerate(zip(transistors, predicted)):
        print(f"{number:10d}  {code:11d}  {guess:5d}")
    print(f"model_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
