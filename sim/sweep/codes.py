# ----------------------------------------------------------------------
# codes.py    Codes, errors and capture slack of the sweep
# ----------------------------------------------------------------------

import os
import sys
from collections import namedtuple

import numpy as np

CONVERSIONS = 32
BITS = 8
COMPARATORS = 15


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SweepError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise SweepError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path}: header lacks its sizes")
    if count != len(names) or count == 0:
        raise SweepError(f"{path}: {len(names)} variables listed, {count} declared")

    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise SweepError(f"{path}: {len(data)} data bytes, {8 * count * points} expected")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.isfinite(table).all():
        raise SweepError(f"{path}: data holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(vectors, name):
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise SweepError(f"no vector {name}")


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def crossings(time, wave, level, rising=None):
    """Interpolated times at which wave crosses level."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, when):
    return np.interp(when, time, wave)


# ----------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------

Conversion = namedtuple("Conversion", "sampled coarse fine vin relative lsb code")


def conversions(vectors):
    """Time, logic threshold and every ended conversion, in order."""
    time = vector(vectors, "time")
    if len(time) < 2 or (np.diff(time) < 0).any() or time[-1] <= time[0]:
        raise SweepError("time runs backwards or does not advance")
    clock = vector(vectors, "clk")
    high = clock.max()
    if high <= 0:
        raise SweepError("the clock never rises")
    threshold = high / 2

    edges = crossings(time, clock, threshold, rising=True)
    if len(edges) < 8:
        raise SweepError(f"only {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))

    # Codes are judged against the reference at the converter's own pins.
    top = vector(vectors, "vrefp")
    bottom = vector(vectors, "vrefn")
    eoc = vector(vectors, "eoc")
    outputs = [vector(vectors, f"d{bit}") for bit in range(BITS)]
    source = vector(vectors, "src")

    found = []
    for rise in crossings(time, eoc, threshold, rising=True):
        # Data and eoc change on the edge that ends the fine step.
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

        vin = float(value_at(time, source, sampled))
        vrefn = float(value_at(time, bottom, sampled))
        lsb = (float(value_at(time, top, sampled)) - vrefn) / 256
        if lsb <= 0:
            raise SweepError(f"reference span is not positive at {sampled * 1e9:.1f} ns")
        found.append(Conversion(sampled, edges[last - 2], edges[last], vin, vin - vrefn, lsb, code))

    if not found:
        raise SweepError("no conversion ended")
    return time, threshold, found


# ----------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------

def analyse(vectors):
    time, threshold, found = conversions(vectors)
    comparators = [vector(vectors, f"xadc.dn{k}") for k in range(1, COMPARATORS + 1)]

    rows = []
    slacks = []
    for conversion in found:
        expected = int(np.clip(np.floor(conversion.relative / conversion.lsb), 0, 255))
        rows.append((conversion.vin, conversion.code, expected))

        for start, capture in ((conversion.sampled, conversion.coarse), (conversion.coarse, conversion.fine)):
            latest = start
            for wave in comparators:
                window = (time > start) & (time < capture)
                if not window.any():
                    raise SweepError(f"no points between {start * 1e9:.1f} and {capture * 1e9:.1f} ns")
                moves = crossings(time[window], wave[window], threshold)
                if len(moves):
                    latest = max(latest, float(moves[-1]))
            slacks.append(capture - latest)

    return rows, min(slacks)


def report(rows, slack, out=None):
    out = out or sys.stdout
    print("conversion  input_mv    code  expected", file=out)
    for number, (vin, code, expected) in enumerate(rows):
        print(f"{number:10d}  {vin * 1e3:8.3f}  {code:6d}  {expected:8d}", file=out)
    if len(rows) != CONVERSIONS:
        raise SweepError(f"{len(rows)} conversions ended, {CONVERSIONS} expected")
    errors = [abs(code - expected) for _, code, expected in rows]
    print(f"wrong_codes = {sum(error > 0 for error in errors)}", file=out)
    print(f"code_error_lsb = {max(errors)}", file=out)
    print(f"capture_slack_ns = {slack * 1e9:.2f}", file=out)


def run(argv, raw, figures):
    """Reads raw from the run folder and prints its figures; 1 on error."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    script = os.path.basename(argv[0])
    try:
        figures(read_raw(os.path.join(folder, raw)))
    except (OSError, SweepError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run(argv, "sweep.raw", lambda vectors: report(*analyse(vectors)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
