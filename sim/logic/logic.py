# ----------------------------------------------------------------------
# logic.py    Controller benches against the behavioural model
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "sim" / "logic"
RTL  = ROOT / "rtl" / "lairs_ctrl.sv"

sys.path.insert(0, str(ROOT / "sim" / "model"))
from lairs_model import (COMPARATORS, LSB, VREF, Comparator, convert, ideal_ladder,  # noqa: E402
                         ladder_taps, ladder_units, offsets, thermometer_count)

SEED         = 20261
RANDOM       = 400
NOISY        = 300
STREAM       = 25
FINE_PARTNER = 6
ROW_PARTNERS = (8, 9)
ECHOED       = 40

# Two conversions after each of the reset test's two releases, in each
# of its runs with pd low and pd high
RESET_CONVERSIONS = 4
PD_LEVELS         = (0, 1)
OUTPUT_BITS       = 29
STATE_BITS        = 64

# Words next to a transition and their counts, comparator 1 first, as
# given in the design notes of the logic bench
BUBBLES = [
    ("111111100000000",  7),
    ("111111010000000",  7),
    ("111111001000000",  6),
    ("111111011000000",  9),
    ("111111010100000",  8),
    ("111111001100000",  8),
    ("111111101111111", 15),
    ("011111111111111", 15),
    ("111111111111110", 14),
    ("000000010000000",  0),
    ("100000000000000",  1),
    ("000000000000001",  0),
]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------

def word(bits):
    """Thermometer bits, comparator 1 first, as a bool array."""
    return np.array([bit == "1" for bit in bits], dtype=bool)


def thermometer(ones):
    return word("1" * ones + "0" * (COMPARATORS - ones))


def text(therm):
    return "".join("1" if bit else "0" for bit in therm)


def comp_n(therm):
    """comp_n as a number, bit k for comparator k + 1, low when above."""
    return sum(1 << k for k, bit in enumerate(therm) if not bit)


def mirrored(therm, row):
    """A fine word of that row from tap order to comparator order or back.
    Odd rows are drawn mirrored, so there comparator k reads tap 16 - k."""
    return therm[::-1] if row % 2 else therm


def directed_words():
    """Lone bubbles, full words and bubbles next to a transition, in tap
    order."""
    words = []
    for position in range(COMPARATORS):
        lone_zero = np.ones(COMPARATORS, bool)
        lone_zero[position] = False
        lone_one = np.zeros(COMPARATORS, bool)
        lone_one[position] = True
        words += [(f"lone 0 at {position + 1}", lone_zero), (f"lone 1 at {position + 1}", lone_one)]
    words += [("all zeros", thermometer(0)), ("all ones", thermometer(COMPARATORS))]

    patterns = ["01", "001", "011", "0101", "0011"]
    for pattern in patterns:
        for ones in range(COMPARATORS - len(pattern) + 1):
            bits = "1" * ones + pattern
            bits += "0" * (COMPARATORS - len(bits))
            words.append((f"{pattern} above {ones} ones", word(bits)))

    for bits, count in BUBBLES:
        if thermometer_count(word(bits)) != count:
            raise BenchError(f"the model counts {thermometer_count(word(bits))} for {bits}, the notes {count}")
        words.append((f"noted word with {count}", word(bits)))

    unique = {}
    for label, therm in words:
        unique.setdefault(text(therm), (label, therm))
    return list(unique.values())


# ----------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------

def vectors():
    """(label, stream, width, coarse, fine, row, code) for every conversion."""
    taps = ladder_taps(ladder_units(ideal_ladder()))
    nominal = Comparator()
    rng = np.random.default_rng(SEED)
    rows = []

    def add(label, stream, width, coarse, fine):
        row = int(thermometer_count(coarse))
        code = 16 * row + int(thermometer_count(mirrored(fine, row)))
        rows.append((label, stream, width, coarse, fine, row, code))

    def converted(label, inputs, streams, comparator=nominal, offset=None, noise=None):
        codes, coarse, fine = convert(inputs, taps, comparator, offset=offset, rng=noise, words=True)
        for number, vin in enumerate(inputs):
            add(f"{label} {vin * 1e3:.3f} mV", streams[number], 1 + number % 4, coarse[number], fine[number])
            if rows[-1][-1] != codes[number]:
                raise BenchError(f"model code {codes[number]} disagrees with its words at {vin} V")

    # Single conversions at the code centres, start pulses of 1 to 4 periods
    centres = (np.arange(256) + 0.5) * LSB
    converted("centre", centres, np.arange(256))
    if [row[-1] for row in rows] != list(range(256)):
        raise BenchError("the code centres do not convert to their own codes")
    stream = 256

    # Back-to-back streams of random inputs and of inputs next to transitions
    def streams(number):
        nonlocal stream
        numbers = stream + np.arange(number) // STREAM
        stream = int(numbers[-1]) + 1
        return numbers

    converted("random", rng.uniform(0, VREF, RANDOM), streams(RANDOM))
    near = np.concatenate([taps[1:256] - 0.1 * LSB, taps[1:256] + 0.1 * LSB])
    converted("transition", near, streams(near.size))

    # Offsets and noise of about one LSB give real bubbles
    noisy = Comparator(offset_sigma=0.5 * LSB, noise_rms=1.0 * LSB)
    inputs = taps[rng.integers(1, 256, NOISY)] + rng.uniform(-0.5, 0.5, NOISY) * LSB
    converted("noisy", inputs, streams(NOISY), noisy, offsets(noisy, rng), rng)

    # Directed words in the coarse step, and in the fine step of an even
    # and an odd row. The comparators of an odd row give the word reversed.
    for label, therm in directed_words():
        row = int(thermometer_count(therm))
        add(f"coarse {label} ({text(therm)})", stream, 1, therm, mirrored(thermometer(FINE_PARTNER), row))
        stream += 1
    for row in ROW_PARTNERS:
        for label, therm in directed_words():
            add(f"fine {label} in row {row} ({text(therm)})", stream, 1, thermometer(row), mirrored(therm, row))
            stream += 1
    return rows


def wake_cycles(source):
    """WAKE_CYCLES from the one line of the RTL that sets it."""
    found = re.findall(r"^\s*parameter int unsigned WAKE_CYCLES = (\d+)\b", source, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines set WAKE_CYCLES in {RTL.name}, where one is expected")
    return int(found[0])


def first_random(rows):
    """Index of the first random vector, where the power-down cases begin."""
    for index, row in enumerate(rows):
        if row[0].startswith("random "):
            return index
    raise BenchError("no random vectors")


def write_vectors(rows, path):
    with open(path, "w") as out:
        for _, stream, width, coarse, fine, row, code in rows:
            out.write(f"{stream} {width} {comp_n(coarse):04x} {comp_n(fine):04x} {row} {code}\n")


# ----------------------------------------------------------------------
# Simulators
# ----------------------------------------------------------------------

def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    output = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log}\n{tail}")
    return output


def verilator_bench(work, rows, wake):
    vector_file = work / "vectors.txt"
    write_vectors(rows, vector_file)

    # Two build jobs
    run(["verilator", "--binary", "--timing", "--build-jobs", "2", "--Mdir", str(work / "obj"),
         "--top-module", "logic_tb", "-o", "logic_tb", str(HERE / "logic_tb.sv"), str(RTL)],
        work / "verilator.log", work)
    output = run([str(work / "obj" / "logic_tb"), f"+vectors={vector_file}", f"+wake_cycles={wake}",
                  f"+pd_vectors={first_random(rows)}"], work / "logic_tb.log", work)

    read = re.search(r"^vectors read: (\d+)$", output, re.M)
    if not read or int(read.group(1)) != len(rows):
        raise BenchError(f"the testbench did not read all {len(rows)} vectors")
    taken = re.search(r"^wake cycles: (\d+)$", output, re.M)
    if not taken or int(taken.group(1)) != wake:
        raise BenchError(f"the testbench did not take WAKE_CYCLES = {wake}")
    summary = re.search(r"^logic_tb: (\d+) checks, (\d+) failed$", output, re.M)
    if not summary:
        raise BenchError("the testbench ended without its summary line")
    checks, failed = int(summary.group(1)), int(summary.group(2))
    lines = re.findall(r"^FAIL .*$", output, re.M)
    if len(lines) != failed or checks == 0:
        raise BenchError(f"{len(lines)} FAIL lines for {failed} failed checks of {checks}")

    labels = [row[0] for row in rows]
    for line in lines[:ECHOED]:
        found = re.match(r"FAIL vector (\d+) ", line)
        print(line + (f"  [{labels[int(found.group(1))]}]" if found else ""))
    if len(lines) > ECHOED:
        print(f"... {len(lines) - ECHOED} more FAIL lines in {work / 'logic_tb.log'}")
    odd = sum(row % 2 for _, _, _, _, _, row, _ in rows)
    print(f"verilator: {len(rows)} conversions, {odd} in odd rows, {checks} checks")
    return failed


def reset_figures(output):
    """Masks of unknown output bits under reset and after release and of
    unknown register bits at release, conversions and wrong conversions
    from one run of the reset test."""
    masks = {}
    for phase, what, bits in (("under reset", "output", OUTPUT_BITS), ("after release", "output", OUTPUT_BITS),
                              ("at release", "register", STATE_BITS)):
        found = re.findall(rf"^unknown {what} bits {phase}: (\d+) of {bits} "
                           rf"\(mask ([01]{{{bits}}})\)$", output, re.M)
        if len(found) != 1 or found[0][1].count("1") != int(found[0][0]):
            raise BenchError(f"the reset test ended without its line for unknown {what} bits {phase}")
        masks[phase] = found[0][1]
    done = re.findall(r"^conversions after release: (\d+), (\d+) with wrong data$", output, re.M)
    if len(done) != 1:
        raise BenchError("the reset test ended without its conversion count")
    return masks, int(done[0][0]), int(done[0][1])


def unknown_count(runs):
    """Output bits unknown at any reading of any run, and register bits
    unknown at any release of any run."""
    outputs = registers = 0
    for masks in runs:
        outputs |= int(masks["under reset"], 2) | int(masks["after release"], 2)
        registers |= int(masks["at release"], 2)
    return bin(outputs).count("1") + bin(registers).count("1")


def icarus_reset(work, wake):
    run(["iverilog", "-g2012", "-o", str(work / "reset.vvp"), str(HERE / "reset_tb.sv"), str(RTL)],
        work / "iverilog.log", work)

    seen = []
    for level in PD_LEVELS:
        output = run(["vvp", "-n", str(work / "reset.vvp"), f"+wake_cycles={wake}", f"+pd_level={level}"],
                     work / f"reset_pd{level}.log", work)
        if not re.search(rf"^reset test with pd {level}$", output, re.M):
            raise BenchError(f"the reset test did not run with pd {level}")
        masks, conversions, wrong = reset_figures(output)
        for phase in ("under reset", "after release"):
            print(f"icarus, pd {level}: unknown outputs {phase}, mask {masks[phase]} "
                  f"(sample, allow, rowsel, data, eoc, rdy, pd_a)")
        print(f"icarus, pd {level}: {masks['at release'].count('1')} unknown register bits at release "
              f"(busy, cycle, row, start and pd synchronisers, wake_count)")
        print(f"icarus, pd {level}: {conversions} conversions after release, {wrong} with wrong data")

        # Unknown bits explain a lost conversion. Without them the test
        # must have seen both of its releases convert.
        if unknown_count([masks]) == 0 and (conversions != RESET_CONVERSIONS or wrong != 0):
            raise BenchError(f"the reset test with pd {level} saw {conversions} conversions, {wrong} of "
                             f"them wrong, where {RESET_CONVERSIONS} right ones are expected")
        seen.append(masks)
    return unknown_count(seen)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    wake = wake_cycles(RTL.read_text())
    rows = vectors()
    failed = verilator_bench(work, rows, wake)
    unknown = icarus_reset(work, wake)

    print(f"failures = {failed}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
