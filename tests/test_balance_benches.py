import math
import tomllib
from pathlib import Path

import pytest

from deck_runs import clean_run, read_columns, run_deck

FULL_SCALE = 248e-6
PRECHARGE = 0.74
LOAD = 10e3
CAPACITOR = 100e-9
PRECHARGE_SWITCH = 1.0
HOLD = 10e-3
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "stim_channel.limits.toml"


# STAND-IN CHANNEL
# The latches are ideal switches onto 1 pF, with AMPL0 standing for the whole code. With STIM_EN
# latched high and BALEN low, an ideal current of full scale flows into or out of ELEC, and an ideal
# 200 Ohm switch holds REF at the other rail. BALEN closes a balance resistance between ELEC and REF
# of r0 + r1 sin(pi VCM / 5 V), where VCM is the pins' mean, and r0 + r2 while CH_PUSH is latched
# high. With STIM_EN and BALEN both high, leak currents stand for output and return switches that
# the interlock failed to open. interlock = 0 keeps the output current on under BALEN as well.
# VDDH draws a standby current of its own in each balance state while STIM_EN is low. Each pin has
# 10 fF, so that the floating pins keep their common mode when the balance switch closes. A current
# of crossing flows in at VDDH and out at VDDL, and every supply pin sources a current of sourced.

STAND_IN = """\
* stim_channel stand-in, written by tests/test_balance_benches.py
.subckt stim_channel VDDH VDDHR VDDL VSS VSSR IBIAS AMPL0 AMPL1 AMPL2 AMPL3 AMPL4 STIM_EN CH_PUSH BALEN LE RESET_B
+ ELEC REF
.model standin_latch sw vt=0.9 vh=0.05 ron=100 roff=1e15
.model standin_return sw vt=0.5 vh=0.1 ron=200 roff=1e15
SA0 AMPL0 A0 LE VSS standin_latch
SEN STIM_EN EN LE VSS standin_latch
SPU CH_PUSH PUSH LE VSS standin_latch
SBA BALEN BAL LE VSS standin_latch
CA0 A0 VSS 1p
CEN EN VSS 1p
CPU PUSH VSS 1p
CBA BAL VSS 1p
RVDDL VDDL VSS 1e12
RELEC ELEC VSS 1e12
RREF REF VSS 1e12
CELEC ELEC VSS 10f
CREF REF VSS 10f

BSINKON SINKON VSS v = (v(EN) > 0.9) * (v(PUSH) < 0.9) * max(v(BAL) < 0.9, {interlock_failed}) * (v(A0) > 0.9)
BSOURCEON SOURCEON VSS v = (v(EN) > 0.9) * (v(PUSH) > 0.9) * max(v(BAL) < 0.9, {interlock_failed}) * (v(A0) > 0.9)
BSINK ELEC VSS i = {sink_current} * v(SINKON)
BSOURCE VDDH ELEC i = {source_current} * v(SOURCEON)
SHIGH REF VDDHR SINKON VSS standin_return
SLOW REF VSSR SOURCEON VSS standin_return
BBIAS IBIAS VSS i = 8u * ((v(SINKON) + v(SOURCEON)) > 0.5)
RBIAS IBIAS VSS 1e12

.model standin_closer sw vt=0.9 vh=0.05 ron=1m roff=1e15
SBALANCE ELEC BALANCE BAL VSS standin_closer
BBALANCE BALANCE REF i = v(BALANCE, REF) / ({r0} + (v(PUSH) > 0.9) * {r2} + {r1} * sin(pi * (v(BALANCE) + v(REF)) / 10))

BLEAKS ELEC VSS i = {sink_leak} * (v(EN) > 0.9) * (v(BAL) > 0.9) * (v(PUSH) < 0.9)
BLEAKR VDDH REF i = {return_leak} * (v(EN) > 0.9) * (v(BAL) > 0.9) * (v(PUSH) > 0.9)
BSTANDBY VDDH VSS i = (v(EN) < 0.9) * ((v(BAL) < 0.9) * {open_standby} + (v(BAL) > 0.9) * {balance_standby})
BCROSSING VDDH VDDL i = {crossing}
BSOURCEDH VSS VDDH i = {sourced}
BSOURCEDL VSS VDDL i = {sourced}
BSOURCEDB VSS IBIAS i = {sourced}
.ends stim_channel
"""


def stand_in(sink_current=FULL_SCALE, source_current=FULL_SCALE, r0=300.0, r1=0.0, r2=0.0, sink_leak=0.0,
             return_leak=0.0, open_standby=0.0, balance_standby=0.0, crossing=0.0, sourced=0.0, interlock=True):
    return STAND_IN.format(sink_current=sink_current, source_current=source_current, r0=r0, r1=r1, r2=r2,
                           sink_leak=sink_leak, return_leak=return_leak, open_standby=open_standby,
                           balance_standby=balance_standby, crossing=crossing, sourced=sourced,
                           interlock_failed=0 if interlock else 1)


# RESISTANCE

@pytest.mark.parametrize("r1, greatest, least", [(100.0, 400.0, 300.0), (-100.0, 300.0, 200.0)])
def test_resistance_by_hand(tmp_path, r1, greatest, least):
    # A bump of r1 at VCM = 2.5 V puts the greatest resistance mid-rail, and a dip there puts it at the
    # ends, so a figure read from the wrong end of the sweep shows.
    figures = clean_run("balance", stand_in(r0=300.0, r1=r1), tmp_path)
    assert figures["ron_kohm"] == pytest.approx(greatest / 1e3, rel=1e-3)
    assert figures["ron_least_kohm"] == pytest.approx(least / 1e3, rel=1e-3)

    columns = read_columns(tmp_path / "balance_ron.txt")
    assert list(columns) == ["time", "vcm", "ron", "i_switch"]
    assert max(columns["vcm"]) == pytest.approx(5.0)


@pytest.mark.parametrize("r0", [990.0, 1010.0])
def test_resistance_either_side_of_the_row(tmp_path, r0):
    figures = clean_run("balance", stand_in(r0=r0), tmp_path)
    assert figures["ron_kohm"] == pytest.approx(r0 / 1e3, rel=1e-4)


def test_switch_that_never_closes_fails(tmp_path):
    # The switch current is numerical noise, so the run either fails on the division or prints a
    # resistance far past the row, and the figure is past the row either way.
    _, figures, problems = run_deck("balance", stand_in(r0=1e15), tmp_path)
    if problems:
        assert any("divide" in problem for problem in problems)
    assert figures["ron_kohm"] > 1e6


# OPEN PATHS

@pytest.mark.parametrize("sink_leak, return_leak", [(0.8e-6, 1.2e-6), (1.2e-6, 0.8e-6)])
def test_path_current_is_the_worse_direction(tmp_path, sink_leak, return_leak):
    # The sink leak flows at ELEC in the sink direction, the return leak at REF in the source
    # direction, so each direction's figure comes from a different pin.
    figures = clean_run("balance", stand_in(sink_leak=sink_leak, return_leak=return_leak), tmp_path)
    assert figures["path_sink_ua"] == pytest.approx(sink_leak * 1e6, rel=1e-3)
    assert figures["path_source_ua"] == pytest.approx(return_leak * 1e6, rel=1e-3)
    assert figures["path_peak_ua"] == pytest.approx(max(sink_leak, return_leak) * 1e6, rel=1e-3)


def test_failed_interlock_reads_the_output_current(tmp_path):
    # With the interlock gone the sink keeps pulling full scale out of ELEC while REF's return
    # switch ties it to VDDH, so the figure is at least the full-scale current.
    figures = clean_run("balance", stand_in(interlock=False), tmp_path)
    assert figures["path_sink_ua"] >= FULL_SCALE * 1e6 * 0.999
    assert figures["path_source_ua"] >= FULL_SCALE * 1e6 * 0.999


# DISCHARGE

def discharged(balance_ohm, driven_seconds):
    """The capacitor voltage after the hold, from the precharge and the charge the channel added."""
    start = PRECHARGE + FULL_SCALE * driven_seconds / CAPACITOR
    return start * math.exp(-HOLD / ((LOAD + balance_ohm) * CAPACITOR))


@pytest.mark.parametrize("r2", [200.0, -100.0])
def test_residual_by_hand_is_the_worse_direction(tmp_path, r2):
    # The channel drives the load from the precharge switch's release at 4.95 us until BALEN is
    # latched at 10 us. The balance resistance differs between the directions by r2, so the worse
    # direction changes with its sign.
    figures = clean_run("balance", stand_in(r0=300.0, r2=r2), tmp_path)
    sink = discharged(300.0, 5.05e-6)
    source = discharged(300.0 + r2, 5.05e-6)
    assert figures["residual_sink_mv"] == pytest.approx(sink * 1e3, rel=0.01)
    assert figures["residual_source_mv"] == pytest.approx(source * 1e3, rel=0.01)
    assert figures["residual_mv"] == pytest.approx(max(sink, source) * 1e3, rel=0.01)

    columns = read_columns(tmp_path / "balance_discharge.txt")
    assert list(columns) == ["time", "v_load"]
    assert min(columns["v_load"]) == pytest.approx(-(PRECHARGE + FULL_SCALE * 5.05e-6 / CAPACITOR), rel=0.01)
    assert max(columns["v_load"]) == pytest.approx(PRECHARGE + FULL_SCALE * 5.05e-6 / CAPACITOR, rel=0.01)


def test_failed_interlock_leaves_the_output_current_on_the_switch(tmp_path):
    # The full-scale current keeps flowing through the balance switch, which holds the capacitor at
    # that current times its resistance.
    figures = clean_run("balance", stand_in(r0=300.0, interlock=False), tmp_path)
    assert figures["residual_mv"] == pytest.approx(FULL_SCALE * 300.0 * 1e3, rel=0.01)


def test_load_that_is_never_driven_voids_the_run(tmp_path):
    # Only the sink direction drives nothing, so exactly one direction voids.
    _, figures, problems = run_deck("balance", stand_in(sink_current=0.0), tmp_path)
    assert len([problem for problem in problems if "load_not_driven" in problem]) == 1


# STANDBY

@pytest.mark.parametrize("open_standby, balance_standby", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_standby_is_the_larger_case(tmp_path, open_standby, balance_standby):
    netlist = stand_in(open_standby=open_standby, balance_standby=balance_standby)
    figures = clean_run("standby", netlist, tmp_path)
    assert figures["open_ua"] == pytest.approx(open_standby * 1e6, abs=1e-3)
    assert figures["balance_ua"] == pytest.approx(balance_standby * 1e6, abs=1e-3)
    assert figures["standby_ua"] == pytest.approx(max(open_standby, balance_standby) * 1e6, abs=1e-3)

    columns = read_columns(tmp_path / "standby.txt")
    assert list(columns) == ["time", "vddh", "vddl", "ibias", "load"]
    assert len(columns["time"]) > 1000


def test_standby_with_a_balance_switch_that_never_closes_voids_the_run(tmp_path):
    _, figures, problems = run_deck("standby", stand_in(r0=1e15), tmp_path)
    assert any("balance_not_closed" in problem for problem in problems)
    assert not any("balance_not_open" in problem for problem in problems)


def test_standby_without_the_code_written_voids_the_run(tmp_path):
    _, figures, problems = run_deck("standby", stand_in(sink_current=0.0), tmp_path)
    assert any("code_not_written" in problem for problem in problems)


def standby_row():
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "standby"]
    assert len(rows) == 1
    return rows[0]["max"]


def test_standby_counts_a_current_returned_through_another_pin(tmp_path):
    # Signed, the 2 uA drawn at VDDH and returned through VDDL would add up to nothing
    figures = clean_run("standby", stand_in(crossing=2e-6), tmp_path)
    for case in ("open", "balance"):
        assert figures[f"{case}_vddh_ua"] == pytest.approx(2.0, abs=1e-3)
        assert figures[f"{case}_vddl_ua"] == pytest.approx(-2.0, abs=1e-3)
        assert figures[f"{case}_ua"] == pytest.approx(4.0, abs=1e-3)
    assert figures["standby_ua"] > standby_row()


def test_standby_counts_currents_sourced_at_every_pin(tmp_path):
    # Signed, the figure would be -1.5 uA and meet the row's max
    figures = clean_run("standby", stand_in(sourced=0.5e-6), tmp_path)
    for pin in ("vddh", "vddl", "ibias"):
        assert figures[f"open_{pin}_ua"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["standby_ua"] == pytest.approx(1.5, abs=1e-3)
    assert figures["standby_ua"] > standby_row()
