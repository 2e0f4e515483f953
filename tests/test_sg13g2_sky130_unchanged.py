import hashlib
import json
from pathlib import Path

import gdstk

from keibridge.build import SWEEPS, build

DIGESTS = Path(__file__).parent / "cases" / "sky130_sweep_digests.json"


def cell_digest(gds, spice):
    """SHA-256 of every polygon and label (layer, datatype, nanometre vertices, in drawing order), the ring
    declarations and the netlist."""
    library = gdstk.read_gds(gds, unit=1e-9)
    content = []
    for cell in sorted(library.cells, key=lambda cell: cell.name):
        content.append(cell.name)
        content += [[polygon.layer, polygon.datatype, [[round(x), round(y)] for x, y in polygon.points]]
                    for polygon in cell.polygons]
        content += [[text.text, text.layer, text.texttype, round(text.origin[0]), round(text.origin[1])]
                    for text in cell.labels]
    content.append(gds.with_suffix(".rings.json").read_text(encoding="utf-8"))
    content.append(spice.read_text(encoding="utf-8"))
    return hashlib.sha256(json.dumps(content).encode()).hexdigest()


def sweep_digests(root):
    return {spec.name: cell_digest(root / "gds" / "sky130" / f"{spec.name}.gds",
                                   root / "spice" / "sky130" / f"{spec.name}.spice")
            for spec in SWEEPS["sky130"]}


# The digests were taken from the sweep as drawn before the SG13G2 table and roles came in; the two
# gain arrays were taken again when they moved to the stage-1 and stage-2 units of doc/ina.md.
def test_sky130_sweep_is_drawn_as_before(tmp_path):
    build("sky130", tmp_path)
    expected = json.loads(DIGESTS.read_text(encoding="utf-8"))
    found = sweep_digests(tmp_path)
    assert sorted(found) == sorted(expected)
    changed = [name for name in expected if found[name] != expected[name]]
    assert not changed, f"SKY130 cells drawn differently: {', '.join(changed)}"


def test_a_moved_vertex_changes_the_digest(tmp_path):
    build("sky130", tmp_path)
    gds = tmp_path / "gds" / "sky130" / "guardring_nfet_a.gds"
    spice = tmp_path / "spice" / "sky130" / "guardring_nfet_a.spice"
    before = cell_digest(gds, spice)
    library = gdstk.read_gds(gds)
    library.top_level()[0].polygons[0].translate(0.005, 0)
    library.write_gds(gds)
    assert cell_digest(gds, spice) != before

