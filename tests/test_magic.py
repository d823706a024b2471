import tomllib
from pathlib import Path

import pytest

from asaprim.magic import Box, Layout, nm, run_magic
from asaprim.sweep import primitive_cells

ROOT = Path(__file__).resolve().parent.parent


def test_lengths_stay_on_the_grid():
    assert nm(0.415) == 415
    with pytest.raises(ValueError, match="grid"):
        nm(0.4123)


def test_tcl_paints_labels_and_makes_ports():
    layout = Layout("demo")
    layout.rect("metal1", 0, 0, 1, 0.3)
    layout.label("A", "metal1", Box.um(0, 0, 1, 0.3), port=True)
    tcl = layout.tcl(gds="demo.gds")
    assert "box values 0 0 200 60\npaint metal1" in tcl
    assert "label A FreeSans 0.1 0 0 0 c metal1\nport make 1" in tcl
    assert tcl.index("save demo") < tcl.index("gds write demo.gds")


def test_port_on_a_lower_layer_is_refused():
    with pytest.raises(ValueError, match="on metal"):
        Layout("demo").label("A", "locali", Box.um(0, 0, 1, 1), port=True)


def test_via_stack_encloses_each_cut():
    layout = Layout("demo")
    layout.via("locali", "metal3", 1000, 1000)
    for cut, lower, upper in (("mcon", "locali", "metal1"), ("via1", "metal1", "metal2"), ("via2", "metal2", "metal3")):
        [box] = layout.layer_boxes(cut)
        assert any(other.contains(box) for other in layout.layer_boxes(lower))
        assert any(other.contains(box) for other in layout.layer_boxes(upper))


def test_subcell_instances_come_first():
    child = Layout("child")
    child.rect("metal1", 0, 0, 1, 1)
    parent = Layout("parent")
    parent.instance(child, "x1", 2000, 0)
    tcl = parent.tcl()
    assert tcl.index("save child") < tcl.index("getcell child") < tcl.index("save parent")
    assert parent.bbox() == Box(2000, 0, 3000, 1000)


def test_mirrored_copy():
    child = Layout("child")
    child.rect("metal1", 0, 0, 1, 1)
    parent = Layout("parent")
    parent.place(child, 5000, 0, mirror_x=True)
    assert parent.layer_boxes("metal1") == [Box(4000, 0, 5000, 1000)]


def test_magic_writes_a_gds(tmp_path):
    layout = Layout("wire")
    layout.rect("metal1", 0, 0, 2, 0.3)
    layout.label("A", "metal1", Box.um(0, 0, 2, 0.3), port=True)
    script = tmp_path / "wire.tcl"
    script.write_text(layout.tcl(gds="wire.gds"))
    run_magic(script, tmp_path)
    assert (tmp_path / "wire.gds").stat().st_size > 0


def test_magic_error_fails(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("load bad\nbox values 0 0 10 10\npaint nokitlayer\nquit -noprompt\n")
    with pytest.raises(RuntimeError):
        run_magic(script, tmp_path)


def test_primitive_configuration_lists_the_sweep():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in primitive_cells()]
