# ==============================================================================
# test_imports.py: the package's modules import only from modules below them
# ==============================================================================
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def import_graph(package):
    """{module: modules of the package that it imports}, lazy imports inside functions included.

    A module named by string to importlib (layout/build.py picks its generators so) is not seen.
    """
    base = package.parent
    modules = {".".join(path.relative_to(base).with_suffix("").parts).removesuffix(".__init__"): path
               for path in sorted(package.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == package.name:
                for alias in node.names:
                    whole = f"{node.module}.{alias.name}"
                    found.add(whole if whole in modules else node.module)
            elif isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names if alias.name in modules}
        graph[name] = found - {name}
    return graph


def circles(graph):
    """Every import circle, each as the list of modules round it."""
    found, state = [], {}

    def visit(node, path):
        state[node] = "open"
        for other in sorted(graph.get(node, ())):
            if state.get(other) == "open":
                found.append(path[path.index(other):] + [other])
            elif other not in state:
                visit(other, path + [other])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [node])
    return found


def test_no_module_imports_one_that_imports_it_back():
    graph = import_graph(ROOT / "isearchsizer")
    assert "isearchsizer.devices" in graph["isearchsizer.tables"]
    assert circles(graph) == []


@pytest.mark.parametrize("lazy", [False, True], ids=["at_import", "inside_a_function"])
def test_a_planted_circle_is_found(tmp_path, lazy):
    package = tmp_path / "planted"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "low.py").write_text("VALUE = 1\n")
    back = "def later():\n    from planted import high\n" if lazy else "from planted import high\n"
    (package / "middle.py").write_text("from planted.low import VALUE\n" + back)
    (package / "high.py").write_text("from planted import middle\n")
    assert circles(import_graph(package)) == [["planted.high", "planted.middle", "planted.high"]]


def test_an_unreadable_module_fails(tmp_path):
    package = tmp_path / "planted"
    package.mkdir()
    (package / "broken.py").write_text("from planted import (\n")
    with pytest.raises(SyntaxError):
        import_graph(package)
