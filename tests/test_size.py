"""Load sizing tests."""

import math

import numpy as np
import pytest

from singlespike import size
from singlespike.size import SizeError


class StubTable:
    """Flicker constant per area and a width that grows with length at fixed W/L."""

    def __init__(self, lengths, flicker=7.5e-13, width_per_length=0.17):
        self.lengths = np.array(lengths, dtype=float)
        self.constant = flicker
        self.width_per_length = width_per_length

    def width(self, current, gm_id, length):
        return self.width_per_length * length

    def flicker(self, gm_id, length):
        return self.constant


def test_load_flicker_falls_with_area():
    table = StubTable([6, 18])
    short = size.load_flicker(table, 1.02, 6)
    long = size.load_flicker(table, 3.06, 18)
    assert short / long == pytest.approx(9.0)
    band = 100.0 * math.log(7000 / 100)
    assert short == pytest.approx(2 * 7.5e-13 / (1.02 * 6) * band * (4.6 / 24) ** 2)


def test_shortest_length_that_meets_the_share_wins():
    table = StubTable([4, 6, 8, 12, 16, 18, 20])
    pair = size.load_flicker(table, 3.1, 18) / 0.045
    width, length = size.load_size(table, pair)
    assert length == 18
    assert width == pytest.approx(3.1)

    # A quieter pair pushes the loads longer, a noisier one lets them shrink
    assert size.load_size(table, pair * 0.8)[1] == 20
    assert size.load_size(table, pair * 2.5)[1] == 12


def test_no_length_long_enough_fails():
    table = StubTable([6, 8])
    with pytest.raises(SizeError):
        size.load_size(table, 1e-15)
