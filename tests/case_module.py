import importlib.util
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def load(name):
    """A script of tests/cases, imported by its file name."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
