import os
from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests"


@pytest.fixture(scope="session")
def build_dir():
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD
