# ----------------------------------------------------------------------
# wiring.py    Wiring capacitance table of an extracted netlist
# ----------------------------------------------------------------------

import re
import sys

CLOCKS = ["az1", "az1_n", "az2", "az2_n", "smp", "cmp"]
HELD   = ["ginv", "gnon"]
UNITS  = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fapnum]?)[fF]?", text)
    if not match:
        raise WiringError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def couplings(lines):
    """Wiring capacitors of the extracted subcircuit, as {(a, b): farad}."""
    found = {}
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) != 4:
                raise WiringError(f"line {number}: capacitor with {len(words) - 1} fields")
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + value(words[3])
    if not found:
        raise WiringError("no wiring capacitor in the netlist")
    return found


def totals(found):
    """Total wiring capacitance of every net."""
    total = {}
    for (a, b), farad in found.items():
        total[a] = total.get(a, 0.0) + farad
        total[b] = total.get(b, 0.0) + farad
    return total


def between(found, a, b):
    return found.get(tuple(sorted((a, b))), 0.0)


def held_table(found):
    """Coupling of each held gate to each clock, and their difference."""
    for net in HELD:
        if not any(net in pair for pair in found):
            raise WiringError(f"held gate {net} has no wiring")
    rows = []
    for clock in CLOCKS:
        inv, non = between(found, "ginv", clock), between(found, "gnon", clock)
        rows.append((clock, inv, non, inv - non))
    return rows


def main(path):
    with open(path) as handle:
        found = couplings(handle.read().splitlines())
    total = totals(found)
    print(f"{'net':8s} {'wiring_fF':>10s}")
    for net, farad in sorted(total.items(), key=lambda item: -item[1]):
        print(f"{net:8s} {farad * 1e15:10.2f}")
    if not all(net in total for net in HELD):
        return
    print()
    print(f"{'clock':8s} {'ginv_aF':>9s} {'gnon_aF':>9s} {'diff_aF':>9s}")
    for clock, inv, non, diff in held_table(found):
        print(f"{clock:8s} {inv * 1e18:9.1f} {non * 1e18:9.1f} {diff * 1e18:9.1f}")
    print()
    difference = total["ginv"] - total["gnon"]
    print(f"held totals: ginv {total['ginv'] * 1e15:.2f} fF, gnon {total['gnon'] * 1e15:.2f} fF, "
          f"difference {difference * 1e15:.2f} fF")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/wiring.py EXTRACTED_NETLIST")
    main(sys.argv[1])
