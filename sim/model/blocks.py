# ----------------------------------------------------------------------
# blocks.py    Block simulations that give the model its parameters
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sweep"))

import codes
import lairs_model as model

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

LADDER_DECK = "sim/model/ladder_units.sp"
OFFSET_DECK = "sim/offset/offset.sp"
NOISE_DECK  = "sim/noise/noise.sp"
SWEEP_DECK  = "sim/sweep/sweep.sp"

# A failed run of these decks is made once again with the option line
# given, which comes last and so wins. The offset deck runs with KLU,
# which can lose the operating point in a draw.
RETRY = {
    OFFSET_DECK: ".options sparse",
}

# Seeds of the offset draws. The spread of ten draws is known to about
# a quarter of itself, which is ample for an offset of a tenth of an LSB.
OFFSET_SEEDS  = range(101, 111)
LADDER_SEED   = 100

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

def environment():
    """Header, cell netlist and run folder that signoff gives the bench."""
    found = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key, "")
        if not value or not os.path.exists(value):
            raise BlockError(f"{key} does not name an existing path ('{value}')")
        found[key] = os.path.abspath(value)
    return found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"]


def header_lines(header, seed=None):
    """The corner's header, or with seed its mismatch sections and that seed."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    if seed is None:
        return lines

    changed = []
    swapped = 0
    for line in lines:
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3 and not words[2].startswith("dio_"):
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            swapped += 1
        elif words[:1] == [".option"] or words[:1] == [".options"]:
            if not re.search(r"\bseed=\d+", line):
                raise BlockError(f"no seed in '{line}'")
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        changed.append(line)
    if swapped != 5:
        raise BlockError(f"{swapped} model sections with mismatch, 5 expected")
    return changed


def deck_body(path):
    """A project deck without its title, its own cell copies and its end."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and ("/build/netlist/" in line or "/libs.ref/" in line):
            continue
        if words[:1] == [".end"]:
            continue
        body.append(line.replace("$ROOT", ROOT))
    return body


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_deck(name, path, params=None, seed=None, figures=()):
    """Runs one deck at the corner and returns the figures it printed."""
    if path in RETRY:
        try:
            return run_once(name, path, params, seed, figures, [])
        except BlockError as problem:
            print(f"blocks: {problem}; run again with '{RETRY[path]}'", file=sys.stderr)
            return run_once(name, path, params, seed, figures, [RETRY[path]])
    return run_once(name, path, params, seed, figures, [])


def run_once(name, path, params, seed, figures, options):
    """One ngspice run of a deck at the corner, with extra option lines."""
    header, netlist, folder = environment()
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)

    # The corner's own values come after the deck's defaults, as signoff
    # places them, so that the last definition wins.
    head = header_lines(header, seed)
    corner_params = [line for line in head if line.startswith(".param")]
    extra = [f".param {key} = {value}" for key, value in (params or {}).items()]
    text = ([f"* {name}"] + head + [f".include {netlist}"] + deck_body(path)
            + corner_params + extra + options + [".end"])
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write("\n".join(text) + "\n")

    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + "".join(f"osdi {os.path.join(osdi, item)}\n" for item in OSDI))

    with open(os.path.join(work, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(work, "run.log")) as handle:
        output = handle.read()
    if status != 0:
        raise BlockError(f"{name}: ngspice exited with {status} (see {work}/run.log)")
    for bad in ("Error", "error:", "Timestep too small", "failed"):
        if bad in output:
            raise BlockError(f"{name}: '{bad}' in {work}/run.log")

    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BlockError(f"{name}: {', '.join(missing)} not printed (see {work}/run.log)")
    return values


# ----------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------

def unit_drops(name, seed=None):
    """Voltage across each of the 256 units of the ladder, bottom first."""
    header, netlist, folder = environment()
    run_deck(name, LADDER_DECK, seed=seed)
    vectors = codes.read_raw(os.path.join(folder, name, "ladder.raw"))

    drops = []
    for row in range(model.ROWS):
        bottom = "vrefn" if row == 0 else f"xladder.j{row}"
        top = "vrefp" if row == model.ROWS - 1 else f"xladder.j{row + 1}"
        nodes = [bottom] + [f"xladder.xrow{row}.t{tap}" for tap in range(1, model.UNITS)] + [top]
        levels = [float(codes.vector(vectors, node)[0]) for node in nodes]
        drops.extend(np.diff(levels))
    drops = np.array(drops)
    if (drops <= 0).any():
        raise BlockError(f"{name}: a unit of the ladder drops no voltage")
    return drops


def ladder():
    nominal = unit_drops("ladder_nominal")
    drawn = unit_drops("ladder_mismatch", seed=LADDER_SEED)
    spread = float(np.std(drawn / nominal - 1, ddof=1))
    return model.Ladder(units=nominal, unit_sigma=spread)


# ----------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------

def threshold_shift(values):
    """Offset bench's signed offset (reference minus input at the trip) as a
    shift of the threshold that the input sees, in volts."""
    return -values["offset_signed_mv"] * 1e-3


def comparator(spread=True, noise=True, params=None):
    figure = ("offset_signed_mv",)
    params = dict(params or {})

    def shift(name, coarse, seed=None):
        values = run_deck(name, OFFSET_DECK, dict(params, coarse=coarse), seed=seed, figures=figure)
        return threshold_shift(values)

    injection = shift("offset_own_tap", 0)
    after_below = shift("offset_after_below", 1)
    after_above = shift("offset_after_above", -1)

    sigma = 0.0
    if spread:
        draws = [shift(f"offset_seed_{seed}", 0, seed) for seed in OFFSET_SEEDS]
        sigma = float(np.std(draws, ddof=1))

    rms = 0.0
    if noise:
        rms = run_deck("noise", NOISE_DECK, figures=("noise_mv_rms",))["noise_mv_rms"] * 1e-3

    return model.Comparator(injection=injection, after_above=after_above, after_below=after_below,
                            offset_sigma=sigma, noise_rms=rms)
