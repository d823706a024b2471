import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ring_cases  # noqa: E402

SAYS = "no closed p+ ring on VSS"


def layout_check(gds, cell="comparator"):
    result = subprocess.run([sys.executable, "-m", "asaprim.layout_check", str(gds), cell],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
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


def test_missing_file_fails(tmp_path):
    status, output = layout_check(tmp_path / "absent.gds")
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


@pytest.mark.parametrize("name, content", [
    ("empty.gds", b""),
    ("text.gds", b"not a layout\n"),
    ("short.gds", b"\x00\x06"),
])
def test_file_that_is_not_gds_fails(tmp_path, name, content):
    path = tmp_path / name
    path.write_bytes(content)
    status, output = layout_check(path, ring_cases.SMALL)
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
