"""Model bench: block parameters simulated at the corner, then the real-number model's ramp, trim and tone."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tresar import blocks, linearity, trim
from tresar.blocks import ROOT, STEPS, BlockError
from tresar.model import ModelError, ModelParameters, Ramp, Tone, run_model

BITS = 10
TOP_CODE = 2**BITS - 1
OVER_RANGE = 0.02
HITS_PER_CODE = 32
# the other parts only count missing codes, which half the conversions show as well
OTHER_HITS_PER_CODE = 16
TONE_CYCLES = 2047
TONE_SAMPLES = 4096
TONE_DBFS = -0.5
TONE_PHASE = 0.3
MISMATCH_STRESS = (4, 8)
# parts beyond the kit part for the worst count of missing codes, each with its own seed and drawn offset
OTHER_PARTS = 3
# Block runs and model runs that do not wait on one another go side by side, each one single-threaded
# ngspice or vvp process.
WORKERS = 3
# the low half of the clock, less the flip-flop setup at the next rising edge
DECIDE_WINDOW = 15.5e-9

NOMINAL_WORDS = ROOT / "benches/sequencer_nominal.sv"
PLAIN_WORDS = [16 * 2 * units for units in STEPS] + [16]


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


def measure(corner, dynamic=True, noise=True, printed=None):
    """Model parameters from the block runs. The DC levels need only the static part, and a comparison with a
    noiseless transistor run needs no comparator noise. The block runs are independent decks, so they run
    side by side, the longest first. The settling run's own summary goes into printed."""
    units, dummy, unit_line = blocks.dac_groups(corner.netlist.read_text())
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {}
        if dynamic:
            runs["settling"] = pool.submit(blocks.settling, corner, printed)
            if noise:
                runs["noise"] = pool.submit(blocks.comparator_noise, corner)
            runs["decide"] = pool.submit(blocks.decision_time, corner)
            runs["ron"] = pool.submit(blocks.switch_resistance, corner)
            runs["feedthrough"] = pool.submit(blocks.switch_feedthrough, corner)
        runs["curve"] = pool.submit(blocks.charge_curve, corner)
        runs["offset"] = pool.submit(blocks.comparator_offset, corner)
        runs["unit"] = pool.submit(blocks.unit_capacitor, corner, unit_line)
        done = {name: run.result() for name, run in runs.items()}

    unit_cap, unit_sigma = done["unit"]
    curve = done["curve"]
    side_cap = unit_cap * (sum(units) + dummy)
    parasitic = side_cap * (1 - curve["attenuation"]) / curve["attenuation"]
    charge_vd, charge_error = blocks.smooth_curve(curve["charge_vd"], curve["charge_error"])
    offset = done["offset"]

    if dynamic:
        ron_v, ron = done["ron"]
        track_tau = (blocks.SOURCE_RESISTANCE + ron) * (side_cap + parasitic)
        decide_cm, decide_t0, decide_tau = done["decide"]
        noise = done["noise"] if noise else 0.0
        residue, reference = done["settling"]
        feedthrough = done["feedthrough"]
    else:
        ron_v, track_tau = np.array([0.0, corner.vref]), np.zeros(2)
        decide_cm, decide_t0, decide_tau = [corner.vcm], [0.0], [0.0]
        noise = 0.0
        residue, reference = (0.0,) * len(STEPS), (0.0,) * (len(STEPS) + 1)
        feedthrough = 0.0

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
        residue=tuple(residue), feedthrough=feedthrough, reference_error=tuple(reference),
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
    return groups * TOP_CODE / total


def word_error(words, weights):
    """Largest difference between the words W1..W11 and the drawn group weights, in LSB."""
    return float(np.max(np.abs(np.asarray(words[:len(STEPS)]) / 16 - weights)))


def without_sampling_curves(parameters):
    """The part with a straight hold step (its offset and slope kept) and no charge curve."""
    line = np.polyfit(parameters.hold_v, parameters.hold_step, 1)
    return with_changes(parameters, hold_step=tuple(np.polyval(line, parameters.hold_v)),
                        charge_error=(0.0,) * len(parameters.charge_error))


def ramp(corner, hits=HITS_PER_CODE):
    span = 2 * corner.vref * (1 + OVER_RANGE)
    count = math.ceil(span / corner.lsb * hits)
    return Ramp(-span / 2, span / 2, count)


def full_scale(solution, stimulus, attenuation, corner):
    """The converter's own full scale, peak-to-peak differential, after trim: 1024 codes of the ramp's counts
    each. A rejected part takes a times the nominal full scale."""
    if rejected(solution):
        return attenuation * 2 * corner.vref
    step = (stimulus.stop - stimulus.start) / (stimulus.count - 1)
    return (TOP_CODE + 1) * solution.code_counts * step


def tone(scale):
    """The near-Nyquist tone at TONE_DBFS of a full scale, peak-to-peak."""
    return Tone(scale / 2 * 10 ** (TONE_DBFS / 20), TONE_CYCLES, TONE_SAMPLES, TONE_PHASE)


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


def missing_codes(codes):
    """Codes from 0 to 1023 that a record never reaches."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=TOP_CODE + 1)
    return np.flatnonzero(counts == 0)


def same_codes(record, words, offset_word, name):
    """The sequencer's own codes must be what its formula gives for the raw words."""
    if not np.array_equal(record.dout, trim.output_codes(record.raw, words, offset_word)):
        raise ModelError(f"{name}: the sequencer's codes differ from (offset + sum of words + 8) >> 4")


def trimmed_part(parameters, corner, folder, name, nominal, attenuation, spectrum=True, hits=HITS_PER_CODE):
    """Ramp with the nominal words, trim, then tone and a second ramp with the trimmed words.

    The raw words do not depend on the trim words, so the codes of the plain words 2 p(k+1) and of the nominal
    words come from the same tone and ramp through the sequencer's formula."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = ramp(corner, hits)
    untrimmed = run_model(parameters, stimulus, *nominal, folder)
    same_codes(untrimmed, *nominal, name)
    solution = solve(untrimmed.raw, *nominal)
    trimmed = run_model(parameters, stimulus, solution.words, solution.offset_word, folder)
    same_codes(trimmed, solution.words, solution.offset_word, name)
    part = {
        "untrimmed": untrimmed,
        "trim": solution,
        "trimmed": trimmed,
        "missing_codes": len(missing_codes(trimmed.dout)),
        "inl_trim_lsb": linearity.max_abs_inl(trimmed.dout, bits=BITS, reachable_only=rejected(solution)),
        "inl_raw_lsb": linearity.max_abs_inl(untrimmed.dout, bits=BITS, reachable_only=True),
        "inl_plain_lsb": linearity.max_abs_inl(trim.output_codes(trimmed.raw, PLAIN_WORDS, 0), bits=BITS,
                                               reachable_only=True),
        "trim_weight_error_lsb": word_error(solution.words, model_weights(untrimmed)),
        "metastable": untrimmed.metastable + trimmed.metastable,
    }
    if not spectrum:
        return part

    scale = full_scale(solution, stimulus, attenuation, corner)
    sine = run_model(parameters, tone(scale), solution.words, solution.offset_word, folder)
    same_codes(sine, solution.words, solution.offset_word, name)
    for words, key in ((solution.words, "trim"), (nominal[0], "nominal"), (PLAIN_WORDS, "plain")):
        offset_word = {"trim": solution.offset_word, "nominal": nominal[1], "plain": 0}[key]
        sndr, sfdr = linearity.sndr_sfdr(trim.output_codes(sine.raw, words, offset_word), TONE_CYCLES)
        part[f"sndr_{key}_db"], part[f"sfdr_{key}_db"] = sndr, sfdr
    part["full_scale_v"] = scale
    part["tone_amplitude_v"] = tone(scale).amplitude
    part["metastable"] += sine.metastable
    np.savez_compressed(folder / "codes.npz", untrimmed=untrimmed.dout, trimmed=trimmed.dout, tone=sine.dout,
                        words=np.asarray(solution.words), offset_word=solution.offset_word)
    return part


def drawn_part(parameters, corner, seed):
    """The part of a seed, with a comparator offset drawn from the kit's matching of the input pair."""
    drawn = np.random.default_rng(seed).normal(0.0, blocks.offset_sigma(corner))
    return with_changes(parameters, seed=seed, comparator_offset=parameters.comparator_offset + drawn)


def recovered_words(source, corner, name, nominal):
    """Word error of the trim on the part with a straight hold step and no charge curve, and the error of the
    plain words 2 p(k+1) on the same part."""
    dac_only = without_sampling_curves(source)
    folder = corner.folder / f"recovery_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    record = run_model(dac_only, ramp(corner), *nominal, folder)
    weights = model_weights(record)
    return word_error(solve(record.raw, *nominal).words, weights), word_error(PLAIN_WORDS, weights)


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
        settling = {}
        parameters, curve = measure(corner, printed=settling)
        nominal = nominal_words()
        attenuation = curve["attenuation"]
        a_lsb = attenuation * corner.lsb

        part = drawn_part(parameters, corner, corner.seed)
        stressed_sources = {stress: with_changes(part, unit_sigma=stress * part.unit_sigma)
                            for stress in MISMATCH_STRESS}
        with ThreadPoolExecutor(WORKERS) as pool:
            # The part with the kit's matching and a drawn offset
            kit_run = pool.submit(trimmed_part, part, corner, corner.folder, "kit", nominal, attenuation)

            # Several and eight times the kit's unit mismatch, before and after trim
            stressed_runs = {stress: pool.submit(trimmed_part, source, corner, corner.folder, f"mismatch_{stress}x",
                                                 nominal, attenuation)
                             for stress, source in stressed_sources.items()}

            # Other seeds at the kit's matching, for the missing codes
            other_runs = [pool.submit(trimmed_part, drawn_part(parameters, corner, corner.seed + index), corner,
                                      corner.folder, f"seed_{corner.seed + index}", nominal, attenuation,
                                      spectrum=False, hits=OTHER_HITS_PER_CODE)
                          for index in range(1, OTHER_PARTS + 1)]

            # Trim recovery of the DAC weights
            # The hold step's curvature and the charge curve shift the transitions that the trim reads by a smooth
            # function of the input, which the trim rightly folds into its words (up to 0.15 LSB of W1 and W2 at
            # ff_hot). The recovery of the drawn weights is therefore judged on the same parts with those two
            # curves taken out, at the kit's matching and at four times it, where words of 2 p(k+1) would miss
            # the drawn weights by about 0.2 LSB.
            recovery_runs = [pool.submit(recovered_words, source, corner, name, nominal)
                             for name, source in (("kit", part), ("mismatch_4x", stressed_sources[4]))]

            # The same part with its offset moved so that the trim's offset ends exactly half an LSB from a
            # whole one
            kit = kit_run.result()
            fraction = kit["trim"].offset - math.floor(kit["trim"].offset) if not rejected(kit["trim"]) else 0.5
            moved = with_changes(part, comparator_offset=part.comparator_offset + (fraction - 0.5) * a_lsb)
            half = pool.submit(trimmed_part, moved, corner, corner.folder, "half_offset", nominal,
                               attenuation).result()
            stressed = {stress: (stressed_sources[stress], run.result()) for stress, run in stressed_runs.items()}
            others = [run.result() for run in other_runs]
            recovery = [run.result()[0] for run in recovery_runs]
            ideal_error = recovery_runs[1].result()[1]
    except (BlockError, ModelError, trim.TrimError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"tone: {TONE_DBFS:g} dBFS of the part's own full scale after trim, "
          f"{kit['tone_amplitude_v'] * 2:.4f} V peak-to-peak differential on the kit part")
    plain = 2 * np.asarray(STEPS, dtype=float)
    trimmed_parts = [kit, half] + [entry for _, entry in stressed.values()]
    figures = {
        "sndr_db": min(kit["sndr_trim_db"], half["sndr_trim_db"]),
        "sfdr_db": min(kit["sfdr_trim_db"], half["sfdr_trim_db"]),
        "inl_trim_lsb": max(kit["inl_trim_lsb"], half["inl_trim_lsb"]),
        "inl_raw_lsb": kit["inl_raw_lsb"],
        "missing_codes": kit["missing_codes"],
        "missing_codes_worst_other": max(entry["missing_codes"] for entry in [half] + others
                                         + [entry for _, entry in stressed.values()]),
        "trim_weight_error_lsb": max(recovery),
        "trim_weight_error_kit_lsb": recovery[0],
        "trim_weight_error_mismatch_4x_lsb": recovery[1],
        "ideal_word_error_mismatch_4x_lsb": ideal_error,
        "trim_word_shift_lsb": max(kit["trim_weight_error_lsb"], half["trim_weight_error_lsb"]),
        "sndr_kit_offset_db": kit["sndr_trim_db"],
        "sfdr_kit_offset_db": kit["sfdr_trim_db"],
        "inl_trim_kit_offset_lsb": kit["inl_trim_lsb"],
        "sndr_half_offset_db": half["sndr_trim_db"],
        "sfdr_half_offset_db": half["sfdr_trim_db"],
        "inl_trim_half_offset_lsb": half["inl_trim_lsb"],
        "offset_word_lsb": kit["trim"].offset_word / 16,
        "offset_word_8x_lsb": stressed[8][1]["trim"].offset_word / 16,
        "full_scale_trim_v": kit["full_scale_v"],
        "tone_amplitude_v": kit["tone_amplitude_v"],
    }
    for stress, entry in [(1, kit)] + [(stress, entry) for stress, (_, entry) in stressed.items()]:
        for key in ("plain", "nominal", "trim"):
            figures[f"sndr_{key}_{stress}x_db"] = entry[f"sndr_{key}_db"]
        figures[f"inl_plain_{stress}x_lsb"] = entry["inl_plain_lsb"]
        figures[f"inl_nominal_{stress}x_lsb"] = entry["inl_raw_lsb"]
        figures[f"inl_trim_{stress}x_lsb"] = entry["inl_trim_lsb"]
        figures[f"missing_codes_{stress}x"] = entry["missing_codes"]
    figures.update(settling)
    figures.update({
        "drawn_weight_error_lsb": float(np.max(np.abs(model_weights(kit["untrimmed"]) - plain))),
        "attenuation": attenuation,
        "feedthrough": parameters.feedthrough,
        "reference_error_max_mv": float(np.max(np.abs(parameters.reference_error))) * 1e3,
        "comparator_offset_mv": part.comparator_offset * 1e3,
        "comparator_noise_mv": parameters.comparator_noise * 1e3,
        "charge_error_max_lsb": float(np.max(np.abs(parameters.charge_error))) / corner.lsb,
        "metastable_decisions": kit["metastable"] + half["metastable"],
        "trims_rejected": sum(rejected(entry["trim"]) for entry in trimmed_parts + others),
    })
    report(figures)
    # a rejected part has no measured offset, and its rows judge its untrimmed codes
    if not rejected(kit["trim"]):
        report({"trim_offset_lsb": kit["trim"].offset})
    if not rejected(half["trim"]):
        report({"half_offset_fraction": half["trim"].offset - math.floor(half["trim"].offset)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
