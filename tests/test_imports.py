"""The benches import only kettle/ and model/; kettle/ and model/ import no bench (one-way imports)."""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def imported(path):
    """Every module a file imports, at its top or inside a function, relative imports made absolute."""
    package = path.parent.name
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if node.level:
                module = package + ("." + module if module else "")
            found.add(module)
            found |= {f"{module}.{alias.name}" for alias in node.names if module in ("benches", "kettle", "model")}
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", "") == "import_module":
            found.add("a module named at run time")
    return found


@pytest.mark.parametrize("folder", ["benches", "kettle", "model"])
def test_no_bench_is_imported(folder):
    files = sorted((ROOT / folder).glob("*.py"))
    assert files
    for path in files:
        wrong = sorted(name for name in imported(path)
                       if name.split(".")[0] == "benches" or name == "a module named at run time")
        assert not wrong, f"{path.relative_to(ROOT)} imports {', '.join(wrong)}"


def test_the_check_sees_an_import_inside_a_function(tmp_path):
    case = tmp_path / "benches" / "case.py"
    case.parent.mkdir()
    case.write_text("def main():\n    from benches import sspd\n    return sspd\n")
    assert "benches.sspd" in imported(case)
