import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flag_margin  # noqa: E402

NS = 1e-9
TIME = numpy.arange(0, 200, 0.01) * NS


def square(rise, fall):
    return numpy.where((TIME >= rise * NS) & (TIME < fall * NS), 1.8, 0.0)


PHASES = {"p1": square(10, 90), "p2": square(110, 190)}


def test_flag_inside_gap_known_margin():
    flags = {"samp": square(96, 300)}
    assert flag_margin.least_margin(TIME, PHASES, flags, 0.9) == pytest.approx(6 * NS, abs=0.05 * NS)


def test_flag_during_phase_is_negative():
    flags = {"samp": square(104, 300)}
    assert flag_margin.least_margin(TIME, {"p1": square(10, 90), "p2": square(100, 190)}, flags, 0.9) == pytest.approx(-4 * NS, abs=0.05 * NS)


def test_falling_flag_edge_counts():
    flags = {"conv": 1.8 - square(0, 103)}
    assert flag_margin.least_margin(TIME, PHASES, flags, 0.9) == pytest.approx(7 * NS, abs=0.05 * NS)


def test_worst_flag_in_both_orders():
    good, bad = square(100, 300), square(93, 300)
    first = flag_margin.least_margin(TIME, PHASES, {"a": good, "b": bad}, 0.9)
    second = flag_margin.least_margin(TIME, PHASES, {"a": bad, "b": good}, 0.9)
    assert first == second == pytest.approx(3 * NS, abs=0.05 * NS)


def test_no_flag_edge_fails():
    with pytest.raises(ValueError):
        flag_margin.least_margin(TIME, PHASES, {"samp": numpy.zeros(len(TIME))}, 0.9)


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        flag_margin.least_margin(TIME[::-1], PHASES, {"samp": square(96, 300)}, 0.9)
