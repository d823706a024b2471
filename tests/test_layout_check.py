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
