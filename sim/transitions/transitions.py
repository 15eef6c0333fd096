# ----------------------------------------------------------------------
# transitions.py    Transition errors from inputs near transitions
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sweep"))
from codes import SweepError, crossings, read_raw, value_at, vector  # noqa: E402

CONVERSIONS = 17
WARM_UP = 1
BITS = 8


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

def conversions(vectors):
    """Input, reference span and code of every conversion, in order."""
    time = vector(vectors, "time")
    clock = vector(vectors, "clk")
    high = clock.max()
    if high <= 0:
        raise SweepError("the clock never rises")
    threshold = high / 2
    edges = crossings(time, clock, threshold, rising=True)
    if len(edges) < 8:
        raise SweepError(f"only {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))

    top = vector(vectors, "vrefp")
    bottom = vector(vectors, "vrefn")
    eoc = vector(vectors, "eoc")
    source = vector(vectors, "src")
    outputs = [vector(vectors, f"d{bit}") for bit in range(BITS)]

    rows = []
    for rise in crossings(time, eoc, threshold, rising=True):
        last = int(np.searchsorted(edges, rise, side="right")) - 1
        if last < 3:
            raise SweepError(f"eoc at {rise * 1e9:.1f} ns comes before three clock edges")
        sampled = edges[last - 3]
        middle = rise + period / 2
        code = 0
        for bit, wave in enumerate(outputs):
            level = value_at(time, wave, middle)
            if abs(level - threshold) < 0.3 * threshold:
                raise SweepError(f"d{bit} undecided at {middle * 1e9:.1f} ns")
            code |= int(level > threshold) << bit
        low = float(value_at(time, bottom, sampled))
        lsb = (float(value_at(time, top, sampled)) - low) / 256
        if lsb <= 0:
            raise SweepError(f"reference span is not positive at {sampled * 1e9:.1f} ns")
        rows.append((float(value_at(time, source, sampled)) - low, lsb, code))
    return rows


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


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(conversions(read_raw(os.path.join(folder, "transitions.raw"))))
    except (OSError, SweepError) as error:
        print(f"transitions.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
