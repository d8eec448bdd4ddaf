import ast
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "dewfall"
MODEL_LIBRARIES = {"numpy", "scipy", "control"}


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported_modules(path):
    """Every module that the file imports, at its top or inside a function. blocks.optional and
    importlib.import_module take the module by name: a literal name counts as an import."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            function = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if function == "optional":
                found.add(f"dewfall.{node.args[0].value}")
            elif function == "import_module":
                found.add(node.args[0].value)
    return found


def import_graph():
    """{module: the project's modules it imports} over dewfall/."""
    modules = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: {found for found in imported_modules(path) if found in modules and found != name}
            for name, path in modules.items()}


def test_every_file_of_the_package_is_in_the_graph():
    graph = import_graph()
    assert {"dewfall.blocks", "dewfall.loop", "dewfall.model.loopmodel", "dewfall.model.jitter"} <= set(graph)
    assert "dewfall.model.timemodel" in graph["dewfall.loop"]


def test_blocks_and_loop_do_not_import_each_other():
    graph = import_graph()
    assert "dewfall.loop" not in graph["dewfall.blocks"]
    assert "dewfall.blocks" not in graph["dewfall.loop"]


def test_no_module_imports_itself_through_others():
    graph = import_graph()

    def reached(start):
        seen, stack = set(), [start]
        while stack:
            for found in graph[stack.pop()] - seen:
                seen.add(found)
                stack.append(found)
        return seen

    circles = sorted(name for name in graph if name in reached(name))
    assert circles == []


def test_the_model_imports_numpy_scipy_control_and_itself_alone():
    for path in (PACKAGE / "model").glob("*.py"):
        for found in imported_modules(path):
            top = found.split(".")[0]
            allowed = top in sys.stdlib_module_names or top in MODEL_LIBRARIES or found.startswith("dewfall.model")
            assert allowed, f"{path.name} imports {found}"


def test_the_model_loads_no_bench_and_no_ngspice_plumbing():
    # a fresh interpreter: the tests' own imports would hide what the model pulls in
    names = sorted(module_name(path) for path in (PACKAGE / "model").glob("*.py"))
    assert {"dewfall.model.loopmodel", "dewfall.model.timemodel", "dewfall.model.jitter"} <= set(names)
    script = ("import importlib, sys\n"
              f"for name in {names!r}:\n"
              "    importlib.import_module(name)\n"
              "print(' '.join(sorted(name for name in sys.modules if name.startswith('dewfall'))))\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    loaded = run.stdout.split()
    assert set(names) <= set(loaded)
    assert [name for name in loaded if name != "dewfall" and not name.startswith("dewfall.model")] == []
