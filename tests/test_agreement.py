import pytest

from tresar import agreement, blocks
from tresar.blocks import BlockError


def test_levels_move_by_the_shift():
    body = blocks.bench_body("convert")
    moved = agreement.shifted_levels(body, 0.25)
    assert "{409.75*lsb}" in moved and "{-460.25*lsb}" in moved and "{486.75*lsb}" in moved
    assert "{409.5*lsb}" not in moved
    back = agreement.shifted_levels(body, -0.25)
    assert "{409.25*lsb}" in back and "{-460.75*lsb}" in back


def test_a_deck_without_its_levels_fails():
    with pytest.raises(BlockError, match="expected 7"):
        agreement.shifted_levels(".param x0={1.5*lsb}\n", 0.25)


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
