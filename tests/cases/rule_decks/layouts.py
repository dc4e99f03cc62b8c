import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
    "inductor": (27, 0),
}


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")
        self.cases = []
        self.origin = 0.0

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(self.origin + x1, y1, self.origin + x2, y2))

    def place(self, name, draw, pitch):
        draw(self)
        self.cases.append((name, self.origin, self.origin + pitch))
        self.origin += pitch

    def write(self, folder, name):
        self.layout.write(f"{folder}/{name}.gds")
        with open(f"{folder}/{name}.cases", "w") as channel:
            for case, left, right in self.cases:
                channel.write(f"{case} {left:.3f} {right:.3f}\n")


# WIDE LINE BESIDE A NEIGHBOUR
# The wide line spans x = 0 to wide and y = 0 to height. The neighbour stands gap to its
# right and runs from y = start for run um. mirror puts the wide line on the right.
def pair(layer, wide, gap, narrow, height=5.0, run=None, start=0.0, mirror=False, marker=None):
    run = height if run is None else run

    def draw(sheet):
        span = wide + gap + narrow
        boxes = [(0.0, 0.0, wide, height), (wide + gap, start, span, start + run)]
        for x1, y1, x2, y2 in boxes:
            if mirror:
                x1, x2 = span - x2, span - x1
            sheet.box(layer, x1, y1, x2, y2)
        if marker:
            sheet.box(marker, -1.0, -1.0, span + 1.0, height + 1.0)
    return draw


# Narrow lines gap to the left and to the right of one wide line.
def two_sides(layer, wide, gap, narrow, height=5.0):
    def draw(sheet):
        sheet.box(layer, 0.0, 0.0, narrow, height)
        left = narrow + gap
        sheet.box(layer, left, 0.0, left + wide, height)
        right = left + wide + gap
        sheet.box(layer, right, 0.0, right + narrow, height)
    return draw


# TIES AND N+ AREAS
def tie(sheet, x1, y1, x2, y2):
    sheet.box("activ", x1, y1, x2, y2)
    sheet.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


# N+ strip from 1 um beside a 1 um tie to reach um from the tie's edge.
def strip(reach):
    def draw(sheet):
        tie(sheet, 0.0, 0.0, 1.0, 1.0)
        sheet.box("activ", 2.0, 0.0, 1.0 + reach, 1.0)
    return draw


# 0.5 um N+ square whose far corner lies dx and dy um from the tie's corner.
def corner(dx, dy):
    def draw(sheet):
        tie(sheet, 0.0, 0.0, 1.0, 1.0)
        sheet.box("activ", 0.5 + dx, 0.5 + dy, 1.0 + dx, 1.0 + dy)
    return draw


# N+ strips on both sides of a tie at x = 40 to 41, reaching left and right of it.
def both_sides(left, right):
    def draw(sheet):
        tie(sheet, 40.0, 0.0, 41.0, 1.0)
        sheet.box("activ", 40.0 - left, 0.0, 39.0, 1.0)
        sheet.box("activ", 42.0, 0.0, 41.0 + right, 1.0)
    return draw


# N+ strip between two ties whose facing edges are distance um apart.
def between_ties(distance):
    def draw(sheet):
        tie(sheet, 0.0, 0.0, 1.0, 1.0)
        tie(sheet, 1.0 + distance, 0.0, 2.0 + distance, 1.0)
        sheet.box("activ", 1.0, 0.0, 1.0 + distance, 1.0)
    return draw


# Tie ring 60 um square and 2 um wide around an N+ box.
def ring(x1, y1, x2, y2):
    def draw(sheet):
        for box in [(0, 0, 60, 2), (0, 58, 60, 60), (0, 2, 2, 58), (58, 2, 60, 58)]:
            tie(sheet, *box)
        sheet.box("activ", x1, y1, x2, y2)
    return draw


def tie_in_nwell(sheet):
    tie(sheet, 0.0, 0.0, 1.0, 1.0)
    sheet.box("nwell", -1.0, -1.0, 2.0, 2.0)
    sheet.box("activ", 5.0, 0.0, 10.0, 1.0)


def ntap_alone(sheet):
    sheet.box("nwell", -1.0, -1.0, 11.0, 2.0)
    sheet.box("activ", 0.0, 0.0, 10.0, 1.0)


# GATES AND THEIR METAL
# A gate 0.13 um long across a 1 um Activ strip (0.13 um2), its poly led out to a
# contact under a Metal1 plate of side by height um. With diode, a second contact joins
# the plate to an N+ area of 1 um2 (has_diode, so Ant.e's ratio holds).
def gate(side, height=None, diode=False):
    height = side if height is None else height

    def draw(sheet):
        tie(sheet, -3.0, 0.0, -2.0, 1.0)
        sheet.box("activ", 0.0, 0.0, 1.0, 1.0)
        sheet.box("gatpoly", 0.435, -0.5, 0.565, 1.8)
        sheet.box("gatpoly", 0.31, 1.6, 0.69, 2.0)
        sheet.box("cont", 0.42, 1.72, 0.58, 1.88)
        sheet.box("metal1", 0.0, 1.6, side, 1.6 + height)
        if diode:
            sheet.box("activ", 3.0, 2.0, 4.0, 3.0)
            sheet.box("cont", 3.42, 2.42, 3.58, 2.58)
    return draw


# SHEETS
# Each sheet lists its cases in order, at one pitch wide enough that no case reaches the next.
M1 = dict(layer="metal1", narrow=0.16)
M1_WIDE = dict(layer="metal1", narrow=0.5, height=20.0, run=12.0, start=4.0)
M3_WIDE = dict(M1_WIDE, layer="metal3")
TM2 = dict(layer="topmetal2", narrow=2.0, height=70.0, run=60.0, start=5.0)

SHEETS = {
    "lu_b": (100.0, {
        "reach_200": strip(20.0),
        "reach_202": strip(20.2),
        "diagonal_198": corner(14.0, 14.0),
        "diagonal_202": corner(14.3, 14.3),
        "angle_198": corner(18.293, 7.577),
        "angle_202": corner(18.662, 7.730),
        "long_strip": strip(35.0),
        "tie_in_nwell": tie_in_nwell,
        "ntap_alone": ntap_alone,
        "left_beyond": both_sides(25.0, 19.0),
        "right_beyond": both_sides(19.0, 25.0),
        "both_beyond": both_sides(25.0, 25.0),
        "between_40": between_ties(40.0),
        "between_412": between_ties(41.2),
        "ring_near": ring(5.0, 5.0, 15.0, 55.0),
        "ring_centre": ring(29.0, 29.0, 31.0, 31.0),
    }),
    "metal1": (5.0, {
        "w031_g022": pair(wide=0.31, gap=0.22, **M1),
        "w031_g021": pair(wide=0.31, gap=0.21, **M1),
        "w030_g021": pair(wide=0.30, gap=0.21, **M1),
        "right_g022": pair(wide=0.31, gap=0.22, mirror=True, **M1),
        "right_g021": pair(wide=0.31, gap=0.21, mirror=True, **M1),
        "run_09": pair(wide=0.31, gap=0.21, run=0.9, start=2.0, **M1),
        "run_11": pair(wide=0.31, gap=0.21, run=1.1, start=2.0, **M1),
        "two_sides": two_sides("metal1", 0.31, 0.21, 0.16),
        "both_wide": pair("metal1", 0.31, 0.21, 0.31),
    }),
    "upper": (5.0, {
        "m3_w040_g024": pair("metal3", 0.40, 0.24, 0.2),
        "m3_w040_g023": pair("metal3", 0.40, 0.23, 0.2),
        "m3_w039_g023": pair("metal3", 0.39, 0.23, 0.2),
        "m3_right_g024": pair("metal3", 0.40, 0.24, 0.2, mirror=True),
        "m3_right_g023": pair("metal3", 0.40, 0.23, 0.2, mirror=True),
        "m3_run_09": pair("metal3", 0.40, 0.23, 0.2, run=0.9, start=2.0),
        "m3_run_11": pair("metal3", 0.40, 0.23, 0.2, run=1.1, start=2.0),
        "m3_both_wide": pair("metal3", 0.40, 0.23, 0.40),
        "m2_g024": pair("metal2", 0.40, 0.24, 0.2),
        "m2_g023": pair("metal2", 0.40, 0.23, 0.2),
        "m2_w035_g023": pair("metal2", 0.35, 0.23, 0.2),
        "m4_g023": pair("metal4", 0.40, 0.23, 0.2),
        "m5_g024": pair("metal5", 0.40, 0.24, 0.2),
        "m5_g023": pair("metal5", 0.40, 0.23, 0.2),
    }),
    "wide10": (25.0, {
        "m1_g060": pair(wide=10.5, gap=0.60, **M1_WIDE),
        "m1_g055": pair(wide=10.5, gap=0.55, **M1_WIDE),
        "m1_right_g060": pair(wide=10.5, gap=0.60, mirror=True, **M1_WIDE),
        "m1_right_g055": pair(wide=10.5, gap=0.55, mirror=True, **M1_WIDE),
        "m1_w100_g055": pair(wide=10.0, gap=0.55, **M1_WIDE),
        "m1_run_99": pair(wide=10.5, gap=0.55, **dict(M1_WIDE, run=9.9)),
        "m3_g060": pair(wide=10.5, gap=0.60, **M3_WIDE),
        "m3_g055": pair(wide=10.5, gap=0.55, **M3_WIDE),
        "m3_g023": pair(wide=10.5, gap=0.23, **M3_WIDE),
        "m5_g055": pair(wide=10.5, gap=0.55, **dict(M1_WIDE, layer="metal5")),
    }),
    "tm2": (100.0, {
        "w55_g50": pair(wide=5.5, gap=5.0, **TM2),
        "w55_g49": pair(wide=5.5, gap=4.9, **TM2),
        "right_g50": pair(wide=5.5, gap=5.0, mirror=True, **TM2),
        "right_g49": pair(wide=5.5, gap=4.9, mirror=True, **TM2),
        "w50_g49": pair(wide=5.0, gap=4.9, **TM2),
        "run_50": pair(wide=5.5, gap=4.9, **dict(TM2, run=50.0)),
        "inductor_g49": pair(wide=5.5, gap=4.9, marker="inductor", **TM2),
    }),
    # 26 um2 of Metal1 is a ratio of 200 on 0.13 um2 of gate.
    "antenna": (20.0, {
        "ratio_190": gate(4.5, 5.49),
        "ratio_277": gate(6.0),
        "ratio_277_diode": gate(6.0, diode=True),
    }),
    "antenna_clean": (20.0, {
        "ratio_190": gate(4.5, 5.49),
        "ratio_277_diode": gate(6.0, diode=True),
    }),
}


def build(name):
    if name not in SHEETS:
        sys.exit(f"layouts.py: unknown sheet {name}")
    sheet = Sheet()
    pitch, cases = SHEETS[name]
    for case, draw in cases.items():
        sheet.place(case, draw, pitch)
    return sheet


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layouts.py SHEET FOLDER")
    build(sys.argv[1]).write(sys.argv[2], sys.argv[1])
