import math
from dataclasses import dataclass

import gdstk


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def as_list(self):
        return [self.x0, self.y0, self.x1, self.y1]


def snap_down(value, grid):
    return math.floor(round(value / grid, 6)) * grid


def snap_up(value, grid):
    return math.ceil(round(value / grid, 6)) * grid


def snap(value, grid):
    return round(value / grid) * grid


def rect(cell, tech, layer, box):
    if box.width <= 0 or box.height <= 0:
        raise ValueError(f"empty {layer} box {box}")
    layer_number, datatype = tech.layer(layer)
    shape = gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer_number, datatype=datatype)
    cell.add(shape)
    return box


def label(cell, tech, metal, text, x, y):
    layer_number, datatype = tech.layer(f"{metal}_label")
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=datatype))


def cut_positions(start, stop, size, space, grid):
    """Centres of the most cuts of `size` at `space` that fit between start and stop, centred."""
    length = stop - start
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        raise ValueError(f"no cut of {size} fits in {length:.3f}")
    used = count * size + (count - 1) * space
    margin = snap_down((length - used) / 2, grid)
    first = snap(start + margin + size / 2, grid)
    pitch = size + space
    return [snap(first + index * pitch, grid) for index in range(count)]


def cut_array(cell, tech, layer, box, size, space):
    """Fill a box with square cuts; the box is where cut centres' squares may lie."""
    grid = tech.grid
    xs = cut_positions(box.x0, box.x1, size, space, grid)
    ys = cut_positions(box.y0, box.y1, size, space, grid)
    half = size / 2
    for x in xs:
        for y in ys:
            rect(cell, tech, layer, Box(x - half, y - half, x + half, y + half))
    return Box(xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half)
