import sys

# rdb returns polygons and edge pairs only once klayout.db is loaded.
import klayout.db  # noqa: F401
import klayout.rdb as rdb

if len(sys.argv) != 3:
    sys.exit("usage: markers.py REPORT CASES")

cases = []
with open(sys.argv[2]) as channel:
    for line in channel:
        name, left, right = line.split()
        cases.append((name, float(left), float(right)))

database = rdb.ReportDatabase("")
database.load(sys.argv[1])

# Each marker is named after the case that holds the centre of its box.
for category in database.each_category():
    for item in database.each_item_per_category(category.rdb_id()):
        # The antenna deck adds each gate's ratios to its marker as tagged numbers.
        shapes = [value for value in item.each_value() if value.tag_id == 0]
        if not shapes:
            sys.exit("markers.py: item without a marker shape")
        for value in shapes:
            if value.is_polygon():
                box = value.polygon().bbox()
            elif value.is_edge_pair():
                box = value.edge_pair().bbox()
            else:
                sys.exit(f"markers.py: unexpected marker {value}")
            centre = box.center().x
            names = [name for name, left, right in cases if left <= centre < right]
            print(category.name(), names[0] if names else f"outside@{centre:.3f}")
