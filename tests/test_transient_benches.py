import bisect
import math

import pytest

from deck_runs import clean_run, read_columns, run_deck
from dogstim import measure

LSB = 8e-6
FULL_SCALE = 31 * LSB
HIGH = "i(vreturn_high)"
LOW = "i(vreturn_low)"


# STAND-IN CHANNEL
# The latches are ideal switches onto 1 pF. The output is an ideal current set by the latched code,
# reached through a first-order lag of its own time constant in each direction. A step of delta uA
# may be held back until a delayed copy of AMPL0 (sink) or AMPL1 (source) has switched. The return
# switches are the kit's devices on the VDDHR and VSSR pins, each into its own resistor from the other
# rail, so that each carries a current of its own, and each gate follows CH_PUSH through its own delay.
# The gates move in about 50 ns, so that a switch turning on adds no spike from its own drain
# capacitance, and its gate's coupling into its source pin stays a few percent of the overlap.

STAND_IN = """\
* stim_channel stand-in, written by tests/test_transient_benches.py
.subckt stim_channel VDDH VDDHR VDDL VSS VSSR IBIAS AMPL0 AMPL1 AMPL2 AMPL3 AMPL4 STIM_EN CH_PUSH BALEN LE RESET_B
+ ELEC REF
.model standin_latch sw vt=0.9 vh=0.05 ron=100 roff=1e15
SA0 AMPL0 A0 LE VSS standin_latch
SA1 AMPL1 A1 LE VSS standin_latch
SA2 AMPL2 A2 LE VSS standin_latch
SA3 AMPL3 A3 LE VSS standin_latch
SA4 AMPL4 A4 LE VSS standin_latch
SEN STIM_EN EN LE VSS standin_latch
SPU CH_PUSH PUSH LE VSS standin_latch
CA0 A0 VSS 1p
CA1 A1 VSS 1p
CA2 A2 VSS 1p
CA3 A3 VSS 1p
CA4 A4 VSS 1p
CEN EN VSS 1p
CPU PUSH VSS 1p
RBIAS IBIAS VSS 100k
RREF REF VSS 1k

BCODE CODE VSS v = (v(A0) > 0.9) + 2 * (v(A1) > 0.9) + 4 * (v(A2) > 0.9) + 8 * (v(A3) > 0.9) + 16 * (v(A4) > 0.9)
BSINKON SINKON VSS v = (v(EN) > 0.9) * (v(PUSH) < 0.9)
BSOURCEON SOURCEON VSS v = (v(EN) > 0.9) * (v(PUSH) > 0.9)
BA0 A0B VSS v = v(A0)
RA0 A0B A0D {sink_delay_ohm}
CA0D A0D VSS 1p
BA1 A1B VSS v = v(A1)
RA1 A1B A1D {source_delay_ohm}
CA1D A1D VSS 1p

BSINKLEVEL SINKLEVEL VSS v = (8 * {sink_gain} * v(CODE) - {sink_delta} * (v(CODE) > 0.5)) * v(SINKON)
RSINKLAG SINKLEVEL SINKLAG 1k
CSINKLAG SINKLAG VSS {sink_lag_farad}
BSINK ELEC VSS i = (v(SINKLAG) + {sink_delta} * v(SINKON) * (v(A0D) > 0.9)) * 1e-6
BSOURCELEVEL SOURCELEVEL VSS v = (8 * {source_gain} * v(CODE) - {source_delta} * (v(CODE) > 0.5)) * v(SOURCEON)
RSOURCELAG SOURCELEVEL SOURCELAG 1k
CSOURCELAG SOURCELAG VSS {source_lag_farad}
BSOURCE VDDH ELEC i = (v(SOURCELAG) + {source_delta} * v(SOURCEON) * (v(A1D) > 0.9)) * 1e-6

BPH PH VSS v = v(PUSH)
RPH PH PHD {high_delay_ohm}
CPH PHD VSS 1p
BPL PL VSS v = v(PUSH)
RPL PL PLD {low_delay_ohm}
CPL PLD VSS 1p
BPG PGS VSS v = v(VDDH) * (v(PHD) > 0.9)
RPG PGS PG 1k
CPG PG VSS 50p
BNG NGS VSS v = v(VDDH) * (v(PLD) > 0.9)
RNG NGS NG 1k
CNG NG VSS 50p
{high_name} HIGHD PG VDDHR VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5
RHIGH HIGHD VSS {high_load}
{low_name} LOWD NG VSSR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
RLOW VDDH LOWD {low_load}
.ends stim_channel
"""


def stand_in(sink_gain=1.0, source_gain=1.0, sink_lag=20e-9, source_lag=20e-9, sink_delta=0.0,
             source_delta=0.0, sink_delay=1.5e-6, source_delay=1.5e-6, high_delay=20e-9, low_delay=20e-9,
             high_load=10e3, low_load=10e3, high_name="XRH", low_name="XRL"):
    """The stand-in netlist. A delay is the time for its RC node to reach half of VDDL."""
    def delay_ohm(delay):
        return delay / (1e-12 * math.log(2))

    return STAND_IN.format(
        sink_gain=sink_gain, source_gain=source_gain, sink_delta=sink_delta, source_delta=source_delta,
        sink_lag_farad=sink_lag / 1e3, source_lag_farad=source_lag / 1e3,
        sink_delay_ohm=delay_ohm(sink_delay), source_delay_ohm=delay_ohm(source_delay),
        high_delay_ohm=delay_ohm(high_delay), low_delay_ohm=delay_ohm(low_delay),
        high_load=high_load, low_load=low_load, high_name=high_name, low_name=low_name)


# BIPHASIC

@pytest.mark.parametrize("source_gain", [1.02, 0.98])
def test_net_charge_by_hand(tmp_path, source_gain):
    # Both phases rise and fall through the same lag, so the net charge is the gain difference alone.
    # The stand-in takes IBIAS into 100 kOhm, well inside the bench mirror's compliance.
    figures = clean_run("biphasic", stand_in(source_gain=source_gain), tmp_path)
    assert figures["net_charge_pct"] == pytest.approx((source_gain - 1) * 100, abs=0.01)
    assert figures["phase_charge_nc"] == pytest.approx(FULL_SCALE * 100e-6 * 1e9, rel=1e-4)
    assert figures["ibias_ua"] == pytest.approx(8.0, rel=0.01)


def test_net_charge_agrees_with_the_raw_file(tmp_path):
    figures = clean_run("biphasic", stand_in(sink_gain=0.97, source_gain=1.01), tmp_path)
    recomputed = measure.pulse_figures(tmp_path / measure.BIPHASIC)
    assert figures["net_charge_pct"] == pytest.approx(recomputed["meas_net_charge_pct"], abs=1e-4)
    assert figures["phase_charge_nc"] == pytest.approx(recomputed["meas_phase_charge_nc"], rel=1e-6)
    assert (tmp_path / measure.BIPHASIC).read_text().split("\n", 1)[0].split() == list(measure.PULSE_COLUMNS)


def test_pulse_without_a_cathodic_phase_fails(tmp_path):
    # The cathodic charge left is numerical noise, so the run either stops on the division or
    # prints a figure far outside the row.
    _, figures, problems = run_deck("biphasic", stand_in(sink_gain=0.0), tmp_path)
    if problems:
        assert any("divide" in problem for problem in problems)
        assert "net_charge_pct" not in figures
    else:
        assert abs(figures["net_charge_pct"]) > 1e6


def test_pulse_without_an_anodic_phase_fails(tmp_path):
    figures = clean_run("biphasic", stand_in(source_gain=0.0), tmp_path)
    assert figures["net_charge_pct"] == pytest.approx(-100.0, abs=1e-3)


# SETTLING STEPS

def test_settling_of_a_first_order_lag_by_hand(tmp_path):
    # From 0 the error is I e^(-t/tau), so it last leaves the 1 LSB window at tau ln(I / 1 LSB).
    # The two directions get different lags, so that a figure read from the wrong step shows.
    figures = clean_run("settling", stand_in(sink_lag=300e-9, source_lag=150e-9), tmp_path)
    assert figures["settle_sink_us"] == pytest.approx(0.300 * math.log(FULL_SCALE / LSB), abs=0.01)
    assert figures["settle_source_us"] == pytest.approx(0.150 * math.log(FULL_SCALE / LSB), abs=0.01)
    assert figures["final_sink_ua"] == pytest.approx(248.0, rel=1e-4)
    assert figures["final_source_ua"] == pytest.approx(248.0, rel=1e-4)

    columns = read_columns(tmp_path / "settling.txt")
    assert list(columns) == ["time", "i_load"]
    assert min(columns["i_load"]) == pytest.approx(-FULL_SCALE, rel=1e-3)
    assert max(columns["i_load"]) == pytest.approx(FULL_SCALE, rel=1e-3)


@pytest.mark.parametrize("sink_delta, source_delta", [(8.1, 7.9), (7.9, 8.1), (-8.1, -7.9)])
def test_last_lsb_held_back(tmp_path, sink_delta, source_delta):
    # The last delta uA arrive 1.5 us after the edge, a negative delta after an overshoot. Just past
    # 1 LSB they set the settling time, even where the current has passed through the window before.
    # Just inside it, the error last leaves the window while the rest moves through its 20 ns lag,
    # at 20 ns x ln((248 - delta) / (8 - delta)).
    netlist = stand_in(sink_delta=sink_delta, source_delta=source_delta, sink_delay=1.5e-6, source_delay=1.5e-6)
    figures = clean_run("settling", netlist, tmp_path)
    for direction, delta in (("sink", sink_delta), ("source", source_delta)):
        settled = 1.5 if abs(delta) > 8 else 0.020 * math.log((248 - delta) / (8 - delta))
        assert figures[f"settle_{direction}_us"] == pytest.approx(settled, abs=0.03)


def test_steps_just_inside_the_full_scale_window_are_timed(tmp_path):
    figures = clean_run("settling", stand_in(sink_gain=235.7 / 248, source_gain=235.7 / 248), tmp_path)
    for direction in ("sink", "source"):
        assert figures[f"final_{direction}_ua"] == pytest.approx(235.7, rel=1e-4)
        assert 0 < figures[f"settle_{direction}_us"] < 0.2


def test_steps_short_of_the_full_scale_window_void_the_run(tmp_path):
    _, figures, problems = run_deck("settling", stand_in(sink_gain=235.5 / 248, source_gain=235.5 / 248),
                                    tmp_path)
    for direction in ("sink", "source"):
        assert any(f"{direction}_reach" in problem and "failed" in problem for problem in problems)
        assert f"reach_{direction}_us" not in figures


def test_sink_that_never_moves_voids_the_run(tmp_path):
    # The channel sinking into its load to ground: the current stays at 0, and only the sink fails.
    _, figures, problems = run_deck("settling", stand_in(sink_gain=0.0), tmp_path)
    assert any("sink_reach" in problem for problem in problems)
    assert not any("source_reach" in problem for problem in problems)
    assert "reach_sink_us" not in figures


# REVERSALS

WINDOWS = "print t_reverse_sink t_reverse_source t_window t_average"


def reversal_run(tmp_path, **switches):
    # The deck ends in the plot of its averaged return currents, so go back to the transient's own.
    extra = f"setplot tran1\nwrdata reversal_check.txt i(vchannel) {HIGH} {LOW}\n{WINDOWS}"
    figures = clean_run("settling", stand_in(**switches), tmp_path, extra)
    columns = read_columns(tmp_path / "reversal_check.txt")
    return figures, columns


def forward_average(times, currents, average):
    """The current in its forward direction, averaged over the last average seconds at every time point.

    The charge is integrated by the trapezoid rule on the simulator's own time points and read back at
    each point and one window earlier by straight-line interpolation.
    """
    forward = [max(current, 0.0) for current in currents]
    charge = [0.0]
    for (start, first), (end, second) in zip(zip(times, forward), zip(times[1:], forward[1:])):
        charge.append(charge[-1] + (first + second) * (end - start) / 2)

    def charge_at(time):
        index = bisect.bisect_right(times, time) - 1
        if index >= len(times) - 1:
            return charge[-1]
        fraction = (time - times[index]) / (times[index + 1] - times[index])
        return charge[index] + fraction * (charge[index + 1] - charge[index])

    return [(charge_at(time) - charge_at(time - average)) / average if time - average >= times[0] else 0.0
            for time in times]


def window_peaks(columns, figures, start_name):
    start = figures[start_name]
    end = start + figures["t_window"]
    times = columns["time"]
    high = forward_average(times, columns[HIGH], figures["t_average"])
    low = forward_average(times, columns[LOW], figures["t_average"])
    inside = [index for index, time in enumerate(times) if start <= time <= end]
    overlap = max(min(high[index], low[index]) for index in inside)
    supply = max(abs(columns["i(vchannel)"][index] + columns[HIGH][index]) for index in inside)
    return overlap * 1e6, supply * 1e6


@pytest.mark.parametrize("high_delay, low_delay, high_load, low_load, late", [
    (300e-9, 30e-9, 10e3, 20e3, "source"),
    (30e-9, 300e-9, 20e3, 10e3, "sink"),
])
def test_overlap_is_the_smaller_switch_current_in_the_worse_reversal(tmp_path, high_delay, low_delay,
                                                                     high_load, low_load, late):
    # A high switch that opens late overlaps the turn to source, a low switch that opens late the turn
    # to sink. During the overlap the switch with the larger resistor carries the smaller current, the
    # low switch in the first case and the high switch in the second.
    figures, columns = reversal_run(tmp_path, high_delay=high_delay, low_delay=low_delay,
                                    high_load=high_load, low_load=low_load)
    overlap_to_sink, supply_to_sink = window_peaks(columns, figures, "t_reverse_sink")
    overlap_to_source, supply_to_source = window_peaks(columns, figures, "t_reverse_source")
    if late == "source":
        worse, other, supply_worse, supply_other = overlap_to_source, overlap_to_sink, supply_to_source, supply_to_sink
    else:
        worse, other, supply_worse, supply_other = overlap_to_sink, overlap_to_source, supply_to_sink, supply_to_source
    assert worse == pytest.approx(5.0 / max(high_load, low_load) * 1e6, rel=0.05)
    assert other < 1.0
    assert figures["return_overlap_ua"] == pytest.approx(worse, rel=1e-3)

    # The overlap also puts the larger supply current in the same reversal.
    assert supply_worse > supply_other
    assert figures["reversal_to_sink_ua"] == pytest.approx(supply_to_sink, rel=1e-3)
    assert figures["reversal_to_source_ua"] == pytest.approx(supply_to_source, rel=1e-3)
    assert figures["reversal_peak_ua"] == pytest.approx(supply_worse, rel=1e-3)


def test_renamed_return_switches_give_the_same_overlap(tmp_path):
    # The overlap is read at the VDDHR and VSSR pins, so the switches' names do not matter.
    switches = dict(high_delay=300e-9, low_delay=30e-9, high_load=10e3, low_load=20e3)
    named = clean_run("settling", stand_in(**switches), tmp_path / "named")
    renamed = clean_run("settling", stand_in(high_name="X1", low_name="X2", **switches), tmp_path / "renamed")
    assert named["return_overlap_ua"] > 100
    assert renamed["return_overlap_ua"] == pytest.approx(named["return_overlap_ua"], rel=1e-9)


@pytest.mark.parametrize("pin", ["VDDHR", "VSSR"])
def test_return_switch_off_its_pin_reads_no_overlap(tmp_path, pin):
    # A switch whose source is on VDDH or VSS instead of its own pin carries its current past the
    # ammeter. The bench then reads no overlap, which is why LVS against this schematic must hold.
    netlist = stand_in(high_delay=300e-9, low_delay=300e-9)
    rail = {"VDDHR": "PG VDDH VDDH", "VSSR": "NG VSS VSS"}[pin]
    netlist = netlist.replace({"VDDHR": "PG VDDHR VDDH", "VSSR": "NG VSSR VSS"}[pin], rail)
    figures = clean_run("settling", netlist, tmp_path)
    assert figures["return_overlap_ua"] < 1e-3
