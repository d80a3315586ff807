# Shared test fixtures

import copy
import os
import re
import shutil
import subprocess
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


def run_ngspice(folder, deck):
    """Run a deck in folder with the kit's start-up file and return ngspice's output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the simulation cannot run")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"{spiceinit} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    # Run in batch mode on one thread
    print(f"running ngspice in {folder}")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)
    if result.returncode != 0 or "Error" in output:
        pytest.fail(f"ngspice returned {result.returncode}:\n{output[-3000:]}")
    return output


@pytest.fixture
def ngspice():
    return run_ngspice


def pwl_sources(deck, supply):
    """Each PWL source's points of a bench deck, by source name, with {vddd} read as supply."""
    found = {}
    name = None
    for line in deck.splitlines():
        opened = re.match(r"(V\w+) \w+ 0 pwl\($", line)
        if opened:
            name = opened.group(1)
            found[name] = []
        elif name and line == "+ )":
            name = None
        elif name:
            moment, level = line[2:].split()
            found[name].append((float(moment), supply if level == "{vddd}" else float(level)))
    return found


def pwl_level(points, moment):
    """The level of a PWL source at a moment, between its points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]
