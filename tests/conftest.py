from pathlib import Path

import pytest

from scripts import load

CASES = Path(__file__).parent / "cases"


def load_case(name):
    return load(CASES / f"{name}.py")


@pytest.fixture
def case():
    return load_case
