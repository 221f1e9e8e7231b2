import numpy as np
import pytest

from tresar import agreement, blocks
from tresar.blocks import BlockError


def test_every_level_is_converted_at_every_shift():
    body, start_up, rows = agreement.level_deck(blocks.bench_body("convert"))
    assert start_up == 409.5
    assert rows.shape == (3, 6)
    assert list(rows[1]) == [-460.5, -255.5, -51.5, 102.5, 179.5, 486.5]
    assert np.allclose(rows[0], rows[1] - 0.25) and np.allclose(rows[2], rows[1] + 0.25)
    assert ".param x0" not in body and body.count(".param lsb") == 1
    # the start-up conversion, 18 levels and the last valid pulse
    assert ".tran 0.15n 9795n" in body
    assert "3593.75n {vcm+(486.25)*lsb/2} 3594.25n {vcm+(-460.5)*lsb/2}" in body
    assert "9093.75n {vcm-(179.75)*lsb/2} 9094.25n {vcm-(486.75)*lsb/2})" in body


def test_a_deck_without_its_levels_fails():
    with pytest.raises(BlockError, match="x0 to x6"):
        agreement.level_deck(".param x0={1.5*lsb}\nRinput_p a b 200\n.tran 0.1n 1n\n")


def test_level_difference_takes_the_mean_code():
    # transistors one code up on the +0.25 LSB conversion of level 2 only
    measured = [[10, 20], [10, 20], [10, 21]]
    modelled = [[10, 20], [10, 20], [10, 20]]
    assert agreement.level_difference(measured, modelled) == pytest.approx(1 / 3)
    assert agreement.level_difference(modelled, measured) == pytest.approx(-1 / 3)


def test_level_difference_keeps_the_larger_of_unequal_values_in_both_orders():
    assert agreement.level_difference([[0, 3]], [[1, 0]]) == pytest.approx(3)
    assert agreement.level_difference([[3, 0]], [[0, 1]]) == pytest.approx(3)


def test_level_difference_refuses_tables_that_do_not_pair():
    with pytest.raises(ValueError):
        agreement.level_difference([[1, 2, 3]], [[1, 2]])
    with pytest.raises(ValueError):
        agreement.level_difference([], [])
