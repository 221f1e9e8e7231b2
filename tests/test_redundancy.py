import numpy as np
import pytest

from tresar import redundancy as r

# A 12-bit 14-step SAR ADC, Table I of "A 12bits 40MSPS SAR ADC with a redundancy algorithm and digital
# calibration for the ATLAS-LArg calorimeter readout" (section III): p(2..14) and q(1..14)
ATLAS_STEPS = [1012, 456, 252, 144, 80, 46, 26, 14, 8, 4, 2, 2, 1]
ATLAS_TOLERANCES = [24, 124, 76, 40, 24, 12, 6, 4, 2, 2, 2, 0, 0, 0]


def test_plan_vector_has_no_wrong_code():
    assert r.tolerances(r.TRESAR_STEPS) == [64, 36, 20, 11, 7, 3, 2, 1, 1, 1, 0, 0]
    assert r.wrong_codes(r.TRESAR_STEPS, 10) == 0


def test_negative_tolerance_gives_wrong_codes():
    steps = [260, 124, 64, 32, 16, 8, 4, 2, 1]
    assert r.tolerances(steps)[0] == -8
    assert r.wrong_codes(steps, 10) > 0


def test_reference_table_tolerances():
    assert r.tolerances(ATLAS_STEPS) == ATLAS_TOLERANCES
    assert r.wrong_codes(ATLAS_STEPS, 12) == 0


@pytest.mark.parametrize("steps,bits", [(r.TRESAR_STEPS, 10), (ATLAS_STEPS, 12)])
def test_tolerance_is_the_edge(steps, bits):
    # one LSB past q(k) some flip must give a wrong code, so the search is not passing by being loose
    assert r.wrong_codes(steps, bits, widen=1.0) > 0


def test_error_free_conversion_is_ideal():
    x = np.array([-511.5, -0.5, 0.5, 100.25, 511.5])
    code, _ = r.convert(x, r.TRESAR_STEPS)
    assert list(code) == [0, 511, 512, 612, 1023]


def test_exact_transition_takes_either_code():
    lower, upper = r.ideal_codes(np.array([0.0, 3.0, -512.0, 512.0]), 10)
    assert list(lower) == [511, 514, 0, 1022]
    assert list(upper) == [512, 515, 0, 1023]


def test_bad_vector_is_refused():
    with pytest.raises(ValueError):
        r.wrong_codes([224, 126, 71], 10)
