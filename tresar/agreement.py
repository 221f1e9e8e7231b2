"""Agreement bench: the DC levels of the convert bench on transistors and in the model, at the same corner."""

import argparse
import sys

import numpy as np

from tresar import blocks, levels, model_bench
from tresar.blocks import BlockError
from tresar.model import Levels, ModelError, run_model
from tresar.rawfile import RawError, read_raw


def transistor_codes(corner):
    """Sampled inputs and codes of the convert bench's DC levels, the start-up conversion left out."""
    text = blocks.deck(corner, "* Tresar agreement: whole converter on transistors", blocks.bench_body("convert"))
    blocks.simulate(corner, "convert", text)
    results = levels.conversions(read_raw(corner.folder / "convert.raw"))
    if len(results) < 2:
        raise BlockError(f"convert: {len(results)} conversions put out a code")
    inputs = np.array([x for _, x, _, _ in results[1:]])
    codes = np.array([code for _, _, _, code in results[1:]])
    return inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        inputs, measured = transistor_codes(corner)

        # The transistor run has no mismatch and no noise, so neither has the model here.
        parameters, curve = model_bench.measure(corner, dynamic=False)
        parameters = model_bench.with_changes(parameters, unit_sigma=0.0, comparator_noise=0.0)
        words, offset_word = model_bench.nominal_words()
        folder = corner.folder / "model"
        folder.mkdir(exist_ok=True)
        record = run_model(parameters, Levels(tuple(inputs)), words, offset_word, folder)
        modelled = np.asarray(record.dout)
    except (BlockError, ModelError, RawError, levels.LevelsError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    if modelled.shape != measured.shape:
        print(f"agreement: the model gave {modelled.size} codes for {measured.size} levels", file=sys.stderr)
        return 1

    for index, (x, code, model_code) in enumerate(zip(inputs, measured, modelled), start=1):
        print(f"level {index}  input {x * 1e3:9.3f} mV  transistors {code:4d}  model {model_code:4d}")
    print(f"max_diff_lsb = {int(np.max(np.abs(modelled - measured)))}")
    print(f"attenuation = {curve['attenuation']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
