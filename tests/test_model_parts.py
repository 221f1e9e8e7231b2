import math

import numpy as np
import pytest

from tresar import model, trim
from tresar.model import ModelParameters, Ramp, run_model

VREF = 1.5
LSB = VREF / 512
KIT_UNIT_SIGMA = 2.2e-3
OFFSET_SIGMA = 6.0e-3
PARASITIC = 75e-15
# the least ramp that the trim takes, 8 conversions a code, with a little to spare
HITS_PER_CODE = 9
OVER_RANGE = 0.02
PLAIN_WORDS = [16 * 2 * units for units in model.STEPS] + [16]

SEEDS = range(1, 21)
SEEDS_8X = range(1, 7)

# Parts that still miss a code after trim, with the cause
KNOWN_MISSES = {}


def part_parameters(stress, seed):
    """A part with stress times the kit's unit mismatch and a comparator offset drawn from the input pair's
    matching, both from the seed."""
    offset = np.random.default_rng(1000 + seed).normal(0.0, OFFSET_SIGMA)
    return ModelParameters(unit_sigma=stress * KIT_UNIT_SIGMA, seed=seed, parasitic_cap=PARASITIC,
                           comparator_offset=offset, comparator_noise=0.18e-3)


def part_ramp():
    span = 2 * VREF * (1 + OVER_RANGE)
    return Ramp(-span / 2, span / 2, math.ceil(span / LSB * HITS_PER_CODE))


@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parts")
    done = {}

    def run(stress, seed):
        if (stress, seed) not in done:
            record = run_model(part_parameters(stress, seed), part_ramp(), PLAIN_WORDS, 0, folder)
            result = trim.solve(record.raw, over_range=OVER_RANGE)
            codes = trim.output_codes(record.raw, result.words, result.offset_word)
            counts = np.bincount(codes, minlength=1024)
            done[stress, seed] = result, np.flatnonzero(counts == 0)
        return done[stress, seed]

    return run


def cases():
    for stress, seeds in ((1, SEEDS), (4, SEEDS), (8, SEEDS_8X)):
        for seed in seeds:
            reason = KNOWN_MISSES.get((stress, seed))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(stress, seed, marks=marks, id=f"{stress}x-seed{seed}")


@pytest.mark.parametrize("stress, seed", list(cases()))
def test_trimmed_part_reaches_every_code(trimmed, stress, seed):
    result, missing = trimmed(stress, seed)
    assert abs(result.offset_word) < 8
    assert missing.size == 0, f"codes {list(missing)} never come out"


def test_parts_differ_in_offset_and_words(trimmed):
    first, _ = trimmed(1, 1)
    second, _ = trimmed(1, 2)
    assert first.words != second.words
    assert abs(first.offset - second.offset) > 0.05
