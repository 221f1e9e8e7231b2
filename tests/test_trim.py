import numpy as np
import pytest

from tresar import linearity, trim
from tresar.redundancy import TRESAR_STEPS

STEPS = np.array(TRESAR_STEPS)
KIT_UNIT_SIGMA = 0.0022
ATTENUATION = 0.985
NOISE = 0.2


def draw_groups(seed, unit_sigma):
    """Group capacitors in units, one row a side (P, N)."""
    rng = np.random.default_rng(seed)
    return np.array([[rng.normal(1.0, unit_sigma, p).sum() for p in STEPS] for _ in range(2)])


def convert(inputs, groups, offset=0.0, noise=NOISE, seed=0, source_noise=0.0):
    """Raw words of a redundant SAR. Inputs, comparator offset (one value or one a decision), comparator noise
    and the input's own noise are in LSB of the nominal full scale, and the steps are attenuated by the
    top-plate parasitic."""
    rng = np.random.default_rng(seed)
    offsets = np.broadcast_to(np.asarray(offset, dtype=float), (12,))
    residue = np.asarray(inputs, dtype=float)
    residue = residue + source_noise * rng.standard_normal(residue.shape)
    raw = np.zeros(residue.shape, dtype=np.int64)
    for k in range(12):
        decision = residue + offsets[k] + noise * rng.standard_normal(residue.shape) > 0
        raw = 2 * raw + decision
        if k < 11:
            # groups 2 and 3 pull the higher side down, the others lift the lower side
            if_one, if_zero = (groups[0, k], groups[1, k]) if k < 2 else (groups[1, k], groups[0, k])
            residue = residue - ATTENUATION * np.where(decision, if_one, -if_zero)
    return raw


def ramp(per_code=32, over_range=0.02, top=None):
    """Uniform ramp, symmetric about 0 V unless top cuts it short (top in LSB)."""
    count = int(round(per_code * 1024 * (1 + 2 * over_range)))
    inputs = np.linspace(-512 * (1 + over_range), 512 * (1 + over_range), count)
    return inputs if top is None else inputs[inputs <= top]


def known_weights(groups):
    both = groups.sum(axis=0)
    weights = np.concatenate([both, [both[-1] / 2]])
    return weights * 1023 / weights.sum()


def own_lsb(groups):
    """The converter's own LSB in LSB of the nominal full scale."""
    both = groups.sum(axis=0)
    return ATTENUATION * (both.sum() + both[-1] / 2) / 1023


def known_offset(inputs, raw, groups):
    """Offset of least mean-square error for the known weights, from the true inputs of the in-range words."""
    inside = (raw > 0) & (raw < 4095)
    levels = trim.decisions(raw[inside]) @ known_weights(groups)
    return np.mean(inputs[inside] / own_lsb(groups) + 511.5 - levels)


def missing_codes(codes, first=1, last=1022):
    counts = np.bincount(codes, minlength=1024)
    return np.flatnonzero(counts[first:last + 1] == 0) + first


@pytest.fixture(scope="module")
def kit_part():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    return groups, convert(ramp(), groups, offset=0.5, seed=1)


# Recovery

def test_recovers_mismatched_groups():
    # 1.5 % a unit, seven times the kit, so the nominal words miss the part by far more than the tolerance
    groups = draw_groups(4, 0.015)
    known = known_weights(groups)
    assert np.abs(trim.NOMINAL - known).max() > 0.3

    inputs = ramp()
    raw = convert(inputs, groups, offset=0.5, seed=4)
    result = trim.solve(raw)
    assert np.abs(result.weights - known).max() < 0.1
    assert np.abs(np.array(result.words) / 16 - known).max() < 0.1 + 1 / 32
    assert result.weights.sum() == pytest.approx(1023)
    assert result.offset == pytest.approx(known_offset(inputs, raw, groups), abs=0.05)


def test_offset_that_follows_the_common_mode():
    # Each decision sees its own comparator offset, which redundancy absorbs. One threshold offset shared by
    # every decision would read the weights about 0.1 LSB off here.
    groups = draw_groups(5, KIT_UNIT_SIGMA)
    inputs = ramp()
    raw = convert(inputs, groups, offset=[5, -4, 6, 3, -2, 1, -0.5, 0.8, 0.2, 0.5, 0.5, 0.5], seed=5)
    result = trim.solve(raw)
    assert np.abs(result.weights - known_weights(groups)).max() < 0.05
    assert result.offset == pytest.approx(known_offset(inputs, raw, groups), abs=0.05)


def test_kit_part_words(kit_part):
    groups, raw = kit_part
    result = trim.solve(raw)
    assert np.abs(result.weights - known_weights(groups)).max() < 0.1
    assert all(0 <= word <= trim.WORD_MAX for word in result.words)
    assert result.fit_rms < 0.2


# Offset and the end codes

@pytest.mark.parametrize("whole", [-1, 0, 2])
def test_half_lsb_offset_keeps_every_code(whole):
    # The comparator offset puts the trim's offset exactly half an LSB from a whole one. The offset word stays
    # 0, so the levels stay clear of the rounding boundaries, while an offset word that took the measured
    # offset loses codes on this part. Comparator noise would fill a lost code now and then, so the comparator
    # is noise-free here.
    groups = draw_groups(9, KIT_UNIT_SIGMA)
    balanced = trim.solve(convert(ramp(), groups, noise=0.0)).offset
    raw = convert(ramp(), groups, offset=own_lsb(groups) * (balanced + whole + 0.5), noise=0.0)
    result = trim.solve(raw)
    assert result.offset == pytest.approx(-(whole + 0.5), abs=0.01)
    assert result.offset_word == 0

    codes = trim.output_codes(raw, result.words, result.offset_word)
    assert missing_codes(codes, 0, 1023).size == 0
    assert linearity.max_abs_inl(linearity.code_density(codes)) < 0.5

    fractional = int(np.floor(16 * result.offset + 0.5))
    assert missing_codes(trim.output_codes(raw, result.words, fractional), 1, 1022).size > 0


@pytest.mark.parametrize("offset", [-6.5, -1.0, 0.0, 0.4, 1.0, 3.2, 6.8])
def test_every_code_is_reached_whatever_the_offset(offset):
    groups = draw_groups(12, KIT_UNIT_SIGMA)
    inputs = ramp()
    raw = convert(inputs, groups, offset=offset, seed=12)
    result = trim.solve(raw)
    codes = trim.output_codes(raw, result.words, result.offset_word)
    assert missing_codes(codes, 0, 1023).size == 0
    assert result.offset == pytest.approx(known_offset(inputs, raw, groups), abs=0.05)
    assert result.offset == pytest.approx(-offset / own_lsb(groups), abs=0.3)

    # a whole-LSB offset word would lose the end codes that it moves the levels off
    word = 16 * int(np.floor(result.offset + 0.5))
    lost = missing_codes(trim.output_codes(raw, result.words, word), 0, 1023)
    if word < 0:
        assert list(lost[-abs(word) // 16:]) == list(range(1024 + word // 16, 1024))
    elif word > 0:
        assert list(lost[:word // 16]) == list(range(word // 16))


# Ramp off centre

MILLIVOLT = 512 / 1500


def zero_capture(groups, seed=3):
    return convert(np.zeros(256), groups, offset=0.5, seed=seed)


@pytest.mark.parametrize("shift_mv", [40, -40])
def test_ramp_off_centre_by_40_mv_raises(shift_mv):
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    raw = convert(ramp() + shift_mv * MILLIVOLT, groups, offset=0.5, seed=1)
    side = "above" if shift_mv > 0 else "below"
    with pytest.raises(trim.TrimError, match=f"off centre: .* LSB {side} the converter's own midpoint"):
        trim.solve(raw)


@pytest.mark.parametrize("shift_mv", [10, -10])
def test_ramp_off_centre_by_10_mv_raises_against_a_zero_capture(shift_mv):
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    raw = convert(ramp() + shift_mv * MILLIVOLT, groups, offset=0.5, seed=1)
    side = "above" if shift_mv > 0 else "below"
    with pytest.raises(trim.TrimError, match=f"off centre: its midpoint lies 3.[0-9]+ LSB {side} the zero-input"):
        trim.solve(raw, zero_codes=zero_capture(groups))


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="the overrange counts see the ramp's 3.4 LSB together with the part's own offset, which "
                          "spreads 6 mV rms with the comparator, so without a zero-input capture a ramp 10 mV off "
                          "centre reads as a part offset")
def test_ramp_off_centre_by_10_mv_raises_without_a_zero_capture():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    raw = convert(ramp() + 10 * MILLIVOLT, groups, offset=0.5, seed=1)
    with pytest.raises(trim.TrimError, match="off centre"):
        trim.solve(raw)


def test_centred_ramp_agrees_with_its_zero_capture(kit_part):
    groups, raw = kit_part
    result = trim.solve(raw, zero_codes=zero_capture(groups))
    assert abs(result.zero_shift) < 0.6
    assert result.words == trim.solve(raw).words
    assert abs(result.off_centre + result.offset) < 0.1


def test_zero_capture_in_the_overrange_raises(kit_part):
    groups, raw = kit_part
    with pytest.raises(trim.TrimError, match="not shorted"):
        trim.solve(raw, zero_codes=np.full(64, 4095))
    with pytest.raises(trim.TrimError, match="at least 16"):
        trim.solve(raw, zero_codes=zero_capture(groups)[:5])


# Noise on the ramp

def test_ramp_with_one_lsb_of_noise_gives_the_right_words():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    inputs = ramp()
    quiet = trim.solve(convert(inputs, groups, offset=0.5, seed=1))
    raw = convert(inputs, groups, offset=0.5, seed=1, source_noise=1.0)
    result = trim.solve(raw)
    assert result.noise == pytest.approx(1.0, abs=0.1)
    assert np.abs(result.weights - known_weights(groups)).max() < 0.1
    assert np.abs(np.array(result.words) - np.array(quiet.words)).max() <= 2
    assert result.offset == pytest.approx(known_offset(inputs, raw, groups), abs=0.1)


def test_noisy_ramp_raises_naming_noise():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    for noise in (2.0, 4.0):
        raw = convert(ramp(), groups, offset=0.5, seed=1, source_noise=noise)
        with pytest.raises(trim.TrimError, match="too noisy: .* LSB rms") as refusal:
            trim.solve(raw)
        scatter = float(str(refusal.value).split("about ")[1].split()[0])
        assert scatter == pytest.approx(noise, rel=0.1)


# Sign and group errors

def test_inverted_decisions_raise(kit_part):
    _, raw = kit_part
    with pytest.raises(trim.TrimError, match="ramp order"):
        trim.solve(4095 - raw)


def test_backward_ramp_raises(kit_part):
    _, raw = kit_part
    with pytest.raises(trim.TrimError, match="ramp order"):
        trim.solve(raw[::-1])


def test_swapped_groups_raise():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    groups[:, [1, 2]] = groups[:, [2, 1]]
    with pytest.raises(trim.TrimError, match="far from its nominal"):
        trim.solve(convert(ramp(), groups, seed=1))


# Garbled and truncated histograms

def test_shuffled_codes_raise(kit_part):
    _, raw = kit_part
    with pytest.raises(trim.TrimError, match="ramp order"):
        trim.solve(np.random.default_rng(5).permutation(raw))


def test_word_out_of_range_raises(kit_part):
    _, raw = kit_part
    garbled = raw.copy()
    garbled[1000] = 4096
    with pytest.raises(trim.TrimError, match="outside 0..4095"):
        trim.solve(garbled)


def test_non_integer_line_raises(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("0\n0\n12.5\n4095\n")
    with pytest.raises(trim.TrimError, match="line 3"):
        trim.read_codes(path)
    assert trim.main(["--codes", str(path), "--out", str(tmp_path / "words.txt")]) == 1
    assert "line 3" in capsys.readouterr().err
    assert not (tmp_path / "words.txt").exists()


def test_truncated_ramp_raises():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    with pytest.raises(trim.TrimError, match="all-ones word"):
        trim.solve(convert(ramp(top=0.97 * 512), groups, seed=1))


def test_short_record_raises():
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    with pytest.raises(trim.TrimError, match="too few"):
        trim.solve(convert(ramp(per_code=4), groups, seed=1))


def test_offset_beyond_register_raises_as_off_centre():
    # the centre check stops an offset long before the offset register would overflow
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    raw = convert(ramp(over_range=0.2), groups, offset=70.0, seed=1)
    with pytest.raises(trim.TrimError, match="off centre: .* 71.[0-9] LSB above"):
        trim.solve(raw, over_range=0.2)


# Output formula of the sequencer

def test_output_codes_follow_the_sequencer():
    words = [16 * 2 * p for p in TRESAR_STEPS] + [16]
    raw = np.array([0, 4095, 0b011111111111, 0b100000000000, 0b100000000001])
    assert list(trim.output_codes(raw, words, 0)) == [0, 1023, 575, 448, 449]

    # (total + 8) >>> 4 rounds half up, and the result is clamped
    assert list(trim.output_codes([0], words, -8)) == [0]
    assert list(trim.output_codes([0], words, 8)) == [1]
    assert list(trim.output_codes([0], words, 7)) == [0]
    assert list(trim.output_codes([0], words, -24)) == [0]
    assert list(trim.output_codes([4095], words, 16)) == [1023]
    assert list(trim.output_codes([4095], words, -9)) == [1022]
    assert list(trim.output_codes([4095], words, -8)) == [1023]


def test_output_codes_refuse_bad_registers():
    words = [16 * 2 * p for p in TRESAR_STEPS] + [16]
    with pytest.raises(trim.TrimError, match="W1"):
        trim.output_codes([0], [8192] + words[1:], 0)
    with pytest.raises(trim.TrimError, match="offset word"):
        trim.output_codes([0], words, 1024)
    with pytest.raises(trim.TrimError, match="12 are needed"):
        trim.output_codes([0], words[:11], 0)


# Command

def test_command_writes_words(tmp_path, kit_part):
    _, raw = kit_part
    codes = tmp_path / "codes.txt"
    codes.write_text("\n".join(str(word) for word in raw) + "\n")
    out = tmp_path / "words.txt"
    assert trim.main(["--codes", str(codes), "--out", str(out)]) == 0

    expected = trim.solve(raw)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("#") and lines[1].startswith("# offset left in the output")
    assert len(lines) == 15
    assert trim.read_words(out) == (expected.words, expected.offset_word)


def test_command_refuses_an_off_centre_ramp_against_its_zero_capture(tmp_path, capsys):
    groups = draw_groups(1, KIT_UNIT_SIGMA)
    codes, zero = tmp_path / "codes.txt", tmp_path / "zero.txt"
    codes.write_text("\n".join(str(word) for word in convert(ramp() + 10 * MILLIVOLT, groups, seed=1)) + "\n")
    zero.write_text("\n".join(str(word) for word in zero_capture(groups)) + "\n")
    out = tmp_path / "words.txt"
    assert trim.main(["--codes", str(codes), "--out", str(out)]) == 0
    assert trim.main(["--codes", str(codes), "--zero", str(zero), "--out", str(tmp_path / "refused.txt")]) == 1
    assert "zero-input capture" in capsys.readouterr().err
    assert not (tmp_path / "refused.txt").exists()
