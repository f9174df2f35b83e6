# ==========================================================================
# test_place.py  unit patterns and their centroids
# ==========================================================================
import pytest

from brila import place


# --------------------------------------------------------------------------
# Patterns
# --------------------------------------------------------------------------

def test_abba_one_row():
    assert place.pair(1) == ["AB"]
    assert place.pair(2) == ["ABBA"]
    assert place.pair(3) == ["ABBAAB"]


def test_two_rows_hold_one_unit_of_each_side_per_column():
    pattern = place.pair(8, rows=2)
    assert pattern == ["ABBAABBA", "BAABBAAB"]
    for column in zip(*pattern):
        assert sorted(column) == ["A", "B"]


def test_dummy_at_each_row_end():
    pattern = place.with_dummies(place.pair(8, rows=2))
    assert all(row[0] == place.DUMMY and row[-1] == place.DUMMY for row in pattern)
    assert all(place.DUMMY not in row[1:-1] for row in pattern)


@pytest.mark.parametrize("units", range(1, 13))
@pytest.mark.parametrize("rows", [1, 2])
def test_centroids_within_half_a_pitch(units, rows):
    pattern = place.with_dummies(place.pair(units, rows))
    centre = place.centre(pattern)
    for device in ("A", "B"):
        x, y = place.centroid(pattern, device)
        assert abs(x - centre[0]) <= 0.5
        assert abs(y - centre[1]) <= 0.5
        assert len(place.positions(pattern, device)) == units


def test_even_two_row_pair_is_exactly_common_centroid():
    pattern = place.pair(8, rows=2)
    assert place.centroid(pattern, "A") == place.centroid(pattern, "B")


def test_array_rows():
    assert place.array(4) == ["AAAA"]
    assert place.array(4, rows=2) == ["AA", "AA"]


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("units", [0, -1, 2.5, "4", True])
def test_pair_refuses_bad_units(units):
    with pytest.raises(ValueError, match="units"):
        place.pair(units)


def test_pair_refuses_three_rows():
    with pytest.raises(ValueError, match="rows must be from 1 to 2"):
        place.pair(4, rows=3)


def test_array_refuses_uneven_rows():
    with pytest.raises(ValueError, match="rows must divide units"):
        place.array(3, rows=2)


def test_centroid_of_missing_device_fails():
    with pytest.raises(ValueError, match="not in the pattern"):
        place.centroid(["AA"], "B")


# --------------------------------------------------------------------------
# Mirror ratios
# --------------------------------------------------------------------------

def test_one_to_one_ratio_is_the_pair_pattern():
    assert place.ratio(4, 1) == ["ABBA", "BAAB"]


def test_one_to_four_spreads_the_input_through_each_row():
    assert place.ratio(2, 4) == ["BBABB", "BBABB"]
    assert place.ratio(4, 4) == ["BBABBBBABB", "BBABBBBABB"]


def test_counts_that_no_row_mirrors_turn_the_second_row_round():
    pattern = place.ratio(2, 3)
    assert pattern == ["BBAB", "BABB"]
    assert pattern[1] == pattern[0][::-1]


@pytest.mark.parametrize("units, factor", [(1, 4), (3, 2), (5, 8)])
def test_odd_input_units_in_two_rows_are_refused(units, factor):
    with pytest.raises(ValueError, match="no common-centroid pattern"):
        place.ratio(units, factor, 2)


def test_one_row_that_cannot_mirror_is_refused():
    with pytest.raises(ValueError, match="one row"):
        place.ratio(1, 3, rows=1)


@pytest.mark.parametrize("units", [2, 4, 6])
@pytest.mark.parametrize("factor", range(1, 9))
def test_ratio_centroids_within_half_a_pitch(units, factor):
    pattern = place.with_dummies(place.ratio(units, factor))
    centre = place.centre(pattern)
    counts = {device: sum(row.count(device) for row in pattern) for device in "AB"}
    assert counts == {"A": units, "B": units * factor}
    for device in ("A", "B"):
        x, y = place.centroid(pattern, device)
        assert abs(x - centre[0]) <= 0.5
        assert abs(y - centre[1]) <= 0.5


# --------------------------------------------------------------------------
# Passive pairs
# --------------------------------------------------------------------------

def _turned(pattern: list) -> list:
    """The pattern turned through 180 degrees, with A and B swapped."""
    swap = {"A": "B", "B": "A"}
    return ["".join(swap.get(letter, letter) for letter in reversed(row))
            for row in reversed(pattern)]


def test_interleaved_row_alternates():
    assert place.interleaved(3) == ["ABABAB"]
    assert place.with_dummies(place.interleaved(2)) == ["DABABD"]


@pytest.mark.parametrize("units", range(1, 9))
def test_interleaved_row_turned_swaps_the_halves(units):
    pattern = place.with_dummies(place.interleaved(units))
    assert _turned(pattern) == pattern


@pytest.mark.parametrize("units", [4, 8, 12, 16])
def test_ringed_core_turned_swaps_the_halves(units):
    pattern = place.with_dummy_ring(place.pair(units, rows=2))
    assert _turned(pattern) == pattern
    assert place.centroid(pattern, "A") == place.centroid(pattern, "B") == place.centre(pattern)


@pytest.mark.parametrize("units", [2, 6])
def test_ringed_core_of_other_counts_does_not_turn_into_itself(units):
    pattern = place.with_dummy_ring(place.pair(units, rows=2))
    assert _turned(pattern) != pattern


def test_dummy_ring_surrounds_the_core():
    pattern = place.with_dummy_ring(["AB", "BA"])
    assert pattern == ["DDDD", "DABD", "DBAD", "DDDD"]


def test_dummy_ring_refuses_ragged_rows():
    with pytest.raises(ValueError, match="rows of equal length"):
        place.with_dummy_ring(["AB", "BAB"])


@pytest.mark.parametrize("units", [0, 1.5, "2"])
def test_interleaved_refuses_bad_units(units):
    with pytest.raises(ValueError, match="units"):
        place.interleaved(units)
