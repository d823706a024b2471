"""Layouts held as boxes on Magic layer types, written out as Magic Tcl."""

from dataclasses import dataclass, field
from pathlib import Path
import subprocess

from . import tech

GRID_NM = round(tech.GRID * 1000)


def nm(value):
    """A length in um as an integer count of nanometres on the 5 nm grid."""
    count = round(value * 1000)
    if count % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return count


def snap(value):
    """A length in nm rounded down to the 5 nm manufacturing grid."""
    return value - value % GRID_NM


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @classmethod
    def um(cls, x0, y0, x1, y1):
        return cls(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def mirrored_y(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def tcl(self):
        """The box in Magic internal units of 5 nm."""
        return " ".join(str(v // 5) for v in (self.x0, self.y0, self.x1, self.y1))


def union(boxes):
    """The bounding box of one or more boxes."""
    boxes = list(boxes)
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total


@dataclass
class Label:
    text: str
    layer: str
    box: Box
    port: bool = False


@dataclass
class Instance:
    cell: "Layout"
    name: str
    dx: int
    dy: int


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    # DRAWING
    def paint(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, box))
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.paint(layer, Box.um(x0, y0, x1, y1))

    def label(self, text, layer, box, port=False):
        if layer not in tech.METALS[1:] and port:
            raise ValueError(f"{self.name}: port {text} must be labelled on metal, not {layer}")
        self.labels.append(Label(text, layer, box, port))

    def via(self, lower, upper, x, y):
        """One contact from layer lower to layer upper, centred on (x, y) in nm, with its metal enclosures."""
        layers = tech.METALS
        low, high = layers.index(lower), layers.index(upper)
        for index in range(low, high):
            self._single_via(layers[index], layers[index + 1], x, y)

    def _single_via(self, lower, upper, x, y):
        kind = tech.VIAS[(lower, upper)]
        size = nm(tech.rule(kind if kind != "mcon" else "mcon"))
        cut = Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
        if kind == "mcon":
            self.paint("locali", Box(cut.x0, cut.y0 - nm(0.08), cut.x1, cut.y1 + nm(0.08)))
            self.paint("metal1", Box(cut.x0 - nm(0.03), cut.y0 - nm(0.06), cut.x1 + nm(0.03), cut.y1 + nm(0.06)))
        elif kind == "via1":
            self.paint("metal1", Box(cut.x0, cut.y0 - nm(0.03), cut.x1, cut.y1 + nm(0.03)))
            self.paint("metal2", Box(cut.x0, cut.y0 - nm(0.03), cut.x1, cut.y1 + nm(0.03)))
        elif kind == "via2":
            self.paint("metal2", Box(cut.x0, cut.y0 - nm(0.045), cut.x1, cut.y1 + nm(0.045)))
            self.paint("metal3", cut.grown(nm(0.025)))
        elif kind == "via3":
            self.paint("metal3", cut)
            self.paint("metal4", cut.grown(nm(tech.rule("m4_enc_via3"))))
        else:
            raise ValueError(f"no via from {lower} to {upper}")
        self.paint(kind, cut)

    def place(self, other, dx=0, dy=0, mirror_x=False, labels=False):
        """Copy another layout's boxes into this one, flat, moved by (dx, dy) nm."""
        for layer, box in other.shapes:
            box = box.mirrored_x() if mirror_x else box
            self.shapes.append((layer, box.moved(dx, dy)))
        for instance in other.instances:
            if mirror_x:
                raise ValueError("a mirrored copy of a layout with subcells is not supported")
            self.instances.append(Instance(instance.cell, instance.name, instance.dx + dx, instance.dy + dy))
        if labels:
            for label in other.labels:
                box = label.box.mirrored_x() if mirror_x else label.box
                self.labels.append(Label(label.text, label.layer, box.moved(dx, dy), label.port))

    def instance(self, cell, name, dx=0, dy=0):
        """Place another layout as a Magic subcell."""
        self.instances.append(Instance(cell, name, dx, dy))

    # QUERIES
    def bbox(self, layers=None):
        boxes = [box for layer, box in self.shapes if layers is None or layer in layers]
        for instance in self.instances:
            boxes.append(instance.cell.bbox().moved(instance.dx, instance.dy))
        if not boxes:
            raise ValueError(f"{self.name} has nothing drawn")
        return union(boxes)

    def layer_boxes(self, layer):
        return [box for kind, box in self.shapes if kind == layer]

    # TCL
    def tcl_body(self):
        # a .mag left by an earlier run would be loaded and painted over
        lines = [f"file delete -force {self.name}.mag", f"load {self.name} -silent", "box values 0 0 0 0"]
        for layer, box in self.shapes:
            lines.append(f"box values {box.tcl()}")
            lines.append(f"paint {layer}")
        for instance in self.instances:
            lines.append(f"box values {instance.dx // 5} {instance.dy // 5} {instance.dx // 5} {instance.dy // 5}")
            lines.append(f"getcell {instance.cell.name}")
            lines.append(f"identify {instance.name}")
            lines.append(f"select clear")
        order = 1
        for label in self.labels:
            lines.append(f"box values {label.box.tcl()}")
            lines.append(f"label {label.text} FreeSans 0.1 0 0 0 c {label.layer}")
            if label.port:
                lines.append(f"port make {order}")
                order += 1
        lines.append("select clear")
        lines.append(f"save {self.name}")
        return lines

    def subcells(self):
        found = {}
        for instance in self.instances:
            for cell in instance.cell.subcells():
                found[cell.name] = cell
            found[instance.cell.name] = instance.cell
        return list(found.values())

    def tcl(self, gds=None):
        """A Magic batch script that draws this layout and its subcells, saves each .mag and writes the GDS."""
        lines = ["drc off", "snap internal"]
        for cell in self.subcells():
            lines += cell.tcl_body()
        lines += self.tcl_body()
        if gds:
            lines.append(f"load {self.name}")
            lines.append(f"gds write {gds}")
        lines.append(f'puts "{DONE}"')
        lines.append("quit -noprompt")
        return "\n".join(lines) + "\n"


DONE = "asaprim: script done"


def run_magic(script_path, cwd, log_path=None, require_done=True):
    """Run one Magic batch script in cwd; a non-zero exit or a Tcl error fails."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magic_rcfile()), str(Path(script_path).resolve())]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if log_path:
        Path(log_path).write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed on {script_path}:\n{output[-2000:]}")
    for line in output.splitlines():
        if line.startswith("Error") or "invalid command name" in line or "Unrecognized layer" in line:
            raise RuntimeError(f"magic reported an error on {script_path}: {line}")
    if DONE not in output and require_done:
        raise RuntimeError(f"magic stopped before the end of {script_path}:\n{output[-2000:]}")
    return output
