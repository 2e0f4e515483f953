"""Types out trimref.spice: `python3 cells/sky130/trimref.py > cells/sky130/trimref.spice`."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from typeout import subcircuit  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
UNIT_LENGTH = 20.005  # the unit of Rf in the gain array
PORTS = "VDD VSS IOUT"

# Finger sizes in um, W and L
CORE_P = (20, 2)
MIRROR_N = (2, 8)
CASCODE_P = (10, 1)
CASCODE_N = (4, 1)
CTAT_N = (20, 2)
FOLLOWER_N = (4, 1)
CTAT_P = (4, 4)
SELF_CASCODE_P = (1, 6)
SELF_CASCODE_N = (1, 10)
START_PULL_UP = (0.42, 20)
START_N = (1, 4)
PULL_UP_STEPS = 10  # in series, about 0.15 uA at tt
LOOP_CAPACITOR = (10, 10)

# Unit counts of the resistors
PTAT_UNITS = 5
CTAT_UNITS = 28

# name, device, drain, gate, source, body, (W, L), fingers
DEVICES = [
    # PTAT CORE, 1:8 with the wells on the sources
    # MP1 and MPC are cascoded as their output copies are, so that each copy sits at its
    # diode's source-drain voltage. With bare diodes the copies ran at 0.27 and 0.24 V against
    # 0.90 and 1.10 V, and IOUT was 6.6% below the sum of the diode currents.
    ("MP1", PFET, "p1m", "pg", "VDD", "VDD", CORE_P, 4),
    ("MP1C", PFET, "pg", "pcas", "p1m", "VDD", CASCODE_P, 2),
    ("MP2", PFET, "p2m", "pg", "rp", "rp", CORE_P, 32),
    ("MP2C", PFET, "nb", "pcas", "p2m", "VDD", CASCODE_P, 2),
    ("MN2", NFET, "nb", "nb", "VSS", "VSS", MIRROR_N, 2),
    ("MN1", NFET, "n1m", "nb", "VSS", "VSS", MIRROR_N, 2),
    ("MN1C", NFET, "pg", "ncas", "n1m", "VSS", CASCODE_N, 2),

    # START-UP
    # Each pull-up step sits in its own well on its source. With the wells on VDD the inner
    # nodes of the chain are held only by junction leakage while the supply is below a volt,
    # and at ss and 125 C the 10 ms ramp then took about 24 Newton iterations a time point.
    *[(f"MS3_{step}", PFET, f"st_{step + 1}" if step < PULL_UP_STEPS - 1 else "st", "VSS",
       f"st_{step}" if step else "VDD", f"st_{step}" if step else "VDD", START_PULL_UP, 1)
      for step in range(PULL_UP_STEPS)],
    ("MS2", NFET, "st", "nb", "VSS", "VSS", MIRROR_N, 8),
    # MSD takes the pull-up current while the loop is off, so MS1 and MS4 mirror half of that
    # current and no more. A bare st node rose to the supply and MS1 then kicked the output to
    # 9 times its value; with MSD of one finger the output still overshot by 10.3% at fs_hot
    # and -40 C, because MS1 went on pulling pg until MS2 released st.
    ("MSD", NFET, "st", "st", "VSS", "VSS", START_N, 2),
    ("MS1", NFET, "pg", "st", "VSS", "VSS", START_N, 1),
    # pcas comes from the PTAT current, so it holds MP2C off until the loop runs
    ("MS4", NFET, "pcas", "st", "VSS", "VSS", START_N, 1),

    # CASCODE BIAS
    ("MN3", NFET, "pcas", "nb", "VSS", "VSS", MIRROR_N, 2),
    ("MP3", PFET, "pcas", "pcas", "sc_pcas", "VDD", CASCODE_P, 1),
    ("MP4", PFET, "sc_pcas", "pcas", "VDD", "VDD", SELF_CASCODE_P, 1),
    ("MP5", PFET, "p5m", "pg", "VDD", "VDD", CORE_P, 4),
    ("MP5C", PFET, "ncas", "pcas", "p5m", "VDD", CASCODE_P, 2),
    ("MN4", NFET, "ncas", "ncas", "sc_ncas", "VSS", CASCODE_N, 1),
    ("MN5", NFET, "sc_ncas", "ncas", "VSS", "VSS", SELF_CASCODE_N, 1),

    # CTAT CORE, Vgs of MNC1 across RC
    ("MP6", PFET, "p6m", "pg", "VDD", "VDD", CORE_P, 4),
    ("MP6C", PFET, "cd", "pcas", "p6m", "VDD", CASCODE_P, 2),
    ("MNC1", NFET, "cd", "cg", "VSS", "VSS", CTAT_N, 2),
    ("MNC2", NFET, "cm", "cd", "cg", "VSS", FOLLOWER_N, 2),
    ("MPC", PFET, "pcm", "cm", "VDD", "VDD", CTAT_P, 2),
    ("MPCC", PFET, "cm", "pcas", "pcm", "VDD", CASCODE_P, 2),
    ("MCC", NFET, "VSS", "cd", "VSS", "VSS", LOOP_CAPACITOR, 1),

    # OUTPUT
    ("MPOP", PFET, "pop", "pg", "VDD", "VDD", CORE_P, 4),
    ("MPOPC", PFET, "IOUT", "pcas", "pop", "VDD", CASCODE_P, 2),
    ("MPOC", PFET, "poc", "cm", "VDD", "VDD", CTAT_P, 2),
    ("MPOCC", PFET, "IOUT", "pcas", "poc", "VDD", CASCODE_P, 2),
]

# name, first node, second node, units; every unit's body is on VSS
RESISTORS = [
    ("RP", "VDD", "rp", PTAT_UNITS),
    ("RC", "cg", "VSS", CTAT_UNITS),
]


def netlist():
    return subcircuit("trimref", PORTS, DEVICES, RESISTORS, RESISTOR, UNIT_LENGTH)

if __name__ == "__main__":
    sys.stdout.write(netlist())
