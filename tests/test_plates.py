"""Spreading of the SG13G2 shield plates that share rows to the wide-line space."""
import pytest

from checkercell.layout.sg13g2_matrix import Plate, spread_plates

SPACE = 240


def test_plates_a_plain_space_apart_are_parted_from_the_west_plate_first():
    west = Plate(0, 1840, 0, 4250, 0, 1430)
    east = Plate(2050, 3890, 0, 4250, 2460, 3890)
    spread_plates([west, east], SPACE)
    assert (west.east, east.west) == (1810, 2050)


def test_the_east_plate_gives_what_the_west_plate_lacks():
    west = Plate(0, 1840, 0, 4250, 0, 1830)
    east = Plate(2050, 3890, 0, 4250, 2100, 3890)
    spread_plates([east, west], SPACE)
    assert (west.east, east.west) == (1830, 2070)


def test_the_order_of_the_list_does_not_matter():
    first = [Plate(0, 1840, 0, 4250, 0, 1430), Plate(2050, 3890, 0, 4250, 2460, 3890)]
    second = [Plate(2050, 3890, 0, 4250, 2460, 3890), Plate(0, 1840, 0, 4250, 0, 1430)]
    spread_plates(first, SPACE)
    spread_plates(second, SPACE)
    assert sorted((p.west, p.east) for p in first) == sorted((p.west, p.east) for p in second)


def test_plates_a_wide_space_apart_or_in_other_rows_are_left_alone():
    west = Plate(0, 1840, 0, 4250, 0, 1430)
    apart = Plate(2080, 3890, 0, 4250, 2460, 3890)
    below = Plate(2050, 3890, -5000, 0, 2460, 3890)
    spread_plates([west, apart, below], SPACE)
    assert (west.east, apart.west, below.west) == (1840, 2080, 2050)


def test_a_space_one_grid_step_short_is_parted():
    west = Plate(0, 1840, 0, 4250, 0, 1430)
    east = Plate(2075, 3890, 0, 4250, 2460, 3890)
    spread_plates([west, east], SPACE)
    assert east.west - west.east == SPACE


def test_plates_without_room_to_part_fail():
    west = Plate(0, 1840, 0, 4250, 0, 1840)
    east = Plate(2050, 3890, 0, 4250, 2050, 3890)
    with pytest.raises(ValueError, match="cannot stand 240 apart"):
        spread_plates([west, east], SPACE)


def test_overlapping_plates_fail():
    with pytest.raises(ValueError, match="overlap"):
        spread_plates([Plate(0, 1840, 0, 4250, 0, 1430), Plate(1800, 3890, 0, 4250, 2460, 3890)], SPACE)


@pytest.mark.parametrize("plate", [Plate(20, 1840, 0, 4250, 10, 1430), Plate(0, 1840, 0, 4250, 0, 1850)])
def test_a_plate_drawn_short_of_its_trunks_fails(plate):
    with pytest.raises(ValueError, match="uncovers"):
        spread_plates([plate], SPACE)
