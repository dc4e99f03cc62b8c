import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path, top_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f"extblock: no cell {top_name} in {path}")
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if body.is_empty():
        sys.exit(f"extblock: no PolyRes in {path}")
    heads = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).interacting(body)
    block = (body + heads).merged().sized(round(GROW_UM / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shapes on 111/0 in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py GDS TOP")
    main(*sys.argv[1:])
