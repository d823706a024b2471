import pytest

from asaprim import registry
from asaprim.checks import LayoutError
from asaprim.primitives.guard import GuardRingParams
from asaprim.primitives.mos import MosStackParams, mos_stack
from asaprim.sweep import POINTS, SWITCH_N
from tsense.comparator import ComparatorParams

PRIMITIVE_CLASSES = ("MosStackParams, PairParams, RingSampleParams, TristateParams, ResistorArrayParams, CapArrayParams, "
                     "LogicParams")


@pytest.mark.parametrize("params", [
    pytest.param(ComparatorParams(), id="comparator"),
    pytest.param(GuardRingParams("p", (0, 0, 1, 1)), id="guard ring"),
    pytest.param(SWITCH_N.name, id="a cell name"),
])
def test_draw_refuses_what_is_not_a_primitive(params):
    with pytest.raises(LayoutError, match=rf"^\w+ is not the parameter class of a primitive; "
                                          rf"the primitives: {PRIMITIVE_CLASSES}$"):
        registry.draw(params)


def ports_reversed(params):
    cell = mos_stack(params)
    cell.ports.reverse()
    return cell


def port_left_out(params):
    cell = mos_stack(params)
    cell.ports.pop()
    return cell


def renamed(params):
    cell = mos_stack(params)
    cell.name = "stack_other"
    return cell


@pytest.mark.parametrize("draw", [ports_reversed, port_left_out, renamed])
def test_draw_holds_the_cell_to_its_parameters(monkeypatch, draw):
    primitives = [registry.Primitive("stack", MosStackParams, draw) if primitive.params is MosStackParams
                  else primitive for primitive in registry.PRIMITIVES]
    monkeypatch.setattr(registry, "PRIMITIVES", primitives)
    with pytest.raises(LayoutError, match=rf"^{SWITCH_N.name}: the drawn cell .* has ports .*, "
                                          rf"its parameters give \['D', 'G', 'S', 'B'\]"):
        registry.draw(SWITCH_N)


def test_sweep_names_are_distinct():
    assert len({point.name for point in POINTS}) == len(POINTS)


@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.name)
def test_sweep_point_draws_with_its_name_and_ports(point):
    cell = registry.draw(point)
    assert cell.name == point.name
    assert cell.port_names == point.ports()
    assert sorted(label.text for label in cell.layout.labels if label.port) == sorted(point.ports())
