"""Passive cells at the sweep's failing sizes, and default names"""

import re

import klayout.db as db
import pytest

from tritile import passive, tech

CONNECTED = [("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]


def written_nets(cell, folder):
    """Write a cell, extract the connectivity of its metal from the GDS, and return a probe that takes
    a layer and a point in the cell's own coordinates before writing."""
    origin = cell.bbox()
    gds = cell.write(folder)["gds"]
    layout = db.Layout()
    layout.read(str(gds))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")}
    for lower, cut, upper in CONNECTED:
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["met4"])
    extractor.extract_netlist()

    def probe(layer, x, y):
        net = extractor.probe_net(layers[layer], db.Point(x - origin.x0, y - origin.y0))
        assert net is not None, f"nothing on {layer} at ({x}, {y})"
        return net.cluster_id
    return probe


def pin_nets(cell, probe):
    """Extracted net of every pin, by port."""
    nets = {}
    for pin in cell.pins:
        box = pin.box
        nets.setdefault(pin.net, set()).add(probe(pin.layer, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))
    return nets


def head_nets(cell, width, length, pattern, probe):
    """Extracted net of the lower and the upper head of every unit of the pattern, dummies left out."""
    pitch = tech.nm(width) + passive.UNIT_SPACE
    length_nm = tech.nm(length)
    heads = []
    for index in range(1, len(pattern) + 1):
        x = index * pitch + tech.nm(width) // 2 // tech.GRID_NM * tech.GRID_NM
        heads.append((probe("li", x, -passive.SLOT[1] // 2), probe("li", x, length_nm + passive.SLOT[1] // 2)))
    return heads


def every_box(cell):
    for layer, boxes in cell.shapes.items():
        for box in boxes:
            yield layer, tuple(box)
    for layer, arrays in cell.cuts.items():
        for array in arrays:
            yield layer, (array.x0, array.y0, array.size, array.pitch_x, array.pitch_y)


@pytest.mark.parametrize("side, columns, rows", [(18.955, 1, 3), (5.865, 3, 1), (5.865, 2, 2), (10, 3, 1)])
def test_mim_units_of_odd_steps_stay_on_the_grid(side, columns, rows, tmp_path):
    cell = passive.mim_cap(side, side, columns, rows)
    off = [(layer, box) for layer, box in every_box(cell) if any(value % tech.GRID_NM for value in box)]
    print(f"{cell.name}: {sum(1 for _ in every_box(cell))} shapes, {len(off)} off the grid")
    assert not off

    # every top plate on one net through the bridges
    probe = written_nets(cell, tmp_path)
    pitch = tech.nm(side) + passive.CAPM_SPACE
    plates = {probe("met4", column * pitch + tech.nm(side) // 2 // 5 * 5, row * pitch + tech.nm(side) // 2 // 5 * 5)
              for column in range(columns) for row in range(rows)}
    print(f"top plates on {len(plates)} net")
    assert len(plates) == 1


@pytest.mark.parametrize("side, expected", [(5.865, 2.5), (5.87, 0)])
def test_bridge_sits_on_the_middle_of_its_plate(side, expected):
    cell = passive.mim_cap(side, side, 2, 1)
    plate = cell.shapes["met4"][0]
    bridge = next(box for box in cell.shapes["met4"] if box.height == passive.BRIDGE)
    offset = (plate.y0 + plate.y1) / 2 - (bridge.y0 + bridge.y1) / 2
    print(f"{side} um: bridge {offset} nm below the middle of the plate")
    assert offset == expected


@pytest.mark.parametrize("pattern, connection, length", [("AAAAAA", "parallel", 3.22), ("A", "series", 10),
                                                         ("AAA", "series", 10)])
def test_narrow_heads_reach_their_tracks(pattern, connection, length, tmp_path):
    cell = passive.resistor(0.35, length, pattern, {"A": ("P", "N")}, connection=connection)
    via = passive.Rule.via["via1"]
    pitch = 350 + passive.UNIT_SPACE
    for index in range(1, len(pattern) + 1):
        cuts = [array for array in cell.cuts["via1"] if index * pitch <= array.x0 < (index + 1) * pitch]
        print(f"unit {index}: {len(cuts)} via1 of {via} nm")
        assert len(cuts) == 2 and all(array.size == via for array in cuts)

    # each head on the net of its own terminal
    probe = written_nets(cell, tmp_path)
    ports = pin_nets(cell, probe)
    print({net: len(found) for net, found in ports.items()})
    assert all(len(found) == 1 for found in ports.values())
    heads = head_nets(cell, 0.35, length, pattern, probe)
    if connection == "parallel":
        assert all((bottom, top) == (*ports["N"], *ports["P"]) for bottom, top in heads)
    else:
        assert heads[0][1] in ports["P"] and heads[-1][1 if len(pattern) % 2 == 0 else 0] in ports["N"]


@pytest.mark.parametrize("width", sorted(passive.RESISTOR_WIDTHS))
@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_every_cut_fits_when_an_empty_fill_is_refused(width, connection):
    # route.cuts refuses an area that holds no cut, so a cell that draws has a cut in every fill
    cell = passive.resistor(width / 1000, 5, "ABBA", {"A": ("P", "M"), "B": ("M", "N")}, connection=connection)
    print(f"{cell.name}: {sum(array.nx * array.ny for array in cell.cuts['via1'])} via1")
    passive.mim_cap(2, 2, 2, 2)


@pytest.mark.parametrize("pattern, connection, terminals", [
    ("BABAABBAB", "parallel", {"A": ("X", "M"), "B": ("M", "Y")}),
    ("ABABA", "series", {"A": ("X", "M"), "B": ("M", "Y")}),
    ("AAAB", "series", {"A": ("X", "M"), "B": ("Y", "X")}),
])
def test_a_net_on_both_sides_is_one_piece(pattern, connection, terminals, tmp_path):
    cell = passive.resistor(0.69, 3, pattern, terminals, connection=connection)
    probe = written_nets(cell, tmp_path)
    ports = pin_nets(cell, probe)
    print({net: len(found) for net, found in ports.items()})
    assert all(len(found) == 1 for found in ports.values())
    assert len(set.union(*ports.values())) == len(ports)

    # heads on the terminal nets, on whichever side they fall
    expected = {letter: (passive.series_heads(letter, pattern.count(letter), *terminals[letter])
                         if connection == "series" else [terminals[letter][::-1]] * pattern.count(letter))
                for letter in terminals}
    used = {letter: 0 for letter in terminals}
    for letter, found in zip(pattern, head_nets(cell, 0.69, 3, pattern, probe)):
        nets = expected[letter][used[letter]]
        used[letter] += 1
        for net, cluster in zip(nets, found):
            if net in ports:
                assert {cluster} == ports[net], f"{letter} head on {net}"


def test_split_tracks_never_overlap_on_a_level():
    cell = passive.resistor(0.69, 3, "AAAB", {"A": ("X", "M"), "B": ("M", "X")}, connection="series")
    tracks = sorted(set(cell.shapes["met2"]), key=lambda box: (box.y0, box.x0))
    for first, second in zip(tracks, tracks[1:]):
        if first.y0 == second.y0:
            assert first.x1 + passive.TRACK_PITCH < second.x0
    jumpers = cell.shapes["met3"]
    print(f"{len(tracks)} tracks, jumpers {jumpers}")
    assert len(jumpers) == 2


def test_fb_divider_needs_no_jumper():
    from tritile.cells import catalogue
    cell = catalogue()["fb_divider"]()
    print(f"metal 3 in fb_divider: {cell.shapes.get('met3')}")
    assert "met3" not in cell.shapes and "via2" not in cell.cuts


# default names

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def resistor_name(**changes):
    arguments = {"width": 0.69, "length": 3, "pattern": "ABBA", "terminals": {"A": ("P", "M"), "B": ("M", "N")},
                 "connection": "series", "body": "B"}
    arguments.update(changes)
    return passive.resistor(**arguments).name


@pytest.mark.parametrize("change", [{"pattern": "BAAB"}, {"connection": "parallel"},
                                    {"terminals": {"A": ("P", "M"), "B": ("M", "Q")}},
                                    {"terminals": {"A": ("M", "P"), "B": ("M", "N")}}, {"body": "SUB"},
                                    {"length": 3.005}])
def test_resistors_that_differ_get_different_names(change):
    base, changed = resistor_name(), resistor_name(**change)
    print(f"{base} and {changed}")
    assert base != changed
    assert NAME.match(base) and NAME.match(changed)


def test_equal_calls_get_equal_names():
    assert resistor_name() == resistor_name()
    print(resistor_name(), passive.mim_cap(5, 5, 2, 1).name)
    assert resistor_name(pattern="A" * 14, terminals={"A": ("P", "N")}).startswith("res_w0p69_l3_a14_series_")
    assert passive.mim_cap(5, 5, 2, 1).name == passive.mim_cap(5, 5, 2, 1, top="TOP", bottom="BOT").name


def test_mim_names_cover_the_plate_nets():
    names = {passive.mim_cap(5, 5, 2, 1).name, passive.mim_cap(5, 5, 2, 1, top="CP").name,
             passive.mim_cap(5, 5, 2, 1, bottom="CN").name, passive.mim_cap(5, 5, 1, 2).name,
             passive.mim_cap(5.005, 5, 2, 1).name}
    print(sorted(names))
    assert len(names) == 5 and all(NAME.match(name) for name in names)


def test_explicit_names_are_kept():
    print("explicit names fb and cc")
    assert resistor_name(name="fb") == "fb"
    assert passive.mim_cap(5, 5, 1, 1, top="CP", name="cc").name == "cc"


@pytest.mark.parametrize("value, tag", [(350, "0p35"), (3000, "3"), (3220, "3p22"), (1234565, "1234p565"),
                                        (5, "0p005")])
def test_size_tags_are_exact(value, tag):
    print(f"{value} nm reads {passive.size_tag(value)}")
    assert passive.size_tag(value) == tag


@pytest.mark.parametrize("pattern, tag", [("AABBAA", "aabbaa"), ("AAAB", "aaab"), ("BABAABBAB", "baba2b2ab"),
                                          ("A" * 14, "a14")])
def test_pattern_tags(pattern, tag):
    print(f"{pattern} reads {passive.pattern_tag(pattern)}")
    assert passive.pattern_tag(pattern) == tag
