import os
import shutil
import subprocess
import sys
import zipfile

import pytest

from conftest import REPOSITORY

FLAT_PACKAGE = REPOSITORY / "tests" / "cases" / "wheel" / "flat_package.patch"


def source_copy(folder, patch=None):
    tree = folder / "source"
    shutil.copytree(REPOSITORY / "dogstim", tree / "dogstim", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(REPOSITORY / "pyproject.toml", tree)
    if patch is not None:
        result = subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}{result.stderr}"
    return tree


def built_wheel(tree, folder):
    """The wheel that pip builds from tree, as a user's `pip wheel --no-deps .` would."""
    # Build from a copy, because setuptools writes build/ and an egg-info folder into the tree it builds.
    result = subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--disable-pip-version-check",
                             "--quiet", "--wheel-dir", str(folder), "."], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, f"pip wheel exited with {result.returncode}:\n{result.stderr[-2000:]}"
    wheels = sorted(folder.glob("dogstim-*.whl"))
    assert len(wheels) == 1, f"pip wheel left {[path.name for path in wheels]}"
    return wheels[0]


def missing_files(wheel):
    """The package files of the repository that the wheel lacks."""
    expected = {path.relative_to(REPOSITORY).as_posix() for path in (REPOSITORY / "dogstim").rglob("*")
                if path.suffix in (".py", ".toml") and "__pycache__" not in path.parts}
    with zipfile.ZipFile(wheel) as archive:
        return sorted(expected - set(archive.namelist()))


@pytest.fixture(scope="module")
def wheel(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wheel")
    return built_wheel(source_copy(folder), folder / "dist")


def test_wheel_holds_every_package_file(wheel):
    assert missing_files(wheel) == []
    with zipfile.ZipFile(wheel) as archive:
        assert "dogstim/channel/dac.py" in archive.namelist()


def test_installed_wheel_builds_the_unit_source(wheel, tmp_path):
    # Check where the dac came from, because the editable install's finder supplies a subpackage that
    # the unpacked wheel lacks.
    with zipfile.ZipFile(wheel) as archive:
        archive.extractall(tmp_path / "site")
    probe = ("import dogstim.channel.dac\n"
             "from dogstim.unit_sizing import unit_source\n"
             "print(dogstim.channel.dac.__file__)\n"
             "print(unit_source().width)\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "site"))
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    location, width = result.stdout.split()
    assert location.startswith(str(tmp_path / "site"))
    assert float(width) > 0


def test_flat_packages_line_leaves_the_channel_out(tmp_path):
    tree = source_copy(tmp_path, FLAT_PACKAGE)
    missing = missing_files(built_wheel(tree, tmp_path / "dist"))
    assert "dogstim/channel/dac.py" in missing
    assert "dogstim/unit_sizing.toml" in missing
