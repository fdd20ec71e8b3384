"""One cell of a GDS and the cells under it, written to a GDS of their own"""

# The macro's script writes only the macro's GDS: Magic writing verlna_route a second time in the same
# session leaves the high_po resistors' p+ implant out of the second file. This copies the route from
# the macro's GDS instead, with KLayout.

import argparse
import sys

import klayout.db as db


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"cell_gds: no cell {args.cell} in {args.gds}")
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(args.out, options)
    print(f"cell_gds: {args.cell} from {args.gds} into {args.out}")


if __name__ == "__main__":
    main()
