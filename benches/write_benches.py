import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from keibridge.build import SWEEPS
from keibridge.primitives.diffpair import DiffPair
from keibridge.primitives.mirror import CascodeMirror, unit_order
from keibridge.primitives.resarray import ResArray

BENCHES = Path(__file__).resolve().parent
FINGER_CURRENT_UA = 5  # of each reference finger
UNIT_FINGERS = 2  # of each mirror unit
DROP_V = 0.1  # across the measured resistor, centred on VDD/2
IDLE_V = 0.15  # above VDD/2, on both ports of every other resistor


# KITS

@dataclass(frozen=True)
class Kit:
    folder: str  # of its decks, under benches/
    devices: dict  # model to True for a p-channel device
    pfet_drop: float  # of a p-channel pair's common mode below VDD/2
    pfet_note: tuple  # deck comment on that drop
    gate_source: tuple  # of a pair finger near 1.25 uA, n and p, for the nodesets
    drain: float  # of the mirror output, from its source rail
    cascode: float  # of the mirror cascode gates, from the source rail
    mirror_gate: tuple  # nodesets of G, n and p, from the source rail
    resistor: str
    residue: str  # of the bias in a ratio
    sheet: object  # ohms per square at tt, or how to read them from the kit
    mirror_options: tuple = ()  # deck lines after the mirror's reltol
    mirror_start: str = "The nodesets spare ngspice the gmin stepping."


def kit_parameter(relative, section, name):
    """A .param of one .LIB section of the kit's ngspice models, as a number."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / relative
    if not root or not path.is_file():
        raise FileNotFoundError(f"no {relative} under $PDK_ROOT ({root})")
    inside = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", path.read_text())
    found = inside and re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", inside[1])
    try:
        if not found or len(found) != 1:
            raise ValueError
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: no single readable .param {name} in .LIB {section}") from None


KITS = {
    "sky130": Kit(
        folder=".",
        devices={"nfet_g5v0d10v5": False, "pfet_g5v0d10v5": True},
        pfet_drop=0.3,
        pfet_note=("A pfet pair at VDD/2 leaves its tail 0.13 V at sf_cold, so it sits 0.3 V lower.",),
        gate_source=(1.05, 1.3),
        drain=1.2,
        cascode=1.9,
        mirror_gate=(1.1, 1.3),
        resistor="res_xhigh_po",
        residue="0.003%",
        sheet=2000,
    ),
    "sg13g2": Kit(
        folder="sg13g2",
        devices={"sg13_hv_nmos": False, "sg13_hv_pmos": True},
        pfet_drop=0.3,
        pfet_note=("A pmos pair sits 0.3 V below VDD/2 as on SKY130, which leaves its tail 0.67 V",
                   "at sf_cold.",),
        gate_source=(0.9, 1.15),
        drain=1.5,
        cascode=1.7,
        mirror_gate=(0.82, 1.05),
        resistor="rppd",
        residue="0.000001%",
        sheet=("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", "res_typ", "rsh_rppd"),
        mirror_options=(
            "",
            "* With the default pivot threshold of 1e-3, Newton stalls in some mismatch",
            "* samples of the extracted mirrors at ff_cold and sf_cold, and gmin and source",
            "* stepping fail as well. A threshold of 0.5 makes the solver take larger",
            "* pivots, and those samples then converge.",
            ".options pivrel=0.5",
        ),
        mirror_start="The nodesets set the start, and ngspice still steps gmin at ff_cold and fs_hot.",
    ),
}


def sheet_ohms(kit):
    return kit.sheet if isinstance(kit.sheet, (int, float)) else kit_parameter(*kit.sheet)


def tag(spec):
    """diffpair_nfet_a and mirror_nfet_a both become nfet_a."""
    return spec.name.split("_", 1)[1]


def is_pfet(spec, kit):
    if spec.device not in kit.devices:
        raise ValueError(f"{spec.name}: no bench drives a {spec.device}")
    return kit.devices[spec.device]


def heading(kind, spec):
    words = tag(spec).upper().split("_")
    return f"* {words[0]} {kind} {' '.join(words[1:])}"


def reference_ua(spec):
    return unit_order(spec).count("R") * UNIT_FINGERS * FINGER_CURRENT_UA


# PAIR OFFSET

def pair_instance(spec, kit):
    name = tag(spec)
    upper = name.upper()
    n_source, p_source = kit.gate_source
    if is_pfet(spec, kit):
        return [
            heading("PAIR", spec),
            f"ITAIL_{upper} vdd {name}_s {{tail}}",
            f"RDA_{upper} {name}_da {name}_la 1k",
            f"RDB_{upper} {name}_db {name}_lb 1k",
            f"VDA_{upper} {name}_la load_p 0",
            f"VDB_{upper} {name}_lb load_p 0",
            f"BSERVO_{upper} {name}_servo 0 V = cm_p*(1 + tanh(sense*(v({name}_da) - v({name}_db))/cm_p))",
            f"RHOLD_{upper} {name}_servo {name}_ga 1meg",
            f"CHOLD_{upper} {name}_ga 0 1",
            f"VINPUT_{upper} {name}_gb common_p dc 0 ac 1",
            f"X{upper} {name}_da {name}_db {name}_ga {name}_gb {name}_s vdd {spec.name}",
            f".nodeset v({name}_da)=1 v({name}_db)=1 v({name}_ga)={{cm_p}} v({name}_s)={{cm_p+{p_source:g}}}",
        ]
    return [
        heading("PAIR", spec),
        f"ITAIL_{upper} {name}_s 0 {{tail}}",
        f"VDA_{upper} load_n {name}_la 0",
        f"VDB_{upper} load_n {name}_lb 0",
        f"RDA_{upper} {name}_la {name}_da 1k",
        f"RDB_{upper} {name}_lb {name}_db 1k",
        f"BSERVO_{upper} {name}_servo 0 V = cm_n*(1 - tanh(sense*(v({name}_db) - v({name}_da))/cm_n))",
        f"RHOLD_{upper} {name}_servo {name}_ga 1meg",
        f"CHOLD_{upper} {name}_ga 0 1",
        f"VINPUT_{upper} {name}_gb common_n dc 0 ac 1",
        f"X{upper} {name}_da {name}_db {name}_ga {name}_gb {name}_s 0 {spec.name}",
        f".nodeset v({name}_da)={{vdd-1}} v({name}_db)={{vdd-1}} v({name}_ga)={{cm_n}} v({name}_s)={{cm_n-{n_source:g}}}",
    ]


def pair_check(spec, kit):
    name = tag(spec)
    upper = name.upper()
    headroom = f"v(vdd) - v({name}_s)" if is_pfet(spec, kit) else f"v({name}_s)"
    return [
        "unlet balance carried gate headroom",
        f"let balance = abs(i(VDA_{upper}) - i(VDB_{upper}))/tail",
        f"let carried = abs(i(VDA_{upper}) + i(VDB_{upper}))/tail",
        f"let gate = v({name}_ga)/v(vdd)",
        f"let headroom = {headroom}",
        "if balance le 1e-4 and abs(carried - 1) le 0.01 and gate ge 0.1 and gate le 0.9 and headroom ge 0.2",
        "else",
        f"  echo Error: {spec.name} has no valid operating point",
        "  print balance carried gate headroom",
        "  let valid = 0",
        "end",
    ]


def pair_deck(pairs, kit=KITS["sky130"]):
    lines = [
        "Differential pair input offset",
        ".param vdd=3.3",
        ".param tail=10u",
        ".param sense=1e5",
        f".param cm_n={{vdd/2}} cm_p={{vdd/2-{kit.pfet_drop:g}}}",
        ".csparam tail={tail}",
        "",
        "* At the default reltol of 1e-3 a servoed gate has converged 0.8 mV off, so",
        "* the currents are solved to 1 ppm.",
        ".options reltol=1e-6",
        "",
        "* SUPPLIES",
        "VSUPPLY vdd 0 {vdd}",
        "",
        *(f"* {line}" for line in kit.pfet_note),
        "VCOMMON_N common_n 0 {cm_n}",
        "VCOMMON_P common_p 0 {cm_p}",
        "",
        "* Drains sit where a diode-connected mirror load would hold them.",
        "VLOAD_N load_n 0 {vdd-1}",
        "VLOAD_P load_p 0 1",
        "",
        "* Each servo compares the drops of the two 1 kOhm drain resistors and swings",
        "* gate A through a tanh from 0 V to twice the common mode, never beyond the",
        "* rails. Its gain of 1e8 V/A leaves 0.02% of the offset. It reaches the gate",
        "* through a low-pass at 0.16 uHz, which holds GA still in the ac run, so that",
        "* run gives gm per side. The nodesets spare ngspice the gmin stepping.",
    ]
    for spec in pairs:
        lines += ["", *pair_instance(spec, kit)]
    lines += [
        "",
        "* MEASUREMENT",
        "* A value fails its check when it is missing or not a number. ngspice keeps a",
        "* vector's old value when a new one cannot be read, so each check starts",
        "* without the vectors of the one before. A run whose operating point fails a",
        "* check quits with an error before it prints a figure.",
        ".control",
        "op",
        "let valid = 1",
    ]
    for spec in pairs:
        lines += pair_check(spec, kit)
    lines += ["if valid eq 0", "  quit 1", "end", ""]
    for spec in pairs:
        name = tag(spec)
        lines.append(f"let offset_{name}_mv = 1000*(v({name}_ga) - v({name}_gb))")
    for spec in pairs:
        lines.append(f"print offset_{tag(spec)}_mv")
    for spec in pairs:
        lines += [f"let offset_mv = offset_{tag(spec)}_mv", "print offset_mv"]
    lines += ["", "ac lin 1 1k 1k"]
    for spec in pairs:
        upper = tag(spec).upper()
        lines.append(f"let gm_{tag(spec)}_us = 1e6*mag(i(VDB_{upper}) - i(VDA_{upper}))")
    for spec in pairs:
        lines.append(f"print gm_{tag(spec)}_us")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MIRROR RATIO

def mirror_instance(spec, kit):
    name = tag(spec)
    upper = name.upper()
    n_gate, p_gate = kit.mirror_gate
    if is_pfet(spec, kit):
        return [
            heading("MIRROR", spec),
            f"IREF_{upper} {name}_dr 0 {{reference_{name}}}",
            f"VDO_{upper} {name}_do drain_p 0",
            f"BSERVO_{upper} {name}_g 0 V = swing*(1 - tanh(sense*(v(drain_p) - v({name}_dr))/swing))",
            f"X{upper} {name}_dr {name}_do {name}_g cascode_p vdd vdd {spec.name}",
            f".nodeset v({name}_dr)={{vdd-drain}} v({name}_g)={{vdd-{p_gate:g}}}",
        ]
    return [
        heading("MIRROR", spec),
        f"IREF_{upper} vdd {name}_dr {{reference_{name}}}",
        f"VDO_{upper} drain_n {name}_do 0",
        f"BSERVO_{upper} {name}_g 0 V = swing*(1 + tanh(sense*(v({name}_dr) - v(drain_n))/swing))",
        f"X{upper} {name}_dr {name}_do {name}_g cascode_n 0 0 {spec.name}",
        f".nodeset v({name}_dr)={{drain}} v({name}_g)={n_gate:g}",
    ]


def mirror_check(spec, kit):
    name = tag(spec)
    upper = name.upper()
    drain = "drain_p" if is_pfet(spec, kit) else "drain_n"
    return [
        "unlet held gate moved",
        f"let held = abs(v({name}_dr) - v({drain}))",
        f"let gate = v({name}_g)/v(vdd)",
        f"let moved = abs(op1.moved_{name}/i(VDO_{upper}) - 1)",
        "if held le 5e-3 and gate ge 0.1 and gate le 0.9 and moved le 0.01",
        "else",
        f"  echo Error: {spec.name} has no valid operating point",
        "  print held gate moved",
        "  let valid = 0",
        "end",
    ]


def mirror_deck(mirrors, kit=KITS["sky130"]):
    lines = [
        "Cascode current mirror ratio",
        ".param vdd=3.3",
        ".param sense=1e3",
        ".param swing={vdd/2}",
        f".param drain={kit.drain:g}",
        f".param cascode={kit.cascode:g}",
        "",
        "* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the",
        "* currents are solved to 1 ppm.",
        ".options reltol=1e-6",
        *kit.mirror_options,
        "",
        f"* Reference currents are {FINGER_CURRENT_UA} uA for each reference finger.",
        *(f".param reference_{tag(spec)}={reference_ua(spec)}u ratio_{tag(spec)}={spec.ratio}" for spec in mirrors),
        *(f".csparam reference_{tag(spec)}={{reference_{tag(spec)}}} ratio_{tag(spec)}={{ratio_{tag(spec)}}}" for spec in mirrors),
        "",
        "* SUPPLIES",
        "VSUPPLY vdd 0 {vdd}",
        "VDRAIN_N drain_n 0 {drain}",
        "VDRAIN_P vdd drain_p {drain}",
        "VCASCODE_N cascode_n 0 {cascode}",
        "VCASCODE_P vdd cascode_p {cascode}",
        "",
        "* The reference current is forced into DR, and a servo drives G until DR sits",
        "* within about 1 mV of DO. It swings G through a tanh from 0 V to VDD, never",
        f"* beyond the rails. {kit.mirror_start}",
    ]
    for spec in mirrors:
        lines += ["", *mirror_instance(spec, kit)]
    lines += [
        "",
        "* MEASUREMENT",
        "* The first operating point has every output 0.1 V nearer its source rail. An",
        "* output that moves by more than 1% there has its cascode out of saturation.",
        "* A value fails its check when it is missing or not a number. ngspice keeps a",
        "* vector's old value when a new one cannot be read, so each check starts",
        "* without the vectors of the one before. A run whose operating point fails a",
        "* check quits with an error before it prints a figure.",
        ".control",
    ]
    for spec in mirrors:
        lines.append(f"alter VDO_{tag(spec).upper()} dc=0.1")
    lines.append("op")
    for spec in mirrors:
        lines.append(f"let moved_{tag(spec)} = i(VDO_{tag(spec).upper()})")
    for spec in mirrors:
        lines.append(f"alter VDO_{tag(spec).upper()} dc=0")
    lines += ["op", "let valid = 1"]
    for spec in mirrors:
        lines += mirror_check(spec, kit)
    lines += ["if valid eq 0", "  quit 1", "end", ""]
    for spec in mirrors:
        name = tag(spec)
        upper = name.upper()
        lines.append(f"let ratio_error_{name}_pct = 100*(i(VDO_{upper})/(ratio_{name}*reference_{name}) - 1)")
    for spec in mirrors:
        lines.append(f"print ratio_error_{tag(spec)}_pct")
    for spec in mirrors:
        lines += [f"let ratio_error_pct = ratio_error_{tag(spec)}_pct", "print ratio_error_pct"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESISTOR ARRAY RATIO

def array_ratios(spec):
    counts = dict(spec.resistors)
    if len(counts) != len(spec.resistors):
        raise ValueError(f"{spec.name}: two resistors share a name")
    for numerator, denominator in spec.ratios:
        if numerator not in counts or denominator not in counts or numerator == denominator:
            raise ValueError(f"{spec.name}: no ratio {numerator}/{denominator} among {', '.join(counts)}")
    if not spec.ratios:
        raise ValueError(f"{spec.name}: no ratio to measure")
    return [(numerator, counts[numerator], denominator, counts[denominator]) for numerator, denominator in spec.ratios]


def ratio_figure(spec, numerator, denominator):
    return f"ratio_error_{tag(spec)}_{numerator.lower()}_{denominator.lower()}_pct"


def array_instance(spec):
    name = tag(spec)
    upper = name.upper()
    lines = [
        f"* {upper} ARRAY",
        f".param unit_{name}={{sheet*{spec.l:g}/{spec.w:g}}}",
        f".csparam unit_{name}={{unit_{name}}}",
    ]
    ports = []
    for resistor, _ in spec.resistors:
        node = f"{name}_{resistor.lower()}"
        lines += [
            f"VLOW_{upper}_{resistor} {node}_1 0 {{idle}}",
            f"VHIGH_{upper}_{resistor} {node}_2 0 {{idle}}",
        ]
        ports += [f"{node}_1", f"{node}_2"]
    lines.append(f"X{upper} {' '.join(ports)} 0 {spec.name}")
    return lines


def array_measurement(spec):
    name = tag(spec)
    upper = name.upper()
    lines = []
    for resistor, _ in spec.resistors:
        source = f"{upper}_{resistor}"
        lines += [
            f"alter VLOW_{source} dc=$&foot",
            f"alter VHIGH_{source} dc=$&top",
            "op",
            f"let current_{name}_{resistor.lower()} = -i(VHIGH_{source})",
            f"let return_{name}_{resistor.lower()} = i(VLOW_{source})",
            f"alter VLOW_{source} dc=$&idle",
            f"alter VHIGH_{source} dc=$&idle",
        ]
    return lines


def array_check(spec, plots):
    name = tag(spec)
    lines = []
    for resistor, count in spec.resistors:
        vector = f"{name}_{resistor.lower()}"
        plot = plots[vector]
        lines += [
            "unlet current leak",
            f"let current = {plot}.current_{vector}",
            f"let leak = abs(current - {plot}.return_{vector})",
            f"let expected = {DROP_V:g}/({count}*unit_{name})",
            "if current gt expected/3 and current lt 3*expected and leak lt 1e-4*current",
            "else",
            f"  echo Error: {spec.name} has no valid operating point at {resistor}",
            "  print current expected leak",
            "  let valid = 0",
            "end",
        ]
    return lines


def array_deck(arrays, kit=KITS["sky130"]):
    lines = [
        "Resistor array ratio",
        ".param vdd=3.3",
        f".param sheet={sheet_ohms(kit):g}",
        f".param foot={{vdd/2-{DROP_V / 2:g}}} top={{vdd/2+{DROP_V / 2:g}}} idle={{vdd/2+{IDLE_V:g}}}",
        ".csparam foot={foot} top={top} idle={idle}",
        "",
        "* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the",
        "* currents are solved to 1 ppm.",
        ".options reltol=1e-6",
        "",
        f"* Each resistor is measured alone, with {DROP_V:g} V across it centred on VDD/2,",
        "* where the front end's gain resistors sit. One drop for every resistor gives",
        "* each about the same mean potential against the body, so the body and voltage",
        f"* terms of {kit.resistor} leave at most {kit.residue} in a ratio. The other resistors",
        f"* idle {IDLE_V:g} V above VDD/2 and the body sits at 0 V, so a short from the",
        "* measured resistor to either draws a current that only one of its two sources",
        "* carries.",
    ]
    for spec in arrays:
        array_ratios(spec)
        lines += ["", *array_instance(spec)]

    plots = {}
    measurement = []
    for spec in arrays:
        for resistor, _ in spec.resistors:
            plots[f"{tag(spec)}_{resistor.lower()}"] = f"op{len(plots) + 1}"
        measurement += array_measurement(spec)
    lines += [
        "",
        "* MEASUREMENT",
        "* Each op leaves its own plot, op1 for the first resistor. A current fails its",
        "* check when it is missing, not a number, more than a factor of 3 from units x",
        "* sheet x L/W, or not returned through the resistor's other port to 1e-4.",
        "* ngspice keeps a vector's old value when a new one cannot be read, so each",
        "* check starts without the vectors of the one before. A run whose operating",
        "* point fails a check quits with an error before it prints a figure.",
        ".control",
        *measurement,
        "let valid = 1",
    ]
    for spec in arrays:
        lines += array_check(spec, plots)
    lines += ["if valid eq 0", "  quit 1", "end", ""]
    for spec in arrays:
        name = tag(spec)
        for resistor, _ in spec.resistors:
            vector = f"{name}_{resistor.lower()}"
            lines.append(f"let resistance_{vector} = {DROP_V:g}/{plots[vector]}.current_{vector}")
    for spec in arrays:
        name = tag(spec)
        for numerator, numerator_units, denominator, denominator_units in array_ratios(spec):
            lines.append(f"let {ratio_figure(spec, numerator, denominator)} = "
                         f"100*(resistance_{name}_{numerator.lower()}/resistance_{name}_{denominator.lower()}"
                         f"*{denominator_units}/{numerator_units} - 1)")
    figures = [ratio_figure(spec, numerator, denominator)
               for spec in arrays for numerator, _, denominator, _ in array_ratios(spec)]
    lines += [f"print {figure}" for figure in figures]
    for figure in figures:
        lines += [f"let ratio_error_pct = {figure}", "print ratio_error_pct"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# DECKS

def swept(specs, kind):
    chosen = [spec for spec in specs if isinstance(spec, kind)]
    tags = [tag(spec) for spec in chosen]
    if shared := sorted({name for name in tags if tags.count(name) > 1}):
        raise ValueError(f"two cells would share the bench names of {', '.join(shared)}")
    return chosen


def decks(specs=None, kit="sky130"):
    """Deck text by file name, for every bench with a swept cell of its kind."""
    specs = SWEEPS[kit] if specs is None else specs
    written = {}
    for name, kind, deck in (("pair_offset.sp", DiffPair, pair_deck), ("mirror_ratio.sp", CascodeMirror, mirror_deck),
                             ("resarray_ratio.sp", ResArray, array_deck)):
        if chosen := swept(specs, kind):
            written[name] = deck(chosen, KITS[kit])
    return written


def kit_decks():
    """Deck text of every kit, by path under benches/."""
    return {str(Path(KITS[kit].folder) / name): text for kit in sorted(KITS) for name, text in decks(kit=kit).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/write_benches.py")
    parser.add_argument("--out", type=Path, default=BENCHES)
    options = parser.parse_args(argv)
    for name, text in kit_decks().items():
        path = options.out / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
