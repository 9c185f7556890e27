import pytest

from crisp.array import GN, GP, ArrayError, arrange, column_pattern, swap

COUNTS = range(2, 42, 2)


@pytest.mark.parametrize("plate", ["top", "bottom"])
@pytest.mark.parametrize("units", COUNTS)
def test_every_even_count_shares_the_centre(units, plate):
    core = arrange(units, plate, 16.0, 16.0, 4.2)
    assert len(core.units(GP)) == len(core.units(GN)) == units
    assert core.centroid(GP) == core.centre == core.centroid(GN)


@pytest.mark.parametrize("plate", ["top", "bottom"])
@pytest.mark.parametrize("units", COUNTS)
def test_every_even_count_gives_each_gate_the_same_neighbours(units, plate):
    core = arrange(units, plate, 16.0, 16.0, 4.2)
    p, n = core.neighbours(GP), core.neighbours(GN)
    assert (p[GP], p[GN], p["dummy"]) == (n[GN], n[GP], n["dummy"])


@pytest.mark.parametrize("units", [4, 16])
def test_feedback_unit_is_the_nearest_gn_unit(units):
    for plate in ("top", "bottom"):
        core = arrange(units, plate, 16.0, 16.0, 4.2)
        centre = core.centre
        distance = {key: abs(key[0] - centre[0]) + abs(key[1] - centre[1]) for key in core.units(GN)}
        assert core.core[core.fb] == GN
        assert distance[core.fb] == min(distance.values())


def test_stage4_core_is_the_checkerboard_of_two_rows():
    core = arrange(4, "top", 31.0, 31.0, 4.2)
    assert (core.columns, core.rows, core.fb) == (4, 2, (3, 1))
    assert [core.core[(c, 1)] for c in range(1, 5)] == [GN, GP, GN, GP]


def test_bottom_plate_core_of_sixteen_units_is_folded_into_four_rows():
    core = arrange(16, "bottom", 16.0, 16.0, 4.2)
    assert (core.columns, core.rows) == (8, 4)
    for c in range(1, 9):
        assert len({core.core[(c, r)] for r in range(1, 5)}) == 1
    assert core.side_drops == []


def test_two_units_on_the_bottom_plate_leave_the_top_row_through_the_sides():
    core = arrange(2, "bottom", 16.0, 16.0, 4.2)
    assert (core.columns, core.rows) == (2, 2)
    assert sorted(core.side_drops) == [(1, 2), (2, 2)]
    assert core.core[(1, 2)] != core.core[(2, 2)]


@pytest.mark.parametrize("count", [8, 12, 16, 20, 24, 28, 36, 44])
def test_column_patterns_are_swapped_by_a_mirror_and_centred(count):
    pattern = column_pattern(count)
    assert len(pattern) == count
    assert pattern[::-1] == swap(pattern)
    assert pattern[0] == "A"
    positions = [k for k, letter in enumerate(pattern) if letter == "A"]
    assert len(positions) == count // 2
    assert sum(positions) * 4 == count * (count - 1)


@pytest.mark.parametrize("count", [4, 6, 10, 14, 0, -8])
def test_column_counts_without_a_pattern_are_refused(count):
    with pytest.raises(ArrayError):
        column_pattern(count)


@pytest.mark.parametrize("units, plate, field", [
    (3, "top", "capacitor.units"), (7, "bottom", "capacitor.units"), (0, "top", "capacitor.units"),
    (-4, "bottom", "capacitor.units"), (1, "top", "capacitor.units"), (2.0, "top", "capacitor.units"),
    (True, "top", "capacitor.units"), (4, "middle", "capacitor.gate_plate"), (4, None, "capacitor.gate_plate"),
])
def test_a_core_that_cannot_be_drawn_is_refused_with_the_field(units, plate, field):
    with pytest.raises(ArrayError, match=f"^{field}: "):
        arrange(units, plate, 16.0, 16.0, 4.2)
