# ==============================================================================
# test_imports.py  import graph of the model package and logic bench
# ==============================================================================

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("fulcrum", "bench/logic")


# ------------------------------------------------------------------------------
# Reading the imports
# ------------------------------------------------------------------------------

def module_name(root, path):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported_names(tree, name, is_package):
    """Dotted names that a module imports anywhere in its body, functions included."""
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = name.split(".") if is_package else name.split(".")[:-1]
                base = base[:len(base) - node.level + 1]
                prefix = ".".join(base + ([node.module] if node.module else []))
            else:
                prefix = node.module
            names.update(f"{prefix}.{alias.name}" for alias in node.names)

        # importlib.import_module("x") and __import__("x") with a fixed name
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if called in ("import_module", "__import__") and isinstance(node.args[0].value, str):
                names.add(node.args[0].value)
    return names


def read_imports(root, packages=PACKAGES):
    """{module: dotted names it imports} for every module under the packages.

    A package without modules or a module that does not parse raises.
    """
    imports = {}
    for package in packages:
        paths = sorted((Path(root) / package).rglob("*.py"))
        if not paths:
            raise ValueError(f"no modules under {package}")
        for path in paths:
            name = module_name(Path(root), path)
            tree = ast.parse(path.read_text(), filename=str(path))
            imports[name] = imported_names(tree, name, path.name == "__init__.py")
    return imports


def import_graph(imports):
    """{module: modules of the same set that it imports}.

    A name points at the longest module of the set that it names or lies in,
    so that "fulcrum.timeloop.Reference" is an edge to fulcrum.timeloop.
    """
    graph = {}
    for name, imported in imports.items():
        targets = set()
        for dotted in imported:
            parts = dotted.split(".")
            for length in range(len(parts), 0, -1):
                candidate = ".".join(parts[:length])
                if candidate in imports:
                    if candidate != name:
                        targets.add(candidate)
                    break
        graph[name] = targets
    return graph


def find_circle(graph):
    """One circle of {node: targets} as [a, b, ..., a], None if there is none."""
    state, path = {}, []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def bench_imports(imports):
    """(module, name) for every import of bench by the model package."""
    return sorted((name, dotted) for name, imported in imports.items()
                  if name.split(".")[0] == "fulcrum"
                  for dotted in imported if dotted.split(".")[0] == "bench")


def reaches(imports, source, target):
    """True if module source imports module target or anything inside it."""
    return any(dotted == target or dotted.startswith(target + ".") for dotted in imports.get(source, ()))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_circle_found():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert find_circle(graph) == ["a", "b", "c", "a"]
    assert find_circle({"d": {"c"}, "c": {"b"}, "b": {"c"}}) == ["b", "c", "b"]


def test_no_circle_in_a_diamond():
    # c is reached twice but lies on no circle
    graph = {"a": {"b", "c"}, "b": {"c"}, "c": set(), "d": {"a"}}
    assert find_circle(graph) is None
    assert find_circle({}) is None


def test_reader_on_a_made_up_tree(tmp_path):
    sources = {
        "fulcrum/__init__.py": "",
        "fulcrum/timeloop.py": "import math\n\n\ndef main():\n    from fulcrum import harness\n",
        "fulcrum/harness.py": "from .timeloop import main\n",
        "fulcrum/spurs.py": "def run():\n    from bench.logic import figures\n",
        "bench/logic/__init__.py": "",
        "bench/logic/figures.py": "import fulcrum.spurs\n",
    }
    for path, text in sources.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    imports = read_imports(tmp_path)
    graph = import_graph(imports)
    assert graph["fulcrum.timeloop"] == {"fulcrum.harness"}
    assert graph["fulcrum.harness"] == {"fulcrum.timeloop"}
    assert graph["fulcrum.spurs"] == {"bench.logic.figures"}
    assert graph["bench.logic.figures"] == {"fulcrum.spurs"}
    assert find_circle(graph) is not None
    assert bench_imports(imports) == [("fulcrum.spurs", "bench.logic.figures")]
    assert reaches(imports, "fulcrum.timeloop", "fulcrum.harness")
    assert not reaches(imports, "fulcrum.spurs", "fulcrum.harness")


def test_reader_refuses_bad_input(tmp_path):
    (tmp_path / "fulcrum").mkdir()
    (tmp_path / "bench" / "logic").mkdir(parents=True)
    (tmp_path / "bench" / "logic" / "figures.py").write_text("")
    with pytest.raises(ValueError):
        read_imports(tmp_path)
    (tmp_path / "fulcrum" / "timeloop.py").write_text("def main(:\n")
    with pytest.raises(SyntaxError):
        read_imports(tmp_path)


# ------------------------------------------------------------------------------
# The project's own graph
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def imports():
    return read_imports(ROOT)


def test_graph_holds_the_known_edges(imports):
    graph = import_graph(imports)
    assert "fulcrum.timeloop" in graph["fulcrum.harness"]
    assert "fulcrum.harness" in graph["bench.logic.control"]
    assert "bench.logic.control" in graph["bench.logic.figures"]


def test_model_package_imports_no_bench(imports):
    assert bench_imports(imports) == []


def test_time_loop_imports_no_harness(imports):
    assert not reaches(imports, "fulcrum.timeloop", "fulcrum.harness")


def test_no_circle(imports):
    assert find_circle(import_graph(imports)) is None
