from fractions import Fraction

import klayout.db as db
import pytest

from jointcells import gds, pcell
from jointcells.pdk import load_kit

GRID = 5


def write_block(path, draw, *arguments, **parameters):
    # the layout is handed back as well, because block.cell dies with it
    layout = pcell.new_layout()
    block = draw(layout, *arguments, **parameters)
    return layout, block, gds.write(layout, block.cell, path)


def check_refused(directory, error, message, draw, *arguments, **parameters):
    layout = pcell.new_layout()
    with pytest.raises(error, match=message):
        block = draw(layout, *arguments, **parameters)
        gds.write(layout, block.cell, directory / "refused.gds")
    assert layout.cells() == 0, "cells drawn before the refusal"
    assert not list(directory.iterdir()), "files written before the refusal"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def layer_index(layout, name):
    return layout.layer(*load_kit().layer(name))


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged()


def off_grid(layout, cell, skip_pcell_texts=False, grid=GRID):
    """Layer and position of every corner and label below `cell` that is off the grid.

    skip_pcell_texts passes over the texts in child cells, because the rppd and npn13G2
    PCells place their annotation texts off the grid.
    """
    bad = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                # text_pos is a vector, which a transformation would only rotate, so move the whole text
                inside = skip_pcell_texts and shapes.cell_index() != cell.cell_index()
                points = [] if inside else [shape.text.transformed(trans).trans.disp]
            else:
                polygon = shape.polygon
                assert polygon is not None, f"cannot check {shape} on {layout.get_info(index)}"
                points = list(polygon.transformed(trans).each_point_hull())
            bad += [(layout.get_info(index).to_s(), point) for point in points if point.x % grid or point.y % grid]
            shapes.next()
    return bad


def check_pins(layout, top, block):
    for name in block.pins:
        metal = block.pin(name).layer
        texts = [shape for shape in top.shapes(layer_index(layout, metal + ".text")).each()
                 if shape.is_text() and shape.text_string == name]
        assert len(texts) == 1, f"{name}: {len(texts)} labels on {metal}.text"
        under = [polygon for polygon in db.Region(top.shapes(layer_index(layout, metal + ".pin"))).each()
                 if polygon.bbox().contains(texts[0].text_pos)]
        assert under, f"{name} label has no {metal}.pin shape under it"
        drawn = flat(layout, top, metal)
        for polygon in under:
            assert (db.Region(polygon) - drawn).is_empty(), f"{name} pin sticks out of its {metal}"


def probe_net(l2n, layer, point, what):
    net = l2n.probe_net(layer, db.DPoint(point.x / 1000, point.y / 1000))
    assert net is not None, f"no {what} at {point}"
    return net.name or f"#{net.cluster_id}"


def centroid(points):
    points = list(points)
    return (Fraction(sum(point.x for point in points), len(points)),
            Fraction(sum(point.y for point in points), len(points)))
