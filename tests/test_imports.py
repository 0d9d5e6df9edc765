"""Import graph of the package"""
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "ignis_carry"


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(root):
    """Each module of the package against the package modules it imports, at any depth in its code."""
    files = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        is_package = path.name == "__init__.py"
        package = name if is_package else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")
                    base = base[:len(base) - node.level + 1]
                    source = ".".join(base + ([node.module] if node.module else []))
                else:
                    source = node.module
                targets.add(source)
                targets |= {f"{source}.{alias.name}" for alias in node.names}
        graph[name] = sorted(target for target in targets if target in files and target != name)
    return graph


def cycles(graph):
    """Every import cycle, each as the list of modules around it."""
    found, state = [], {}

    def visit(name, path):
        state[name] = "open"
        for target in graph[name]:
            if state.get(target) == "open":
                found.append(path[path.index(target):] + [target])
            elif target not in state:
                visit(target, path + [target])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


def upward_imports(graph, lower, upper):
    """Each import by a module of package LOWER of a module of package UPPER."""
    inside = lambda name, package: name == package or name.startswith(package + ".")
    return [(name, target) for name, targets in sorted(graph.items()) if inside(name, lower)
            for target in targets if inside(target, upper)]


def write_package(root, modules):
    for name, text in modules.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_package_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    print(f"{len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports inside the package")
    assert "ignis_carry.layout.finish" in graph["ignis_carry.layout.draw"]
    assert cycles(graph) == []


def test_upset_bench_imports_nothing_from_the_study():
    graph = import_graph(PACKAGE)
    assert upward_imports(graph, "ignis_carry.study", "ignis_carry.upset") != []
    assert upward_imports(graph, "ignis_carry.upset", "ignis_carry.study") == []


def test_import_back_up_is_found(tmp_path):
    root = tmp_path / "demo"
    write_package(root, {
        "__init__.py": "",
        "upset/__init__.py": "",
        "upset/window.py": "def main():\n    from ..study.run import write_point\n",
        "study/__init__.py": "from demo.upset import window\n",
        "study/run.py": "def write_point():\n    pass\n",
        "studying.py": "",
        "upset/bench.py": "from demo import studying\n",
    })
    graph = import_graph(root)
    assert upward_imports(graph, "demo.upset", "demo.study") == [("demo.upset.window", "demo.study.run")]
    assert upward_imports(graph, "demo.study", "demo.upset") == [("demo.study", "demo.upset"),
                                                                ("demo.study", "demo.upset.window")]


def test_cycle_through_a_late_import_is_found(tmp_path):
    root = tmp_path / "demo"
    write_package(root, {
        "__init__.py": "",
        "layout/__init__.py": "",
        "layout/draw.py": "from demo.layout.finish import box\n",
        "layout/finish.py": "def main():\n    from demo.layout import draw\n",
    })
    assert cycles(import_graph(root)) == [["demo.layout.draw", "demo.layout.finish", "demo.layout.draw"]]


def test_cycle_through_a_relative_import_is_found(tmp_path):
    root = tmp_path / "demo"
    write_package(root, {
        "__init__.py": "",
        "characterise/__init__.py": "from .run import go\n",
        "characterise/run.py": "from . import SLEWS\n",
    })
    assert cycles(import_graph(root)) == [["demo.characterise", "demo.characterise.run", "demo.characterise"]]


def test_one_way_imports_pass(tmp_path):
    root = tmp_path / "demo"
    write_package(root, {
        "__init__.py": "",
        "kit.py": "KIT = 'nokit'\n",
        "rules.py": "from demo import kit\n",
        "lef.py": "from demo import kit\nfrom demo.rules import rule\n",
    })
    graph = import_graph(root)
    assert graph["demo.lef"] == ["demo", "demo.kit", "demo.rules"]
    assert cycles(graph) == []
