import json
import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db  # noqa: F401  (rdb returns shapes only once klayout.db is loaded)
import klayout.rdb as rdb

METALS = [
    ("Metal1", "m1_ratio"),
    ("Metal2", "m2_ratio"),
    ("Metal3", "m3_ratio"),
    ("Metal4", "m4_ratio"),
    ("Metal5", "m5_ratio"),
    ("TopMetal1", "tm1_ratio"),
    ("TopMetal2", "tm2_ratio"),
]
RULES = {"Ant_b": 200.0, "Ant_e": 20000.0}


def run(gds, cell, work):
    # The runner takes its ratios from the json beside its decks, so the copy of the
    # folder carries ratios of 0 and marks every gate with its own ratios.
    if not os.environ.get("PDK_ROOT"):
        sys.exit("antenna_ratios: PDK_ROOT not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc")
    copy = os.path.join(work, "drc")
    shutil.copytree(kit, copy)
    values = os.path.join(copy, "rule_decks", "sg13g2_tech_default.json")
    with open(values) as channel:
        data = json.load(channel)
    for rule, kit_ratio in RULES.items():
        if data["drc_rules"][rule] != kit_ratio:
            sys.exit(f"antenna_ratios: the kit's {rule} is {data['drc_rules'][rule]}, not {kit_ratio}")
        data["drc_rules"][rule] = 0.0
    with open(values, "w") as channel:
        json.dump(data, channel, indent=4)

    run_dir = os.path.join(work, "run")
    command = [sys.executable, os.path.join(copy, "run_drc.py"), f"--path={gds}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", "--density_thr=1", f"--run_dir={run_dir}"]
    log = subprocess.run(command, capture_output=True, text=True)
    if "Violations were detected" not in log.stdout + log.stderr:
        sys.exit(f"antenna_ratios: the antenna run marked no gate:\n{log.stderr[-2000:]}")
    return os.path.join(run_dir, f"{os.path.splitext(os.path.basename(gds))[0]}_{cell}_antenna.lyrdb")


# Each gate net's markers carry the same ratios, so the ratios name the net.
def nets(report):
    database = rdb.ReportDatabase("")
    database.load(report)
    found = {}
    for category in database.each_category():
        if category.name() not in ("Ant.b_Metal1", "Ant.e_Metal1"):
            continue
        for item in database.each_item_per_category(category.rdb_id()):
            ratios = {}
            box = None
            for value in item.each_value():
                if value.tag_id == 0 and value.is_polygon():
                    box = value.polygon().bbox()
                elif value.tag_id != 0:
                    ratios[database.tag_name(value.tag_id)] = float(value.float())
            key = tuple(round(ratios.get(name, 0.0), 6) for _, name in METALS) + (ratios.get("has_diode", 0.0),)
            entry = found.setdefault(key, {"gates": 0, "area": 0.0, "box": None, "ratios": ratios})
            entry["gates"] += 1
            entry["area"] += box.width() * box.height()
            entry["box"] = box if entry["box"] is None else entry["box"] + box
    return found


def main(gds, cell, output):
    gds = os.path.abspath(gds)
    with tempfile.TemporaryDirectory() as work:
        found = nets(run(gds, cell, work))
    if not found:
        sys.exit("antenna_ratios: no gate in the report")

    lines = [
        f"Recorded by make antenna-ratios: the kit's antenna deck (run_drc.py --antenna_only, one thread) on {os.path.relpath(gds)}, cell {cell},",
        "from a copy of the deck's folder with Ant.b and Ant.e set to 0, so that every gate is marked with its ratios.",
        "Cumulative ratio of metal area to gate area at each metal, by gate net, largest first.",
        "The kit's limits are 200 without a diode on the net (Ant.b) and 20000 with one (Ant.e).",
        "",
        "gates  gate_um2  diode  x1       y1       x2       y2       " + "  ".join(f"{name:>9}" for name, _ in METALS),
    ]
    worst = {name: (0.0, None) for name, _ in METALS}
    rows = []
    for entry in found.values():
        total = 0.0
        cumulative = []
        for name, tag in METALS:
            total += entry["ratios"].get(tag, 0.0)
            cumulative.append(total)
            if total > worst[name][0]:
                worst[name] = (total, entry)
        rows.append((cumulative, entry))
    rows.sort(key=lambda row: -row[0][-1])
    for cumulative, entry in rows:
        box = entry["box"]
        lines.append(
            f"{entry['gates']:5d}  {entry['area']:8.3f}  {int(entry['ratios'].get('has_diode', 0)):5d}  "
            f"{box.left:7.2f}  {box.bottom:7.2f}  {box.right:7.2f}  {box.top:7.2f}  "
            + "  ".join(f"{value:9.2f}" for value in cumulative))
    lines.append("")
    lines.append("Worst gate net at each metal:")
    for name, _ in METALS:
        value, entry = worst[name]
        box = entry["box"] if entry else None
        where = f" (gates at x {box.left:.2f} to {box.right:.2f} um, y {box.bottom:.2f} to {box.top:.2f} um)" if box else ""
        lines.append(f"  {name:9s} {value:8.2f}{where}")
    with open(output, "w") as channel:
        channel.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: antenna_ratios.py GDS CELL OUTPUT")
    main(*sys.argv[1:])
