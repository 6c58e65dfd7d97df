"""Shared test set-up: import the package from this checkout, give each test its own run folder."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

RUNS = ROOT / "build" / "work" / "tests"
CASES = ROOT / "tests" / "cases"
COIL = ROOT / "netlist" / "coil.spice"
NEIGHBOUR = ROOT / "netlist" / "neighbour.spice"


def _fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def run_dir(request):
    """A fixed, emptied folder per test: build/work/tests/<module>/<test>."""
    test = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.name).strip("_")
    return _fresh(RUNS / request.node.module.__name__.rsplit(".", 1)[-1] / test)


@pytest.fixture(scope="module")
def module_run_dir(request):
    """A fixed, emptied folder shared by one module's tests: build/work/tests/<module>/shared."""
    return _fresh(RUNS / request.module.__name__.rsplit(".", 1)[-1] / "shared")
