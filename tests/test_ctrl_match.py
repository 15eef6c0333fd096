# ----------------------------------------------------------------------
# test_ctrl_match.py    Known answers for the power bench's controller check
# ----------------------------------------------------------------------

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "power"))

import power
from power import codes

VDDD = 1.2
PERIOD = 250e-9
RAMP = 0.1e-9
EDGES = (np.arange(30) + 0.5) * PERIOD
BEGIN = EDGES[12] + PERIOD / 2
END = EDGES[28] + PERIOD / 2

# Rows 0, 15, 5 and 10
CODES = [0, 255, 90, 165]


# ----------------------------------------------------------------------
# Synthetic controllers
# ----------------------------------------------------------------------

def states(n):
    """Outputs after clock edge n. Conversion k samples on edge 12 + 4k,
    selects its row after edges 13 + 4k and 14 + 4k, and shows its data
    with eoc after edge 15 + 4k, as the controller does."""
    conversion, cycle = divmod(n - 12, 4)
    busy = n >= 12 and conversion < len(CODES)
    fine = busy and cycle in (1, 2)
    row = CODES[conversion] >> 4 if busy else None
    code = CODES[min((n - 15) // 4, len(CODES) - 1)] if n >= 15 else 0

    levels = {"sample_c": not busy or cycle == 0, "allow_c": not fine, "eoc": busy and cycle == 3,
              "pd_a_c": False, "rdy": True}
    for k in range(16):
        levels[f"rowsel{k}_c"] = fine and k == row
    for bit in range(8):
        levels[f"d{bit}"] = bool((code >> bit) & 1)
    return {name: VDDD * level for name, level in levels.items()}


def logic(levels, delay):
    """PWL through levels[n] from clock edge n on, with short ramps."""
    time, level = [0.0], [levels[0]]
    for edge, after in zip(EDGES[1:], levels[1:]):
        time += [edge + delay, edge + delay + RAMP]
        level += [level[-1], after]
    time.append(EDGES[-1] + PERIOD / 2)
    level.append(level[-1])
    return np.array(time), np.array(level)


def clock():
    time, level = [0.0], [0.0]
    for edge in EDGES:
        time += [edge - 0.5e-9, edge + 0.5e-9, edge + PERIOD / 2 - 0.5e-9, edge + PERIOD / 2 + 0.5e-9]
        level += [0.0, VDDD, VDDD, 0.0]
    return np.array(time), np.array(level)


def resampled(waves):
    """One time axis for all waves, as in a raw file."""
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    vectors = {"time": time}
    for name, (wave_time, level) in waves.items():
        vectors[name] = np.interp(time, wave_time, level)
    return vectors


def converter(change=None):
    table = [states(n) for n in range(len(EDGES))]
    if change:
        change(table)
    waves = {"clk": clock()}
    for output, node in power.OUTPUTS:
        waves[node] = logic([row[output] for row in table], 0.11e-9)
    return resampled(waves)


def controller(change=None, shift=0):
    table = [states(max(n - shift, 0)) for n in range(len(EDGES))]
    if change:
        change(table)
    return resampled({output: logic([row[output] for row in table], 0.35e-9)
                      for output, _ in power.OUTPUTS})


def compare(reference, gates):
    return power.compare(reference, gates, BEGIN, END, VDDD)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_equal_controllers_match():
    middles, mismatches = compare(converter(), controller())
    assert len(middles) == 16
    assert mismatches == []


def test_dropped_rowsel_fails():
    def drop(table):
        table[21]["rowsel5_c"] = 0.0

    assert states(21)["rowsel5_c"] == VDDD
    _, mismatches = compare(converter(), controller(drop))
    assert [(output, round(when / PERIOD, 2)) for output, when, _, _ in mismatches] == [("rowsel5_c", 22.0)]


def test_late_by_one_period_fails():
    _, mismatches = compare(converter(), controller(shift=1))
    names = {output for output, _, _, _ in mismatches}
    assert {"sample_c", "allow_c", "eoc", "rowsel5_c", "rowsel10_c", "d1"} <= names


def test_power_down_outputs_compared():
    def sleep(table):
        for row in table[18:20]:
            row["pd_a_c"] = VDDD
            row["rdy"] = 0.0

    _, mismatches = compare(converter(), controller(sleep))
    assert {output for output, _, _, _ in mismatches} == {"pd_a_c", "rdy"}
    assert len(mismatches) == 4


def test_wrong_data_bit_fails():
    def flip(table):
        for row in table[24:]:
            row["d3"] = VDDD - row["d3"]

    _, mismatches = compare(converter(), controller(flip))
    assert {output for output, _, _, _ in mismatches} == {"d3"}


# An output must clear half of VDDD by a sixth of VDDD on its own side.
@pytest.mark.parametrize("low, high, agree", [
    (0.35, 0.85, True),
    (0.45, 0.85, False),
    (0.35, 0.75, False),
    (0.6, 0.6, False),
])
def test_undecided_level_fails(low, high, agree):
    def weaken(table):
        for row in table:
            row["allow_c"] = high if row["allow_c"] else low

    _, mismatches = compare(converter(), controller(weaken))
    assert (mismatches == []) == agree


def test_undecided_reference_fails():
    def weaken(table):
        table[18]["sample_c"] = 0.5

    _, mismatches = compare(converter(weaken), controller())
    assert [output for output, _, _, _ in mismatches] == ["sample_c"]


def test_four_conversions_end_in_the_window():
    assert power.conversions_ended(converter(), BEGIN, END, VDDD) == 4

    def drop(table):
        table[23]["eoc"] = 0.0

    assert power.conversions_ended(converter(drop), BEGIN, END, VDDD) == 3


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def without(vectors, name):
    return {key: value for key, value in vectors.items() if key != name}


def test_missing_output_raises():
    with pytest.raises(power.MatchError, match="rowsel3_c"):
        compare(converter(), without(controller(), "rowsel3_c"))
    with pytest.raises(power.MatchError, match="xadc.allow_c"):
        compare(without(converter(), "xadc.allow_c"), controller())


def test_missing_clock_raises():
    with pytest.raises(power.MatchError, match="clk"):
        compare(without(converter(), "clk"), controller())


def test_stopped_clock_raises():
    reference = converter()
    reference["clk"] = np.where(reference["time"] > EDGES[20], 0.0, reference["clk"])
    with pytest.raises(power.MatchError, match="clock periods"):
        compare(reference, controller())


def test_short_run_raises():
    gates = controller()
    keep = gates["time"] < END - PERIOD
    with pytest.raises(power.MatchError, match="misses periods"):
        compare(converter(), {name: wave[keep] for name, wave in gates.items()})


def test_not_finite_raises():
    gates = controller()
    gates["d4"] = gates["d4"].copy()
    gates["d4"][len(gates["d4"]) // 2] = np.nan
    with pytest.raises(power.MatchError, match="not finite"):
        compare(converter(), gates)


def test_backward_time_raises():
    gates = controller()
    gates["time"] = gates["time"][::-1].copy()
    with pytest.raises(power.MatchError):
        compare(converter(), gates)


def test_uneven_vectors_raise():
    gates = controller()
    gates["eoc"] = gates["eoc"][:-3]
    with pytest.raises(power.MatchError, match="eoc"):
        compare(converter(), gates)


def write_raw(path, names, table, points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(lines) + "\nBinary:\n").encode()
    path.write_bytes(blob + np.asarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "good.raw", ["time", "v(eoc)"], [[0, 0], [1e-9, 1.2]])
    vectors = codes.read_raw(str(tmp_path / "good.raw"))
    assert list(vectors["v(eoc)"]) == [0, 1.2]


def test_garbled_raw_raises(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(eoc)"], [[0, 0], [1e-9, 1.2]], points=3)
    with pytest.raises(codes.SweepError, match="data bytes"):
        codes.read_raw(str(tmp_path / "short.raw"))

    blob = (tmp_path / "short.raw").read_bytes().replace(b"\t1\tv(eoc)\tvoltage", b"v(eoc) voltage")
    (tmp_path / "garbled.raw").write_bytes(blob)
    with pytest.raises(codes.SweepError, match="unreadable variable line"):
        codes.read_raw(str(tmp_path / "garbled.raw"))


# ----------------------------------------------------------------------
# Replayed inputs
# ----------------------------------------------------------------------

def parse_pwl(text):
    numbers = [float(word) for word in re.findall(r"[-+0-9.]+e[-+]\d+", text)]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_replayed_input_follows_the_waveform():
    time = np.linspace(0, 1e-6, 2001)
    level = 0.6 + 0.6 * np.tanh((time - 0.4e-6) / 3e-9) + 0.01 * np.sin(time / 7e-8)
    text = power.pwl_source("dn1", "dn1", time, level)
    assert text.startswith("Vdn1 dn1 0 pwl(")
    knots, values = parse_pwl(text)
    assert 10 < len(knots) < 500
    assert np.abs(np.interp(time, knots, values) - level).max() <= power.PWL_TOLERANCE * 1.01


def test_replayed_clock_keeps_its_corners():
    time, level = clock()
    knots, values = parse_pwl(power.pwl_source("clk", "clk", time, level))
    assert np.allclose(knots, time, rtol=1e-11, atol=0)
    assert np.array_equal(values, level)


@pytest.mark.parametrize("time, level", [
    ([0, 1e-9, 1e-9, 2e-9], [0, 0, 1, 1]),
    ([0, 1e-9, 2e-9], [0, np.nan, 1]),
    ([0], [0]),
    ([0, 1e-9, 2e-9], [0, 1]),
])
def test_bad_replayed_input_raises(time, level):
    with pytest.raises(power.MatchError):
        power.pwl_source("dn1", "dn1", time, level)


def test_missing_controller_cell_raises(tmp_path, monkeypatch):
    (tmp_path / "ctrl.spice").write_text(".subckt lairs_ctrl a y vddd vssd\n"
                                         "X0 y a vddd vssd sg13g2_inv_1\n"
                                         "X1 a y vddd vssd sg13g2_buf_4\n.ends\n")
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    monkeypatch.setattr(power, "CONTROLLER", str(tmp_path / "ctrl.spice"))
    with pytest.raises(power.MatchError, match="sg13g2_inv_1"):
        power.check_cells(str(tmp_path / "cells.spice"))
