"""Agreement bench: the DC levels of the convert bench on transistors and in the model, at the same corner."""

import argparse
import re
import sys

import numpy as np

from tresar import blocks, levels, model_bench
from tresar.blocks import BlockError
from tresar.model import Levels, ModelError, run_model
from tresar.rawfile import RawError, read_raw

# Each level is converted at its code centre and a quarter of an LSB either side, so that a difference
# under one code shows in the mean of its three codes.
SHIFTS = (-0.25, 0.0, 0.25)
LEVEL_PARAMETER = re.compile(r"\{(-?\d+(?:\.\d+)?)\*lsb\}")


def shifted_levels(body, shift):
    """The convert deck with every DC level moved by shift LSB."""
    lines = body.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        if line.startswith(".param x"):
            lines[index], count = LEVEL_PARAMETER.subn(lambda match: f"{{{float(match.group(1)) + shift:g}*lsb}}",
                                                     line)
            moved += count
    if moved != 7:
        raise BlockError(f"benches/convert.sp sets {moved} levels as .param xN={{N*lsb}}, expected 7")
    return "\n".join(lines) + "\n"


def transistor_codes(corner, shift=0.0):
    """Sampled inputs and codes of the convert bench's DC levels, the start-up conversion left out."""
    name = f"convert_{shift:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
    body = shifted_levels(blocks.bench_body("convert"), shift).replace("write convert.raw", f"write {name}.raw")
    text = blocks.deck(corner, "* Tresar agreement: whole converter on transistors", body)
    blocks.simulate(corner, name, text)
    results = levels.conversions(read_raw(corner.folder / f"{name}.raw"))
    if len(results) < 2:
        raise BlockError(f"{name}: {len(results)} conversions put out a code")
    inputs = np.array([x for _, x, _, _ in results[1:]])
    codes = np.array([code for _, _, _, code in results[1:]])
    return inputs, codes


def level_difference(measured, modelled):
    """Largest difference of the mean code of a level's conversions, transistors less model, in LSB.
    Both arrays hold one row a shift and one column a level."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 2 or measured.size == 0:
        raise ValueError(f"code tables of shapes {measured.shape} and {modelled.shape} do not pair up")
    difference = measured.mean(axis=0) - modelled.mean(axis=0)
    return float(difference[np.argmax(np.abs(difference))])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = blocks.Corner.from_environment()
        runs = [transistor_codes(corner, shift) for shift in SHIFTS]
        inputs = np.array([run[0] for run in runs])
        measured = np.array([run[1] for run in runs])

        # The transistor run has no mismatch and no noise, so neither has the model here.
        parameters, curve = model_bench.measure(corner, dynamic=False)
        parameters = model_bench.with_changes(parameters, unit_sigma=0.0, comparator_noise=0.0)
        words, offset_word = model_bench.nominal_words()
        folder = corner.folder / "model"
        folder.mkdir(exist_ok=True)
        record = run_model(parameters, Levels(tuple(inputs.ravel())), words, offset_word, folder)
        modelled = np.asarray(record.dout).reshape(inputs.shape)
        difference = level_difference(measured, modelled)
    except (BlockError, ModelError, RawError, levels.LevelsError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for row, shift in enumerate(SHIFTS):
        for index, (x, code, model_code) in enumerate(zip(inputs[row], measured[row], modelled[row]), start=1):
            print(f"level {index} {shift:+.2f} LSB  input {x * 1e3:9.3f} mV  transistors {code:4d}  model {model_code:4d}")
    print(f"max_diff_lsb = {int(np.max(np.abs(modelled - measured)))}")
    print(f"level_diff_lsb = {difference:.4f}")
    print(f"attenuation = {curve['attenuation']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
