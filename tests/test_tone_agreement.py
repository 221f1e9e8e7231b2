import numpy as np
import pytest

from tresar import tone_agreement
from tresar.blocks import BlockError


def test_deck_stop_follows_the_count():
    body, phase, first = tone_agreement.tone_deck(32)
    assert ".tran 0.15n 16795n" in body
    body, _, _ = tone_agreement.tone_deck(128)
    assert ".tran 0.15n 64795n" in body
    assert phase == pytest.approx(0.3)
    assert first == pytest.approx(844.4e-9)


def test_a_deck_without_its_tone_settings_fails(monkeypatch):
    monkeypatch.setattr(tone_agreement.blocks, "bench_body", lambda name: ".tran 0.1n 1n\n")
    with pytest.raises(BlockError, match="no longer sets its tone"):
        tone_agreement.tone_deck(4)


def test_differences_keep_their_sign():
    assert list(tone_agreement.code_differences([10, 12, 7], [10, 11, 9])) == [0, 1, -2]


def test_differences_refuse_records_of_unequal_length():
    with pytest.raises(ValueError):
        tone_agreement.code_differences([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        tone_agreement.code_differences(np.array([]), np.array([]))
