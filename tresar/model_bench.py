"""Model bench: block parameters simulated at the corner, then the real-number model's ramp, trim and tone."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from tresar import blocks, linearity, trim
from tresar.blocks import ROOT, STEPS, BlockError
from tresar.model import ModelError, ModelParameters, Ramp, Tone, run_model

BITS = 10
OVER_RANGE = 0.02
HITS_PER_CODE = 32
TONE_CYCLES = 2047
TONE_SAMPLES = 4096
TONE_DBFS = -0.5
TONE_PHASE = 0.3
MISMATCH_STRESS = 4
# the low half of the clock, less the flip-flop setup at the next rising edge
DECIDE_WINDOW = 15.5e-9

NOMINAL_WORDS = ROOT / "benches/sequencer_nominal.sv"


def nominal_words(path=NOMINAL_WORDS):
    """W1..W12 and the offset word of the nominal sequencer, as generated from the measured attenuation."""
    text = Path(path).read_text()
    words = []
    for k in range(1, 13):
        match = re.search(rf"localparam logic \[12:0\] W{k} = 13'd(\d+);", text)
        if not match:
            raise BlockError(f"{path} gives no W{k}")
        words.append(int(match.group(1)))
    match = re.search(r"localparam logic signed \[10:0\] OFFSET = (-?)11'sd(\d+);", text)
    if not match:
        raise BlockError(f"{path} gives no OFFSET")
    offset = int(match.group(2)) * (-1 if match.group(1) else 1)
    return words, offset


def measure(corner, dynamic=True):
    """Model parameters from the block runs. The DC levels need only the static part."""
    units, dummy, unit_line = blocks.dac_groups(corner.netlist.read_text())
    unit_cap, unit_sigma = blocks.unit_capacitor(corner, unit_line)
    curve = blocks.charge_curve(corner)
    side_cap = unit_cap * (sum(units) + dummy)
    parasitic = side_cap * (1 - curve["attenuation"]) / curve["attenuation"]
    charge_vd, charge_error = blocks.smooth_curve(curve["charge_vd"], curve["charge_error"])
    offset = blocks.comparator_offset(corner)

    if dynamic:
        ron_v, ron = blocks.switch_resistance(corner)
        track_tau = (blocks.SOURCE_RESISTANCE + ron) * (side_cap + parasitic)
        decide_cm, decide_t0, decide_tau = blocks.decision_time(corner)
        noise = blocks.comparator_noise(corner)
        residue = blocks.step_residues(corner)
    else:
        ron_v, track_tau = np.array([0.0, corner.vref]), np.zeros(2)
        decide_cm, decide_t0, decide_tau = [corner.vcm], [0.0], [0.0]
        noise = 0.0
        residue = (0.0,) * len(STEPS)

    parameters = ModelParameters(
        vref=corner.vref, vcm=corner.vcm, temperature=corner.temperature + 273.15,
        units_p=units, units_n=units, dummy_units=dummy,
        unit_cap=unit_cap, unit_sigma=unit_sigma, seed=corner.seed,
        parasitic_cap=parasitic,
        comparator_offset=offset, comparator_noise=noise,
        charge_vd=tuple(charge_vd), charge_error=tuple(charge_error),
        hold_v=tuple(curve["hold_v"]), hold_step=tuple(curve["hold_step"]),
        track_v=tuple(ron_v), track_tau=tuple(track_tau),
        decide_cm=tuple(decide_cm), decide_t0=tuple(decide_t0), decide_tau=tuple(decide_tau),
        decide_overdrive=blocks.DECIDE_OVERDRIVES[0], decide_window=DECIDE_WINDOW,
        residue=tuple(residue),
    )
    return parameters, curve


def with_changes(parameters, **changes):
    values = dict(vars(parameters))
    values.update(changes)
    return ModelParameters(**values)


def model_weights(record):
    """The drawn decision weights of W1..W11 in the trim's scale, where the twelve weights add up to 1023.

    Decision k moves group k+1 on one side or the other, so it weighs both sides' group together. d12 weighs
    half the last group, the split of the final interval."""
    groups = np.asarray(record.group_cap_p) + np.asarray(record.group_cap_n)
    total = groups.sum() + groups[-1] / 2
    return groups * (2 ** BITS - 1) / total


def word_error(words, weights):
    """Largest difference between the words W1..W11 and the drawn group weights, in LSB."""
    return float(np.max(np.abs(np.asarray(words[:len(STEPS)]) / 16 - weights)))


def without_sampling_curves(parameters):
    """The part with a straight hold step (its offset and slope kept) and no charge curve."""
    line = np.polyfit(parameters.hold_v, parameters.hold_step, 1)
    return with_changes(parameters, hold_step=tuple(np.polyval(line, parameters.hold_v)),
                        charge_error=(0.0,) * len(parameters.charge_error))


def ramp(corner):
    span = 2 * corner.vref * (1 + OVER_RANGE)
    count = math.ceil(span / corner.lsb * HITS_PER_CODE)
    return Ramp(-span / 2, span / 2, count)


def tone(corner):
    amplitude = corner.vref * 10 ** (TONE_DBFS / 20)
    return Tone(amplitude, TONE_CYCLES, TONE_SAMPLES, TONE_PHASE)


def solve(raw, words, offset_word):
    """The trim of a part, or the nominal words when the trim rejects it.

    A rejected part keeps its nominal words, so its figures after trim are its untrimmed ones and the rows
    judge what the part really gives. The rejection is printed."""
    try:
        return trim.solve(raw, over_range=OVER_RANGE)
    except trim.TrimError as error:
        print(f"trim rejects the part: {error}")
        return Rejected(words, offset_word)


def rejected(solution):
    return getattr(solution, "rejected", False)


class Rejected:
    rejected = True
    offset = float("nan")

    def __init__(self, words, offset_word):
        self.words = list(words)
        self.offset_word = offset_word


def trimmed_part(parameters, corner, folder, name, words, offset_word):
    """Ramp with the nominal words, trim, then tone and ramp with the trimmed words."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    untrimmed = run_model(parameters, ramp(corner), words, offset_word, folder)
    solution = solve(untrimmed.raw, words, offset_word)
    spectrum = run_model(parameters, tone(corner), solution.words, solution.offset_word, folder)
    trimmed = run_model(parameters, ramp(corner), solution.words, solution.offset_word, folder)
    sndr, sfdr = linearity.sndr_sfdr(spectrum.dout, TONE_CYCLES)
    weights = model_weights(untrimmed)
    np.savez_compressed(folder / "codes.npz", untrimmed=untrimmed.dout, trimmed=trimmed.dout, tone=spectrum.dout,
                        words=np.asarray(solution.words), offset_word=solution.offset_word)
    return {
        "untrimmed": untrimmed,
        "trim": solution,
        "spectrum": spectrum,
        "trimmed": trimmed,
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "inl_trim_lsb": linearity.max_abs_inl(trimmed.dout, bits=BITS, reachable_only=True),
        "inl_raw_lsb": linearity.max_abs_inl(untrimmed.dout, bits=BITS, reachable_only=True),
        "trim_weight_error_lsb": word_error(solution.words, weights),
        "metastable": untrimmed.metastable + spectrum.metastable + trimmed.metastable,
    }


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        parameters, curve = measure(corner)
        words, offset_word = nominal_words()
        a_lsb = curve["attenuation"] * corner.lsb

        # The part with the kit's matching and a drawn offset
        seeded = np.random.default_rng(corner.seed)
        drawn = seeded.normal(0.0, blocks.offset_sigma(corner))
        part = with_changes(parameters, comparator_offset=parameters.comparator_offset + drawn)
        kit = trimmed_part(part, corner, corner.folder, "kit", words, offset_word)

        # The same part with its offset moved so that the trim's offset ends exactly half an LSB from a whole one
        fraction = kit["trim"].offset - math.floor(kit["trim"].offset) if not rejected(kit["trim"]) else 0.5
        moved = with_changes(part, comparator_offset=part.comparator_offset + (fraction - 0.5) * a_lsb)
        half = trimmed_part(moved, corner, corner.folder, "half_offset", words, offset_word)

        # Four times the kit's unit mismatch, before and after trim
        stressed = with_changes(part, unit_sigma=MISMATCH_STRESS * part.unit_sigma)
        folder = corner.folder / "mismatch_4x"
        folder.mkdir(parents=True, exist_ok=True)
        stressed_ramp = run_model(stressed, ramp(corner), words, offset_word, folder)
        stressed_trim = solve(stressed_ramp.raw, words, offset_word)
        before = run_model(stressed, tone(corner), words, offset_word, folder)
        after = run_model(stressed, tone(corner), stressed_trim.words, stressed_trim.offset_word, folder)
        sndr_before, _ = linearity.sndr_sfdr(before.dout, TONE_CYCLES)
        sndr_after, _ = linearity.sndr_sfdr(after.dout, TONE_CYCLES)

        # Trim recovery of the DAC weights
        # The hold step's curvature and the charge curve shift the transitions that the trim reads by a smooth
        # function of the input, which the trim rightly folds into its words (up to 0.15 LSB of W1 and W2 at
        # ff_hot). The recovery of the drawn weights is therefore judged on the same parts with those two
        # curves taken out, at the kit's matching and at four times it, where words of 2 p(k+1) would miss
        # the drawn weights by about 0.2 LSB.
        recovery = []
        for name, source in (("kit", part), ("mismatch_4x", stressed)):
            dac_only = without_sampling_curves(source)
            folder = corner.folder / f"recovery_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            record = run_model(dac_only, ramp(corner), words, offset_word, folder)
            recovery.append(word_error(solve(record.raw, words, offset_word).words, model_weights(record)))
            if name == "mismatch_4x":
                ideal_error = word_error([16 * 2 * units for units in STEPS], model_weights(record))
    except (BlockError, ModelError, trim.TrimError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    nominal = 2 * np.asarray(STEPS, dtype=float)
    report({
        "sndr_db": min(kit["sndr_db"], half["sndr_db"]),
        "sfdr_db": min(kit["sfdr_db"], half["sfdr_db"]),
        "inl_trim_lsb": max(kit["inl_trim_lsb"], half["inl_trim_lsb"]),
        "inl_raw_lsb": kit["inl_raw_lsb"],
        "trim_weight_error_lsb": max(recovery),
        "trim_weight_error_kit_lsb": recovery[0],
        "trim_weight_error_mismatch_4x_lsb": recovery[1],
        "ideal_word_error_mismatch_4x_lsb": ideal_error,
        "trim_word_shift_lsb": max(kit["trim_weight_error_lsb"], half["trim_weight_error_lsb"]),
        "sndr_kit_offset_db": kit["sndr_db"],
        "sfdr_kit_offset_db": kit["sfdr_db"],
        "inl_trim_kit_offset_lsb": kit["inl_trim_lsb"],
        "sndr_half_offset_db": half["sndr_db"],
        "sfdr_half_offset_db": half["sfdr_db"],
        "inl_trim_half_offset_lsb": half["inl_trim_lsb"],
        "offset_word_lsb": kit["trim"].offset_word / 16,
        "sndr_mismatch_4x_untrimmed_db": sndr_before,
        "sndr_mismatch_4x_trimmed_db": sndr_after,
        "drawn_weight_error_lsb": float(np.max(np.abs(model_weights(kit["untrimmed"]) - nominal))),
        "attenuation": curve["attenuation"],
        "comparator_offset_mv": part.comparator_offset * 1e3,
        "comparator_noise_mv": parameters.comparator_noise * 1e3,
        "charge_error_max_lsb": float(np.max(np.abs(parameters.charge_error))) / corner.lsb,
        "metastable_decisions": kit["metastable"] + half["metastable"],
        "trims_rejected": sum(rejected(solution) for solution in (kit["trim"], half["trim"], stressed_trim)),
    })
    if not rejected(half["trim"]):
        report({"half_offset_fraction": half["trim"].offset - math.floor(half["trim"].offset)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
