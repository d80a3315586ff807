# Shared test fixtures

import copy
import tomllib
from pathlib import Path

import pytest

from bocsizer import design

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design" / "twdriver.toml"
CASES = Path(__file__).resolve().parent / "cases"

with RECORD.open("rb") as stream:
    RAW_RECORD = tomllib.load(stream)


def raw_with(*changes):
    """The real record as a dict with (section, key, value) changes; section None is the top level."""
    raw = copy.deepcopy(RAW_RECORD)
    for section, key, value in changes:
        table = raw if section is None else raw[section]
        table[key] = value
    return raw


@pytest.fixture
def record_path():
    return RECORD


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def raw_record():
    return copy.deepcopy(RAW_RECORD)


@pytest.fixture
def real_design():
    return design.load(RECORD)


@pytest.fixture
def changed_record():
    return raw_with


@pytest.fixture
def changed_design():
    def parse(*changes):
        return design.parse(raw_with(*changes), Path("<changed record>"))

    return parse
