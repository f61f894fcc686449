from pathlib import Path

import pytest

from rowsa.design import load_pixel
from rowsa.fit import load_fit

ROOT = Path(__file__).resolve().parents[1]


# the committed design and its fit
@pytest.fixture(scope="session")
def pixel():
    return load_pixel(ROOT / "design" / "pixel.toml")


@pytest.fixture(scope="session")
def fit(pixel):
    return load_fit(ROOT / "design" / "fit.toml", pixel)
