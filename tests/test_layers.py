import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "drive_couple"

# Lowest first, each stage named by modules and folders directly under drive_couple. A
# module may import its own stage or a lower one, and no modules import each other in a circle.
STAGES = (
    ("kit", "commands", "liberty", "spef", "sdf", "tools", "spice", "reporting", "benches"),
    ("cells",),
    ("wires",),
    ("integrator",),
    ("crosstalk",),
    ("paths",),
    ("receivers",),
    ("matrix",),
    ("analytic",),
    ("cli", "report", "checks", "pending", "steps", "__main__"),
)


# IMPORT GRAPH

def modules(package):
    """Every module of the package by its dotted name, with its file."""
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def target(name, known):
    """The module that an import of name loads, or the nearest package of the project above it."""
    while name and name not in known:
        name = name.rpartition(".")[0]
    return name or None


def imports(package):
    """The modules of the project that each module imports, anywhere in its file."""
    known = modules(package)
    graph = {}
    for name, path in known.items():
        own_package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found.update(target(alias.name, known) for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = own_package.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
                for alias in node.names:
                    found.add(target(f"{base}.{alias.name}", known))
        found.discard(None)
        graph[name] = sorted(found - {name})
    return graph


def stage_of(name, stages):
    parts = name.split(".")
    if len(parts) == 1:
        return 0
    for number, members in enumerate(stages):
        if parts[1] in members:
            return number
    return None


# CHECKS

def unplaced(graph, stages):
    return sorted(name for name in graph if stage_of(name, stages) is None)


def upward(graph, stages):
    """Every import of a module in a higher stage than the importer's, among the modules with a stage."""
    found = []
    for name, targets in graph.items():
        for imported in targets:
            own, other = stage_of(name, stages), stage_of(imported, stages)
            if own is not None and other is not None and other > own:
                found.append(f"{name} imports {imported}, a higher stage")
    return found


def circles(graph):
    """One circle of imports through each group of modules that import each other."""
    order, low, stack, groups = {}, {}, [], []

    def visit(name):
        order[name] = low[name] = len(order)
        stack.append(name)
        for imported in graph.get(name, ()):
            if imported not in order:
                visit(imported)
                low[name] = min(low[name], low[imported])
            elif imported in stack:
                low[name] = min(low[name], order[imported])
        if low[name] == order[name]:
            group = []
            while not group or group[-1] != name:
                group.append(stack.pop())
            if len(group) > 1:
                groups.append(set(group))

    for name in sorted(graph):
        if name not in order:
            visit(name)

    found = []
    for group in groups:
        start = min(group)
        paths = {start: [start]}
        queue = [start]
        while queue:
            name = queue.pop(0)
            for imported in graph[name]:
                if imported == start:
                    found.append(" -> ".join(paths[name] + [start]))
                    queue = []
                    break
                if imported in group and imported not in paths:
                    paths[imported] = paths[name] + [imported]
                    queue.append(imported)
    return sorted(found)


# THE PACKAGE

def test_every_module_has_a_stage():
    assert unplaced(imports(PACKAGE), STAGES) == []


def test_no_module_imports_a_higher_stage():
    assert upward(imports(PACKAGE), STAGES) == []


def test_no_modules_import_each_other_in_a_circle():
    assert circles(imports(PACKAGE)) == []


# THE CHECKS THEMSELVES

def write_package(root, files):
    for name, text in files.items():
        path = root / "drive_couple" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "drive_couple"


def test_checks_name_an_upward_import_inside_a_function(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "kit.py": "def corners():\n    from drive_couple.wires import sweep\n",
        "wires/__init__.py": "",
        "wires/sweep.py": "from drive_couple import kit\n",
    })
    graph = imports(package)
    assert graph["drive_couple.kit"] == ["drive_couple.wires.sweep"]
    assert upward(graph, STAGES) == ["drive_couple.kit imports drive_couple.wires.sweep, a higher stage"]
    assert circles(graph) == ["drive_couple.kit -> drive_couple.wires.sweep -> drive_couple.kit"]


def test_checks_name_a_circle_inside_a_stage(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "paths/__init__.py": "",
        "paths/bench.py": "from . import report\n",
        "paths/report.py": "import drive_couple.paths.views\n",
        "paths/views.py": "from drive_couple.paths.bench import figures\n",
    })
    graph = imports(package)
    assert upward(graph, STAGES) == []
    assert circles(graph) == ["drive_couple.paths.bench -> drive_couple.paths.report -> drive_couple.paths.views "
                              "-> drive_couple.paths.bench"]


def test_checks_name_a_module_without_a_stage(tmp_path):
    package = write_package(tmp_path, {"__init__.py": "", "kit.py": "", "plots.py": "from drive_couple import kit\n"})
    assert unplaced(imports(package), STAGES) == ["drive_couple.plots"]
