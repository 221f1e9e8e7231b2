import numpy as np
import pytest

from tresar import levels

VREF = 1.5
LSB = 2 * VREF / 1024
PERIOD = 500e-9
STEP = 0.25e-9


def pulse(time, begin, end):
    return ((time >= begin) & (time < end)).astype(float)


def bench_vectors(inputs, codes, supply_current=-100e-6, reference_current=-10e-6, tracking_input=None):
    """A convert run in the shape the deck writes: conversion k tracks from 500k + 10 ns, samples at
    500k + 72.5 ns and puts out its code from 500k + 478.75 ns, one clock cycle long."""
    count = len(inputs)
    time = np.arange(0, (count + 0.2) * PERIOD, STEP)
    vectors = {"time": time}
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    difference = np.zeros_like(time)
    bits = np.zeros((levels.BITS, len(time)))
    for k, (x, code) in enumerate(zip(inputs, codes)):
        origin = k * PERIOD + 10e-9
        sample += pulse(time, origin, origin + 62.5e-9)
        # the input reaches its level in the hold phase of the previous conversion
        difference[time >= origin - 250e-9] = x
        if tracking_input is not None:
            difference[(time >= origin) & (time < origin + 30e-9)] = tracking_input
        window = (time >= origin + 468.75e-9) & (time < origin + PERIOD)
        valid[window] = 1
        for bit in range(levels.BITS):
            bits[bit, time >= origin + 468.75e-9] = (code >> (levels.BITS - 1 - bit)) & 1
    # the following conversion starts, so the power window can close
    sample += pulse(time, count * PERIOD + 10e-9, count * PERIOD + 72.5e-9)
    vectors[levels.SAMPLE] = sample
    vectors[levels.VALID] = valid
    for bit, name in enumerate(levels.DOUT):
        vectors[name] = bits[bit]
    vectors[levels.SOURCE_P] = 0.75 + difference / 2
    vectors[levels.SOURCE_N] = 0.75 - difference / 2
    vectors[levels.SUPPLY] = np.full_like(time, 1.8)
    vectors[levels.REFERENCE] = np.full_like(time, VREF)
    vectors[levels.SUPPLY_CURRENT] = np.full_like(time, supply_current)
    vectors[levels.REFERENCE_CURRENT] = np.full_like(time, reference_current)
    vectors[levels.CORE_REFERENCE] = np.full_like(time, VREF - 0.001)
    vectors[levels.CORE_GROUND] = np.full_like(time, 0.0005)
    return vectors


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: convert", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f"{point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# centre of codes 921, 51, 256, 460, 614, 691, 998
CENTRES = [409.5, -460.5, -255.5, -51.5, 102.5, 179.5, 486.5]
IDEAL = [921, 51, 256, 460, 614, 691, 998]


def test_ideal_code_at_centres_and_ends():
    assert [levels.ideal_code(n * LSB, LSB) for n in CENTRES] == IDEAL
    assert levels.ideal_code(-2.0, LSB) == 0
    assert levels.ideal_code(2.0, LSB) == 1023


def test_known_run():
    # offset +2 on every level, the start-up conversion 3 LSB further and level 5 one LSB off
    codes = [code + 2 for code in IDEAL]
    codes[0] += 3
    codes[5] -= 1
    vectors = bench_vectors([n * LSB for n in CENTRES], codes)
    results = levels.conversions(vectors)
    assert [code for *_, code in results] == codes
    assert [round(x / LSB, 3) for _, x, _, _ in results] == CENTRES
    worst, startup, offset, _ = levels.level_errors(results, 6)
    assert offset == pytest.approx(2 - 1 / 6)
    assert worst == pytest.approx(5 / 6)
    assert startup == pytest.approx(3 + 1 / 6)


def test_input_taken_where_sampling_ends():
    # during tracking the input sits 100 LSB away, which only a reading at the rising edge of sample sees
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL, tracking_input=100 * LSB)
    worst, startup, _, _ = levels.level_errors(levels.conversions(vectors), 6)
    assert worst == 0 and startup == 0


def test_swapped_input_sides_are_seen():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL)
    vectors[levels.SOURCE_P], vectors[levels.SOURCE_N] = vectors[levels.SOURCE_N], vectors[levels.SOURCE_P]
    worst, _, _, _ = levels.level_errors(levels.conversions(vectors), 6)
    assert worst > 100


@pytest.mark.parametrize("errors,worst", [
    ([0, 2, 0, 0, 0, 0, -1], 2 - 1 / 6),
    ([0, -1, 0, 0, 0, 0, 2], 2 - 1 / 6),
    ([0, -3, 0, 0, 0, 0, 1], 3 - 1 / 3),
    ([0, 1, 0, 0, 0, 0, -3], 3 - 1 / 3),
])
def test_worst_level_in_either_order(errors, worst):
    results = [(0.0, n * LSB, LSB, ideal + error) for n, ideal, error in zip(CENTRES, IDEAL, errors)]
    assert levels.level_errors(results, 6)[0] == pytest.approx(worst)


def test_power_of_both_supplies():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL, supply_current=-100e-6, reference_current=-10e-6)
    begin, end = levels.power_window(vectors, levels.conversions(vectors), 6)
    assert end - begin == pytest.approx(6 * PERIOD, abs=STEP)
    assert levels.power(vectors, begin, end) == pytest.approx(1.8 * 100e-6 + 1.5 * 10e-6)


def test_power_counts_only_the_window():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL, reference_current=0)
    time = vectors["time"]
    # a burst inside the start-up conversion stays out, one in level 3 counts
    vectors[levels.SUPPLY_CURRENT] = -1e-3 * (pulse(time, 100e-9, 200e-9) + pulse(time, 1600e-9, 1700e-9))
    begin, end = levels.power_window(vectors, levels.conversions(vectors), 6)
    assert levels.power(vectors, begin, end) == pytest.approx(1.8e-3 * 100e-9 / (end - begin), rel=1e-2)


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "convert.raw"
    write_ascii_raw(path, bench_vectors([n * LSB for n in CENTRES], [code + 1 for code in IDEAL]))
    assert levels.main(["--raw", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "dc_err_lsb = 0.000" in printed
    assert "startup_err_lsb = 0.000" in printed
    assert "power_mw = 0.1950" in printed


def test_missing_file_fails(tmp_path, capsys):
    assert levels.main(["--raw", str(tmp_path / "none.raw")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "convert.raw"
    write_ascii_raw(path, bench_vectors([n * LSB for n in CENTRES], IDEAL))
    text = path.read_text().splitlines()
    text[-5] = "\tnot-a-number"
    path.write_text("\n".join(text) + "\n")
    assert levels.main(["--raw", str(path)]) == 1
    assert "levels:" in capsys.readouterr().err


def test_missing_conversion_fails():
    vectors = bench_vectors([n * LSB for n in CENTRES[:6]], IDEAL[:6])
    with pytest.raises(levels.LevelsError, match="expected the start-up one and 6 levels"):
        levels.level_errors(levels.conversions(vectors), 6)


def test_unknown_bit_fails():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL)
    vectors[levels.DOUT[3]] = np.where(vectors["time"] > 2e-6, 0.5, vectors[levels.DOUT[3]])
    with pytest.raises(levels.LevelsError, match="unknown"):
        levels.conversions(vectors)


def test_unknown_valid_fails():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL)
    time = vectors["time"]
    vectors[levels.VALID] = np.where((time > 1e-6) & (time < 1.2e-6), 0.5, vectors[levels.VALID])
    with pytest.raises(levels.LevelsError, match="unknown"):
        levels.conversions(vectors)


def test_missing_vector_fails():
    vectors = bench_vectors([n * LSB for n in CENTRES], IDEAL)
    del vectors[levels.REFERENCE_CURRENT]
    results = levels.conversions(vectors)
    with pytest.raises(levels.LevelsError, match="no i\\(vref\\)"):
        levels.power(vectors, *levels.power_window(vectors, results, 6))


def test_reference_load_reads_the_current_sunk_and_the_core_reference():
    vectors = bench_vectors([0.1, 0.2], [600, 700])
    time = vectors["time"]
    current = np.full_like(time, -10e-6)
    current[(time > 600e-9) & (time < 601e-9)] = 1.2e-3
    current[(time > 700e-9) & (time < 701e-9)] = -4e-3
    vectors[levels.REFERENCE_CURRENT] = current
    core = np.full_like(time, VREF)
    core[(time > 650e-9) & (time < 651e-9)] = VREF - 0.011
    core[(time > 660e-9) & (time < 661e-9)] = VREF + 0.007
    vectors[levels.CORE_REFERENCE] = core
    vectors[levels.CORE_GROUND] = np.zeros_like(time)
    sunk, lowest, highest = levels.reference_load(vectors, 500e-9, 900e-9)
    assert sunk == pytest.approx(1.2e-3)
    assert lowest == pytest.approx(VREF - 0.011)
    assert highest == pytest.approx(VREF + 0.007)


def test_reference_load_reads_no_sink_when_the_source_only_delivers():
    vectors = bench_vectors([0.1, 0.2], [600, 700])
    assert levels.reference_load(vectors, 500e-9, 900e-9)[0] == 0.0


def test_reference_load_needs_the_core_reference():
    vectors = bench_vectors([0.1, 0.2], [600, 700])
    del vectors[levels.CORE_GROUND]
    with pytest.raises(levels.LevelsError, match="no v\\(avss_core\\)"):
        levels.reference_load(vectors, 500e-9, 900e-9)
