import pytest

from rims.views.centroid import centroid_order


def centre_of(row, name):
    places = [index for index, unit in enumerate(row) if unit == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("units", [
    {"A": 2, "B": 2}, {"A": 1, "B": 4}, {"B": 4, "A": 1}, {"A": 3, "B": 2}, {"A": 2, "B": 3},
    {"A": 1, "B": 16}, {"A": 6, "B": 12}, {"A": 4},
])
def test_every_device_shares_the_row_centre(units):
    row = centroid_order(units)
    assert row == row[::-1]
    assert {name: row.count(name) for name in units} == units
    middle = (len(row) - 1) / 2
    for name in units:
        assert centre_of(row, name) == pytest.approx(middle)


def test_odd_unit_takes_the_middle():
    assert centroid_order({"A": 2, "B": 1}) == ["A", "B", "A"]
    assert centroid_order({"B": 1, "A": 2}) == ["A", "B", "A"]


def test_equal_devices_alternate_from_the_middle():
    assert centroid_order({"A": 2, "B": 2}) == ["B", "A", "A", "B"]
    assert centroid_order({"A": 4, "B": 4}) == ["B", "A", "B", "A", "A", "B", "A", "B"]


@pytest.mark.parametrize("units", [
    {"A": 1, "B": 1}, {"A": 1, "B": 3}, {"A": 3, "B": 1, "C": 2},
    {}, {"A": 0}, {"A": 1.5}, {"A": True, "B": 2}, {"A": "2"},
])
def test_impossible_or_garbled_units_are_refused(units):
    with pytest.raises(ValueError):
        centroid_order(units)
