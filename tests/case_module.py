import importlib.util
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def load(name):
    """A script of tests/cases, imported by its file name; it may import its neighbours there."""
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
