def bilinear(index_1, index_2, table, x, y):
    """Bilinear interpolation inside the grid; a point outside it is refused."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a table needs at least two points on each axis")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(_interval(index_1, x), 0), len(index_1) - 2)
    j = min(max(_interval(index_2, y), 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def _interval(axis, value):
    for k in range(len(axis) - 1):
        if axis[k] <= value <= axis[k + 1]:
            return k
    return len(axis) - 2
