"""Agreement bench: the DC levels of the convert bench on transistors and in the model, at the same corner."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tresar import blocks, levels, model_bench
from tresar.blocks import BlockError
from tresar.model import Levels, ModelError, run_model
from tresar.rawfile import RawError, read_raw

# Each level is converted at its code centre and a quarter of an LSB either side, so that a difference
# under one code shows in the mean of its three codes. All of them run in one deck after the start-up
# conversion, a shift at a time, each level changing 250 ns after the previous sampling instant as in
# the convert bench.
SHIFTS = (-0.25, 0.0, 0.25)
LEVEL_PARAMETER = re.compile(r"\bx(\d)=\{(-?\d+(?:\.\d+)?)\*lsb\}")
INPUTS = re.compile(r"^\.param x0=.*?^(?=Rinput_p )", re.M | re.S)
FIRST_CHANGE_NS = 593.75
PERIOD_NS = 500.0
LAST_VALID_NS = 451.25
START_UP_NS = 343.75


def level_deck(body):
    """The convert deck with its six levels converted at every shift, and the levels in LSB as
    (start-up level, one row of six a shift)."""
    values = {int(index): float(value) for index, value in LEVEL_PARAMETER.findall(body)}
    if sorted(values) != list(range(7)) or not INPUTS.search(body) or not blocks.TRAN.search(body):
        raise BlockError("benches/convert.sp no longer sets x0 to x6 as .param xN={N*lsb} ahead of its "
                         "inputs and Rinput_p, or its .tran step stop")
    rows = [[values[k] + shift for k in range(1, 7)] for shift in SHIFTS]
    sequence = [values[0]] + [x for row in rows for x in row]

    sources = [".param lsb={vref/512}"]
    for side, sign in (("p", "+"), ("n", "-")):
        points = [f"0 0 200n {{vcm{sign}({sequence[0]:g})*lsb/2}}"]
        for k in range(1, len(sequence)):
            change = FIRST_CHANGE_NS + PERIOD_NS * (k - 1)
            points.append(f"{change:g}n {{vcm{sign}({sequence[k - 1]:g})*lsb/2}} "
                          f"{change + 0.5:g}n {{vcm{sign}({sequence[k]:g})*lsb/2}}")
        sources.append(f"Vinput_{side} source_{side} 0 pwl(" + "\n+ ".join(points) + ")")
    inputs = "\n".join(sources) + "\n"
    body = INPUTS.sub(lambda match: inputs, body.replace(".param lsb={vref/512}\n", ""))
    stop = START_UP_NS + PERIOD_NS * (len(sequence) - 1) + LAST_VALID_NS
    body = blocks.with_stop(body, stop)
    return body, values[0], np.array(rows)


def transistor_codes(corner):
    """Sampled inputs and codes of the levels at every shift, one row a shift, the start-up conversion left out."""
    body, _, rows = level_deck(blocks.bench_body("convert"))
    text = blocks.deck(corner, "* Tresar agreement: whole converter on transistors", body)
    blocks.simulate(corner, "convert", text)
    results = levels.conversions(read_raw(corner.folder / "convert.raw"))
    if len(results) != rows.size + 1:
        raise BlockError(f"convert: {len(results)} conversions put out a code, expected {rows.size + 1}")
    inputs = np.array([x for _, x, _, _ in results[1:]]).reshape(rows.shape)
    codes = np.array([code for _, _, _, code in results[1:]]).reshape(rows.shape)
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
        # the model's block runs go beside the long transistor run
        with ThreadPoolExecutor(1) as pool:
            blocks_run = pool.submit(model_bench.measure, corner, dynamic=False)
            inputs, measured = transistor_codes(corner)
            parameters, curve = blocks_run.result()

        # The transistor run has no mismatch and no noise (kT/C included), so neither has the model here.
        parameters = model_bench.with_changes(parameters, unit_sigma=0.0, comparator_noise=0.0, temperature=0.0)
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
