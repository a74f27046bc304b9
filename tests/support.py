# ==============================================================================
# support.py    Case files and script loading for the tests
# ==============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def load_module(name, path):
    """A script of the project, loaded as a module without running its main."""
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
