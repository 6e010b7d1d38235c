"""The run-time bench's deck and its reading of ngspice's timers."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "op_time"
SPEC = importlib.util.spec_from_file_location("op_time", Path(__file__).parents[1] / "benches" / "op_time.py")
op_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(op_time)

# The log that benches/op_time.py wrote on the schematic of dac_array at tt, six points.
LOG = (CASES / "schematic_tt.txt").read_text()


def test_deck_times_the_read_and_every_op():
    deck = op_time.timed_deck(op_time.DECK.read_text(), "header.sp", "netlist.spice", 6)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.sp", ".include netlist.spice"]
    assert lines[lines.index(".control") + 1] == "rusage"
    assert lines.count("op") == 6
    assert [lines[index + 1] for index, line in enumerate(lines) if line == "op"] == ["rusage totiter time"] * 6
    assert "* point 5" in lines and "* point 6" not in lines
    assert lines[-2:] == [".endc", ".end"]


def test_deck_refuses_more_points_than_the_bench():
    with pytest.raises(ValueError, match="16 points"):
        op_time.timed_deck(op_time.DECK.read_text(), "header.sp", "netlist.spice", 17)
    with pytest.raises(ValueError, match="no control"):
        op_time.timed_deck("title\nV1 a 0 1\n.end\n", "header.sp", "netlist.spice", 1)


def test_log_read_against_the_printed_timers():
    """Each point's time is the step of ngspice's running total, as read off the log."""
    read, seconds, counts = op_time.read_log(LOG, 6)
    assert read == 10.485
    assert seconds[0] == pytest.approx(1.36879)
    assert seconds[1] == pytest.approx(3.79097 - 1.36879)
    assert seconds[5] == pytest.approx(13.9452 - 11.309)
    assert counts == [29] * 6


def test_log_short_of_a_timer_fails():
    last = LOG.rindex("Total iterations")
    with pytest.raises(ValueError, match="5 timed ops of 6"):
        op_time.read_log(LOG[:last], 6)
    with pytest.raises(ValueError, match="0 read times"):
        op_time.read_log(LOG.replace("Total elapsed time", "Elapsed"), 6)


def test_garbled_timer_fails():
    with pytest.raises(ValueError):
        op_time.read_log(LOG.replace("Total iterations = 58", "Total iterations = fifty"), 6)


def test_timers_running_backwards_fail():
    with pytest.raises(ValueError, match="backwards"):
        op_time.read_log(LOG.replace("Total iterations = 58", "Total iterations = 20"), 6)
