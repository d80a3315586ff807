# Build environment per clone

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NEUTRAL = "/"
WHERE = ("import bocsizer, os; "
         "print(os.path.dirname(os.path.dirname(os.path.realpath(bocsizer.__file__))))")
INSTALLED = "import importlib.metadata as m; m.distribution('bocsizer')"

# Build with the interpreter beneath the running environment, as a user's python3 would be
BASE_PYTHON = getattr(sys, "_base_executable", sys.executable)


def clean_environment(**changes):
    """The test's environment without the outer make's flags or a PYTHONPATH, with changes."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHONPATH", "VIRTUAL_ENV")}
    env.update(changes)
    return env


def copy_tree(folder):
    """Copy the working tree's tracked and unignored files as they are on disk into folder."""
    listing = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             capture_output=True, text=True)
    assert listing.returncode == 0, f"git ls-files failed in {ROOT}: {listing.stderr}"
    names = sorted(set(filter(None, listing.stdout.split("\0"))))
    copied = 0
    for name in names:
        source = ROOT / name
        if not source.is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
        copied += 1
    assert copied > 0, f"git ls-files listed no files in {ROOT}"
    print(f"copied {copied} files into {folder}")
    return folder


def make_setup(clone):
    """Run make setup in clone with the base interpreter and return the result and its time."""
    start = time.perf_counter()
    result = subprocess.run(["make", "setup", f"PYTHON={BASE_PYTHON}"], cwd=clone, env=clean_environment(),
                            capture_output=True, text=True)
    return result, time.perf_counter() - start


def report(clone, result, seconds):
    print(f"make setup in {clone.name} took {seconds:.1f} s, exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {clone.name}: {line}")
    assert result.returncode == 0, f"make setup failed in {clone}"


def package_folder(clone):
    """The folder from which clone's environment imports bocsizer, run isolated from a neutral folder."""
    python = clone / "build" / "venv" / "bin" / "python"
    result = subprocess.run([str(python), "-I", "-c", WHERE], cwd=NEUTRAL, env=clean_environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{python} cannot import bocsizer: {result.stderr}"
    return Path(result.stdout.strip())


def up_to_date(clone, **changes):
    """Whether make would leave clone's setup as it is."""
    result = subprocess.run(["make", "-q", "build/.setup", f"PYTHON={BASE_PYTHON}"], cwd=clone,
                            env=clean_environment(**changes), capture_output=True, text=True)
    assert result.returncode in (0, 1), f"make -q failed in {clone}: {result.stderr}"
    return result.returncode == 0


@pytest.fixture(scope="module")
def clones(tmp_path_factory):
    base = tmp_path_factory.mktemp("clones")
    pair = [copy_tree(base / "one"), copy_tree(base / "two")]

    # Build both clones at once, as two users on one machine might
    print(f"running make setup in both clones at once with {BASE_PYTHON}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(make_setup, pair))
    for clone, (result, seconds) in zip(pair, results):
        report(clone, result, seconds)
    return [clone.resolve() for clone in pair]


def test_each_clone_imports_its_own_package(clones):
    one, two = clones
    for clone, other in ((one, two), (two, one)):
        found = package_folder(clone)
        print(f"{clone.name} imports bocsizer from {found}")
        assert found == clone
        assert found != other


def test_each_clone_runs_its_console_script(clones):
    for clone in clones:
        script = clone / "build" / "venv" / "bin" / "bocsizer"
        result = subprocess.run([str(script), "--help"], cwd=NEUTRAL, env=clean_environment(),
                                capture_output=True, text=True)
        print(f"{script} --help: exit {result.returncode}")
        assert result.returncode == 0, result.stderr
        assert "usage: bocsizer" in result.stdout


def test_starting_python_gets_no_package(clones):
    result = subprocess.run([BASE_PYTHON, "-I", "-c", INSTALLED], cwd=NEUTRAL, env=clean_environment(),
                            capture_output=True, text=True)
    print(f"{BASE_PYTHON} looking for bocsizer: exit {result.returncode}")
    assert result.returncode != 0, f"{BASE_PYTHON} has bocsizer installed"
    assert "PackageNotFoundError" in result.stderr, result.stderr


def test_unchanged_setup_does_nothing(clones):
    one, two = clones
    for clone, other in ((one, two), (two, one)):
        print(f"checking that setup in {clone.name} is up to date, with PYTHONPATH at {other.name}")
        assert up_to_date(clone)
        assert up_to_date(clone, PYTHONPATH=str(other))


def test_copied_clone_is_repointed(clones):
    one = clones[0]
    copy = one.parent / "copy"
    subprocess.run(["cp", "-a", str(one), str(copy)], check=True)
    print(f"copied {one.name} with cp -a into {copy.name}")
    assert package_folder(copy) == one
    assert not up_to_date(copy)

    # Set up the copy and check that it takes its own package while the original keeps its own
    report(copy, *make_setup(copy))
    found = package_folder(copy)
    print(f"{copy.name} imports bocsizer from {found}, {one.name} from {package_folder(one)}")
    assert found == copy
    assert package_folder(one) == one
    assert up_to_date(copy)
    result = subprocess.run([str(copy / "build" / "venv" / "bin" / "bocsizer"), "--help"], cwd=NEUTRAL,
                            env=clean_environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
