# ----------------------------------------------------------------------------
# test_lookup.py    Bilinear table lookup
# ----------------------------------------------------------------------------

import pytest

from chops.liberty.lookup import bilinear

INDEX_1 = [0.1, 0.35, 1.2]
INDEX_2 = [0.5, 0.9, 2.0, 4.5]


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x


VALUES = [[surface(x, y) for y in INDEX_2] for x in INDEX_1]


def expected(i, j, x, y):
    x0, x1 = INDEX_1[i], INDEX_1[i + 1]
    y0, y1 = INDEX_2[j], INDEX_2[j + 1]
    area = (x1 - x0) * (y1 - y0)
    return ((x1 - x) * (y1 - y) * VALUES[i][j] + (x - x0) * (y1 - y) * VALUES[i + 1][j]
            + (x1 - x) * (y - y0) * VALUES[i][j + 1] + (x - x0) * (y - y0) * VALUES[i + 1][j + 1]) / area


def test_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], abs=1e-9)


@pytest.mark.parametrize("i, j, x, y", [
    (0, 0, 0.2, 0.6),
    (1, 2, 0.9, 3.1),
    (0, 2, 0.3, 4.0),
    (1, 0, 1.1, 0.8),
    (1, 1, 0.5, 1.7),
])
def test_off_grid(i, j, x, y):
    value = bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    assert value == pytest.approx(expected(i, j, x, y), abs=1e-9)
    assert value != pytest.approx(surface(x, y), abs=1e-6)


@pytest.mark.parametrize("i, j, x, y", [
    (1, 2, 1.6, 6.0),
    (1, 2, 1.6, 3.0),
    (1, 0, 2.0, 0.7),
    (0, 0, 0.0, 0.2),
])
def test_extrapolation(i, j, x, y):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected(i, j, x, y), abs=1e-9)


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1, INDEX_2, VALUES[:2]),
    ([0.1, 1.2, 0.35], INDEX_2, VALUES),
    ([0.1, 0.1, 1.2], INDEX_2, VALUES),
    ([0.1], INDEX_2, [VALUES[0]]),
    (INDEX_1, [0.5, 2.0, 0.9, 4.5], VALUES),
    (INDEX_1, [0.5, 0.9, 0.9, 4.5], VALUES),
    (INDEX_1, [0.5], [[row[0]] for row in VALUES]),
    (INDEX_1, INDEX_2[:3], VALUES),
])
def test_bad_tables(index_1, index_2, values):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, 0.2, 0.6)
