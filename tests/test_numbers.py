import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "umkeep"
EXPECTED = [PACKAGE / "layout" / f"{name}.py" for name in ("cell", "placer", "primitives", "router", "shapes", "template")]
EXPECTED.append(PACKAGE / "lef.py")
MODULES = sorted(set(EXPECTED) | set(PACKAGE.glob("layout/*.py")))
TOLERANCE = 1e-4
WHOLE = (0, 1, 2, 4)


def floats(path):
    """Float literals that are neither a tolerance nor 0, 1, 2 or 4, with their lines."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Constant) and type(node.value) is float:
            if abs(node.value) <= TOLERANCE or node.value in WHOLE:
                continue
            found.append((node.lineno, node.value))
    return found


def test_every_module_is_present():
    assert [path.relative_to(PACKAGE) for path in EXPECTED if not path.is_file()] == []


@pytest.mark.parametrize("path", [pytest.param(path, id=str(path.relative_to(PACKAGE))) for path in MODULES])
def test_no_layout_number_outside_the_rules(path):
    assert floats(path) == []


def test_the_scan_sees_a_number(tmp_path):
    module = tmp_path / "sample.py"
    module.write_text("SPACE = 0.17\nTOLERANCE = 1e-6\nWIDTH = 2.0\nPITCH = -0.46\n")
    assert floats(module) == [(1, 0.17), (4, 0.46)]
