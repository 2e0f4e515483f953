from dataclasses import dataclass, field


# Magic's GDS output grows the select implant 0.125 um and the HV marker and
# HV N tip implant 0.185 um past the diffusion; we draw the same margins.
IMPLANT_ENCLOSURE = 0.125
HV_MARKER_ENCLOSURE = 0.185
SELECT_IMPLANTS = {"nsdm", "psdm"}
TIP_IMPLANTS = {"hvntm"}


@dataclass
class Drawn:
    """Shapes one generator placed, by layer, for spacing and enclosure by the level above."""
    boxes: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)

    def add(self, layer, box):
        self.boxes.setdefault(layer, []).append(box)
        return box

    def extent(self, layer):
        boxes = self.boxes.get(layer, [])
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def merge(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        self.ports.update(other.ports)


@dataclass(frozen=True)
class MosSize:
    device: str
    w: float
    l: float
    fingers: int = 1


def column_pitch(tech, l):
    return l + tech.rule("licon_width") + 2 * tech.rule("licon_gate_space")
