import fcntl
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from dogstim.build import load


@pytest.fixture(scope="session")
def repository():
    return REPOSITORY


@pytest.fixture(scope="session")
def written_cell(tmp_path_factory):
    """Build a test cell once per session and write its GDS to a scratch folder."""
    folder = tmp_path_factory.mktemp("gds")
    built = {}

    def write(name):
        if name not in built:
            generated = load(str(REPOSITORY / "cells" / f"{name}.py"))
            path = folder / f"{name}.gds"
            generated.layout.write(str(path))
            built[name] = (generated, path)
        return built[name]

    return write


@pytest.fixture(scope="session")
def built_repository(tmp_path_factory):
    """The repository with make all run, once for all pytest-xdist workers."""
    # Lock outside the worker's own folder, so that two workers never write the same GDS at once.
    lock = tmp_path_factory.getbasetemp().parent / "make_all.lock"
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        result = subprocess.run(["make", f"PYTHON={sys.executable}", "all"], cwd=REPOSITORY, capture_output=True,
                                text=True)
    if result.returncode != 0:
        pytest.fail(f"make all exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return REPOSITORY
