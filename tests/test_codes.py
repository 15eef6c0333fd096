# ----------------------------------------------------------------------
# test_codes.py    Known answers for the sweep's code reader
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "sweep"))
import codes  # noqa: E402

VDDD = 1.2
PERIOD = 250e-9
STEP = 1e-9
LSB = 1.2 / 256

CODES = [0, 255, 15, 240, 16, 239, 31, 224, 32, 223, 47, 208, 48, 207, 63, 192,
         64, 191, 79, 176, 80, 175, 95, 160, 96, 159, 111, 144, 112, 143, 127, 128]


# ----------------------------------------------------------------------
# Synthetic sweep
# ----------------------------------------------------------------------

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic sweep", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.tobytes())


def sweep(inputs, results, settle=None, first=12, vrefn=0.0, vrefp=1.2,
          decoy=None, comparator=1):
    """Clock edges at (n + 0.5) periods; conversion k samples on edge
    first + 4k and ends on edge first + 4k + 3. The input of conversion k
    is held from 2.5 periods before its sampling edge, or, with decoy, only
    within 0.4 periods of that edge and decoy[k] elsewhere. settle[k] is the
    time after each capture window opens at which the comparator makes its
    last move."""
    count = len(inputs)
    stop = (first + 4 * count + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    phase = np.mod(time / PERIOD - 0.5, 1.0)
    clock = np.where(phase < 0.5, VDDD, 0.0)

    source = np.full_like(time, inputs[0] if decoy is None else decoy[0])
    eoc = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(8)]
    compare = [np.full_like(time, VDDD) for _ in range(15)]
    for k, (vin, code) in enumerate(zip(inputs, results)):
        sampled = (first + 4 * k + 0.5) * PERIOD
        end = sampled + 3 * PERIOD
        if decoy is None:
            source[time >= sampled - 2.5 * PERIOD] = vin
        else:
            source[time >= sampled - 2.5 * PERIOD] = decoy[k]
            source[np.abs(time - sampled) < 0.4 * PERIOD] = vin
        after = (time >= end + 0.2e-9) & (time < end + PERIOD + 0.2e-9)
        eoc[after] = VDDD
        for bit in range(8):
            bits[bit][time >= end + 0.2e-9] = VDDD * ((code >> bit) & 1)
        if settle is not None:
            coarse, fine = settle[k]
            # The comparator falls, then rises again late in each window.
            for start, delay in ((sampled, coarse), (sampled + PERIOD, fine)):
                window = (time >= start + delay / 2) & (time < start + delay)
                compare[comparator - 1][window] = 0.0

    vectors = {"time": time, "v(src)": source, "v(vrefp)": np.full_like(time, vrefp),
               "v(vrefn)": np.full_like(time, vrefn), "v(clk)": clock, "v(eoc)": eoc}
    vectors.update({f"v(d{bit})": bits[bit] for bit in range(8)})
    vectors.update({f"v(xadc.dn{k + 1})": compare[k] for k in range(15)})
    return vectors


def centres(codes_list, vrefn=0.0, lsb=LSB):
    return [vrefn + (code + 0.5) * lsb for code in codes_list]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def run(tmp_path, vectors, capsys):
    write_raw(tmp_path / "sweep.raw", vectors)
    status = codes.main(["codes.py", str(tmp_path)])
    return status, capsys.readouterr()


def with_errors(changes):
    result = list(CODES)
    for index, step in changes.items():
        result[index] += step
    return result


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, wrong, worst", [
    ({}, 0, 0),
    ({3: 1, 20: -2}, 2, 2),
    ({3: -2, 20: 1}, 2, 2),
])
def test_errors_counted_and_worst_taken(tmp_path, capsys, changes, wrong, worst):
    status, out = run(tmp_path, sweep(centres(CODES), with_errors(changes)), capsys)
    assert status == 0
    result = figures(out.out)
    assert result["wrong_codes"] == wrong
    assert result["code_error_lsb"] == worst


def test_codes_match_their_inputs(tmp_path, capsys):
    # A code that matches the next conversion's input is wrong.
    shifted = CODES[1:] + CODES[:1]
    status, out = run(tmp_path, sweep(centres(CODES), shifted), capsys)
    assert figures(out.out)["wrong_codes"] == 32


def test_input_read_at_sampling_edge(tmp_path, capsys):
    # The input holds its value only around the sampling edge, and the
    # opposite end of the scale one edge before and after it.
    decoy = centres([255 - code for code in CODES])
    status, out = run(tmp_path, sweep(centres(CODES), CODES, decoy=decoy), capsys)
    assert status == 0
    assert figures(out.out)["wrong_codes"] == 0


def test_expected_code_clipped(tmp_path, capsys):
    inputs = centres(CODES)
    inputs[0] = -3 * LSB
    inputs[1] = 1.2 + 3 * LSB
    status, out = run(tmp_path, sweep(inputs, CODES), capsys)
    assert status == 0
    assert figures(out.out)["wrong_codes"] == 0


@pytest.mark.parametrize("vrefn, vrefp", [(0.15, 1.35), (0.2, 1.0)])
def test_codes_counted_from_vrefn(tmp_path, capsys, vrefn, vrefp):
    inputs = centres(CODES, vrefn, (vrefp - vrefn) / 256)
    vectors = sweep(inputs, CODES, vrefn=vrefn, vrefp=vrefp)
    status, out = run(tmp_path, vectors, capsys)
    assert status == 0
    assert figures(out.out)["wrong_codes"] == 0


@pytest.mark.parametrize("comparator", [1, 8, 15])
def test_least_slack_in_either_order(tmp_path, capsys, comparator):
    for late in (5, 26):
        settle = [(40e-9, 100e-9)] * 32
        settle[late] = (230e-9, 100e-9)
        vectors = sweep(centres(CODES), CODES, settle, comparator=comparator)
        status, out = run(tmp_path, vectors, capsys)
        assert status == 0
        assert figures(out.out)["capture_slack_ns"] == pytest.approx(20, abs=1.5)


@pytest.mark.parametrize("comparator", [1, 15])
def test_fine_window_slack(tmp_path, capsys, comparator):
    settle = [(40e-9, 100e-9)] * 32
    settle[9] = (40e-9, 440e-9)
    vectors = sweep(centres(CODES), CODES, settle, comparator=comparator)
    status, out = run(tmp_path, vectors, capsys)
    assert figures(out.out)["capture_slack_ns"] == pytest.approx(60, abs=1.5)


# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert codes.main(["codes.py", str(tmp_path)]) == 1
    assert "sweep.raw" in capsys.readouterr().err


def damaged(tmp_path, capsys, change):
    write_raw(tmp_path / "sweep.raw", sweep(centres(CODES), CODES))
    blob = (tmp_path / "sweep.raw").read_bytes()
    (tmp_path / "sweep.raw").write_bytes(change(blob))
    status = codes.main(["codes.py", str(tmp_path)])
    return status, capsys.readouterr()


@pytest.mark.parametrize("change, message", [
    (lambda blob: blob[:-1000], "data bytes"),
    (lambda blob: blob.replace(b"No. Points", b"No. Pints"), "sizes"),
    (lambda blob: blob.replace(b"Binary:", b"Binery:"), "no binary section"),
    (lambda blob: blob.replace(b"v(xadc.dn15)", b"v(xadc.dn16)"), "no vector xadc.dn15"),
    (lambda blob: blob[:-800] + b"\xff" * 800, "not finite"),
])
def test_damaged_file_fails(tmp_path, capsys, change, message):
    status, out = damaged(tmp_path, capsys, change)
    assert status == 1
    assert message in out.err
    assert "wrong_codes" not in out.out


@pytest.mark.parametrize("count", [1, 16, 31, 33])
def test_wrong_conversion_count_fails(tmp_path, capsys, count):
    chosen = (CODES * 2)[:count]
    status, out = run(tmp_path, sweep(centres(chosen), chosen), capsys)
    assert status == 1
    assert f"{count} conversions ended, 32 expected" in out.err
    assert "wrong_codes" not in out.out


def test_no_conversion_fails(tmp_path, capsys):
    vectors = sweep(centres(CODES), CODES)
    vectors["v(eoc)"] = np.zeros_like(vectors["time"])
    status, out = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "no conversion ended" in out.err


def test_undecided_bit_fails(tmp_path, capsys):
    vectors = sweep(centres(CODES), CODES)
    vectors["v(d3)"] = np.full_like(vectors["time"], VDDD / 2)
    status, out = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "d3 undecided" in out.err
