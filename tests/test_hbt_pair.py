import pytest

from waitlessrf.primitives.hbt_pair import grid, placement

PITCH_X = 6700
PITCH_Y = 7100


def layout(units):
    rows, columns = grid(units)
    sides = placement(units, rows, columns, PITCH_X, PITCH_Y)
    return rows, columns, sides


def rows_of(units):
    rows, columns, sides = layout(units)
    return [" ".join(str(sides[(row, column)] + 1) if (row, column) in sides else "-" for column in range(columns))
            for row in range(rows)]


def test_one_to_one_reads_abba():
    assert rows_of([2, 2]) == ["1 2 2 1"]


def test_one_to_eight_has_side_one_at_the_centre():
    assert rows_of([1, 8]) == ["2 2 2", "2 1 2", "2 2 2"]


def test_eight_to_one_is_the_mirror_case():
    assert rows_of([8, 1]) == ["1 1 1", "1 2 1", "1 1 1"]


@pytest.mark.parametrize("units", [[2, 2], [1, 8], [8, 1], [4, 4], [2, 16], [16, 2], [3, 6], [6, 3], [8, 40]])
def test_common_centroid(units):
    rows, columns, sides = layout(units)
    for side, count in enumerate(units):
        places = [place for place, owner in sides.items() if owner == side]
        assert len(places) == count
        assert sum(row for row, _ in places) * 2 == count * (rows - 1)
        assert sum(column for _, column in places) * 2 == count * (columns - 1)


def test_too_few_places_stops():
    with pytest.raises(ValueError, match="placed"):
        placement([2, 16], 1, 4, PITCH_X, PITCH_Y)
