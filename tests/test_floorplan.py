import klayout.db as db
import pytest

from floorplan import FloorplanError, bands, main, measure

GROUPS = {"m1": ["m1a", "m1b"], "m2": ["m2a", "m2b"],
          "cpix": ["cpix_*"], "cramp": ["cramp_*"], "chold": ["chold_*"]}
KINDS = {"pair": (["m1", "m2"], "gate"), "capacitor": (["cpix", "cramp", "chold"], "mim")}

# Pair halves A B B A at a 2.1 um pitch, and capacitor units in two columns 6.54 um apart with
# Cpix inside Cramp (R P P R) beside four Chold units.
PAIR = {"m1a": 2.0, "m2a": 4.1, "m2b": 6.2, "m1b": 8.3}
CAPACITORS = {"cramp_0": (4.0, 30.0), "cpix_0": (4.0, 36.54), "cpix_1": (4.0, 43.08),
              "cramp_1": (4.0, 49.62), "chold_0": (10.54, 30.0), "chold_1": (10.54, 36.54),
              "chold_2": (10.54, 43.08), "chold_3": (10.54, 49.62)}


def unit_cell(layout, name, layers):
    cell = layout.create_cell(name)
    for (layer, datatype), box in layers:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    return cell


def place(top, cell, name, x, y, mirror=False):
    # A mirrored unit is flipped east to west, as Magic's "getcell h" places it.
    transform = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
    instance = top.insert(db.DCellInstArray(cell.cell_index(), transform))
    instance.set_property(61, name)


def write_block(path, pair=PAIR, capacitors=CAPACITORS, narrow=(), small=(), width=18.0):
    """A comparator of 1 um by 2 um gates and 5 um MIM units whose plate sits off its cell's centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    gate = unit_cell(layout, "nfet", [((66, 20), (-0.5, -1.3, 0.5, 1.3)), ((65, 20), (-0.8, -1.0, 0.8, 1.0))])
    gate_narrow = unit_cell(layout, "nfet_narrow",
                            [((66, 20), (-0.5, -1.3, 0.5, 1.3)), ((65, 20), (-0.8, -0.8, 0.8, 0.8))])
    mim = unit_cell(layout, "mim", [((89, 44), (-3.23, -2.5, 1.77, 2.5)), ((70, 20), (-3.4, -2.7, 3.4, 2.7))])
    mim_small = unit_cell(layout, "mim_small",
                          [((89, 44), (-3.23, -2.5, 1.77, 2.4)), ((70, 20), (-3.4, -2.7, 3.4, 2.7))])
    top = layout.create_cell("comparator")
    top.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, 60))
    for name, x in pair.items():
        place(top, gate_narrow if name in narrow else gate, name, x, 10.0, mirror=name.endswith("b"))
    for name, (x, y) in capacitors.items():
        place(top, mim_small if name in small else mim, name, x, y, mirror=not name.startswith("chold"))
    layout.write(str(path))
    return {"gds": str(path), "groups": GROUPS, "kinds": KINDS}


def test_width_and_height_of_the_block(tmp_path):
    figures = measure("comparator", write_block(tmp_path / "comparator.gds", width=18.0))
    assert figures["comparator_width_um"] == pytest.approx(18.0)
    assert figures["comparator_height_um"] == pytest.approx(60.0)
    figures = measure("comparator", write_block(tmp_path / "wide.gds", width=31.0))
    assert figures["comparator_width_um"] == pytest.approx(31.0)


def test_common_centroid_pair_and_capacitors(tmp_path):
    figures = measure("comparator", write_block(tmp_path / "comparator.gds"))
    assert figures["comparator_pair_offset_um"] == pytest.approx(0.0, abs=1e-6)
    assert figures["comparator_cpix_cramp_offset_um"] == pytest.approx(0.0, abs=1e-6)
    # Chold's plates face the other way, so its centroid is 6.54 - 2 * 0.73 um from the others.
    assert figures["comparator_cpix_chold_offset_um"] == pytest.approx(5.08, abs=1e-6)
    assert figures["comparator_capacitor_offset_um"] == pytest.approx(5.08, abs=1e-6)
    assert figures["comparator_unequal_units"] == 0


def test_centroid_offset_of_a_moved_half_in_either_order(tmp_path):
    moved = dict(PAIR, m1b=8.4)
    figures = measure("comparator", write_block(tmp_path / "moved.gds", pair=moved))
    assert figures["comparator_pair_offset_um"] == pytest.approx(0.05, abs=1e-6)
    swapped = {"m2a": 2.0, "m1a": 4.1, "m1b": 6.2, "m2b": 8.4}
    figures = measure("comparator", write_block(tmp_path / "swapped.gds", pair=swapped))
    assert figures["comparator_pair_offset_um"] == pytest.approx(0.05, abs=1e-6)
    # A B A B instead of A B B A puts the halves' centroids a pitch apart.
    interleaved = {"m1a": 2.0, "m2a": 4.1, "m1b": 6.2, "m2b": 8.3}
    figures = measure("comparator", write_block(tmp_path / "abab.gds", pair=interleaved))
    assert figures["comparator_pair_offset_um"] == pytest.approx(2.1, abs=1e-6)


def test_capacitor_offset_is_the_largest_of_the_three(tmp_path):
    moved = dict(CAPACITORS, cramp_1=(4.0, 49.72))
    figures = measure("comparator", write_block(tmp_path / "comparator.gds", capacitors=moved))
    assert figures["comparator_cpix_cramp_offset_um"] == pytest.approx(0.05, abs=1e-6)
    assert figures["comparator_capacitor_offset_um"] == pytest.approx(
        max(figures[f"comparator_{pair}_offset_um"] for pair in ("cpix_cramp", "cpix_chold", "cramp_chold")))


def test_unequal_units_are_counted_in_either_order(tmp_path):
    for narrow in (["m1a"], ["m2b"]):
        figures = measure("comparator", write_block(tmp_path / "pair.gds", narrow=narrow))
        assert figures["comparator_unequal_units"] == 1
    for small in (["cpix_0"], ["chold_3"], ["cramp_0", "chold_1"]):
        figures = measure("comparator", write_block(tmp_path / "caps.gds", small=small))
        assert figures["comparator_unequal_units"] == len(small)


def test_missing_gds_or_group_fails(tmp_path, capsys):
    with pytest.raises(FloorplanError, match="no GDS"):
        measure("comparator", {"gds": str(tmp_path / "none.gds")})
    unnamed = {name: place for name, place in CAPACITORS.items() if not name.startswith("chold")}
    block = write_block(tmp_path / "no_hold.gds", capacitors=unnamed)
    with pytest.raises(FloorplanError, match="chold"):
        measure("comparator", block)
    with pytest.raises(FloorplanError, match="no cell"):
        measure("column_source", {"gds": block["gds"]})

    # The blocks that can be read are printed, and no figure of the others is.
    status = main({"comparator": write_block(tmp_path / "comparator.gds"),
                   "column_source": {"gds": str(tmp_path / "column_source.gds")}})
    printed = capsys.readouterr()
    assert status == 1
    assert "comparator_width_um = 18" in printed.out
    assert "column_source" not in printed.out
    assert "column_source: no GDS" in printed.err



# DUMMIES AND SURROUNDINGS
# Units 20 um apart, so that each window holds only its own unit and what a test draws beside
# it; the b halves and every second capacitor are flipped east to west.
SPACED_PAIR = {"m1a": (10, 10, False), "m2a": (30, 10, False), "m1b": (50, 10, True), "m2b": (70, 10, True)}
SPACED_CAPACITORS = {"cpix_0": (10, 40, False), "cpix_1": (30, 40, True), "cramp_0": (50, 40, False),
                     "cramp_1": (70, 40, True), "chold_0": (90, 40, False), "chold_1": (110, 40, True)}
DUMMIES = {"dummy_w": (90, 10), "dummy_e": (110, 10)}
BESIDE = {"gate": (1.0, -1.0, 1.5, 1.0), "mim": (2.5, -1.0, 3.0, 1.0)}


def transform(x, y, mirror):
    return db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)


def spaced_block(path, dummies=DUMMIES, beside=(), beside_parent=()):
    """Metal on met1 beside the units in beside (in each unit's own frame) or in beside_parent
    (east of the unit as the parent sees it)."""
    layout = db.Layout()
    layout.dbu = 0.001
    gate = unit_cell(layout, "nfet", [((66, 20), (-0.5, -1.3, 0.5, 1.3)), ((65, 20), (-0.8, -1.0, 0.8, 1.0))])
    mim = unit_cell(layout, "mim", [((89, 44), (-3.23, -2.5, 1.77, 2.5)), ((70, 20), (-3.4, -2.7, 3.4, 2.7))])
    top = layout.create_cell("comparator")
    top.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 120, 60))
    metal = layout.layer(68, 20)
    units = [(name, place, gate, "gate") for name, place in SPACED_PAIR.items()] + [
        (name, place, mim, "mim") for name, place in SPACED_CAPACITORS.items()]
    for name, (x, y, mirror), cell, kind in units:
        place(top, cell, name, x, y, mirror)
        if name in beside:
            top.shapes(metal).insert(transform(x, y, mirror) * db.DBox(*BESIDE[kind]))
        if name in beside_parent:
            top.shapes(metal).insert(db.DBox(*BESIDE[kind]).moved(db.DVector(x, y)))
    for name, (x, y) in dummies.items():
        place(top, gate, name, x, y)
    layout.write(str(path))
    return {"gds": str(path), "groups": GROUPS, "kinds": KINDS, "dummies": list(DUMMIES),
            "surroundings": {"pair": (["m1", "m2"], "gate", []),
                             "cpix_cramp": (["cpix", "cramp"], "mim", ["chold"])}}


def surround_figures(block):
    figures = measure("comparator", block)
    return (figures["comparator_pair_surround_differing"],
            figures["comparator_cpix_cramp_surround_differing"],
            figures["comparator_chold_surround_differing"])


def test_missing_dummy_is_counted_and_named(tmp_path):
    complete = spaced_block(tmp_path / "all.gds")
    assert surround_figures(complete) == (0, 0, 0)
    assert measure("comparator", complete)["comparator_missing_dummies"] == 0
    lines = []
    block = spaced_block(tmp_path / "no_east.gds", dummies={"dummy_w": (90, 10)})
    assert measure("comparator", block, lines)["comparator_missing_dummies"] == 1
    assert "comparator: no dummy dummy_e" in lines


def test_metal_beside_one_unit_in_the_parent_differs(tmp_path):
    assert surround_figures(spaced_block(tmp_path / "pair.gds", beside=["m2b"])) == (1, 0, 0)
    assert surround_figures(spaced_block(tmp_path / "cpix.gds", beside=["cpix_1"])) == (0, 1, 0)
    assert surround_figures(spaced_block(tmp_path / "chold.gds", beside=["chold_0"])) == (0, 0, 1)


def test_mirrored_unit_with_mirrored_surroundings_is_equal(tmp_path):
    every = list(SPACED_PAIR) + list(SPACED_CAPACITORS)
    assert surround_figures(spaced_block(tmp_path / "own.gds", beside=every)) == (0, 0, 0)
    # The same metal east of every unit as the parent sees it is west of each flipped unit.
    # Each Chold unit still matches a Cpix or Cramp unit drawn the same way round.
    assert surround_figures(spaced_block(tmp_path / "parent.gds", beside_parent=every)) == (2, 2, 0)


def test_differing_surroundings_are_located(tmp_path, capsys):
    block = spaced_block(tmp_path / "cramp.gds", beside=["cramp_1"])
    column_source = band_block(tmp_path / "column_source.gds", "column_source",
                               [(MET2, (0, 0, 20, 1.2))], [(MET2, "vss", 10, 0.6)])
    main({"comparator": block, "column_source": column_source})
    printed = capsys.readouterr().out
    # cramp_1 sits at x = 70 flipped, so its own east is the parent's west.
    assert "surroundings cramp_1 against cpix_0: 68/20 1.000 um2 within (67.000, 39.000; 67.500, 41.000)" in printed


# BANDS

def band_block(path, name, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 20, 12))
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in labels:
        cell.shapes(layout.layer(layer, 5)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return {"gds": str(path)}


MET2, VIA2, MET3, VIA3, MET4, MIM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)


def test_one_band_of_metal_two(tmp_path):
    block = band_block(tmp_path / "ramp.gds", "comparator",
                       [(MET2, (0, 1.0, 20, 1.6))], [(MET2, "ramp", 10, 1.3)])
    band = bands({"comparator": block})["ramp"]
    assert [(shape.layer, shape.width_um) for shape in band.shapes] == [("met2", pytest.approx(0.6))]
    assert band.strip_ohm == pytest.approx(0.125 * 20 / 0.6)
    assert band.row_ohm == pytest.approx(0.125 * 20 / 0.6 * 1280)


def test_joined_shapes_across_layers_and_blocks_are_in_parallel(tmp_path):
    # The met4 band has no label of its own; a via stack at x = 5 joins it to the met2 band.
    comparator = band_block(tmp_path / "comparator.gds", "comparator", [
        (MET2, (0, 1.0, 20, 1.6)), (MET4, (0, 4.0, 20, 6.0)),
        (VIA2, (4.9, 1.2, 5.1, 1.4)), (MET3, (4.8, 1.1, 5.2, 5.0)), (VIA3, (4.9, 4.5, 5.1, 4.7)),
        (MET2, (0.5, 8.0, 20, 9.0)), (MET2, (0, 10.0, 20, 10.4))],
        [(MET2, "vss", 10, 1.3), (MET2, "vss", 10, 8.5)])
    column_source = band_block(tmp_path / "column_source.gds", "column_source",
                               [(MET2, (0, 0, 20, 1.2))], [(MET2, "vss", 10, 0.6)])
    found = bands({"comparator": comparator, "column_source": column_source})
    band = found["vss"]
    assert sorted((shape.block, shape.layer, round(shape.width_um, 3)) for shape in band.shapes) == [
        ("column_source", "met2", 1.2), ("comparator", "met2", 0.6), ("comparator", "met4", 2.0)]
    conductance = 0.6 / (0.125 * 20) + 2.0 / (0.047 * 20) + 1.2 / (0.125 * 20)
    assert band.strip_ohm == pytest.approx(1 / conductance)
    # The shape that stops short of the west edge and the unlabelled one are no band.
    assert set(found) == {"vss"}


def test_via_onto_a_plate_does_not_join_the_metal_under_it(tmp_path):
    block = band_block(tmp_path / "plate.gds", "comparator", [
        (MET2, (0, 1.0, 20, 1.6)), (VIA2, (4.9, 1.2, 5.1, 1.4)), (MET3, (2, 1.1, 8, 7)),
        (MIM, (3, 3, 7, 6.5)), (VIA3, (4.9, 4.5, 5.1, 4.7)), (MET4, (0, 4.0, 20, 6.0))],
        [(MET2, "ramp", 10, 1.3)])
    band = bands({"comparator": block})["ramp"]
    assert [shape.layer for shape in band.shapes] == ["met2"]


def test_band_figures_are_printed(tmp_path, capsys):
    comparator = write_block(tmp_path / "comparator.gds", width=20.0)
    layout = db.Layout()
    layout.read(comparator["gds"])
    top = layout.cell("comparator")
    top.shapes(layout.layer(*MET2)).insert(db.DBox(0, 58, 20, 58.6))
    top.shapes(layout.layer(69, 5)).insert(db.DText("ramp", 10, 58.3))
    layout.write(comparator["gds"])
    column_source = band_block(tmp_path / "column_source.gds", "column_source",
                               [(MET2, (0, 0, 20, 1.2))], [(MET2, "vss", 10, 0.6)])
    assert main({"comparator": comparator, "column_source": column_source}) == 0
    printed = capsys.readouterr().out
    assert "band_ramp_ohm = 5333.33" in printed
    assert "band_ramp_width_um = 0.6" in printed
    assert "band ramp: met2 0.6 um" in printed
    assert "band_vss_ohm = 2666.67" in printed
