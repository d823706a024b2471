"""A cell: its ports, its netlist and its layout, made from one parameter object."""

from dataclasses import dataclass, field
from pathlib import Path

from .magic import Layout, run_magic
from .render import render


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    layout: Layout
    params: object = None
    notes: list = field(default_factory=list)
    schematic: str = None        # a netlist of its own template, where the cell has one

    def netlist(self):
        if self.schematic is not None:
            return self.schematic
        return render("subckt.spice.j2", cell=self)

    def write(self, folder):
        """Write NAME.spice and NAME.tcl into folder; the Tcl writes NAME.gds there when Magic runs it."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{self.name}.spice").write_text(self.netlist())
        (folder / f"{self.name}.tcl").write_text(self.layout.tcl(gds=f"{self.name}.gds"))
        return folder / f"{self.name}.tcl"

    def build(self, folder):
        script = self.write(folder)
        run_magic(script, folder, log_path=Path(folder) / f"{self.name}.magic.log")
        return Path(folder) / f"{self.name}.gds"
