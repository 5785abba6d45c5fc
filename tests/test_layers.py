import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
LINTER = Path(sys.executable).parent / "lint-imports"


def lint(folder):
    if not LINTER.is_file():
        pytest.fail(f"no {LINTER}: run make setup")
    done = subprocess.run([str(LINTER), "--no-cache"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(folder)})
    return done.returncode, done.stdout + done.stderr


def copy(tmp_path):
    shutil.copytree(ROOT / "odewear", tmp_path / "odewear", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    return tmp_path


def test_every_import_contract_is_kept():
    code, text = lint(ROOT)
    assert code == 0 and "0 broken" in text, text


def test_the_contracts_read_the_copy_that_they_are_run_on(tmp_path):
    code, text = lint(copy(tmp_path))
    assert code == 0 and "0 broken" in text, text


@pytest.mark.parametrize("module, line, broken", [
    ("spice/log.py", "from ..model import ladder", "each step imports only from the steps before it"),
    ("sizing.py", "from . import kit", "each step imports only from the steps before it"),
    ("runs/mc.py", "from . import proof", "no run imports another"),
    ("model/ladder.py", "from . import equations", "the model's equations before the solvers that use them"),
])
def test_a_reversed_import_breaks_its_contract(tmp_path, module, line, broken):
    folder = copy(tmp_path)
    path = folder / "odewear" / module
    path.write_text(f"{line}\n{path.read_text()}")
    code, text = lint(folder)
    assert code != 0 and f"{broken} BROKEN" in text, text


CYCLES = """
import json, grimp
graph = grimp.build_graph("odewear", cache_dir=None)
found = set()
for module in graph.modules:
    for imported in graph.find_modules_directly_imported_by(module):
        if graph.chain_exists(importer=imported, imported=module):
            found.add(tuple(sorted((module, imported))))
print(json.dumps(sorted(found)))
"""


def cycles(folder):
    done = subprocess.run([sys.executable, "-c", CYCLES], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(folder)})
    assert done.returncode == 0, done.stderr
    return [tuple(pair) for pair in json.loads(done.stdout)]


def test_no_module_imports_one_that_imports_it():
    assert cycles(ROOT) == []


def test_a_circle_is_found(tmp_path):
    folder = copy(tmp_path)
    (folder / "odewear" / "circle_a.py").write_text("from . import circle_b\n")
    (folder / "odewear" / "circle_b.py").write_text("from . import circle_a\n")
    assert ("odewear.circle_a", "odewear.circle_b") in cycles(folder)
