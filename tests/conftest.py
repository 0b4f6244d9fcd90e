import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def load_case(name):
    spec = importlib.util.spec_from_file_location(f"case_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def case():
    return load_case
