from dataclasses import dataclass, field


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
    return l + tech.rule("contact_width") + 2 * tech.rule("contact_gate_space")
