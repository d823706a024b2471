import ast
from pathlib import Path

import jinja2
import pytest

from asaprim.render import render

ROOT = Path(__file__).resolve().parent.parent
SENSOR_TEMPLATES = sorted(path.name for folder in (ROOT / "tsense" / "templates", ROOT / "benches")
                          for path in folder.glob("*.j2"))


def imported(path):
    modules = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            modules += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            modules.append(node.module)
    return modules


def test_library_does_not_import_the_sensor():
    sources = sorted((ROOT / "asaprim").rglob("*.py"))
    assert sources
    offenders = [f"{path.relative_to(ROOT)}: {module}" for path in sources for module in imported(path)
                 if module.split(".")[0] == "tsense"]
    assert offenders == []


def test_sensor_templates_are_found():
    assert "comparator.spice.j2" in SENSOR_TEMPLATES and "bridge.sp.j2" in SENSOR_TEMPLATES


@pytest.mark.parametrize("template", SENSOR_TEMPLATES)
def test_library_renderer_finds_no_sensor_template(template):
    with pytest.raises(jinja2.TemplateNotFound):
        render(template)
