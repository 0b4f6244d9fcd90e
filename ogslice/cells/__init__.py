import importlib
import importlib.util
from pathlib import Path

from ..draw import Canvas

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"


def parameters(name):
    """The parameter module cells/NAME.py of one cell."""
    path = CELLS / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"cell {name!r} has no parameter file {path}")
    spec = importlib.util.spec_from_file_location(f"ogslice_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_names():
    return sorted(path.stem for path in CELLS.glob("ogslice_*.py"))


def build_cell(layout, name):
    params = parameters(name)
    generator = importlib.import_module(f"{__name__}.{params.GENERATOR}")
    cell = layout.create_cell(name)
    generator.draw(Canvas(layout, cell), **params.PARAMETERS)
    return cell
