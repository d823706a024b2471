import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ring_cases  # noqa: E402
import shield_cases  # noqa: E402

SAYS = "no closed p+ ring on VSS"
SHIELD_SAYS = "bottom plate without a metal2 shield on VSS"


def layout_check(gds, cell="comparator", *options, root=ROOT):
    result = subprocess.run([sys.executable, "-m", "asaprim.layout_check", *options, str(gds), cell],
                            cwd=root, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def drawn_gds(tmp_path_factory):
    return ring_cases.write("drawn", tmp_path_factory.mktemp("drawn"))


def test_drawn_comparator_passes(drawn_gds):
    status, output = layout_check(drawn_gds)
    assert status == 0, output
    enclosed, total = re.search(r"on net VSS encloses (\d+) of (\d+) devices", output).groups()
    assert enclosed == total
    assert output.splitlines()[-1].startswith("LAYOUT CHECK PASS")


@pytest.mark.parametrize("variant, finding", [
    ("deleted", r"closed p\+ rings: 0"),
    ("broken", r"p\+ tap at .* on net VSS is open, not a ring"),
    ("partial", r"on net VSS encloses [1-9]\d* of \d+ devices"),
])
def test_damaged_ring_fails(tmp_path, variant, finding):
    status, output = layout_check(ring_cases.write(variant, tmp_path))
    assert status == 1, output
    assert re.search(finding, output) and SAYS in output
    assert output.splitlines()[-1].startswith("LAYOUT CHECK FAIL")


@pytest.mark.parametrize("options", [(), ("--shield",)])
def test_missing_file_fails(tmp_path, options):
    status, output = layout_check(tmp_path / "absent.gds", "comparator", *options)
    assert status == 2
    assert "LAYOUT CHECK ERROR: no such layout file" in output


def test_missing_cell_fails(drawn_gds):
    status, output = layout_check(drawn_gds, "no_such_cell")
    assert status == 2
    assert "has no cell no_such_cell" in output


# SMALL CELLS
def small_check(tmp_path, **options):
    gds = ring_cases.small_cell(tmp_path / "guarded.gds", **options)
    return layout_check(gds, ring_cases.SMALL)


@pytest.mark.parametrize("rings", [(("VSS",),), (("VSS", "VSS"),), (("VSS",), ("VDD",)), (("VDD",), ("VSS",)),
                                   ((), ("VSS",)), (("VSS",), ())])
def test_small_cell_in_a_ring_on_vss_passes(tmp_path, rings):
    status, output = small_check(tmp_path, rings=rings)
    assert status == 0, output
    assert output.splitlines()[-1] == "LAYOUT CHECK PASS: all 1 devices of guarded lie in a closed p+ ring on VSS"


@pytest.mark.parametrize("rings, net", [
    ((("VDD",),), "VDD"),
    (((),), "unlabelled"),
    ((("VSS", "VDD"),), "VDD,VSS"),
    ((("VDD",), ()), "VDD, unlabelled"),
    (((), ("VDD",)), "VDD, unlabelled"),
])
def test_small_cell_in_a_ring_off_vss_fails(tmp_path, rings, net):
    status, output = small_check(tmp_path, rings=rings)
    assert status == 1, output
    assert f"device at (0.000, 0.000) um: no closed p+ ring on VSS (its ring is on {net})" in output
    assert output.splitlines()[-1] == "LAYOUT CHECK FAIL: 1 of 1 devices of guarded have no closed p+ ring on VSS"


def test_small_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    status, output = small_check(tmp_path, gap=5)
    assert status == 1, output
    assert "closed p+ rings: 0" in output and "on net VSS is open, not a ring" in output


def test_small_ring_under_nwell_fails(tmp_path):
    status, output = small_check(tmp_path, nwell=True)
    assert status == 1, output
    assert "p+ tap shapes after merging: 0" in output


def test_gate_outside_the_ring_fails(tmp_path):
    status, output = small_check(tmp_path, outside=True)
    assert status == 1, output
    assert "on net VSS encloses 1 of 2 devices" in output
    assert "device at (5.000, 0.000) um: no closed p+ ring on VSS\n" in output


def test_cell_with_no_device_fails(tmp_path):
    status, output = small_check(tmp_path, device=False)
    assert status == 2, output
    assert "LAYOUT CHECK ERROR: cell guarded has no device" in output


@pytest.mark.parametrize("options", [(), ("--shield",)])
@pytest.mark.parametrize("name, content", [
    ("empty.gds", b""),
    ("text.gds", b"not a layout\n"),
    ("short.gds", b"\x00\x06"),
])
def test_file_that_is_not_gds_fails(tmp_path, name, content, options):
    path = tmp_path / name
    path.write_bytes(content)
    status, output = layout_check(path, ring_cases.SMALL, *options)
    assert status == 2, output
    assert f"LAYOUT CHECK ERROR: {path} is not a GDS file" in output


def test_oasis_file_fails(tmp_path):
    oasis = ring_cases.small_cell(tmp_path / "guarded.oas", file_format="OASIS")
    status, output = layout_check(oasis, ring_cases.SMALL)
    assert status == 2, output
    assert "is not a GDS file" in output


def test_truncated_gds_fails(tmp_path):
    whole = ring_cases.small_cell(tmp_path / "guarded.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    status, output = layout_check(path, ring_cases.SMALL)
    assert status == 2, output
    assert "LAYOUT CHECK ERROR: cannot read" in output


# SHIELD UNDER THE BOTTOM PLATES
def shield_check(gds, cell, root=ROOT):
    return layout_check(gds, cell, "--shield", root=root)


def verdict(output, cell):
    """The failing and total plate counts of the last line, which must be a FAIL."""
    last = output.splitlines()[-1]
    found = re.fullmatch(rf"LAYOUT CHECK FAIL: (\d+) of (\d+) bottom plates of {cell} do not lie wholly over "
                         r"a metal2 shield on VSS", last)
    assert found, last
    return int(found.group(1)), int(found.group(2))


@pytest.fixture(scope="module")
def units():
    return len(shield_cases.drawn_cell().layout.layer_boxes("mimcap"))


@pytest.fixture(scope="module")
def drawn_array(tmp_path_factory):
    return shield_cases.write("drawn", tmp_path_factory.mktemp("array"))


def test_drawn_array_passes(drawn_array, units):
    gds, cell = drawn_array
    status, output = shield_check(gds, cell)
    assert status == 0, output
    assert f"MIMs (capm 89/44): {units}" in output
    assert output.splitlines()[-1] == (f"LAYOUT CHECK PASS: all {units} bottom plates of {cell} "
                                       f"lie over a metal2 shield on VSS")


@pytest.mark.parametrize("variant, metal", [
    ("deleted", "no metal2 there"),
    ("relabelled", f"metal2 there on net {shield_cases.OTHER_NET}"),
    ("floating", "metal2 there on net unlabelled"),
])
def test_array_without_a_shield_on_vss_fails(tmp_path, units, variant, metal):
    gds, cell = shield_cases.write(variant, tmp_path)
    status, output = shield_check(gds, cell)
    assert status == 1, output
    assert verdict(output, cell) == (units, units)
    assert re.search(rf"{SHIELD_SAYS} \(([\d.]+) of \1 um2 bare, {metal}\)", output), output


def test_array_with_a_hole_under_one_plate_fails(tmp_path, units):
    gds, cell = shield_cases.write("holed", tmp_path)
    status, output = shield_check(gds, cell)
    assert status == 1, output
    assert verdict(output, cell) == (1, units)
    assert len(re.findall(rf"{SHIELD_SAYS} \(([\d.]+) of \1 um2 bare, no metal2 there\)", output)) == 1, output


def test_missing_cell_fails_the_shield_check(drawn_array):
    gds, _ = drawn_array
    status, output = shield_check(gds, "no_such_cell")
    assert status == 2, output
    assert "LAYOUT CHECK ERROR:" in output and "has no cell no_such_cell" in output


def test_cell_with_no_mim_fails(tmp_path):
    status, output = shield_check(ring_cases.small_cell(tmp_path / "guarded.gds"), ring_cases.SMALL)
    assert status == 2, output
    assert "LAYOUT CHECK ERROR: cell guarded has no MIM" in output


# SMALL SHIELDED CELLS
def small_shield(tmp_path, **options):
    gds = shield_cases.small_cell(tmp_path / "shielded.gds", **options)
    return shield_check(gds, shield_cases.SMALL)


SMALL_PASS = "LAYOUT CHECK PASS: all 1 bottom plates of shielded lie over a metal2 shield on VSS"
SMALL_FAIL = "LAYOUT CHECK FAIL: 1 of 1 bottom plates of shielded do not lie wholly over a metal2 shield on VSS"


@pytest.mark.parametrize("options", [
    {},
    {"label_layer": "met2"},
    {"tie": "metal1"},
    {"halves": ("VSS", "VSS")},
])
def test_small_plate_over_a_shield_on_vss_passes(tmp_path, options):
    status, output = small_shield(tmp_path, **options)
    assert status == 0, output
    assert output.splitlines()[-1] == SMALL_PASS


@pytest.mark.parametrize("options, bare, metal", [
    ({"short": 5}, "0.006", "no metal2 there"),
    ({"short": 140}, "0.179", "no metal2 there"),
    ({"label": "VDD"}, "1.638", "metal2 there on net VDD"),
    ({"tie": "metal1", "label": "VDD"}, "1.638", "metal2 there on net VDD"),
    ({"tie": "strip"}, "1.638", "metal2 there on net unlabelled"),
    ({"halves": ("VSS", "VDD"), "gap": 140}, "0.909", "metal2 there on net VDD"),
    ({"halves": ("VSS", "VDD")}, "1.638", "metal2 there on net VDD,VSS"),
    ({"halves": ("VSS", "VSS"), "gap": 140}, "0.179", "no metal2 there"),
])
def test_small_plate_off_a_shield_on_vss_fails(tmp_path, options, bare, metal):
    status, output = small_shield(tmp_path, **options)
    assert status == 1, output
    assert f"MIM at (0.000, 0.000) um: {SHIELD_SAYS} ({bare} of 1.638 um2 bare, {metal})" in output
    assert output.splitlines()[-1] == SMALL_FAIL


def test_small_mim_with_nothing_else_fails(tmp_path):
    status, output = small_shield(tmp_path, alone=True)
    assert status == 1, output
    assert f"MIM at (0.000, 0.000) um: {SHIELD_SAYS} (1.000 of 1.000 um2 bare, no metal2 there)" in output
    assert output.splitlines()[-1] == SMALL_FAIL


def test_small_cell_with_no_mim_fails(tmp_path):
    status, output = small_shield(tmp_path, capm=False)
    assert status == 2, output
    assert "LAYOUT CHECK ERROR: cell shielded has no MIM (no capm 89/44)" in output


# FAULT
def test_deleted_dac_shield_fault(tmp_path, units):
    """The fault patch applied to a copy: the shield check fails every plate, the ring check is as before."""
    copy = tmp_path / "copy"
    for folder in ("asaprim", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = copy / "tests" / "faults" / "deleted_dac_shield.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    environment = dict(os.environ, PYTHONPATH=str(copy))
    drawn = subprocess.run([sys.executable, "tests/cases/shield_cases.py", str(tmp_path / "gds"), "drawn"],
                           cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    gds, cell = drawn.stdout.split()
    status, output = shield_check(gds, cell, root=copy)
    assert status == 1, output
    assert SHIELD_SAYS in output
    assert verdict(output, cell) == (units, units)

    guarded = ring_cases.small_cell(tmp_path / "guarded.gds")
    status, output = layout_check(guarded, ring_cases.SMALL, root=copy)
    assert status == 0, output
    assert output.splitlines()[-1] == "LAYOUT CHECK PASS: all 1 devices of guarded lie in a closed p+ ring on VSS"
