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


# GRID
# A coordinate within this of a grid point is on it: far below the 1 nm database
# unit, far above the noise of float sums.
GRID_TOLERANCE = 1e-6


class OffGridError(ValueError):
    pass


def on_grid(value, grid):
    return math.isfinite(value) and abs(value - round(value / grid) * grid) <= GRID_TOLERANCE


def require_on_grid(name, value, grid):
    """Refuse a size off the kit's grid before anything is drawn with it."""
    if not on_grid(value, grid):
        raise ValueError(f"{name} = {value} um is off the kit's grid; it must be a multiple of {grid:g} um")


def check_polygon(points, grid, what):
    for x, y in points:
        if not (on_grid(x, grid) and on_grid(y, grid)):
            raise OffGridError(f"{what} has a vertex off the {grid:g} um grid at ({x:.6f}, {y:.6f})")


def check_cell(cell, grid):
    """Raise on the first polygon vertex or label of `cell`, subcells included, that is off the grid."""
    for polygon in cell.get_polygons(include_paths=True):
        check_polygon(polygon.points, grid, f"{cell.name}: polygon on layer {polygon.layer}/{polygon.datatype}")
    for text in cell.get_labels():
        check_polygon([text.origin], grid, f"{cell.name}: label {text.text!r} on layer {text.layer}/{text.texttype}")


# DRAWING

def rect(cell, tech, layer, box):
    if box.width <= 0 or box.height <= 0:
        raise ValueError(f"empty {layer} box {box}")
    check_polygon([(box.x0, box.y0), (box.x1, box.y1)], tech.grid, f"{layer} box")
    layer_number, datatype = tech.layer(layer)
    shape = gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer_number, datatype=datatype)
    cell.add(shape)
    return box


def label(cell, tech, metal, text, x, y):
    """A text at the grid point nearest (x, y), which a box's centre need not be."""
    grid = tech.grid
    layer_number, datatype = tech.layer(f"{metal}_label")
    cell.add(gdstk.Label(text, (snap(x, grid), snap(y, grid)), layer=layer_number, texttype=datatype))


def cut_positions(start, stop, size, space, grid):
    """Centres of the most cuts of `size` at `space` that fit between start and stop, centred.

    Each cut's edges are on the grid, also for a size that is an odd number of grid steps.
    """
    start = snap_up(start, grid)
    stop = snap_down(stop, grid)
    length = stop - start
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        raise ValueError(f"no cut of {size} fits in {length:.3f}")
    used = count * size + (count - 1) * space
    first = start + snap_down((length - used) / 2, grid)
    pitch = size + space
    return [snap(first + index * pitch, grid) + size / 2 for index in range(count)]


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
