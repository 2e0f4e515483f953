import argparse
import pathlib
import sys

from keibridge import tech as kit_tables
from keibridge.devices.mos import MosSize
from keibridge.primitives.diffpair import DiffPair, write_pair
from keibridge.primitives.guardring import RingCell, SpacingPair, write_ring_cell, write_spacing_pair
from keibridge.primitives.mirror import CascodeMirror, write_mirror
from keibridge.primitives.resarray import ResArray, write_resarray

# PRIMITIVE SWEEP
SWEEPS = {
    "sky130": [
        RingCell("guardring_nfet_a", MosSize("nfet_g5v0d10v5", w=2.0, l=0.5, fingers=2), "ptap", 0.5),
        RingCell("guardring_pfet_b", MosSize("pfet_g5v0d10v5", w=2.0, l=0.5, fingers=2), "ntap", 0.5),
        RingCell("guardring_nfet_c", MosSize("nfet_g5v0d10v5", w=1.0, l=1.0, fingers=1), "ptap", 1.0),
        DiffPair("diffpair_nfet_a", "nfet_g5v0d10v5", w=2.0, l=1.0, fingers=4, tap="ptap"),
        DiffPair("diffpair_pfet_b", "pfet_g5v0d10v5", w=2.0, l=1.0, fingers=4, tap="ntap"),
        DiffPair("diffpair_nfet_c", "nfet_g5v0d10v5", w=1.0, l=0.5, fingers=8, tap="ptap"),
        CascodeMirror("mirror_nfet_a", "nfet_g5v0d10v5", w=2.0, l=1.0, cascode_l=0.5, ratio=2, tap="ptap"),
        CascodeMirror("mirror_pfet_b", "pfet_g5v0d10v5", w=2.0, l=1.0, cascode_l=0.5, ratio=1, tap="ntap"),
        SpacingPair("nwell_spacing_pfet", RingCell("", MosSize("pfet_g5v0d10v5", w=2.0, l=0.5, fingers=2), "ntap", 0.5)),
        CascodeMirror("mirror_nfet_c", "nfet_g5v0d10v5", w=1.0, l=2.0, cascode_l=1.0, ratio=4, tap="ptap"),
        # Odd multiples of the grid in every size
        RingCell("guardring_nfet_odd", MosSize("nfet_g5v0d10v5", w=1.505, l=0.505, fingers=2), "ptap", 0.505),
        DiffPair("diffpair_nfet_odd", "nfet_g5v0d10v5", w=1.505, l=0.505, fingers=4, tap="ptap", ring_width=0.505),
        DiffPair("diffpair_pfet_odd", "pfet_g5v0d10v5", w=2.005, l=1.005, fingers=4, tap="ntap", ring_width=0.555),
        CascodeMirror("mirror_nfet_odd", "nfet_g5v0d10v5", w=1.505, l=1.005, cascode_l=0.505, ratio=2, tap="ptap",
                      ring_width=0.505),
        CascodeMirror("mirror_pfet_odd", "pfet_g5v0d10v5", w=2.005, l=1.505, cascode_l=0.755, ratio=1, tap="ntap",
                      ring_width=0.555),
        # Resistor arrays of the gain path: 20 kOhm stage-2 units, and 5 kOhm stage-1 units for Rf near 250 kOhm
        ResArray("resarray_stage2", w=5.73, l=60.0, resistors=(("R3A", 2), ("R3B", 2), ("R4A", 4), ("R4B", 4)),
                 order="common_centroid", dummies=1,
                 ratios=(("R4A", "R3A"), ("R4B", "R3B"), ("R3B", "R3A"), ("R4B", "R4A"))),
        ResArray("resarray_stage1", w=2.85, l=7.1, resistors=(("RFA", 49), ("RG", 2), ("RFB", 49)), order="mirrored",
                 dummies=1, ratios=(("RFA", "RG"), ("RFB", "RG"), ("RFB", "RFA"))),
        ResArray("resarray_divider", w=2.85, l=10.0, resistors=(("RA", 4), ("RB", 4)), order="common_centroid",
                 dummies=1, ratios=(("RB", "RA"),)),
    ],
    "sg13g2": [
        RingCell("guardring_nmos_a", MosSize("sg13_hv_nmos", w=2.0, l=0.45, fingers=2), "ptap", 0.5),
        RingCell("guardring_pmos_b", MosSize("sg13_hv_pmos", w=2.0, l=0.4, fingers=2), "ntap", 0.5),
        # Odd multiples of the grid in every size
        RingCell("guardring_nmos_odd", MosSize("sg13_hv_nmos", w=1.505, l=0.455, fingers=2), "ptap", 0.505),
        # Common-centroid pairs and cascode mirrors
        DiffPair("diffpair_nmos_a", "sg13_hv_nmos", w=2.0, l=1.0, fingers=4, tap="ptap"),
        DiffPair("diffpair_pmos_b", "sg13_hv_pmos", w=2.0, l=1.0, fingers=4, tap="ntap"),
        DiffPair("diffpair_nmos_odd", "sg13_hv_nmos", w=1.505, l=0.505, fingers=4, tap="ptap", ring_width=0.505),
        CascodeMirror("mirror_nmos_a", "sg13_hv_nmos", w=2.0, l=1.0, cascode_l=0.5, ratio=2, tap="ptap"),
        CascodeMirror("mirror_pmos_b", "sg13_hv_pmos", w=2.0, l=1.0, cascode_l=0.5, ratio=1, tap="ntap"),
        CascodeMirror("mirror_nmos_odd", "sg13_hv_nmos", w=1.505, l=1.005, cascode_l=0.505, ratio=2, tap="ptap",
                      ring_width=0.505),
        # rppd arrays of the gain path, 260 ohm per square: 20 kOhm stage-2 units
        ResArray("resarray_stage2", w=2.0, l=154.0, resistors=(("R3A", 2), ("R3B", 2), ("R4A", 4), ("R4B", 4)),
                 order="common_centroid", dummies=1,
                 ratios=(("R4A", "R3A"), ("R4B", "R3B"), ("R3B", "R3A"), ("R4B", "R4A"))),
        ResArray("resarray_gain", w=0.5, l=20.005, resistors=(("RF", 49), ("RG", 2)), order="interdigitated",
                 dummies=1, ratios=(("RF", "RG"),)),
        ResArray("resarray_divider", w=1.0, l=10.0, resistors=(("RA", 4), ("RB", 4)), order="common_centroid",
                 dummies=1, ratios=(("RB", "RA"),)),
    ],
}

WRITERS = {RingCell: write_ring_cell, SpacingPair: write_spacing_pair, DiffPair: write_pair, CascodeMirror: write_mirror,
           ResArray: write_resarray}


def build(kit, root):
    tech = kit_tables.load(kit)
    gds_folder = root / "gds" / kit
    spice_folder = root / "spice" / kit
    gds_folder.mkdir(parents=True, exist_ok=True)
    spice_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for spec in SWEEPS[kit]:
        WRITERS[type(spec)](tech, spec, gds_folder / f"{spec.name}.gds", spice_folder / f"{spec.name}.spice")
        written.append(spec.name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keibridge.build")
    parser.add_argument("kit", choices=sorted(SWEEPS))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build"))
    options = parser.parse_args(argv)
    for name in build(options.kit, options.out):
        print(f"built {options.kit} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
