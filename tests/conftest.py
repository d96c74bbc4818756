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
