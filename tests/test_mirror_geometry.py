import re

import pytest

from geometry import DIFF, POLY, device_mismatch, erase, gate_sizes, netlist_lines, netlist_sizes, read_flat, region

MIRRORS = ["prim_mirror_n", "prim_mirror_p"]


@pytest.mark.parametrize("name", MIRRORS)
def test_drawn_gates_match_netlist_devices(written_cell, name):
    generated, path = written_cell(name)
    drawn = gate_sizes(read_flat(path))
    listed = netlist_sizes(generated.spice())

    assert len(listed) == len(generated.instances)
    assert len(drawn) == len(listed)
    assert device_mismatch(drawn, listed) == []


@pytest.mark.parametrize("name", MIRRORS)
def test_netlist_has_no_multiplier_or_finger_count(written_cell, name):
    generated, _ = written_cell(name)
    for line in generated.spice().splitlines():
        assert not re.search(r"\b(m|nf)\s*=", line, re.IGNORECASE), line


def test_missing_gate_poly_is_reported(written_cell):
    generated, path = written_cell("prim_mirror_n")
    layout = read_flat(path)
    gate = next((region(layout, POLY) & region(layout, DIFF)).each()).bbox()
    erase(layout, POLY, gate)

    listed = netlist_sizes(generated.spice())
    problems = device_mismatch(gate_sizes(layout), listed)
    assert any("in the netlist but not drawn" in problem for problem in problems)
    assert any(f"{len(listed) - 1} gates drawn, {len(listed)} devices" in problem for problem in problems)


def test_missing_netlist_device_is_reported(written_cell):
    generated, path = written_cell("prim_mirror_n")
    text = generated.spice()
    dropped = text.replace(netlist_lines(text)[0] + "\n", "", 1)

    listed = netlist_sizes(dropped)
    problems = device_mismatch(gate_sizes(read_flat(path)), listed)
    assert any("drawn but not in the netlist" in problem for problem in problems)
    assert any(f"{len(listed) + 1} gates drawn, {len(listed)} devices" in problem for problem in problems)
