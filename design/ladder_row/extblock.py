# ----------------------------------------------------------------------
# extblock.py    Adds EXTBlock to a Magic rppd unit's GDS
# ----------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck then
# sees no resistor. The kit's PCell draws EXTBlock over the pSD heads and
# the SalBlock body, which is what is added here. The cell is renamed so
# that Magic can read it back beside its own copy.

import sys

import klayout.db as db

PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target, name):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.name = name

    cover = db.Region()
    for layer, datatype in (PSD, SALBLOCK):
        index = layout.find_layer(layer, datatype)
        if index is None:
            print(f"extblock.py: {source} has no layer {layer}/{datatype}", file=sys.stderr)
            return 1
        cover += db.Region(top.begin_shapes_rec(index))

    top.shapes(layout.layer(*EXTBLOCK)).insert(cover.merged())
    layout.write(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: extblock.py SOURCE.gds TARGET.gds CELL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
