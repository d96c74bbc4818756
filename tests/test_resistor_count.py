import subprocess
import sys
from pathlib import Path

import pytest

from dogstim.resistor_count import CountError, count_resistors, net_of, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistor_count"


def run(*files):
    return subprocess.run([sys.executable, "-m", "dogstim.resistor_count", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True)


# COUNTS

def test_chain_counts_each_resistor():
    assert count_resistors(CASES / "chain.spice") == {"VSS": 5, "D": 1}


@pytest.mark.parametrize("name", ["unequal_ab.spice", "unequal_ba.spice"])
def test_unequal_nets_in_either_order(name):
    counts = count_resistors(CASES / name)
    assert counts == {"A": 3, "B": 1}
    lines = table(name, counts).splitlines()
    assert [line.split()[0] for line in lines[2:]] == ["A", "B", "total"]
    assert lines[-1].split() == ["total", "4"]


def test_magic_piece_names():
    assert count_resistors(CASES / "magic_names.spice") == {
        "VSS": 2, "a_123_45#": 1, "OUT": 1, "untied_substrate": 2}


@pytest.mark.parametrize("node, net", [
    ("VSS__label7xt20", "VSS"), ("tail__a_356_n2903n20", "tail"), ("VSS.n3", "VSS"),
    ("a_123_45#", "a_123_45#"), ("a_123_45#.t1", "a_123_45#"), ("D4", "D4"), ("0", "untied_substrate")])
def test_node_to_net(node, net):
    assert net_of(node) == net


def test_command_prints_one_table_a_file():
    result = run(CASES / "chain.spice", CASES / "unequal_ab.spice")
    assert result.returncode == 0, result.stderr
    tables = result.stdout.strip().split("\n\n")
    assert len(tables) == 2
    assert tables[0].splitlines()[-1].split() == ["total", "6"]


# FAILURES

@pytest.mark.parametrize("name, says", [
    ("missing.spice", "no such file"),
    ("garbled.spice", "line 5: cannot parse the resistor line"),
    ("two_nets.spice", "line 4: resistor Rw1 joins net VSS (VSS__label0xn0) to net OUT (OUT__label1xt0)"),
    ("no_subckt.spice", "line 3: no .subckt in the file"),
])
def test_bad_input_fails(name, says):
    with pytest.raises(CountError, match=r"\b" + name.replace(".", r"\.")) as error:
        count_resistors(CASES / name)
    assert says in str(error.value)

    result = run(CASES / "chain.spice", CASES / name)
    assert result.returncode != 0
    assert name in result.stderr and says in result.stderr
    assert result.stdout == ""
