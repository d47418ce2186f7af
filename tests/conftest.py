"""Fixtures shared by the bench tests."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from spicedeck import KIT, MODELS  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    assert (KIT / MODELS[0]).is_file(), f"kit models not found under {KIT}"
