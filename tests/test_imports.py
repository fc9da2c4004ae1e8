# ==============================================================================
# test_imports.py    No module imports one that imports it back
# ==============================================================================

import ast
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "import_cycle"
PACKAGES = ("alymixsizer", "layout", "checks")


# ------------------------------------------------------------------------------
# Import graph
# ------------------------------------------------------------------------------

def _module(package, path):
    return package if path.name == "__init__.py" else f"{package}.{path.stem}"


def _targets(node, package, modules):
    """Modules of the walked packages that one import statement names, at the top or inside a function."""
    if isinstance(node, ast.Import):
        names = [alias.name for alias in node.names]
    elif node.level == 0:
        base = node.module or ""
        names = [base] + [f"{base}.{alias.name}" for alias in node.names]
    elif node.level == 1:
        base = package if node.module is None else f"{package}.{node.module}"
        names = [base] + [f"{base}.{alias.name}" for alias in node.names]
    else:
        raise ValueError(f"an import {node.level} levels up leaves package {package}")
    return {name for name in names if name in modules}


def import_graph(root, packages):
    """Each module of the packages below root, with the modules of those packages that it imports."""
    files = {_module(package, path): path
             for package in packages for path in sorted((Path(root) / package).glob("*.py"))}
    if not files:
        raise ValueError(f"no module of {', '.join(packages)} below {root}")
    graph = {}
    for name, path in files.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise ValueError(f"{path}: line {error.lineno}: {error.msg}") from None
        package = name.split(".")[0]
        imports = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                imports |= _targets(node, package, files)
        graph[name] = imports - {name, package}
    return graph


def cycle(graph):
    """One cycle of the graph as a list of modules that ends where it starts, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target, path + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


# ------------------------------------------------------------------------------
# The project and the cases
# ------------------------------------------------------------------------------

def test_project_modules_import_no_cycle():
    graph = import_graph(ROOT, PACKAGES)
    assert "alymixsizer.sizing" in graph and "layout.router" in graph
    assert cycle(graph) is None, " -> ".join(cycle(graph))


def test_predict_and_the_sizer_share_the_operating_point_only():
    graph = import_graph(ROOT, PACKAGES)
    assert "alymixsizer.operating" in graph["alymixsizer.predict"]
    assert "alymixsizer.operating" in graph["alymixsizer.sizing"] | graph["alymixsizer.judgement"]
    sizer = {"alymixsizer.sizing", "alymixsizer.search", "alymixsizer.judgement", "alymixsizer.report",
             "alymixsizer.verification", "alymixsizer.candidate"}
    assert not graph["alymixsizer.predict"] & sizer
    assert all("alymixsizer.predict" not in graph[name] for name in sizer)


def test_import_inside_a_function_closes_a_cycle():
    graph = import_graph(CASES, ["cyclic"])
    assert graph["cyclic.first"] == {"cyclic.second"}
    assert graph["cyclic.second"] == {"cyclic.first"}
    assert cycle(graph) == ["cyclic.first", "cyclic.second", "cyclic.first"]


def test_one_way_imports_hold_no_cycle():
    assert cycle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) is None
    assert cycle({"c": set(), "b": {"c"}, "a": {"c", "b"}}) is None


def test_longer_cycle_is_named_whole():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]


def test_module_that_does_not_parse_fails():
    with pytest.raises(ValueError, match=r"broken\.py: line \d+"):
        import_graph(CASES, ["garbled"])


def test_missing_package_fails():
    with pytest.raises(ValueError, match="no module of nopackage"):
        import_graph(CASES, ["nopackage"])
