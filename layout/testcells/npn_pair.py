"""npn13G2 pair test cells; the largest is the OTA's input pair."""

from jointcells.npn_pair import npn_pair
from jointcells.pattern import two_device_grid


def pair_min(layout, name):
    return npn_pair(layout, "AB/BA", name=name)


def pair_typ(layout, name):
    return npn_pair(layout, "/".join(two_device_grid(2, 4)), dummies=True, name=name)


def pair_8x8(layout, name):
    # no dummy border: the checkerboard already gives each side 14 of the 28 edge units
    return npn_pair(layout, "/".join(two_device_grid(8, 8)), dummies=False, name=name)


def pair_max(layout, name):
    # no dummy border: the checkerboard already gives each side 18 of the 36 edge units
    return npn_pair(layout, "/".join(two_device_grid(8, 12)), dummies=False, name=name)


# rows of one device each, A B B A B A A B from the top: common centroid to second order in y, each row
# symmetric in x, and each side with 18 of the 36 edge units; every row draws only its own device's tracks
ROWS_8X12 = "/".join(letter * 12 for letter in "ABBABAAB")


def pair_rows(layout, name):
    return npn_pair(layout, ROWS_8X12, dummies=False, name=name)


CELLS = {
    "tc_npn_pair_min": pair_min,
    "tc_npn_pair_typ": pair_typ,
    "tc_npn_pair_8x8": pair_8x8,
    "tc_npn_pair_max": pair_max,
    "tc_npn_pair_rows": pair_rows,
}
