# ----------------------------------------------------------------------
# power.py    Converter power and transistor controller agreement
# ----------------------------------------------------------------------

import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "sweep"))

import blocks
import codes

CONVERTER_DECK  = "sim/power/converter.sp"
CONTROLLER_DECK = "sim/power/controller.sp"
CONTROLLER      = os.path.join(blocks.ROOT, "build", "ctrl", "lairs_ctrl.spice")

CONVERSIONS = 4
COMPARATORS = 15

# Inputs of the controller deck by converter node and source name
INPUTS = [("clk", "clk"), ("rst_n", "rst"), ("start", "start"), ("pd", "pd")] + \
         [(f"xadc.dn{k}", f"dn{k}") for k in range(1, COMPARATORS + 1)]

# Controller outputs by controller deck node and converter deck node
DRIVES  = ["sample_c", "allow_c", "pd_a_c"] + [f"rowsel{k}_c" for k in range(16)]
OUTPUTS = [(name, f"xadc.{name}") for name in DRIVES] + \
          [(name, name) for name in [f"d{bit}" for bit in range(8)] + ["eoc", "rdy"]]

# Every output must be this far from half of VDDD at the middle of a period.
MARGIN = 1 / 6

# Largest error of a replayed input against the converter deck's waveform
PWL_TOLERANCE = 1e-3

CONVERTER_FIGURES  = ("analog_mw", "drivers_mw", "reference_mw", "begin_us", "end_us")
CONTROLLER_FIGURES = ("controller_mw",)


class MatchError(Exception):
    pass


def wave(vectors, name):
    try:
        return codes.vector(vectors, name)
    except codes.SweepError as error:
        raise MatchError(str(error))


# ----------------------------------------------------------------------
# Replayed inputs
# ----------------------------------------------------------------------

def corners(time, level, tolerance):
    """Indices of the points that keep a PWL through (time, level) within
    tolerance of every point (Douglas-Peucker)."""
    keep = np.zeros(len(time), dtype=bool)
    keep[0] = keep[-1] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        slope = (level[last] - level[first]) / (time[last] - time[first])
        error = np.abs(level[inner] - (level[first] + slope * (time[inner] - time[first])))
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = int(inner[worst])
            keep[split] = True
            spans += [(first, split), (split, last)]
    return np.nonzero(keep)[0]


def pwl_source(name, node, time, level, tolerance=PWL_TOLERANCE):
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if len(time) < 2 or len(time) != len(level):
        raise MatchError(f"{node}: {len(time)} times for {len(level)} levels")
    if not (np.isfinite(time).all() and np.isfinite(level).all()):
        raise MatchError(f"{node}: values that are not finite")
    if (np.diff(time) <= 0).any():
        raise MatchError(f"{node}: time does not advance at every point")

    points = [f"{time[index]:.12e} {level[index]:.6e}" for index in corners(time, level, tolerance)]
    lines = [f"V{name} {node} 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + "  ".join(points[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def write_stimulus(path, vectors):
    time = wave(vectors, "time")
    sources = [pwl_source(name, node.replace("xadc.", ""), time, wave(vectors, node))
               for node, name in INPUTS]
    with open(path, "w") as handle:
        handle.write("* Inputs replayed from the converter deck\n" + "\n".join(sources) + "\n")


# ----------------------------------------------------------------------
# Controller agreement
# ----------------------------------------------------------------------

def period_middles(converter, begin, end, threshold):
    """Middle of every clock period of the converter deck that lies in the
    window."""
    time = wave(converter, "time")
    edges = codes.crossings(time, wave(converter, "clk"), threshold, rising=True)
    if len(edges) < 3:
        raise MatchError(f"only {len(edges)} rising clock edges")
    period = float(np.median(np.diff(edges)))
    middles = (edges[:-1] + edges[1:]) / 2

    # The window runs from one middle to another, so the middle at its end
    # belongs to the period after it.
    middles = middles[(middles > begin - period / 4) & (middles < end - period / 4)]
    expected = int(round((end - begin) / period))
    if expected < 1 or len(middles) != expected:
        raise MatchError(f"{len(middles)} clock periods in a window of {expected}")
    return middles


def checked(vectors, name, middles):
    """Time and level of one vector, which must span every middle."""
    time = wave(vectors, "time")
    level = wave(vectors, name)
    if len(time) != len(level) or len(time) < 2:
        raise MatchError(f"{name}: {len(level)} levels for {len(time)} times")
    if not (np.isfinite(time).all() and np.isfinite(level).all()):
        raise MatchError(f"{name}: values that are not finite")
    if (np.diff(time) < 0).any():
        raise MatchError(f"{name}: time runs backwards")
    if time[0] > middles[0] or time[-1] < middles[-1]:
        raise MatchError(f"{name}: run from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us "
                         f"misses periods from {middles[0] * 1e6:.3f} to {middles[-1] * 1e6:.3f} us")
    return time, level


def compare(converter, controller, begin, end, vddd):
    """Middles of the compared periods and every (output, time, converter
    level, controller level) that disagrees or is undecided."""
    threshold = vddd / 2
    margin = MARGIN * vddd
    middles = period_middles(converter, begin, end, threshold)

    mismatches = []
    for output, node in OUTPUTS:
        reference = np.interp(middles, *checked(converter, node, middles))
        gates = np.interp(middles, *checked(controller, output, middles))
        for when, want, got in zip(middles, reference, gates):
            decided = abs(want - threshold) >= margin and abs(got - threshold) >= margin
            if not decided or (want > threshold) != (got > threshold):
                mismatches.append((output, float(when), float(want), float(got)))
    return middles, mismatches


def conversions_ended(converter, begin, end, vddd):
    time = wave(converter, "time")
    rises = codes.crossings(time, wave(converter, "eoc"), vddd / 2, rising=True)
    return int(((rises >= begin) & (rises <= end)).sum())


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def check_cells(netlist):
    """Every kit cell of the controller must come with the bench's cells."""
    with open(CONTROLLER) as handle:
        kinds = {line.split()[-1] for line in handle if line.startswith("X")}
    with open(netlist) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    missing = sorted(kinds - defined)
    if missing:
        raise MatchError(f"cells of the controller not in the bench's cell list: {', '.join(missing)}")


def main():
    try:
        _, netlist, folder = blocks.environment()
        check_cells(netlist)

        figures = blocks.run_deck("converter", CONVERTER_DECK, figures=CONVERTER_FIGURES)
        converter = codes.read_raw(os.path.join(folder, "converter", "converter.raw"))
        begin, end = figures["begin_us"] * 1e-6, figures["end_us"] * 1e-6
        vddd = float(wave(converter, "clk").max())
        ended = conversions_ended(converter, begin, end, vddd)
        if ended != CONVERSIONS:
            raise MatchError(f"{ended} conversions ended in the window, {CONVERSIONS} expected")

        work = os.path.join(folder, "controller")
        os.makedirs(work, exist_ok=True)
        write_stimulus(os.path.join(work, "stimulus.sp"), converter)
        figures.update(blocks.run_deck("controller", CONTROLLER_DECK, params={"tbegin": begin, "tend": end},
                                       figures=CONTROLLER_FIGURES))
        controller = codes.read_raw(os.path.join(work, "controller.raw"))

        middles, mismatches = compare(converter, controller, begin, end, vddd)
    except (OSError, blocks.BlockError, codes.SweepError, MatchError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1

    for output, when, want, got in mismatches[:20]:
        print(f"mismatch {output:12s} at {when * 1e6:8.4f} us: d_cosim {want:.3f} V, transistors {got:.3f} V")

    total = sum(figures[name] for name in ("analog_mw", "drivers_mw", "reference_mw", "controller_mw"))
    for name in ("analog_mw", "reference_mw", "drivers_mw", "controller_mw"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"total_mw = {total:.4f}")
    print(f"ctrl_periods = {len(middles)}")
    print(f"ctrl_mismatches = {len(mismatches)}")
    print(f"ctrl_match = {int(not mismatches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
