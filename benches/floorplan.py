"""Block sizes, centroid offsets of matched groups and unequal units, read from the drawn GDS."""

import fnmatch
import itertools
import math
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# DRAWN BLOCKS
# Groups are instance names (Magic's identify, GDS property 61), with * for a numbered unit.
# Each kind lists groups of equal units whose centroids must meet, and the layer pair whose
# overlap is a unit's body: the gate for transistors, the MIM top plate for capacitors.
BLOCKS = {
    "comparator": {
        "gds": "build/layout/comparator.gds",
        "groups": {"m1": ["m1a", "m1b"], "m2": ["m2a", "m2b"],
                   "cpix": ["cpix_*"], "cramp": ["cramp_*"], "chold": ["chold_*"]},
        "kinds": {"pair": (["m1", "m2"], "gate"), "capacitor": (["cpix", "cramp", "chold"], "mim")},
    },
    "column_source": {"gds": "build/layout/column_source.gds"},
}

BODIES = {"gate": ((66, 20), (65, 20)), "mim": ((89, 44), (89, 44))}
INSTANCE_NAME = 61


class FloorplanError(RuntimeError):
    pass


# GEOMETRY

def read_block(name, gds):
    path = Path(gds)
    if not path.is_file():
        raise FloorplanError(f"{name}: no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{name}: {path} can't be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{name}: {path} holds no cell {name}")
    if cell.bbox().empty():
        raise FloorplanError(f"{name}: cell {name} in {path} is empty")
    return layout, cell


def named_instances(cell):
    instances = {}
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is None:
            continue
        if instance.is_regular_array():
            raise FloorplanError(f"{name} is an array, not one unit")
        instances[str(name)] = instance
    return instances


def group_members(instances, patterns, block, group):
    members = sorted({name for name in instances for pattern in patterns
                      if fnmatch.fnmatchcase(name, pattern)})
    if not members:
        raise FloorplanError(f"{block}: no instance named {' or '.join(patterns)} for {group}")
    return members


def body(layout, cell, kind_body):
    (first, second) = (layout.find_layer(*layer) for layer in BODIES[kind_body])
    if first is None or second is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(first)).merged()
    if second != first:
        region = region & db.Region(cell.begin_shapes_rec(second)).merged()
    return region


def centroid(region):
    """Area and area centroid of a region, in database units."""
    area = moment_x = moment_y = 0.0
    for polygon in region.each_merged():
        for contour, sign in [(list(polygon.each_point_hull()), 1)] + [
                (list(polygon.each_point_hole(hole)), -1) for hole in range(polygon.holes())]:
            for start, stop in zip(contour, contour[1:] + contour[:1]):
                cross = start.x * stop.y - stop.x * start.y
                area += sign * cross / 2
                moment_x += sign * (start.x + stop.x) * cross / 6
                moment_y += sign * (start.y + stop.y) * cross / 6
    if area == 0:
        raise FloorplanError("empty body")
    return abs(area), moment_x / area, moment_y / area


def unit_signature(layout, instance):
    """What makes two units equal: their cell's geometry on every layer, scale and orientation."""
    cell = instance.cell
    origin = cell.bbox().p1
    layers = []
    for index in sorted(layout.layer_indexes(), key=lambda index: str(layout.get_info(index))):
        region = db.Region(cell.begin_shapes_rec(index)).merged().moved(-origin.x, -origin.y)
        if not region.is_empty():
            layers.append((str(layout.get_info(index)),
                           tuple(sorted(str(polygon) for polygon in region.each()))))
    transform = instance.dcplx_trans
    axis = transform * db.DVector(1, 0)
    return (tuple(layers), round(transform.mag, 6), abs(axis.x) > 0.5)


# FIGURES OF ONE BLOCK

def measure(name, block):
    layout, cell = read_block(name, block["gds"])
    box = cell.dbbox()
    figures = {f"{name}_width_um": box.width(), f"{name}_height_um": box.height()}
    if "groups" not in block:
        return figures

    instances = named_instances(cell)
    members = {group: group_members(instances, patterns, name, group)
               for group, patterns in block["groups"].items()}
    unequal = 0
    for kind, (groups, kind_body) in block["kinds"].items():
        centres = {}
        for group in groups:
            total = weighted_x = weighted_y = 0.0
            for member in members[group]:
                instance = instances[member]
                try:
                    area, x, y = centroid(body(layout, instance.cell, kind_body))
                except FloorplanError:
                    raise FloorplanError(f"{name}: {member} has no {kind_body} body") from None
                placed = instance.cplx_trans * db.DPoint(x, y)
                total += area
                weighted_x += area * placed.x
                weighted_y += area * placed.y
            centres[group] = (weighted_x / total * layout.dbu, weighted_y / total * layout.dbu)
        distances = {}
        for first, second in itertools.combinations(groups, 2):
            (x1, y1), (x2, y2) = centres[first], centres[second]
            distances[(first, second)] = math.hypot(x1 - x2, y1 - y2)
        figures[f"{name}_{kind}_offset_um"] = max(distances.values())
        if len(groups) > 2:
            for (first, second), distance in distances.items():
                figures[f"{name}_{first}_{second}_offset_um"] = distance

        signatures = Counter(unit_signature(layout, instances[member])
                             for group in groups for member in members[group])
        unequal += sum(signatures.values()) - max(signatures.values())
    figures[f"{name}_unequal_units"] = unequal
    return figures


def main(blocks=BLOCKS):
    failures = []
    for name, block in blocks.items():
        try:
            figures = measure(name, block)
        except FloorplanError as error:
            failures.append(str(error))
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
    for failure in failures:
        print(f"error: floorplan: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
