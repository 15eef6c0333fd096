# ----------------------------------------------------------------------
# wake_codes.py    Codes of the first conversions after rdy
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sweep"))
from codes import SweepError, conversions, crossings, run, vector  # noqa: E402

# Code centres in the order of the deck's input source
CENTRES = [80, 175, 95, 160]


def figures(vectors, out=None):
    out = out or sys.stdout
    time, threshold, found = conversions(vectors)
    if len(found) != len(CENTRES):
        raise SweepError(f"{len(found)} conversions ended, {len(CENTRES)} expected")

    # rdy must rise once, and with start held high the first conversion
    # must begin on the next edge, so that it samples two periods after rdy.
    rises = crossings(time, vector(vectors, "rdy"), threshold, rising=True)
    if len(rises) != 1:
        raise SweepError(f"rdy rose {len(rises)} times")
    edges = crossings(time, vector(vectors, "clk"), threshold, rising=True)
    period = float(np.median(np.diff(edges)))
    after = found[0].sampled - float(rises[0])
    if abs(after / period - 2) > 0.5:
        raise SweepError(f"the first sample comes {after * 1e9:.1f} ns after rdy, not two periods")

    errors = []
    print("conversion  input_lsb   code  expected", file=out)
    for number, (conversion, centre) in enumerate(zip(found, CENTRES)):
        place = conversion.relative / conversion.lsb
        if abs(place - (centre + 0.5)) > 0.1:
            raise SweepError(f"conversion {number} sampled {place:.3f} LSB, not the centre of code {centre}")
        expected = int(np.clip(np.floor(place), 0, 255))
        errors.append(abs(conversion.code - expected))
        print(f"{number:10d}  {place:9.3f}  {conversion.code:5d}  {expected:8d}", file=out)

    print(f"rdy_us = {rises[0] * 1e6:.4f}", file=out)
    print(f"wrong_codes = {sum(error > 0 for error in errors)}", file=out)
    print(f"code_error_lsb = {max(errors)}", file=out)


def main(argv):
    return run(argv, "wake_codes.raw", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
