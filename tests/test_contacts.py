import gdstk
import pytest

from keibridge.devices.mos import MosSize
from keibridge.devices.row import draw_mos
from keibridge.primitives.diffpair import DiffPair, build_pair, pair_row
from keibridge.primitives.mirror import CascodeMirror, build_mirror
from keibridge.tech import load

TECH = load("sky130")


def licons_by_column(cell):
    """Diffusion contacts of each source or drain column, by column x."""
    layer, datatype = TECH.layer("licon")
    diff_layer, diff_datatype = TECH.layer("diff")
    diffusion = [polygon.bounding_box() for polygon in cell.polygons
                 if polygon.layer == diff_layer and polygon.datatype == diff_datatype]
    counts = {}
    for polygon in cell.polygons:
        if polygon.layer != layer or polygon.datatype != datatype:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(dx0 <= x0 and x1 <= dx1 and dy0 <= y0 and y1 <= dy1 for (dx0, dy0), (dx1, dy1) in diffusion):
            column = round((x0 + x1) / 2, 3)
            counts[column] = counts.get(column, 0) + 1
    return [counts[column] for column in sorted(counts)]


@pytest.mark.parametrize("device, tap", [("pfet_g5v0d10v5", "ntap"), ("nfet_g5v0d10v5", "ptap")])
def test_pair_contacts_follow_the_column_current(device, tap):
    spec = DiffPair("pair", device, 2.0, 1.0, 4, tap)
    cell, _ = build_pair(TECH, spec)
    counts = licons_by_column(cell)
    columns = pair_row(spec).columns
    assert len(counts) == len(columns) == 11
    full = counts[2]
    assert full >= 4

    # dummy columns, end sources, then every inner column
    assert counts[0] == counts[-1] == 1
    assert counts[1] == counts[-2] == (full + 1) // 2
    assert all(count == full for count in counts[2:-2])


def test_each_finger_sees_the_same_contact_resistance():
    spec = DiffPair("pair", "pfet_g5v0d10v5", 2.0, 1.0, 4, "ntap")
    cell, _ = build_pair(TECH, spec)
    counts = licons_by_column(cell)
    gates = pair_row(spec).gates
    loads = [sum(gate != "dummy" for gate in gates[max(0, index - 1):index + 1]) for index in range(len(counts))]

    # current per contact of each source column, end against inner
    per_contact = {loads[index] / counts[index] for index, net in enumerate(pair_row(spec).columns)
                   if net == "S" and loads[index]}
    assert max(per_contact) / min(per_contact) <= 1.5


def test_mirror_rows_thin_their_end_columns_too():
    cell, _ = build_mirror(TECH, CascodeMirror("mirror", "pfet_g5v0d10v5", 2.0, 1.0, 0.5, 1, "ntap"))
    counts = licons_by_column(cell)
    assert min(counts) == 1
    assert max(counts) >= 4


def test_single_mos_keeps_every_contact():
    cell = gdstk.Cell("mos")
    draw_mos(cell, TECH, MosSize("nfet_g5v0d10v5", w=2.0, l=0.5, fingers=2))
    counts = licons_by_column(cell)
    assert len(counts) == 3 and len(set(counts)) == 1
