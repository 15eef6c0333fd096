# ----------------------------------------------------------------------
# test_pd_current.py    Known answers for the power-down bench's readers
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim", "pd_current"))

import pd_current  # noqa: E402

VDDD = 1.2
VDDA = 3.3
PERIOD = 1 / 6e6
PD_RISE = 4.0e-6
CLOCK_OFF = 4.6e-6
END = 5.6e-6


# ----------------------------------------------------------------------
# Synthetic entry run
# ----------------------------------------------------------------------

def entry():
    time = np.linspace(0, END, 5601)
    clock = np.where((np.mod(time / PERIOD - 0.5, 1.0) < 0.5) & (time < CLOCK_OFF), VDDD, 0.0)
    asleep = time > PD_RISE + 2 * PERIOD
    vectors = {"time": time, "clk": clock, "pd": np.where(time > PD_RISE, VDDD, 0.0),
               "rdy": np.where(asleep | (time < 3e-6), 0.0, VDDD),
               "eoc": np.zeros_like(time),
               "xadc.pd_a_d": np.where(asleep, VDDD, 0.0),
               "xadc.xcore.pd": np.where(asleep, VDDA, 0.0)}
    for name in pd_current.DRIVES:
        vectors[f"xadc.{name}"] = np.where(asleep, 0.0, VDDD if name == "sample_d" else 0.0)
    for k in range(1, pd_current.COMPARATORS + 1):
        vectors[f"xadc.xcore.xbank.xcmp{k}.x"] = np.where(asleep, 0.002, 1.6)
    return vectors


def faults(vectors):
    return pd_current.check_entry(vectors, PD_RISE, CLOCK_OFF, END)


def test_clean_entry_has_no_fault():
    assert faults(entry()) == []


def test_drive_left_on_is_found():
    vectors = entry()
    vectors["xadc.rowsel7_d"][-10:] = VDDD
    assert faults(vectors) == ["rowsel7_d at 1.200 V"]


def test_x_left_at_its_trip_point_is_found():
    vectors = entry()
    vectors["xadc.xcore.xbank.xcmp9.x"][:] = 1.6
    assert faults(vectors) == ["x of comparator 9 at 1.600 V"]


def test_eoc_after_pd_is_found():
    vectors = entry()
    vectors["eoc"][(vectors["time"] > PD_RISE + 1e-7) & (vectors["time"] < PD_RISE + 2e-7)] = VDDD
    assert faults(vectors) == ["eoc rose after pd"]


def test_pd_a_low_and_running_clock_are_found():
    vectors = entry()
    vectors["xadc.pd_a_d"][:] = 0.0
    vectors["clk"] = np.where(np.mod(vectors["time"] / PERIOD - 0.5, 1.0) < 0.5, VDDD, 0.0)
    assert faults(vectors) == ["pd_a is not high", "the clock did not stop"]


def test_short_entry_run_fails():
    vectors = entry()
    inside = vectors["time"] < 5e-6
    short = {name: wave[inside] for name, wave in vectors.items()}
    with pytest.raises(pd_current.EntryError):
        faults(short)


# ----------------------------------------------------------------------
# Current window
# ----------------------------------------------------------------------

def current(level, peak_at, peak):
    """Source current (negative when the supply delivers) with a start-up
    surge before the window and one peak of its own."""
    time = np.linspace(0, pd_current.STOP, 12001)
    drawn = np.full_like(time, level)
    drawn[np.abs(time - 0.5 * pd_current.FROM) < 0.05e-6] = 1e-3
    drawn[np.abs(time - peak_at) < 0.01e-6] = peak
    return {"time": time, "i(vctrl)": -drawn}


@pytest.mark.parametrize("peak_at", [pd_current.FROM + 0.5e-6, pd_current.STOP - 0.5e-6])
def test_window_reads_its_point_and_its_peak(peak_at):
    read, largest = pd_current.window_current(current(0.2e-6, peak_at, 0.7e-6), "i(vctrl)")
    assert read == pytest.approx(0.2e-6)
    assert largest == pytest.approx(0.7e-6)


def test_surge_before_the_window_is_left_out():
    _, largest = pd_current.window_current(current(0.2e-6, pd_current.STOP - 0.5e-6, 0.3e-6), "i(vctrl)")
    assert largest == pytest.approx(0.3e-6)


def test_short_current_run_fails():
    vectors = current(0.2e-6, pd_current.FROM + 0.5e-6, 0.7e-6)
    inside = vectors["time"] < pd_current.STOP - 0.5e-6
    with pytest.raises(pd_current.EntryError):
        pd_current.window_current({name: wave[inside] for name, wave in vectors.items()}, "i(vctrl)")


def test_missing_current_fails():
    with pytest.raises(pd_current.codes.SweepError):
        pd_current.window_current({"time": np.linspace(0, pd_current.STOP, 10)}, "i(vctrl)")


# ----------------------------------------------------------------------
# Controller in power-down
# ----------------------------------------------------------------------

def controller(awake=False):
    time = np.linspace(0, pd_current.STOP, 1201)
    vectors = {"time": time, "pd_a_c": np.full_like(time, 0.0 if awake else VDDD)}
    for name in ["sample_c", "allow_c", "rdy", "eoc"] + [f"rowsel{k}_c" for k in range(16)]:
        vectors[name] = np.full_like(time, VDDD if awake and name in ("sample_c", "allow_c") else 0.0)
    return vectors


def test_controller_in_power_down_has_no_fault():
    assert pd_current.check_controller(controller(), VDDD) == []


def test_awake_controller_is_found():
    assert pd_current.check_controller(controller(awake=True), VDDD) == [
        "controller output sample_c is not low", "controller output allow_c is not low",
        "controller output pd_a is not high"]


def test_static_stimulus_drives_every_input(tmp_path):
    path = tmp_path / "stimulus.sp"
    pd_current.static_stimulus(path, VDDD)
    nodes = [line.split()[1] for line in path.read_text().splitlines() if line.startswith("V")]
    assert nodes == ["clk", "start", "rst_n", "pd"] + [f"dn{k}" for k in range(1, 16)]

