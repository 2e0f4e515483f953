import argparse
import sys
from pathlib import Path

from keibridge.build import SWEEPS
from keibridge.primitives.diffpair import DiffPair
from keibridge.primitives.mirror import CascodeMirror, unit_order
from keibridge.primitives.resarray import ResArray

BENCHES = Path(__file__).resolve().parent
FINGER_CURRENT_UA = 5  # of each reference finger
UNIT_FINGERS = 2  # of each mirror unit
SHEET_OHMS = 2000  # res_xhigh_po at tt
DROP_V = 0.1  # across the measured resistor, centred on VDD/2
IDLE_V = 0.15  # above VDD/2, on both ports of every other resistor


def tag(spec):
    """diffpair_nfet_a and mirror_nfet_a both become nfet_a."""
    return spec.name.split("_", 1)[1]


def is_pfet(spec):
    polarity = spec.device.split("_")[0]
    if polarity not in ("nfet", "pfet"):
        raise ValueError(f"{spec.name}: no bench drives a {spec.device}")
    return polarity == "pfet"


def heading(kind, spec):
    words = tag(spec).upper().split("_")
    return f"* {words[0]} {kind} {' '.join(words[1:])}"


def reference_ua(spec):
    return unit_order(spec).count("R") * UNIT_FINGERS * FINGER_CURRENT_UA


# PAIR OFFSET

def pair_instance(spec):
    name = tag(spec)
    upper = name.upper()
    if is_pfet(spec):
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
            f".nodeset v({name}_da)=1 v({name}_db)=1 v({name}_ga)={{cm_p}} v({name}_s)={{cm_p+1.3}}",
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
        f".nodeset v({name}_da)={{vdd-1}} v({name}_db)={{vdd-1}} v({name}_ga)={{cm_n}} v({name}_s)={{cm_n-1.05}}",
    ]


def pair_check(spec):
    name = tag(spec)
    upper = name.upper()
    headroom = f"v(vdd) - v({name}_s)" if is_pfet(spec) else f"v({name}_s)"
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


def pair_deck(pairs):
    lines = [
        "Differential pair input offset",
        ".param vdd=3.3",
        ".param tail=10u",
        ".param sense=1e5",
        ".param cm_n={vdd/2} cm_p={vdd/2-0.3}",
        ".csparam tail={tail}",
        "",
        "* At the default reltol of 1e-3 a servoed gate has converged 0.8 mV off, so",
        "* the currents are solved to 1 ppm.",
        ".options reltol=1e-6",
        "",
        "* SUPPLIES",
        "VSUPPLY vdd 0 {vdd}",
        "",
        "* A pfet pair at VDD/2 leaves its tail 0.13 V at sf_cold, so it sits 0.3 V lower.",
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
        lines += ["", *pair_instance(spec)]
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
        lines += pair_check(spec)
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

def mirror_instance(spec):
    name = tag(spec)
    upper = name.upper()
    if is_pfet(spec):
        return [
            heading("MIRROR", spec),
            f"IREF_{upper} {name}_dr 0 {{reference_{name}}}",
            f"VDO_{upper} {name}_do drain_p 0",
            f"BSERVO_{upper} {name}_g 0 V = swing*(1 - tanh(sense*(v(drain_p) - v({name}_dr))/swing))",
            f"X{upper} {name}_dr {name}_do {name}_g cascode_p vdd vdd {spec.name}",
            f".nodeset v({name}_dr)={{vdd-drain}} v({name}_g)={{vdd-1.3}}",
        ]
    return [
        heading("MIRROR", spec),
        f"IREF_{upper} vdd {name}_dr {{reference_{name}}}",
        f"VDO_{upper} drain_n {name}_do 0",
        f"BSERVO_{upper} {name}_g 0 V = swing*(1 + tanh(sense*(v({name}_dr) - v(drain_n))/swing))",
        f"X{upper} {name}_dr {name}_do {name}_g cascode_n 0 0 {spec.name}",
        f".nodeset v({name}_dr)={{drain}} v({name}_g)=1.1",
    ]


def mirror_check(spec):
    name = tag(spec)
    upper = name.upper()
    drain = "drain_p" if is_pfet(spec) else "drain_n"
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


def mirror_deck(mirrors):
    lines = [
        "Cascode current mirror ratio",
        ".param vdd=3.3",
        ".param sense=1e3",
        ".param swing={vdd/2}",
        ".param drain=1.2",
        ".param cascode=1.9",
        "",
        "* The default reltol of 1e-3 leaves each current 0.1% uncertain, so the",
        "* currents are solved to 1 ppm.",
        ".options reltol=1e-6",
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
        "* beyond the rails. The nodesets spare ngspice the gmin stepping.",
    ]
    for spec in mirrors:
        lines += ["", *mirror_instance(spec)]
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
        lines += mirror_check(spec)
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


def array_deck(arrays):
    lines = [
        "Resistor array ratio",
        ".param vdd=3.3",
        f".param sheet={SHEET_OHMS}",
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
        "* terms of res_xhigh_po leave at most 0.003% in a ratio. The other resistors",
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


def decks(specs=None):
    specs = SWEEPS["sky130"] if specs is None else specs
    return {
        "pair_offset.sp": pair_deck(swept(specs, DiffPair)),
        "mirror_ratio.sp": mirror_deck(swept(specs, CascodeMirror)),
        "resarray_ratio.sp": array_deck(swept(specs, ResArray)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/write_benches.py")
    parser.add_argument("--out", type=Path, default=BENCHES)
    options = parser.parse_args(argv)
    for name, text in decks().items():
        (options.out / name).write_text(text)
        print(f"wrote {options.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
