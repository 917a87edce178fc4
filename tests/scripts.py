# ---------------------------------------------------------------------------
# scripts.py   project scripts loaded as modules for the tests
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(relative):
    """The script at ROOT/relative, imported under its own stem."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures_of = load("benches/spice.py").figures_of
