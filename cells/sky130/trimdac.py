"""Types out trimdac.spice: `python3 cells/sky130/trimdac.py > cells/sky130/trimdac.spice`."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from typeout import subcircuit  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
UNIT_LENGTH = 20.005  # the trim reference's resistor unit
PORTS = "VDD VSS IREF JA JB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5"
BITS = 6

# Finger sizes in um, W and L
UNIT = (0.5, 20)  # longest single bin of the kit, about 28 nA
CASCODE = (0.5, 2)
SWITCH = (1, 1)
INVERTER_N = (1, 1)
INVERTER_P = (1, 1)

# IREF over the unit current
MIRROR_UNITS = 24

# The trim reference's current through RB sets the drain of the units; with I x R of the
# reference flat, the drop is about 0.34 V at every corner and temperature.
BIAS_UNITS = 8

# name, device, drain, gate, source, body, (W, L), fingers
DEVICES = [
    # MIRROR
    ("MD", NFET, "dm", "ng", "VSS", "VSS", UNIT, MIRROR_UNITS),
    ("MDC", NFET, "ng", "IREF", "dm", "VSS", CASCODE, MIRROR_UNITS),
]
for bit in range(BITS):
    DEVICES += [
        # BIT
        (f"MU{bit}", NFET, f"m{bit}", "ng", "VSS", "VSS", UNIT, 2**bit),
        (f"MC{bit}", NFET, f"c{bit}", "IREF", f"m{bit}", "VSS", CASCODE, 2**bit),
        (f"MSA{bit}", NFET, "JA", f"a{bit}", f"c{bit}", "VSS", SWITCH, 1),
        (f"MSB{bit}", NFET, "JB", f"b{bit}", f"c{bit}", "VSS", SWITCH, 1),

        # INPUT INVERTERS, b low and a high with the bit set
        (f"MPB{bit}", PFET, f"b{bit}", f"TRIM{bit}", "VDD", "VDD", INVERTER_P, 1),
        (f"MNB{bit}", NFET, f"b{bit}", f"TRIM{bit}", "VSS", "VSS", INVERTER_N, 1),
        (f"MPA{bit}", PFET, f"a{bit}", f"b{bit}", "VDD", "VDD", INVERTER_P, 1),
        (f"MNA{bit}", NFET, f"a{bit}", f"b{bit}", "VSS", "VSS", INVERTER_N, 1),
    ]

# name, first node, second node, units; every unit's body is on VSS
RESISTORS = [
    ("RB", "IREF", "ng", BIAS_UNITS),
]


def netlist():
    return subcircuit("trimdac", PORTS, DEVICES, RESISTORS, RESISTOR, UNIT_LENGTH)

if __name__ == "__main__":
    sys.stdout.write(netlist())
