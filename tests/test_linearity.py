import numpy as np
import pytest

from tresar import linearity

RECORD = 4096
TONE_BIN = 2047


def codes_from_counts(counts):
    return np.repeat(np.arange(len(counts)), counts)


def tone(amplitude, cycles=TONE_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(RECORD) / RECORD + phase)


# Code density

def test_ideal_ramp_is_flat():
    density = linearity.code_density(codes_from_counts(np.full(1024, 32)))
    assert density.codes[0] == 1 and density.codes[-1] == 1022
    assert linearity.max_abs_dnl(density) == 0
    assert linearity.max_abs_inl(density) == 0


def test_known_dnl_gives_its_inl():
    counts = np.full(1024, 100)
    counts[0] = counts[1023] = 500
    counts[100] += 50
    counts[101] -= 50
    counts[600] -= 30
    counts[700] += 30
    density = linearity.code_density(codes_from_counts(counts))

    dnl = dict(zip(density.codes, density.dnl))
    inl = dict(zip(density.codes, density.inl))
    assert dnl[100] == pytest.approx(0.5) and dnl[101] == pytest.approx(-0.5)
    assert inl[99] == pytest.approx(0) and inl[100] == pytest.approx(0.5) and inl[101] == pytest.approx(0)
    assert inl[600] == pytest.approx(-0.3) and inl[650] == pytest.approx(-0.3) and inl[700] == pytest.approx(0)
    assert linearity.max_abs_inl(density) == pytest.approx(0.5)
    assert linearity.max_abs_dnl(density) == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_picked_in_both_orders(sign):
    counts = np.full(1024, 100)
    counts[200:204] += sign * 20
    counts[204:208] -= sign * 20
    counts[500:506] -= sign * 20
    counts[506:512] += sign * 20
    counts[800] += sign * 30
    counts[801] -= sign * 30
    counts[900] -= sign * 50
    counts[901] += sign * 50
    density = linearity.code_density(codes_from_counts(counts))
    assert linearity.max_abs_inl(density) == pytest.approx(1.2)
    assert linearity.max_abs_dnl(density) == pytest.approx(0.5)


def test_empty_end_codes_need_the_reachable_form():
    # An untrimmed part whose offset leaves codes 0 to 9 and 1015 to 1023 empty
    counts = np.full(1024, 40)
    counts[:10] = 0
    counts[10] = 300
    counts[1015:] = 0
    counts[1014] = 300
    codes = codes_from_counts(counts)

    full = linearity.code_density(codes)
    assert full.dnl[0] == -1
    assert linearity.max_abs_inl(full) > 5

    reachable = linearity.code_density(codes, reachable_only=True)
    assert reachable.codes[0] == 11 and reachable.codes[-1] == 1013
    assert linearity.max_abs_inl(reachable) == pytest.approx(0, abs=1e-9)
    assert linearity.max_abs_inl(codes, reachable_only=True) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("record", [[], [1, 2, 1024], [1, 2.5, 3], [1, np.nan, 3], [[1, 2], [3, 4]], ["a", "b"]])
def test_garbled_record_fails(record):
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(np.array(record))


def test_record_outside_measured_codes_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density([0, 0, 1023, 1023])
    with pytest.raises(linearity.LinearityError):
        linearity.code_density([5, 6, 7], reachable_only=True)


# Spectrum

def test_ideal_quantizer_gives_ten_bits():
    amplitude = 512 * 10 ** (-0.5 / 20)
    codes = np.clip(np.floor(tone(amplitude) + 512), 0, 1023)
    sndr, sfdr = linearity.sndr_sfdr(codes, TONE_BIN)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
    assert sfdr > sndr


@pytest.mark.parametrize("levels", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_largest_spur_sets_sfdr_in_both_orders(levels):
    record = tone(1.0) + levels[0] * np.cos(2 * np.pi * 301 * np.arange(RECORD) / RECORD)
    record += levels[1] * np.cos(2 * np.pi * 1201 * np.arange(RECORD) / RECORD)
    sndr, sfdr = linearity.sndr_sfdr(record, TONE_BIN)
    assert sfdr == pytest.approx(60, abs=1e-6)
    assert sndr == pytest.approx(-10 * np.log10(1e-6 + 9e-8), abs=1e-6)


def test_spectrum_refuses_bad_input():
    codes = np.floor(tone(500) + 512)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_sfdr([], TONE_BIN)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_sfdr(np.where(np.arange(RECORD) == 7, np.nan, codes), TONE_BIN)
    for bad_bin in (0, RECORD // 2, 2047.5, -3, None):
        with pytest.raises(linearity.LinearityError):
            linearity.sndr_sfdr(codes, bad_bin)
    with pytest.raises(linearity.LinearityError, match="more power than the signal"):
        linearity.sndr_sfdr(codes, 301)
