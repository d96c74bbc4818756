import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from dogstim.device import UnitDevice, unit_device
from dogstim.guard_ring import GuardRing
from dogstim.guarded import guarded_device
from dogstim.mirror import CascodedMirror, cascoded_mirror
from dogstim.technology import RuleError

UNIT = UnitDevice("n", width=5.0, length=1.0, fingers=2, dummies=1)


def device(**change):
    return unit_device(replace(UNIT, **change))


def guarded(**change):
    return guarded_device(replace(UNIT, **change), "guarded")


def mirror(**change):
    unit = replace(UNIT, **change)
    return cascoded_mirror(CascodedMirror(unit.kind, unit, unit, kit=unit.kit), "mirror")


GENERATORS = [device, guarded, mirror]

ILLEGAL = [
    ({"length": 0.3}, "length", "poly.13"),
    ({"length": 0.495}, "length", "poly.13"),
    ({"width": 0.3}, "width", "diff/tap.2"),
    ({"width": 0.415}, "width", "diff/tap.2"),
    ({"length": 0.503}, "length", "x.1b"),
    ({"width": 0.4225}, "width", "x.1b"),
    ({"kind": "q"}, "kind", "device"),
    ({"kit": "nokit"}, "kit", "kit"),
]


def assert_names(error, parameter, rule):
    assert error.parameter == parameter
    assert error.rule == rule
    assert str(error).startswith(f"{parameter}:")
    assert f"(rule {rule})" in str(error)


# DEVICE PARAMETERS

@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("change, parameter, rule", ILLEGAL)
def test_illegal_parameter_raises_rule_error(generator, change, parameter, rule):
    with pytest.raises(RuleError) as caught:
        generator(**change)
    assert_names(caught.value, parameter, rule)


def test_wrong_kit_message_names_the_kit():
    with pytest.raises(RuleError, match="nokit"):
        device(kit="nokit")


@pytest.mark.parametrize("generator", GENERATORS)
def test_smallest_legal_device_passes(generator):
    generated = generator(width=0.42, length=0.5)
    assert generated.instances
    assert all((item.width_um, item.length_um) == (0.42, 0.5) for item in generated.instances)
    assert "w=0.42 l=0.5" in generated.spice()


# RING PARAMETERS

@pytest.mark.parametrize("ring, parameter, rule", [
    (GuardRing("q"), "kind", "guard ring"),
    (GuardRing("p", kit="nokit"), "kit", "kit"),
    (GuardRing("p", width=0.28), "width", "diff/tap.14"),
    (GuardRing("p", width=0.2925), "width", "x.1b"),
    (GuardRing("n"), "ring", "guard ring"),
])
def test_illegal_ring_raises_rule_error(ring, parameter, rule):
    with pytest.raises(RuleError) as caught:
        guarded_device(UNIT, "guarded", ring)
    assert_names(caught.value, parameter, rule)


# KIT LOCATION

@pytest.mark.parametrize("generator", GENERATORS)
def test_missing_pdk_root_raises(generator, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError) as caught:
        generator()
    assert_names(caught.value, "kit", "PDK_ROOT")


def test_pdk_root_without_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError) as caught:
        device()
    assert_names(caught.value, "kit", "PDK_ROOT")


# MAKE

BAD_LENGTH = """from dogstim.device import UnitDevice, unit_device


def build():
    return unit_device(UnitDevice("n", width=5.0, length={length}), "bad_length")
"""


@pytest.fixture
def checkout(repository, tmp_path):
    """The Makefile, cells and package copied to a scratch folder, so that make never writes into the repository."""
    skip = shutil.ignore_patterns("__pycache__")
    shutil.copy(repository / "Makefile", tmp_path / "Makefile")
    shutil.copy(repository / "pyproject.toml", tmp_path / "pyproject.toml")
    shutil.copytree(repository / "cells", tmp_path / "cells", ignore=skip)
    shutil.copytree(repository / "dogstim", tmp_path / "dogstim", ignore=skip)
    return tmp_path


def make(folder):
    return subprocess.run(["make", f"PYTHON={sys.executable}"], cwd=folder, env=dict(os.environ),
                          capture_output=True, text=True, timeout=120)


def leftovers(folder):
    return sorted(str(path.relative_to(folder)) for path in (folder / "build").rglob("bad_length*"))


def test_make_fails_on_illegal_cell_and_leaves_no_gds(checkout):
    (checkout / "cells" / "bad_length.py").write_text(BAD_LENGTH.format(length=0.3))

    result = make(checkout)
    assert result.returncode != 0
    assert "poly.13" in result.stderr
    assert leftovers(checkout) == []


def test_make_removes_earlier_gds_when_cell_turns_illegal(checkout):
    cell = checkout / "cells" / "bad_length.py"
    cell.write_text(BAD_LENGTH.format(length=1.0))
    assert make(checkout).returncode == 0
    assert (checkout / "build" / "gds" / "bad_length.gds").is_file()

    # Date the edited cell past its GDS so that make rebuilds it whatever the clock resolution
    cell.write_text(BAD_LENGTH.format(length=0.3))
    later = (checkout / "build" / "gds" / "bad_length.gds").stat().st_mtime + 10
    os.utime(cell, (later, later))

    result = make(checkout)
    assert result.returncode != 0
    assert leftovers(checkout) == []
