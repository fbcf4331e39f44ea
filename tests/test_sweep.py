import pytest

from birow.characterise import check_moved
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
