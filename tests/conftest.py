import copy
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "specs" / "dac8_sizes.json"


@pytest.fixture
def sizes():
    return copy.deepcopy(json.loads(SIZES.read_text()))


@pytest.fixture
def root():
    return ROOT
