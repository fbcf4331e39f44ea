import pytest

from birow.characterise import GUARD, check_moved, edge_windows
from birow.errors import BirowError


def grid(rows, columns):
    return [[f"slew{i}_load{j}" for j in range(columns)] for i in range(rows)]


def test_every_run_moved():
    outputs = {name: [float(k)] for k, name in enumerate(sum(grid(3, 3), []))}
    check_moved(grid(3, 3), outputs.__getitem__, "session.log")


@pytest.mark.parametrize("same", [("slew1_load0", "slew1_load1"), ("slew0_load2", "slew1_load2")])
def test_an_unmoved_neighbour_fails(same):
    outputs = {name: [float(k)] for k, name in enumerate(sum(grid(3, 3), []))}
    outputs[same[1]] = list(outputs[same[0]])
    with pytest.raises(BirowError, match=f"session.log: runs {same[0]} and {same[1]}"):
        check_moved(grid(3, 3), outputs.__getitem__, "session.log")


def test_equal_runs_that_are_not_neighbours_pass():
    outputs = {name: [float(k)] for k, name in enumerate(sum(grid(3, 3), []))}
    outputs["slew2_load2"] = list(outputs["slew0_load0"])
    check_moved(grid(3, 3), outputs.__getitem__, "session.log")


@pytest.mark.parametrize("slew", [0.01e-9, 1.5e-9])
def test_windows_end_before_the_next_ramp(slew):
    first, second, stop = 1.5e-9, 24e-9, 46.5e-9
    (rise_level, rise_start, rise_end), (fall_level, fall_start, fall_end) = edge_windows(slew, first, second, stop)
    assert (rise_level, fall_level) == (1, 0)
    assert rise_start == pytest.approx(first - slew / 0.6 / 2)
    assert fall_start == pytest.approx(second - slew / 0.6 / 2)
    assert rise_end <= fall_start - GUARD
    assert fall_end <= stop - GUARD
