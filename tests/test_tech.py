"""Every rule value the primitives draw to is the one the kit's Magic tech file gives."""

import re

import pytest

from asaprim import tech


@pytest.fixture(scope="module")
def techfile():
    return tech.magic_techfile().read_text()


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_matches_techfile(techfile, name):
    value, label = tech.RULES[name]
    # a rule line carries its value in internal units of 1 nm, or 1 nm2 for an area, before its message
    # with the rule name
    pattern = re.compile(r"(?<=\s)(\d+)\s+(?:\w+\s+)*\\?\s*\"[^\"]*\(" + re.escape(label) + r"\)\"", re.S)
    found = [int(match.group(1)) for match in pattern.finditer(techfile)]
    assert found, f"rule {label} is not in the tech file"
    scale = 1e6 if name.endswith("_area") else 1e3
    assert round(value * scale) in found, f"{name}: {value} um, tech file gives {found} nm for {label}"


def test_device_layer_types_exist(techfile):
    types = techfile.split("\ntypes\n", 1)[1].split("\nend\n", 1)[0]
    for layer in list(tech.DEVICE_TYPES.values()) + ["ndiff", "pdiff", "ndc", "pdc", "psd", "nsd", "psc", "nsc"]:
        assert re.search(rf"[ ,]{layer}[,\s]", types), layer


def test_snap():
    assert tech.snap(0.1234) == 0.125
    assert tech.snap(0.42) == 0.42
