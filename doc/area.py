# ----------------------------------------------------------------------
# area.py    Area estimate of the blocks that are not drawn
# ----------------------------------------------------------------------

# Prints the area table of the datasheet. Run from the project's root
# after `make all`, with the drawn comparator's and ladder's areas and the
# controller's flow area as arguments:
#   python3 doc/area.py COMPARATOR_UM2 LADDER_UM2 CONTROLLER_UM2

import os
import re
import sys

NETLIST = "build/netlist"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# Instances in lairs_top
COUNTS = {
    "comparator":   15,
    "bias":         1,
    "phase_gen":    1,
    "level_up":     19,
    "level_down":   15,
}
BUFFERS = 19

# Footprint rules in um, from the kit's hv device spacing
MOS_END   = 1.0
MOS_SIDE  = 0.9
RES_HEAD  = 2.0
RES_SIDE  = 0.8
CAP_EDGE  = 1.2


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([unmp]?)", text)
    if not match:
        raise ValueError(f"unreadable size '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def device_area(cell):
    """Footprints of one cell's transistors and of its passives, in um2."""
    transistors = passives = 0.0
    with open(os.path.join(NETLIST, f"{cell}.spice")) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            model = next((word for word in words if "=" not in word and word.startswith(("sg13", "rppd", "rhigh", "cap_"))), None)
            if model is None:
                raise ValueError(f"{cell}: no device model in '{line.strip()}'")
            width, length = number(sizes["w"]), number(sizes["l"])
            if model.startswith("sg13_hv"):
                fingers = int(sizes.get("ng", 1))
                transistors += (width / fingers + 2 * MOS_END) * (fingers * (length + MOS_SIDE) + MOS_SIDE)
            elif model in ("rppd", "rhigh"):
                passives += (width + 2 * RES_SIDE) * (length + 2 * RES_HEAD)
            else:
                passives += (width + 2 * CAP_EDGE) * (length + 2 * CAP_EDGE)
    return transistors, passives


def buffer_area():
    with open(LIBERTY) as handle:
        text = handle.read()
    match = re.search(r"cell \(sg13g2_buf_4\) \{\s*area : ([0-9.]+);", text)
    if not match:
        raise ValueError("no area of sg13g2_buf_4 in the Liberty file")
    return float(match.group(1))


def main(argv):
    if len(argv) != 4:
        print("usage: area.py COMPARATOR_UM2 LADDER_UM2 CONTROLLER_UM2", file=sys.stderr)
        return 1
    comparator, ladder, controller = (float(word) for word in argv[1:])

    # Passives are taken at their footprint. The drawn comparator sets the
    # ratio of the rest of a cell's area to its transistors' footprint,
    # which covers wiring and spacing.
    transistors, passives = device_area("comparator")
    factor = (comparator - passives) / transistors

    rows = []
    for cell, count in COUNTS.items():
        if cell == "comparator":
            rows.append((cell, count, comparator, "extracted layout"))
        else:
            transistors, passives = device_area(cell)
            rows.append((cell, count, transistors * factor + passives,
                         f"estimate, transistors x {factor:.2f} plus passives"))
    rows.append(("ladder", 1, ladder, "extracted layout, 16 rows and 2 dummy rows"))
    rows.append(("sg13g2_buf_4", BUFFERS, buffer_area(), "Liberty area"))
    rows.append(("lairs_ctrl", 1, controller, "OpenROAD flow"))

    print(f"{'block':14s} {'count':>5s} {'each_um2':>10s} {'total_um2':>10s}  source")
    total = 0.0
    for cell, count, each, source in rows:
        total += count * each
        print(f"{cell:14s} {count:5d} {each:10.0f} {count * each:10.0f}  {source}")
    print(f"{'total':14s} {'':5s} {'':10s} {total:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
