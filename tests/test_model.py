import importlib.util
import math
from dataclasses import dataclass

import numpy as np
import pytest

from tresar import model

# nominal words as the generator writes them for the sequencer
_generator = importlib.util.spec_from_file_location("nominal_words_tool", model.ROOT / "tools/rtl/nominal_words.py")
nominal_words_tool = importlib.util.module_from_spec(_generator)
_generator.loader.exec_module(nominal_words_tool)
nominal_words = nominal_words_tool.nominal_words
from tresar.model import Levels, ModelError, ModelParameters, Ramp, Tone, read_record, run_model

VREF = 1.5
LSB = VREF / 512
UNIT_CAP = 9.2e-15
SIDE_CAP = 512 * UNIT_CAP
IDEAL_WORDS, IDEAL_OFFSET = [2 * p * 16 for p in model.STEPS] + [16], 0

# kT/C is noise too, so the ideal converter is taken at 0 K
IDEAL = ModelParameters(temperature=0.0)


def ideal_code(vd):
    return np.clip(np.floor(np.asarray(vd) / LSB + 512), 0, 1023).astype(int)


def centres(codes):
    return tuple((np.asarray(codes) - 512 + 0.5) * LSB)


def changed(parameters, **changes):
    values = dict(vars(parameters))
    values.update(changes)
    return ModelParameters(**values)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


# Ideal converter

def test_ideal_converter_gives_the_ideal_code_at_every_centre(folder):
    codes = np.arange(1024)
    record = run_model(IDEAL, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, codes)
    assert np.allclose(record.vd, centres(codes))
    assert record.metastable == 0
    assert np.allclose(record.group_cap_p, np.array(model.STEPS) * UNIT_CAP)
    assert np.allclose(record.group_cap_n, record.group_cap_p)
    assert record.total_p == pytest.approx(SIDE_CAP)


def test_ideal_raw_word_sums_to_the_code(folder):
    codes = np.array([0, 1, 174, 511, 512, 900, 1023])
    record = run_model(IDEAL, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    weights = [2 * p for p in model.STEPS] + [1]
    sums = [sum(w for k, w in enumerate(weights) if raw >> (11 - k) & 1) for raw in record.raw]
    assert sums == list(codes)


def test_inputs_beyond_full_scale_clamp(folder):
    inputs = (-2.0, -1.6, 1.6, 2.0)
    record = run_model(IDEAL, Levels(inputs), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert list(record.dout) == [0, 0, 1023, 1023]


def test_comparator_offset_shifts_codes(folder):
    codes = np.arange(0, 1024, 7)
    parameters = changed(IDEAL, comparator_offset=3 * LSB)
    record = run_model(parameters, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, np.clip(codes + 3, 0, 1023))


def test_charge_error_adds_to_the_comparator_input(folder):
    codes = np.arange(16, 1008, 31)
    parameters = changed(IDEAL, charge_vd=(-VREF, VREF), charge_error=(-2 * LSB, -2 * LSB))
    record = run_model(parameters, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, codes - 2)


def test_hold_step_common_to_both_sides_cancels(folder):
    codes = np.arange(3, 1024, 40)
    parameters = changed(IDEAL, hold_v=(0.0, VREF), hold_step=(-3e-3, -3e-3))
    record = run_model(parameters, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, codes)


# Attenuation

def test_parasitic_with_its_words_stays_within_one_code(folder):
    parasitic = 75e-15
    a = SIDE_CAP / (SIDE_CAP + parasitic)
    words, offset = nominal_words(a)
    limit = 512 * a - 1
    codes = np.arange(math.ceil(512 - limit), math.floor(512 + limit))
    parameters = changed(IDEAL, parasitic_cap=parasitic)
    record = run_model(parameters, Levels(centres(codes)), words, offset, folder)
    assert np.max(np.abs(record.dout - codes)) <= 1


def test_parasitic_without_its_words_is_a_gain_error(folder):
    # the steps shrink by a, so the raw code grows by 1/a about mid-scale
    a = SIDE_CAP / (SIDE_CAP + 75e-15)
    parameters = changed(IDEAL, parasitic_cap=75e-15)
    record = run_model(parameters, Levels(centres([1000])), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert record.dout[0] - 512 == pytest.approx(488.5 / a, abs=1)


# Mismatch, settling, decision time

def test_mismatch_draws_are_repeatable_and_differ_between_sides(folder):
    parameters = changed(IDEAL, unit_sigma=2.2e-3, seed=7)
    first = run_model(parameters, Levels((0.1,)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    again = run_model(parameters, Levels((0.1,)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    other = run_model(changed(parameters, seed=8), Levels((0.1,)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(first.group_cap_p, again.group_cap_p)
    assert not np.allclose(first.group_cap_p, first.group_cap_n, rtol=1e-6, atol=0)
    assert not np.allclose(first.group_cap_p, other.group_cap_p, rtol=1e-6, atol=0)
    # the 224-unit group spreads by sqrt(224) unit sigmas
    relative = first.group_cap_p[0] / (224 * UNIT_CAP) - 1
    assert abs(relative) < 5 * 2.2e-3 / math.sqrt(224)
    assert first.total_p == pytest.approx(first.group_cap_p.sum() + first.dummy_cap_p)


def test_slow_first_step_breaks_redundancy(folder):
    # 25 % of the 224-unit step left at decision 2 turns +174 LSB wrong beyond the tolerance of decision 2
    vd = centres([512 + 174])
    settled = run_model(IDEAL, Levels(vd), IDEAL_WORDS, IDEAL_OFFSET, folder)
    slow = run_model(changed(IDEAL, residue=(0.25,) + (0.0,) * 10), Levels(vd), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert settled.dout[0] == 512 + 174
    assert abs(int(slow.dout[0]) - (512 + 174)) > 5


def test_late_decisions_are_metastable(folder):
    parameters = changed(IDEAL, decide_cm=(0.0, 1.5), decide_t0=(20e-9, 20e-9), decide_tau=(0.1e-9, 0.1e-9))
    record = run_model(parameters, Levels(centres([100, 600, 900])), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert record.metastable == 3 * 12


def test_noise_moves_codes_near_a_threshold(folder):
    thresholds = np.full(200, 0.0)
    quiet = run_model(changed(IDEAL, comparator_offset=1e-6), Levels(tuple(thresholds)), IDEAL_WORDS, IDEAL_OFFSET,
                      folder)
    noisy = run_model(changed(IDEAL, comparator_noise=0.5e-3), Levels(tuple(thresholds)), IDEAL_WORDS,
                      IDEAL_OFFSET, folder)
    assert set(quiet.dout) == {512}
    assert {511, 512} <= set(noisy.dout) <= {510, 511, 512, 513}


# Stimuli

def test_ramp_and_tone_samples():
    vd, slope = Ramp(-1.0, 1.0, 5).samples()
    assert list(vd) == [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert slope == pytest.approx(np.full(5, 0.5 / 500e-9))
    vd, slope = Tone(1.0, 1, 4).samples()
    assert vd == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=1e-12)
    assert slope[0] == pytest.approx(2 * math.pi / (4 * 500e-9))


def test_tone_runs_with_tracking(folder):
    parameters = changed(IDEAL, track_v=(0.0, VREF), track_tau=(1e-9, 1e-9))
    record = run_model(parameters, Tone(1.4, 3, 64), IDEAL_WORDS, IDEAL_OFFSET, folder)
    delayed = ideal_code(1.4 * np.sin(2 * math.pi * 3 * (np.arange(64) * 500e-9 - 1e-9) / (64 * 500e-9)))
    assert np.max(np.abs(record.dout - delayed)) <= 1


# Feedthrough and reference

@dataclass(frozen=True)
class Sloped:
    """Levels that move along one slope through each conversion."""

    values: tuple
    slope: float
    linear = True

    def samples(self):
        vd = np.asarray(self.values, dtype=float)
        return vd, np.full(vd.shape, self.slope)

    def moves(self):
        return np.tile(self.slope * model.LATCH_DELAYS, (len(self.values), 1))


@pytest.mark.parametrize("sign", [1, -1])
def test_feedthrough_moves_the_late_decisions(folder, sign):
    # the plates move 1.9 LSB by the last latch edge and more than 1 LSB from decision 9 on, which puts every
    # code two above its level, or two below
    codes = np.arange(40, 1000, 37)
    feedthrough = 0.01
    slope = 1.9 * LSB / (feedthrough * model.LATCH_DELAYS[-1])
    parameters = changed(IDEAL, feedthrough=sign * feedthrough)
    record = run_model(parameters, Sloped(centres(codes), slope), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, codes + 2 * sign)
    still = run_model(IDEAL, Sloped(centres(codes), slope), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(still.dout, codes)


def test_tone_feedthrough_follows_the_input_at_the_late_latch_edges(folder):
    tone = Tone(1.4, 63, 128, phase=0.4)
    parameters = changed(IDEAL, feedthrough=0.005)
    record = run_model(parameters, tone, IDEAL_WORDS, IDEAL_OFFSET, folder)
    vd, _ = tone.samples()
    late = ideal_code(vd + 0.005 * tone.moves()[:, -1])
    assert np.max(np.abs(record.dout - late)) <= 1
    assert np.sum(np.abs(record.dout - ideal_code(vd)) >= 2) > 10


def test_tone_time_base():
    tone = Tone(1.0, 63, 128, phase=0.25)
    assert tone.frequency == pytest.approx(63 / 128 * 2e6)
    vd, _ = tone.samples()
    assert vd[5] == pytest.approx(math.sin(2 * math.pi * tone.frequency * 5 * 500e-9 + 0.25))
    delay = (12 - 0.5) * 31.25e-9
    assert tone.moves()[5, 11] == pytest.approx(
        math.sin(2 * math.pi * tone.frequency * (5 * 500e-9 + delay) + 0.25) - vd[5])


def test_reference_sag_is_a_gain_error(folder):
    # vref 1 % low at every decision after the first converts as a reference of 0.99 vref
    codes = (812, 211)
    for error, expected in ((-0.015, [815, 208]), (-0.030, [818, 205]), (0.015, [809, 214])):
        parameters = changed(IDEAL, reference_error=(0.0,) + (error,) * 11)
        record = run_model(parameters, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
        assert list(record.dout) == expected


def test_reference_error_of_the_first_decision_only_moves_the_common_mode(folder):
    codes = np.arange(5, 1024, 51)
    parameters = changed(IDEAL, reference_error=(-0.2,) + (0.0,) * 11)
    record = run_model(parameters, Levels(centres(codes)), IDEAL_WORDS, IDEAL_OFFSET, folder)
    assert np.array_equal(record.dout, codes)


# Failures

def test_bad_parameters_are_refused():
    with pytest.raises(ValueError):
        changed(IDEAL, charge_vd=(0.0, 1.0), charge_error=(0.0,)).file_text()
    with pytest.raises(ValueError):
        changed(IDEAL, hold_v=(1.0, 0.0), hold_step=(0.0, 0.0)).file_text()
    with pytest.raises(ValueError):
        run_model(IDEAL, Levels((0.0,)), IDEAL_WORDS[:11], IDEAL_OFFSET, "unused")
    with pytest.raises(ValueError, match="reference_error"):
        changed(IDEAL, reference_error=(0.0,) * 11).file_text()
    with pytest.raises(ValueError, match="off its slope"):
        bent = type("Bent", (Sloped,), {"moves": lambda self: np.ones((len(self.values), 12))})
        run_model(IDEAL, bent((0.0,), 1e6), IDEAL_WORDS, IDEAL_OFFSET, "unused")


def test_missing_record_raises(tmp_path):
    with pytest.raises(ModelError, match="not written"):
        read_record(tmp_path / "record.txt")


def test_garbled_records_raise(folder, tmp_path):
    run_model(IDEAL, Levels(centres([10, 20, 30])), IDEAL_WORDS, IDEAL_OFFSET, folder)
    good = (folder / "record.txt").read_text().splitlines()
    body = good.index("conversions 3") + 1

    cases = {
        "short": good[:body + 2],
        "unknown bit": good[:body] + [good[body][:-1] + "x"] + good[body + 1:],
        "no end": good[:-1],
        "bad header": ["group_cap_p 1"] + good[1:],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(ModelError):
            read_record(path)


def test_simulator_failure_raises(folder):
    class MissingKey(ModelParameters):
        def file_text(self):
            return "".join(line + "\n" for line in super().file_text().splitlines() if not line.startswith("vcm "))

    with pytest.raises(ModelError, match="vcm missing"):
        run_model(MissingKey(temperature=0.0), Levels((0.0,)), IDEAL_WORDS, IDEAL_OFFSET, folder)
