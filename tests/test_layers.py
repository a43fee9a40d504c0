# Import layers of the package

import ast
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def imported(path, package="goalbias"):
    """Modules a source file imports, with relative imports resolved inside its package."""
    with open(path) as handle:
        tree = ast.parse(handle.read())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                names.add(".".join(base + ([node.module] if node.module else [])))
            else:
                names.add(node.module)
    return names


def test_error_types_import_nothing_of_the_package():
    for name in ("errors.py", "requests.py"):
        print(f"layers: {name}")
        assert not any(module.startswith("goalbias") for module in imported(os.path.join(ROOT, "goalbias", name)))


def test_simulation_runner_does_not_reach_up_into_the_checks():
    modules = imported(os.path.join(ROOT, "goalbias", "sim.py"))
    print(f"layers: sim.py imports {sorted(modules)}")
    assert "goalbias.errors" in modules
    assert not any(module.startswith("goalbias.checks") for module in modules)


def test_resolver_sees_a_relative_import_of_the_checks(tmp_path):
    # a copy of sim.py that imports upwards again must be seen
    with open(os.path.join(ROOT, "goalbias", "sim.py")) as handle:
        text = handle.read().replace("from .errors import CheckError", "from .checks.common import CheckError")
    probe = tmp_path / "sim.py"
    probe.write_text(text)
    assert "goalbias.checks.common" in imported(str(probe))


def test_resolver_climbs_one_package_for_two_dots(tmp_path):
    probe = tmp_path / "tempco.py"
    probe.write_text("from ..errors import CheckError\n")
    assert imported(str(probe), "goalbias.sizing") == {"goalbias.errors"}
