# ----------------------------------------------------------------------
# test_ctrl_match.py    Known answers for the power bench's controller check
# ----------------------------------------------------------------------

import os
import re
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "sim", "power", "power.sp")
BANNER = "* Controller agreement\n"

VDDD = 1.2
PERIOD = 250e-9
CODES = [0, 255, 15, 240]


# ----------------------------------------------------------------------
# Synthetic controllers
# ----------------------------------------------------------------------

def wave(levels, delay):
    """PWL that takes levels[k] at eoc edge k, with 0.1 ns ramps."""
    points = ["0 0"]
    for k, level in enumerate(levels):
        time = (3 + 4 * k) * PERIOD + delay
        before = points[-1].split()[1]
        points += [f"{time:.4e} {before}", f"{time + 0.1e-9:.4e} {level}"]
    return "pwl(" + " ".join(points) + ")"


def eoc_wave(pulses, delay):
    levels = []
    for k in range(pulses):
        levels += [VDDD, 0]
    points = ["0 0"]
    for k, level in enumerate(levels):
        time = (3 + 4 * (k // 2) + (k % 2)) * PERIOD + delay
        before = points[-1].split()[1]
        points += [f"{time:.4e} {before}", f"{time + 0.1e-9:.4e} {level}"]
    return "pwl(" + " ".join(points) + ")"


def bits(codes_list, bit):
    return [VDDD * ((code >> bit) & 1) for code in codes_list]


def agreement(tmp_path, gates=CODES, gates_pulses=4, cosim_pulses=4, levels=None,
              eoc_delay=0.4e-9):
    text = open(DECK).read()
    section = text[text.index(BANNER):]
    lines = ["* controller agreement test", f".param vddd = {VDDD}", f".param per = {PERIOD}",
             f"Veoc  eoc  0 {eoc_wave(cosim_pulses, 0)}",
             f"Vqeoc qeoc 0 {eoc_wave(gates_pulses, eoc_delay)}"]
    for bit in range(8):
        lines.append(f"Vd{bit} d{bit} 0 {wave(bits(CODES, bit), 0)}")
        if levels is not None and bit == 3:
            low, high = levels
            steps = [high if level else low for level in bits(gates, bit)]
            lines.append(f"Vq{bit} q{bit} 0 {wave(steps, 0.4e-9)}")
        else:
            lines.append(f"Vq{bit} q{bit} 0 {wave(bits(gates, bit), 0.4e-9)}")
    lines.append(f".tran 1n {(4 * len(CODES) + 5) * PERIOD}")
    (tmp_path / "agreement.sp").write_text("\n".join(lines) + "\n" + section)
    result = subprocess.run(["ngspice", "-b", "agreement.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.findall(r"^ctrl_match\s*=\s*(\S+)", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_equal_controllers_match(tmp_path):
    assert agreement(tmp_path) == 1


@pytest.mark.parametrize("gates", [
    [0, 255, 15, 241],
    [1, 255, 15, 240],
    [0, 127, 15, 240],
    [0, 255, 14, 240],
])
def test_one_wrong_bit_fails(tmp_path, gates):
    assert agreement(tmp_path, gates=gates) == 0


def test_swapped_bits_fail(tmp_path):
    swapped = [sum(((code >> bit) & 1) << (7 - bit) for bit in range(8)) for code in CODES]
    assert agreement(tmp_path, gates=swapped) == 0


@pytest.mark.parametrize("gates_pulses, cosim_pulses", [(3, 4), (5, 4), (4, 3), (4, 5), (5, 5)])
def test_eoc_count_checked(tmp_path, gates_pulses, cosim_pulses):
    assert agreement(tmp_path, gates_pulses=gates_pulses, cosim_pulses=cosim_pulses) == 0


def test_late_eoc_fails(tmp_path):
    assert agreement(tmp_path, eoc_delay=PERIOD) == 0


# A bit must clear half of VDDD by a sixth of VDDD on its own side.
@pytest.mark.parametrize("levels, match", [
    ((0.35, 0.85), 1),
    ((0.45, 0.85), 0),
    ((0.35, 0.75), 0),
    ((0.6, 0.6), 0),
])
def test_undecided_bit_fails(tmp_path, levels, match):
    assert agreement(tmp_path, levels=levels) == match
