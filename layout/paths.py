import sys

import klayout.db as db

CUTS = {
    "Cont": (6, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}


def main(drawn, gds, top_name, output):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f"paths: no cell {top_name} in {gds}")
    cuts = {name: db.Region(top.begin_shapes_rec(layout.layer(*layer))) for name, layer in CUTS.items()}

    with open(drawn) as channel:
        lines = channel.read().splitlines()
    if not lines or lines[0] != f"cell {top_name}":
        sys.exit(f"paths: {drawn} is not the path list of {top_name}")

    # A via area's cuts are those whose centre lies inside it.
    written = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 3 and words[2] == "area":
            name, layer = words[0], words[1]
            if layer not in cuts:
                sys.exit(f"paths: {name}: no cut layer {layer}")
            x1, y1, x2, y2 = (float(word) for word in words[3:7])
            area = db.DBox(x1 - 0.001, y1 - 0.001, x2 + 0.001, y2 + 0.001)
            count = sum(1 for polygon in cuts[layer].each() if area.contains(polygon.bbox().to_dtype(layout.dbu).center()))
            if count == 0:
                sys.exit(f"paths: {name}: no {layer} cut in {x1} {y1} {x2} {y2}")
            words = [name, layer, "cuts", str(count)] + words[7:]
        written.append(" ".join(words))

    with open(output, "w") as channel:
        channel.write("\n".join(written) + "\n")
    print(f"paths: {len(written) - 1} paths in {output}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: paths.py DRAWN_PATHS GDS TOP OUTPUT")
    main(*sys.argv[1:])
