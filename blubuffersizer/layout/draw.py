import math

import gdstk

from .layers import LAYERS

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    box = gdstk.rectangle(
        (snap(min(x0, x1)), snap(min(y0, y1))),
        (snap(max(x0, x1)), snap(max(y0, y1))),
        layer=layer,
        datatype=datatype,
    )
    cell.add(box)
    return box


def label(cell, name, text, x, y):
    """Pin shape and text on a metal layer, as the extractor reads a port."""
    layer, datatype = LAYERS[f"{name}.label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))


def pin(cell, name, text, x0, y0, x1, y1):
    layer, datatype = LAYERS[f"{name}.pin"]
    cell.add(
        gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype)
    )
    label(cell, name, text, (x0 + x1) / 2, (y0 + y1) / 2)


def cut_positions(start, stop, size, space, margin):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    room = stop - start - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def cut_array(cell, name, x0, y0, x1, y1, size, space, margin):
    xs = cut_positions(x0, x1, size, space, margin)
    ys = cut_positions(y0, y1, size, space, margin)
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


def bbox_area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)
