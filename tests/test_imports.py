import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
# architecture, Repository: a subpackage imports from those above it, never from one below
LAYERS = ("generate", "check", "characterise", "views", "")


class ImportError_(Exception):
    pass


def module_name(package, path):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(package):
    """Module -> the package's modules it imports, relative ones resolved."""
    top = package.name
    modules = {module_name(package, path): path for path in sorted(package.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise ImportError_(f"{path}: {error}") from None
        base = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                stems, names = [alias.name for alias in node.names], []
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    if node.level > len(base):
                        raise ImportError_(f"{path}:{node.lineno}: relative import above {top}")
                    stem = ".".join(base[:len(base) - node.level + 1] + ([node.module] if node.module else []))
                else:
                    stem = node.module
                stems, names = [stem], [alias.name for alias in node.names]
            else:
                continue
            for stem in stems:
                if stem.split(".")[0] != top:
                    continue
                if stem not in modules:
                    raise ImportError_(f"{path}:{node.lineno}: {stem} is not a module of {top}")
                found.add(stem)
                # from a package, a name may be a module of it
                found.update(f"{stem}.{item}" for item in names if f"{stem}.{item}" in modules)
        found.discard(name)
        # a package's own __init__ is no import of a module below it
        graph[name] = {target for target in found if not name.startswith(target + ".")}
    return graph


def cycle(graph):
    """One circle of imports as a list of modules, or None."""
    state = {}
    for start in sorted(graph):
        stack = [(start, iter(sorted(graph[start])))]
        path = [start]
        state[start] = "open"
        while stack:
            node, children = stack[-1]
            child = next(children, None)
            if child is None:
                state[node] = "done"
                stack.pop()
                path.pop()
            elif state.get(child) == "open":
                return path[path.index(child):] + [child]
            elif child not in state:
                state[child] = "open"
                stack.append((child, iter(sorted(graph[child]))))
                path.append(child)
    return None


def layer(name):
    parts = name.split(".")
    return LAYERS.index(parts[1]) if len(parts) > 2 and parts[1] in LAYERS else len(LAYERS) - 1


def upward(graph):
    """Imports from a subpackage into one below it in the table, or into the package's top."""
    found = []
    for name, targets in graph.items():
        for target in targets:
            if name.count(".") and layer(target) > layer(name) and layer(name) < len(LAYERS) - 1:
                found.append((name, target))
    return sorted(found)


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / next(iter(files)).split("/")[0]


# THE PACKAGE

def test_isopitch_has_no_circle_of_imports():
    assert cycle(imports(ROOT / "isopitch")) is None


def test_isopitch_subpackages_import_upward_only():
    assert upward(imports(ROOT / "isopitch")) == []


def test_characteriser_and_views_are_apart():
    graph = imports(ROOT / "isopitch")
    assert "isopitch.characterise.tables" in graph["isopitch.views.liberty"]
    assert not any(target.startswith("isopitch.views") for name, targets in graph.items()
                   if name.startswith("isopitch.characterise") for target in targets)


# THE CHECK ON SMALL PACKAGES

def test_circle_of_two_modules_is_found(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from .b import x\n",
                                       "pkg/b.py": "from . import a\nx = 1\n"})
    assert cycle(imports(package)) == ["pkg.a", "pkg.b", "pkg.a"]


def test_chain_without_circle_passes(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from .b import x\n",
                                       "pkg/b.py": "from .c import y as x\n", "pkg/c.py": "y = 1\n"})
    assert cycle(imports(package)) is None


def test_circle_through_an_absolute_import_is_found(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/sub/__init__.py": "",
                                       "pkg/sub/a.py": "import pkg.b\n", "pkg/b.py": "from .sub.a import z\n"})
    assert cycle(imports(package)) == ["pkg.b", "pkg.sub.a", "pkg.b"]


def test_lower_subpackage_import_is_found(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/generate/__init__.py": "",
                                       "pkg/views/__init__.py": "", "pkg/views/w.py": "x = 1\n",
                                       "pkg/generate/g.py": "from ..views.w import x\n"})
    assert upward(imports(package)) == [("pkg.generate.g", "pkg.views.w")]


def test_upper_subpackage_import_passes(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/generate/__init__.py": "",
                                       "pkg/views/__init__.py": "", "pkg/generate/g.py": "x = 1\n",
                                       "pkg/views/w.py": "from ..generate.g import x\n"})
    assert upward(imports(package)) == []


def test_unknown_module_fails(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from .nothere import x\n"})
    with pytest.raises(ImportError_, match="pkg.nothere is not a module"):
        imports(package)


def test_garbled_module_fails(tmp_path):
    package = write_package(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import (\n"})
    with pytest.raises(ImportError_, match="a.py"):
        imports(package)
