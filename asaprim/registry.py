"""The library's primitives, one entry each: its kind, its parameter class and its draw function.

A parameter class is a frozen dataclass with check() that refuses a bad value before anything is drawn, a name
that is the cell's name, and ports(), the subcircuit's port order. A draw function takes the parameters and
returns an asaprim.cell.Cell with those ports. A new primitive is a module with the two, one entry here and
its points in asaprim.sweep."""

from dataclasses import dataclass

from .checks import LayoutError
from .primitives.capacitor import CapArrayParams, capacitor_array
from .primitives.guard import RingSampleParams, ring_sample
from .primitives.logic import LogicParams, logic_block
from .primitives.mos import MosStackParams, PairParams, cc_pair, mos_stack
from .primitives.resistor import ResistorArrayParams, resistor_array
from .primitives.switch import TristateParams, tristate_switch


@dataclass(frozen=True)
class Primitive:
    kind: str
    params: type
    draw: object


PRIMITIVES = [
    Primitive("stack", MosStackParams, mos_stack),
    Primitive("pair", PairParams, cc_pair),
    Primitive("ring", RingSampleParams, ring_sample),
    Primitive("tristate", TristateParams, tristate_switch),
    Primitive("resarray", ResistorArrayParams, resistor_array),
    Primitive("caparray", CapArrayParams, capacitor_array),
    Primitive("logic", LogicParams, logic_block),
]


def primitive_of(params):
    for primitive in PRIMITIVES:
        if type(params) is primitive.params:
            return primitive
    raise LayoutError(f"{type(params).__name__} is not the parameter class of a primitive; the primitives: "
                      f"{', '.join(primitive.params.__name__ for primitive in PRIMITIVES)}")


def draw(params):
    """The cell of one primitive point, checked before it is drawn and held to its own name and ports after."""
    primitive = primitive_of(params)
    params.check()
    cell = primitive.draw(params)
    if cell.name != params.name or cell.port_names != params.ports():
        raise LayoutError(f"{params.name}: the drawn cell {cell.name} has ports {cell.port_names}, "
                          f"its parameters give {params.ports()}")
    return cell
