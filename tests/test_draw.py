# Grid rounding

import pytest

from hebrix.draw import GRID_NM, snap_down, snap_up


@pytest.mark.parametrize("value, down, up", [
    (0, 0, 0),
    (15, 15, 15),
    (16, 15, 20),
    (19, 15, 20),
    (-5, -5, -5),
    (-3, -5, 0),
    (-6, -10, -5),
])
def test_snaps_to_the_grid(value, down, up):
    print(f"{value} nm snaps down to {snap_down(value)} and up to {snap_up(value)}")
    assert snap_down(value) == down
    assert snap_up(value) == up


@pytest.mark.parametrize("value, down, up", [(20, 20, 20), (21, 20, 30), (-1, -10, 0), (-11, -20, -10)])
def test_snaps_to_a_step_of_two_grids(value, down, up):
    print(f"{value} nm snaps down to {snap_down(value, 2 * GRID_NM)} and up to {snap_up(value, 2 * GRID_NM)} on a 10 nm step")
    assert snap_down(value, 2 * GRID_NM) == down
    assert snap_up(value, 2 * GRID_NM) == up


def test_half_of_a_two_grid_step_matches_the_ceiling_it_replaced():
    for value in range(-100, 101):
        assert snap_up(value, 2 * GRID_NM) // 2 == -(-value // 10) * 5, value
        assert snap_up(-(-value // 7), 2 * GRID_NM) == -(-value // 7 // 10) * 10, value
        assert snap_down(value, 2 * GRID_NM) == value - value % 10, value
    print("checked -100 to 100 nm")


@pytest.mark.parametrize("helper", [snap_down, snap_up])
@pytest.mark.parametrize("value", [12.5, 15.0, "15", None, True])
def test_garbled_value_raises(helper, value):
    with pytest.raises(ValueError, match="not a length in integer nm"):
        helper(value)
    print(f"{helper.__name__} refused {value!r}")


@pytest.mark.parametrize("helper", [snap_down, snap_up])
@pytest.mark.parametrize("step", [0, -5, 7, 2.5, "10", True])
def test_garbled_step_raises(helper, step):
    with pytest.raises(ValueError, match="positive multiple of the 5 nm grid"):
        helper(16, step)
    print(f"{helper.__name__} refused step {step!r}")
