"""Dynamic agreement bench: a near-Nyquist tone converted on transistors and in the model, code by code."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tresar import blocks, levels, model_bench
from tresar.blocks import BlockError
from tresar.model import ModelError, Tone, run_model
from tresar.rawfile import RawError, read_raw

CYCLES = 63
RECORD = 128
PERIOD = 500e-9
# The deck's stop for N conversions after the start-up one: the start-up sampling instant, N periods and
# the time to the last valid pulse.
FIRST_STOP_NS = 795.0
# about 14 s of ngspice a conversion at tt on one thread
MINUTES_PER_CONVERSION = 1.0
PARAMETERS = re.compile(r"^\.param frequency=\S+ amplitude=\{([^}]*)\} phase=(\S+) first=(\S+)n$", re.M)


def tone_deck(conversions):
    """The tone deck for a given count of conversions after start-up, and its amplitude expression, phase and
    first sampling instant."""
    body = blocks.bench_body("convert_tone")
    settings = PARAMETERS.search(body)
    if not settings or not blocks.TRAN.search(body):
        raise BlockError("benches/convert_tone.sp no longer sets its tone as .param frequency amplitude phase "
                         "first, or its .tran step stop")
    stop = FIRST_STOP_NS + 500.0 * conversions
    body = blocks.with_stop(body, stop)
    return body, float(settings.group(2)), float(settings.group(3)) * 1e-9


def code_differences(measured, modelled):
    """Transistor codes less model codes, conversion by conversion."""
    measured, modelled = np.asarray(measured), np.asarray(modelled)
    if measured.shape != modelled.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError(f"{measured.size} transistor codes against {modelled.size} model codes")
    return measured.astype(int) - modelled.astype(int)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=32, help="tone conversions after start-up")
    parser.add_argument("--record", help="writes the code table to this file")
    args = parser.parse_args(argv)
    if not 1 <= args.conversions <= RECORD:
        print(f"tone_agreement: --conversions must lie within 1 to {RECORD}", file=sys.stderr)
        return 1
    try:
        corner = blocks.Corner.from_environment()
        body, phase, first = tone_deck(args.conversions)
        text = blocks.deck(corner, "* Tresar dynamic agreement: whole converter on a tone", body)
        # the model's block runs go beside the long transistor run
        with ThreadPoolExecutor(1) as pool:
            blocks_run = pool.submit(model_bench.measure, corner, noise=False)
            blocks.simulate(corner, "convert_tone", text, minutes=5 + MINUTES_PER_CONVERSION * args.conversions)
            parameters, curve = blocks_run.result()
        results = levels.conversions(read_raw(corner.folder / "convert_tone.raw"))[1:]
        if len(results) != args.conversions:
            raise BlockError(f"convert_tone: {len(results)} tone conversions put out a code, "
                             f"expected {args.conversions}")
        instants = np.array([instant for instant, _, _, _ in results])
        inputs = np.array([x for _, x, _, _ in results])
        measured = np.array([code for _, _, _, code in results])
        spacing = np.diff(instants)
        if spacing.size and np.max(np.abs(spacing - PERIOD)) > 0.05e-9:
            raise BlockError("convert_tone: the sampling instants are not one conversion period apart")

        # The model samples the same tone at the same instants, with no mismatch and no noise, as the
        # transistors have neither.
        parameters = model_bench.with_changes(parameters, unit_sigma=0.0, comparator_noise=0.0, temperature=0.0)
        words, offset_word = model_bench.nominal_words()
        amplitude = corner.vref * 10 ** (-0.5 / 20)
        frequency = CYCLES / (RECORD * PERIOD)
        start = phase + 2 * math.pi * frequency * (instants[0] - first)
        folder = corner.folder / "model"
        folder.mkdir(exist_ok=True)
        record = run_model(parameters, Tone(amplitude, CYCLES, RECORD, start), words, offset_word, folder)
        modelled = np.asarray(record.dout)[:args.conversions]
        sampled = np.asarray(record.vd)[:args.conversions]
        differences = code_differences(measured, modelled)
    except (BlockError, ModelError, RawError, levels.LevelsError, OSError, ValueError) as error:
        print(f"tone_agreement: {error}", file=sys.stderr)
        return 1

    lines = [f"{'conversion':>10} {'sampled at ns':>14} {'input mV':>10} {'model input mV':>15} "
             f"{'transistors':>11} {'model':>6} {'difference':>10}"]
    for index in range(args.conversions):
        lines.append(f"{index + 1:>10} {instants[index] * 1e9:>14.3f} {inputs[index] * 1e3:>10.3f} "
                     f"{sampled[index] * 1e3:>15.3f} {measured[index]:>11d} {modelled[index]:>6d} "
                     f"{differences[index]:>+10d}")
    summary = [f"max_diff_lsb = {int(np.max(np.abs(differences)))}",
               f"codes_differing = {int(np.count_nonzero(differences))}",
               f"input_diff_lsb = {float(np.max(np.abs(inputs - sampled))) / corner.lsb:.4f}"]
    print("\n".join(lines + summary))
    if args.record:
        header = [f"Generated by tresar/tone_agreement.py --conversions {args.conversions}, run by make tone-record "
                  f"at {corner.name}. Transistors: the convert_tone deck on the netlist of signoff/tresar.toml. "
                  f"Model: the same tone and sampling instants, block parameters from the same run.", ""]
        Path(args.record).write_text("\n".join(header + lines + [""] + summary) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
