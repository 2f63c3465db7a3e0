import math

import pytest

from lojit.library import refine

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


# DUPLICATE MIDPOINTS

@pytest.mark.parametrize("order", [1, -1])
def test_choose_points_counts_each_midpoint_once(order):
    # three figures miss at 0.5 and one at 3.5; the seven-point axis has room for three
    wanted = [(0.5, 0.09), (0.5, 0.08), (0.5, 0.07), (3.5, 0.03)][::order]
    assert refine.choose_points(list(range(7)), wanted) == sorted(list(range(7)) + [0.5, 3.5])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_points_keeps_the_largest_error_of_a_midpoint(order):
    # 0.5 ranks by 0.06, not by its smaller 0.01, so 3.5 is the one left out
    wanted = [(0.5, 0.01), (1.5, 0.04), (2.5, 0.05), (3.5, 0.03), (0.5, 0.06)][::order]
    assert refine.choose_points(list(range(7)), wanted) == sorted(list(range(7)) + [0.5, 1.5, 2.5])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_points_one_place_left(order):
    wanted = [(2.5, 0.04), (2.5, 0.02), (5.5, 0.03)][::order]
    assert refine.choose_points(list(range(9)), wanted) == sorted(list(range(9)) + [2.5])


def test_choose_points_axis_past_ten_takes_none():
    axis = list(range(11))
    assert refine.choose_points(axis, [(4.5, 0.5), (4.5, 0.6)]) == axis


# WHOLE GROUP ON A MADE-UP SURFACE

def run_group(monkeypatch, surface, index_1, index_2, supplies=(1.8, 1.7)):
    """refine_group with the simulation replaced by surface(x, y) in ns, the same for every table."""
    def group(deck, arc, function, states, vdd, index_1, index_2, rows):
        tables = {name: [[surface(x, y) for y in index_2] for x in index_1] for name in refine.TABLES}
        return tables, None, {}

    def point(deck, arc, function, states, factors, vdd, x, y):
        return {name: surface(x, y) for name in refine.TABLES}

    monkeypatch.setattr(refine.characterize, "characterize_group", group)
    monkeypatch.setattr(refine.characterize, "slowest_point", point)
    lines = []
    result = refine.refine_group(None, {}, "A", [], list(supplies), index_1, index_2, lines.append)
    return result, lines


def steep(x, y):
    return math.exp(8.0 * x) + y


def test_group_grows_by_distinct_midpoints(monkeypatch):
    # hats peaking at 0.5 and 3.5 are missed by the integer grid and exact once both peaks join
    def hats(x, y):
        return 1.0 + y + max(0.0, 0.5 - abs(x - 0.5)) + max(0.0, 0.5 - abs(x - 3.5))

    (index_1, index_2, first, worst), lines = run_group(monkeypatch, hats, list(range(7)), [0.0, 1.0])
    assert index_1 == sorted(list(range(7)) + [0.5, 3.5])
    assert index_2 == [0.0, 0.5, 1.0]
    assert lines[0].endswith("axes 7x2 -> 9x3")
    assert first > 0.1 and worst == 0.0
    assert lines[-1].endswith("0 midpoint figures still past 2.5% or 1 ps")


def test_group_on_a_plane_is_left_alone(monkeypatch):
    (index_1, index_2, first, worst), lines = run_group(monkeypatch, lambda x, y: 1.0 + 2.0 * x + 3.0 * y,
                                                        [0.0, 0.5, 1.0], [0.0, 1.0])
    assert (index_1, index_2, first, worst) == ([0.0, 0.5, 1.0], [0.0, 1.0], 0.0, 0.0)
    assert len(lines) == 1 and "limit" not in lines[0] and "rounds" not in lines[0]


def test_group_names_the_round_limit(monkeypatch):
    (index_1, index_2, _, worst), lines = run_group(monkeypatch, steep, [0.0, 0.5, 1.0], [0.0, 1.0])
    assert (len(index_1), len(index_2)) == (9, 5)
    assert worst > refine.REL_LIMIT
    assert lines[-1].endswith("; index_1 ran out of the 2 rounds at 9 points with 8 midpoints left out, "
                              "index_2 ran out of the 2 rounds at 5 points with 4 midpoints left out")


def test_group_names_the_point_limit(monkeypatch):
    ten = [k / 9 for k in range(10)]
    (index_1, index_2, _, _), lines = run_group(monkeypatch, steep, ten, [0.0, 1.0])
    assert index_1 == ten and len(index_2) == 5
    assert lines[-1].endswith("; index_1 reached the 10-point limit with 9 midpoints left out, "
                              "index_2 ran out of the 2 rounds at 5 points with 4 midpoints left out")


def test_group_with_both_axes_full_stops_early(monkeypatch):
    ten = [k / 9 for k in range(10)]
    (index_1, index_2, _, _), lines = run_group(monkeypatch, lambda x, y: math.exp(8.0 * x) * math.exp(8.0 * y),
                                                ten, ten)
    assert (index_1, index_2) == (ten, ten)
    assert len(lines) == 2 and lines[0].endswith("axes 10x10 -> 10x10")
    assert lines[-1].endswith("; index_1 reached the 10-point limit with 9 midpoints left out, "
                              "index_2 reached the 10-point limit with 9 midpoints left out")
    assert "rounds" not in lines[-1]
