"""Block sizes, matching of the comparator's units and the shared bands, read from the drawn GDS."""

import fnmatch
import itertools
import math
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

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
        "dummies": ["dummy_pair_aw", "dummy_pair_ae", "dummy_pair_bw", "dummy_pair_be",
                    "dummy_mirror_w", "dummy_mirror_e",
                    "dummy_cascode_1w", "dummy_cascode_1e", "dummy_cascode_2w", "dummy_cascode_2e",
                    "dummy_tail_1", "dummy_tail_2"],
        # Units whose surroundings must match, and units counted against them (printed only)
        "surroundings": {"pair": (["m1", "m2"], "gate", []),
                         "cpix_cramp": (["cpix", "cramp"], "mim", ["chold"])},
    },
    "column_source": {"gds": "build/layout/column_source.gds"},
}

BODIES = {"gate": ((66, 20), (65, 20)), "mim": ((89, 44), (89, 44))}
INSTANCE_NAME = 61
MARGIN = 2.0  # um of surroundings compared around a unit's body

# ROUTING STACK
# Drawn layer, label layer and sheet resistance (ohm/sq, from Magic's sky130A tech file) of each
# conductor, bottom up, with the cut that joins it to the next.
METALS = [("li", (67, 20), (67, 5), 12.8, (67, 44)),
          ("met1", (68, 20), (68, 5), 0.125, (68, 44)),
          ("met2", (69, 20), (69, 5), 0.125, (69, 44)),
          ("met3", (70, 20), (70, 5), 0.047, (70, 44)),
          ("met4", (71, 20), (71, 5), 0.047, (71, 44)),
          ("met5", (72, 20), (72, 5), 0.029, None)]
# A via3 (via4) over a MIM top plate lands on the plate, not on the metal under it.
PLATES = {(70, 44): (89, 44), (71, 44): (97, 44)}
STRIP_WIDTH = 20.0
STRIPS = 1280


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


# SURROUNDINGS OF MATCHED UNITS

def parent_layers(layout, cell):
    return {str(layout.get_info(index)): db.Region(cell.begin_shapes_rec(index)).merged()
            for index in layout.layer_indexes()}


def window(layout, instance, kind_body):
    """The box around a unit's body, in its cell's frame, and its outline in the parent."""
    core = body(layout, instance.cell, kind_body)
    if core.is_empty():
        raise FloorplanError(f"{instance.property(INSTANCE_NAME)} has no {kind_body} body")
    box = core.bbox().enlarged(round(MARGIN / layout.dbu))
    return box, db.Region(box).transformed(instance.cplx_trans)


def surroundings(layout, layers, instance, kind_body):
    """Every layer's shapes in a unit's window, read back into the unit's own frame.

    The window's lower left corner is the origin, so that units whose cells differ only by
    their origin compare equal, and a mirrored unit's window is flipped back as it is drawn.
    """
    box, outline = window(layout, instance, kind_body)
    back = instance.cplx_trans.inverted()
    found = []
    for layer in sorted(layers):
        inside = (layers[layer] & outline).transformed(back).moved(-box.left, -box.bottom)
        if not inside.is_empty():
            found.append((layer, tuple(sorted(str(polygon) for polygon in inside.merged().each()))))
    return tuple(found)


def differences(layout, layers, instance, reference, kind_body):
    """Where one unit's surroundings differ from another's, in parent coordinates (um)."""
    box, outline = window(layout, instance, kind_body)
    reference_box, reference_outline = window(layout, reference, kind_body)
    # The reference's window, read into this unit's place
    carry = (instance.cplx_trans
             * db.ICplxTrans(box.left - reference_box.left, box.bottom - reference_box.bottom)
             * reference.cplx_trans.inverted())
    found = []
    for layer in sorted(layers):
        own = layers[layer] & outline
        other = (layers[layer] & reference_outline).transformed(carry)
        odd = (own ^ other).merged()
        if not odd.is_empty():
            extent = odd.bbox().to_dtype(layout.dbu)
            found.append(f"{layer} {odd.area() * layout.dbu ** 2:.3f} um2 within "
                         f"({extent.left:.3f}, {extent.bottom:.3f}; {extent.right:.3f}, {extent.top:.3f})")
    return found


def compare_surroundings(name, layout, cell, instances, members, block):
    layers = parent_layers(layout, cell)
    figures, lines = {}, []
    for kind, (groups, kind_body, against) in block.get("surroundings", {}).items():
        units = [member for group in groups for member in members[group]]
        seen = {unit: surroundings(layout, layers, instances[unit], kind_body) for unit in units}
        classes = Counter(seen.values())
        common, count = classes.most_common(1)[0]
        reference = next(unit for unit in units if seen[unit] == common)
        figures[f"{name}_{kind}_surround_differing"] = len(units) - count
        odd = [unit for unit in units if seen[unit] != common]

        others = [member for group in against for member in members[group]]
        if others:
            own = set(seen.values())
            for unit in others:
                seen[unit] = surroundings(layout, layers, instances[unit], kind_body)
            odd += [unit for unit in others if seen[unit] not in own]
            figures[f"{name}_{'_'.join(against)}_surround_differing"] = sum(
                seen[unit] not in own for unit in others)

        for unit in odd:
            for where in differences(layout, layers, instances[unit], instances[reference], kind_body):
                lines.append(f"surroundings {unit} against {reference}: {where}")
    return figures, lines


# FIGURES OF ONE BLOCK

def measure(name, block, lines=None):
    layout, cell = read_block(name, block["gds"])
    box = cell.dbbox()
    figures = {f"{name}_width_um": box.width(), f"{name}_height_um": box.height()}
    if "groups" not in block:
        return figures

    instances = named_instances(cell)
    members = {group: group_members(instances, patterns, name, group)
               for group, patterns in block["groups"].items()}
    missing = [dummy for dummy in block.get("dummies", []) if dummy not in instances]
    if "dummies" in block:
        figures[f"{name}_missing_dummies"] = len(missing)
    if missing and lines is not None:
        lines.append(f"{name}: no dummy {', '.join(missing)}")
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

    found, notes = compare_surroundings(name, layout, cell, instances, members, block)
    figures.update(found)
    if lines is not None:
        lines.extend(notes)
    return figures


# BANDS OVER THE ROW

class BandShape(NamedTuple):
    block: str
    layer: str
    width_um: float
    bottom_um: float
    strip_ohm: float


class Band(NamedTuple):
    shapes: list
    strip_ohm: float
    row_ohm: float


def full_span(region, box):
    """Heights (dbu) at which region covers box from its west to its east edge."""
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top)
                  for polygon in (db.Region(box) - region).each())
    spans, floor = [], box.bottom
    for bottom, top in gaps + [(box.top, box.top)]:
        if bottom > floor:
            spans.append((floor, bottom))
        floor = max(floor, top)
    return spans


def port_nets(name, gds):
    """Each port label's net in one block: {port: {layer: region of that net}}, flattened."""
    layout, cell = read_block(name, gds)
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals, texts = {}, {}
    previous_cut = None
    for layer, drawn, label, _, cut in METALS:
        metals[layer] = l2n.make_layer(layout.layer(*drawn), layer)
        texts[layer] = l2n.make_text_layer(layout.layer(*label), layer + "_label")
        l2n.connect(metals[layer])
        l2n.connect(metals[layer], texts[layer])
        if previous_cut is not None:
            l2n.connect(previous_cut, metals[layer])
        if cut is not None:
            via = l2n.make_layer(layout.layer(*cut), layer + "_cut")
            if cut in PLATES:
                plate = l2n.make_layer(layout.layer(*PLATES[cut]), layer + "_plate")
                landed = via - plate
                l2n.register(landed, layer + "_landed")
                l2n.connect(via)
                l2n.connect(landed, via)
                l2n.connect(metals[layer], landed)
            else:
                l2n.connect(via)
                l2n.connect(metals[layer], via)
            previous_cut = via
    l2n.extract_netlist()

    nets = {}
    for layer, _, label, _, _ in METALS:
        for text in cell.shapes(layout.layer(*label)).each():
            if not text.is_text():
                continue
            net = l2n.probe_net(metals[layer], text.text.trans.disp.to_p())
            if net is None:
                raise FloorplanError(f"{name}: label {text.text_string} is on no {layer}")
            nets.setdefault(text.text_string, {})[net.cluster_id] = net
    box = cell.bbox()
    ports = {}
    for port, found in nets.items():
        ports[port] = {layer: db.Region() for layer in metals}
        for net in found.values():
            for layer, region in metals.items():
                ports[port][layer] += l2n.shapes_of_net(net, region, True)
    return layout.dbu, box, ports


def block_bands(name, gds):
    dbu, box, ports = port_nets(name, gds)
    width = round(STRIP_WIDTH / dbu)
    if box.left > 0 or box.right < width:
        raise FloorplanError(f"{name}: the block does not span the {STRIP_WIDTH:g} um strip")
    strip = db.Box(0, box.bottom, width, box.top)
    sheet = {layer: rsh for layer, _, _, rsh, _ in METALS}
    found = {}
    for port, layers in ports.items():
        for layer, region in layers.items():
            for bottom, top in full_span(region.merged(), strip):
                band_width = (top - bottom) * dbu
                found.setdefault(port, []).append(BandShape(
                    name, layer, band_width, bottom * dbu, sheet[layer] * STRIP_WIDTH / band_width))
    return found


def bands(blocks=BLOCKS, strips=STRIPS):
    """Bands of every port net across the strip, all its blocks' shapes in parallel."""
    shapes = {}
    for name, block in blocks.items():
        for port, found in block_bands(name, block["gds"]).items():
            shapes.setdefault(port, []).extend(found)
    result = {}
    for port, found in sorted(shapes.items()):
        strip_ohm = 1 / sum(1 / shape.strip_ohm for shape in found)
        result[port] = Band(found, strip_ohm, strip_ohm * strips)
    return result


def band_figures(found):
    figures, lines = {}, []
    for port, band in found.items():
        figures[f"band_{port}_ohm"] = band.row_ohm
        figures[f"band_{port}_strip_ohm"] = band.strip_ohm
        figures[f"band_{port}_width_um"] = sum(shape.width_um for shape in band.shapes)
        for shape in band.shapes:
            lines.append(f"band {port}: {shape.layer} {shape.width_um:.6g} um wide from y "
                         f"{shape.bottom_um:.6g} um in {shape.block}")
    return figures, lines


def main(blocks=BLOCKS):
    failures = []
    for name, block in blocks.items():
        lines = []
        try:
            figures = measure(name, block, lines)
        except FloorplanError as error:
            failures.append(str(error))
            continue
        for line in lines:
            print(line)
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")

    if not failures:
        try:
            figures, lines = band_figures(bands(blocks))
        except FloorplanError as error:
            failures.append(str(error))
        else:
            for line in lines:
                print(line)
            for figure, value in figures.items():
                print(f"{figure} = {value:.6g}")

    for failure in failures:
        print(f"error: floorplan: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
