import pytest

from lojit import refine

# corners all differ, and the surface is not bilinear, so each cell interpolates differently
INDEX_1 = [0.01, 0.05, 0.2, 1.0]
INDEX_2 = [0.001, 0.01, 0.1]
TABLE = [[1.0 + 3.0 * x + 20.0 * y + 7.0 * x * y + 2.0 * x * x for y in INDEX_2] for x in INDEX_1]


def surface(x, y):
    return 1.0 + 3.0 * x + 20.0 * y + 7.0 * x * y + 2.0 * x * x


def by_hand(x, y, i, j):
    u = (x - INDEX_1[i]) / (INDEX_1[i + 1] - INDEX_1[i])
    v = (y - INDEX_2[j]) / (INDEX_2[j + 1] - INDEX_2[j])
    return ((1 - u) * (1 - v) * TABLE[i][j] + u * (1 - v) * TABLE[i + 1][j]
            + (1 - u) * v * TABLE[i][j + 1] + u * v * TABLE[i + 1][j + 1])


def test_bilinear_hits_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert refine.bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-14)


@pytest.mark.parametrize("x, y, i, j", [
    (0.03, 0.004, 0, 0),      # off the grid in both axes, first interval
    (0.1, 0.05, 1, 1),
    (0.7, 0.06, 2, 1),        # last interval in both axes
    (0.7, 0.01, 2, 1),        # on a load index, between slews
    (0.2, 0.05, 1, 1),        # on a slew index, between loads
])
def test_bilinear_off_the_grid(x, y, i, j):
    assert refine.bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(by_hand(x, y, i, j), rel=1e-12)


def test_bilinear_differs_from_the_curved_surface_inside_a_cell():
    assert refine.bilinear(INDEX_1, INDEX_2, TABLE, 0.6, 0.05) != pytest.approx(surface(0.6, 0.05), rel=1e-3)


@pytest.mark.parametrize("x, y", [(0.009, 0.01), (1.01, 0.01), (0.1, 0.0009), (0.1, 0.11)])
def test_bilinear_refuses_points_outside(x, y):
    with pytest.raises(ValueError, match="outside"):
        refine.bilinear(INDEX_1, INDEX_2, TABLE, x, y)


def test_bilinear_refuses_a_one_point_axis():
    with pytest.raises(ValueError):
        refine.bilinear([0.1], INDEX_2, [TABLE[0]], 0.1, 0.01)


def test_miss_limit_is_the_larger_of_2p5_percent_and_1_ps():
    # 100 ps: 2.5 ps rules; 20 ps: 1 ps rules (values in ns)
    assert not refine.misses(0.100, 0.100 + 0.00249)
    assert refine.misses(0.100, 0.100 + 0.00251)
    assert refine.misses(0.100, 0.100 - 0.00251)
    assert not refine.misses(0.020, 0.020 + 0.00099)
    assert refine.misses(0.020, 0.020 - 0.00101)


def test_choose_points_takes_the_largest_errors_first_in_either_order():
    axis = list(range(8))
    wanted = [(0.5, 0.03), (6.5, 0.09), (3.5, 0.05)]
    assert refine.choose_points(axis, wanted) == sorted(axis + [3.5, 6.5])
    assert refine.choose_points(axis, list(reversed(wanted))) == sorted(axis + [3.5, 6.5])


def test_choose_points_stops_at_ten():
    axis = list(range(10))
    assert refine.choose_points(axis, [(4.5, 0.5)]) == axis
