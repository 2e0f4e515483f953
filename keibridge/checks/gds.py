import gzip
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


def read_gds(gds_path, error):
    """The layout of a GDS stream, plain or gzipped; anything else raises `error`."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise error(f"{gds_path}: no such GDS file")

    # stream header
    try:
        with open(gds_path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
        if head.startswith(GZIP_MAGIC):
            with gzip.open(gds_path, "rb") as stream:
                head = stream.read(len(GDS_HEADER))
    except (OSError, EOFError) as failure:
        raise error(f"{gds_path}: unreadable GDS ({failure})") from failure
    if head != GDS_HEADER:
        raise error(f"{gds_path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as failure:
        raise error(f"{gds_path}: unreadable GDS ({failure})") from failure
    return layout


def flat_layer(layout, cell, layer, corners_join=True):
    """Flattened, merged shapes of one (layer, datatype)."""
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tuple(layer):
            region += db.Region(layout.begin_shapes(cell.cell_index(), index))
    if corners_join:
        return region.merged()
    return region.merged(True, 0)
