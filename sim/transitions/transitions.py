# ----------------------------------------------------------------------
# transitions.py    Transition errors from inputs near transitions
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sweep"))
from codes import SweepError, conversions, run  # noqa: E402

CONVERSIONS = 25
WARM_UP = 1


# ----------------------------------------------------------------------
# Transition errors
# ----------------------------------------------------------------------

def nearest(vin, lsb):
    """Nearest transition, the input's distance above it and the right code."""
    transition = int(round(vin / lsb))
    distance = vin - transition * lsb
    return transition, distance, transition if distance > 0 else transition - 1


def brackets(rows):
    """For each transition k, the interval that holds its error.

    An input at distance d above transition k converts to k when the
    transition lies below it (error e < d) and to k - 1 when it lies above
    (e > d). A negative error is an early transition.
    """
    found = {}
    for vin, lsb, code in rows:
        transition, distance, _ = nearest(vin, lsb)
        if abs(distance) > 0.4 * lsb:
            raise SweepError(f"input {vin * 1e3:.3f} mV lies {distance * 1e3:.3f} mV from transition {transition}")
        low, high, wrong = found.get(transition, (-np.inf, np.inf, 0))
        if code == transition:
            high = min(high, distance)
        elif code == transition - 1:
            low = max(low, distance)
        else:
            wrong += 1
        found[transition] = (low, high, wrong)
    return found


def report(rows, out=None):
    out = out or sys.stdout
    if len(rows) != CONVERSIONS:
        raise SweepError(f"{len(rows)} conversions ended, {CONVERSIONS} expected")
    judged = rows[WARM_UP:]

    print("conversion  input_mv  distance_mv    code  expected", file=out)
    for number, (vin, lsb, code) in enumerate(judged, start=WARM_UP):
        _, distance, expected = nearest(vin, lsb)
        print(f"{number:10d}  {vin * 1e3:8.3f}  {distance * 1e3:11.3f}  {code:6d}  {expected:8d}", file=out)

    found = brackets(judged)
    print("transition  error_above_mv  error_below_mv", file=out)
    bound = 0.0
    outside = 0
    far = 0
    for transition in sorted(found):
        low, high, wrong = found[transition]
        far += wrong
        if low >= high:
            raise SweepError(f"transition {transition}: codes are not monotonic in the input")
        if not np.isfinite(low) or not np.isfinite(high):
            outside += 1
        else:
            bound = max(bound, abs(low), abs(high))
        print(f"{transition:10d}  {low * 1e3:14.3f}  {high * 1e3:14.3f}", file=out)

    wrong = sum(code != nearest(vin, lsb)[2] for vin, lsb, code in judged)
    print(f"wrong_codes = {wrong}", file=out)
    print(f"transitions_outside = {outside}", file=out)
    print(f"codes_off_by_more = {far}", file=out)
    print(f"error_bound_mv = {bound * 1e3:.3f}", file=out)


def figures(vectors):
    _, _, found = conversions(vectors)
    report([(conversion.relative, conversion.lsb, conversion.code) for conversion in found])


def main(argv):
    return run(argv, "transitions.raw", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
