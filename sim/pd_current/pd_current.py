# ----------------------------------------------------------------------
# pd_current.py    Power-down entry and current of the converter
# ----------------------------------------------------------------------

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "sweep"))
sys.path.insert(0, os.path.join(HERE, "..", "power"))

import blocks
import codes
import power

ENTRY_DECK      = "sim/pd_current/entry.sp"
HELD_DECK       = "sim/pd_current/held.sp"
CONTROLLER_DECK = power.CONTROLLER_DECK

COMPARATORS = 15
DRIVES      = ["sample_d", "allow_d"] + [f"rowsel{k}_d" for k in range(16)]

# The held and controller runs read their current at READ and take the
# largest current from FROM to STOP. The supplies' ramp lifts vcm through
# its decoupling to vdda, and vcm then discharges through its divider's
# lower half with a time constant of up to about 1 us, drawing microamps
# from vdda through that decoupling for the first few microseconds.
READ = 10e-6
FROM = 8e-6
STOP = 12e-6

# The controller deck runs on steady supplies from its operating point
# in reset, and reset is released at RELEASE with the clock stopped. With
# its supply ramped up from zero as in the power bench, the run stopped
# with "timestep too small" at one corner or another for every ramp and
# input timing tried.
RELEASE = 0.5e-6

HELD_FIGURES  = ("analog_ua", "logic_ua", "reference_ua", "analog_max_ua", "logic_max_ua")
ENTRY_FIGURES = ("pd_us", "clkoff_us", "end_us")


class EntryError(Exception):
    pass


# ----------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------

def level_at(vectors, name, when):
    time = codes.vector(vectors, "time")
    return float(np.interp(when, time, codes.vector(vectors, name)))


def check_entry(vectors, pd_rise, clock_off, end):
    """Faults of the entry sequence: drives and rdy low, pd_a and the
    analog pd high, every x held low, and no eoc once pd has risen."""
    time = codes.vector(vectors, "time")
    if time[-1] < end * (1 - 1e-6):
        raise EntryError(f"the entry run ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    vddd = float(codes.vector(vectors, "clk").max())
    if vddd <= 0:
        raise EntryError("the clock never rises")
    vdda = float(codes.vector(vectors, "xadc.xcore.pd").max())

    faults = []
    for name in DRIVES + ["rdy"]:
        node = name if name == "rdy" else f"xadc.{name}"
        level = level_at(vectors, node, end)
        if level > 0.1 * vddd:
            faults.append(f"{name} at {level:.3f} V")
    if level_at(vectors, "xadc.pd_a_d", end) < 0.9 * vddd:
        faults.append("pd_a is not high")
    if level_at(vectors, "xadc.xcore.pd", end) < 0.9 * vdda:
        faults.append("the analog pd line is not high")
    for k in range(1, COMPARATORS + 1):
        level = level_at(vectors, f"xadc.xcore.xbank.xcmp{k}.x", end)
        if level > 0.1:
            faults.append(f"x of comparator {k} at {level:.3f} V")

    eoc = codes.vector(vectors, "eoc")
    if (eoc[time > pd_rise] > vddd / 2).any():
        faults.append("eoc rose after pd")
    clock = codes.vector(vectors, "clk")
    if (clock[time > clock_off + 10e-9] > vddd / 2).any():
        faults.append("the clock did not stop")
    return faults


# ----------------------------------------------------------------------
# Controller leakage
# ----------------------------------------------------------------------

def static_stimulus(path, vddd):
    """Inputs of the controller deck in power-down: pd and the level_down
    outputs high (every comparator reads low in power-down, so each
    level_down output is high), clock and start low, reset released."""
    lines = ["* Power-down inputs of the controller",
             "Vclk clk 0 0",
             "Vstart start 0 0",
             f"Vrst rst_n 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 1e-9:.3e} {vddd})",
             f"Vpd pd 0 {vddd}"]
    lines += [f"Vdn{k} dn{k} 0 {vddd}" for k in range(1, COMPARATORS + 1)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def window_current(vectors, name):
    """Current drawn from a source at READ and its largest from FROM to STOP."""
    time = codes.vector(vectors, "time")
    current = -codes.vector(vectors, name)
    if time[-1] < STOP * (1 - 1e-6):
        raise EntryError(f"{name}: the run ends at {time[-1] * 1e6:.3f} us, before {STOP * 1e6:.3f} us")
    inside = (time >= FROM) & (time <= STOP)
    return float(np.interp(READ, time, current)), float(current[inside].max())


def check_controller(vectors, vddd):
    faults = []
    for name in ["sample_c", "allow_c", "rdy", "eoc"] + [f"rowsel{k}_c" for k in range(16)]:
        if level_at(vectors, name, READ) > 0.1 * vddd:
            faults.append(f"controller output {name} is not low")
    if level_at(vectors, "pd_a_c", READ) < 0.9 * vddd:
        faults.append("controller output pd_a is not high")
    return faults


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    try:
        _, netlist, folder = blocks.environment()
        power.check_cells(netlist)

        entry = blocks.run_deck("entry", ENTRY_DECK, figures=ENTRY_FIGURES)
        vectors = codes.read_raw(os.path.join(folder, "entry", "entry.raw"))
        faults = check_entry(vectors, entry["pd_us"] * 1e-6, entry["clkoff_us"] * 1e-6, entry["end_us"] * 1e-6)

        held = blocks.run_deck("held", HELD_DECK, params={"tread": READ, "tfrom": FROM, "tstop": STOP},
                               figures=HELD_FIGURES)

        vddd = float(codes.vector(vectors, "clk").max())
        work = os.path.join(folder, "controller")
        os.makedirs(work, exist_ok=True)
        static_stimulus(os.path.join(work, "stimulus.sp"), vddd)
        blocks.run_deck("controller", CONTROLLER_DECK, params={"vstart": vddd, "tbegin": FROM, "tend": STOP},
                        figures=power.CONTROLLER_FIGURES)
        controller = codes.read_raw(os.path.join(work, "controller.raw"))
        faults += check_controller(controller, vddd)
        ctrl_read, ctrl_max = window_current(controller, "i(vctrl)")
    except (OSError, blocks.BlockError, codes.SweepError, EntryError) as error:
        print(f"pd_current.py: {error}", file=sys.stderr)
        return 1

    for fault in faults:
        print(f"entry: {fault}")

    read = held["analog_ua"] + held["logic_ua"] + ctrl_read * 1e6
    largest = held["analog_max_ua"] + held["logic_max_ua"] + ctrl_max * 1e6
    print(f"analog_ua = {held['analog_ua']:.6f}")
    print(f"logic_ua = {held['logic_ua']:.6f}")
    print(f"controller_ua = {ctrl_read * 1e6:.6f}")
    print(f"reference_ua = {held['reference_ua']:.3f}")
    print(f"pd_ua_read = {read:.6f}")
    print(f"pd_ua_max = {largest:.6f}")
    print(f"pd_ua = {max(read, largest):.6f}")
    print(f"entry_faults = {len(faults)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
