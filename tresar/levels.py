"""DC-level error, start-up error and power of the convert bench, read from its raw file."""

import argparse
import math
import sys

import numpy as np

from tresar.rawfile import RawError, read_raw

CODES = 1024
BITS = 10
# The recorded logic reads 0 and 1 V, and an unknown bit 0.5 V.
LOGIC_LOW = 0.25
LOGIC_HIGH = 0.75
MAX_EDGE = 1e-9

SAMPLE = "v(record_sample)"
VALID = "v(record_valid)"
DOUT = [f"v(record_dout{bit})" for bit in range(BITS - 1, -1, -1)]
SOURCE_P = "v(source_p)"
SOURCE_N = "v(source_n)"
SUPPLY = "v(avdd)"
REFERENCE = "v(vref)"
SUPPLY_CURRENT = "i(vdd)"
REFERENCE_CURRENT = "i(vref)"
CORE_REFERENCE = "v(vref_core)"
CORE_GROUND = "v(avss_core)"


class LevelsError(Exception):
    pass


def vector(vectors, name):
    if name not in vectors:
        raise LevelsError(f"the raw file has no {name}")
    values = np.asarray(vectors[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise LevelsError(f"{name} holds a value that is not a number")
    return values


def crossings(time, trace, rising):
    """Times where a 0/1 trace passes 0.5, interpolated, in one direction."""
    above = trace > 0.5
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (0.5 - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def known_logic(time, trace, name):
    """Reject a 0/1 trace that stays between the logic levels for longer than an edge."""
    between = (trace > LOGIC_LOW) & (trace < LOGIC_HIGH)
    change = np.diff(between.astype(int))
    begins = list(np.nonzero(change == 1)[0] + 1)
    ends = list(np.nonzero(change == -1)[0] + 1)
    if between[0]:
        begins.insert(0, 0)
    if between[-1]:
        ends.append(len(trace) - 1)
    for begin, end in zip(begins, ends):
        if time[end] - time[begin] > MAX_EDGE:
            raise LevelsError(f"{name} is unknown from {time[begin] * 1e9:.2f} to {time[end] * 1e9:.2f} ns")
    return trace


def ideal_code(x, lsb):
    return min(max(math.floor(x / lsb + CODES // 2), 0), CODES - 1)


def read_code(time, bits, when):
    code = 0
    for name, trace in bits:
        level = float(np.interp(when, time, trace))
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise LevelsError(f"{name} is unknown ({level:.2f} V) at {when * 1e9:.2f} ns")
        code = 2 * code + (level >= LOGIC_HIGH)
    return code


def conversions(vectors):
    """(sampling instant, differential input, LSB, code) of every conversion that put out a code."""
    time = vector(vectors, "time")
    sample = known_logic(time, vector(vectors, SAMPLE), SAMPLE)
    valid = known_logic(time, vector(vectors, VALID), VALID)
    bits = [(name, vector(vectors, name)) for name in DOUT]
    difference = vector(vectors, SOURCE_P) - vector(vectors, SOURCE_N)
    reference = vector(vectors, REFERENCE)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise LevelsError("the time vector is too short or runs backwards")

    instants = crossings(time, sample, rising=False)
    starts = crossings(time, valid, rising=True)
    ends = crossings(time, valid, rising=False)
    results = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            raise LevelsError(f"the valid pulse at {start * 1e9:.2f} ns never ends")
        # dout and valid leave the sequencer on the same edge, so the middle of the pulse is clear of both edges
        middle = 0.5 * (start + later[0])
        earlier = instants[instants < start]
        if not len(earlier):
            raise LevelsError(f"the valid pulse at {start * 1e9:.2f} ns follows no sampling instant")
        instant = earlier[-1]
        if results and instant == results[-1][0]:
            raise LevelsError(f"two valid pulses follow the sampling instant at {instant * 1e9:.2f} ns")
        x = float(np.interp(instant, time, difference))
        lsb = 2 * float(np.interp(instant, time, reference)) / CODES
        results.append((instant, x, lsb, read_code(time, bits, middle)))
    return results


def level_errors(results, levels):
    """Start-up error and worst DC-level error against the common offset, and the offset, in LSB."""
    if len(results) != levels + 1:
        raise LevelsError(f"{len(results)} conversions put out a code, expected the start-up one and {levels} levels")
    errors = [code - ideal_code(x, lsb) for _, x, lsb, code in results]
    offset = sum(errors[1:]) / levels
    worst = max(abs(error - offset) for error in errors[1:])
    return worst, abs(errors[0] - offset), offset, errors


def power(vectors, begin, end):
    """Average power drawn from avdd and vref between two times, in W."""
    time = vector(vectors, "time")
    if not time[0] <= begin < end <= time[-1]:
        raise LevelsError(f"the power window {begin * 1e9:.2f} to {end * 1e9:.2f} ns lies outside the run")
    drawn = -(vector(vectors, SUPPLY) * vector(vectors, SUPPLY_CURRENT)
              + vector(vectors, REFERENCE) * vector(vectors, REFERENCE_CURRENT))
    inside = (time > begin) & (time < end)
    window_time = np.concatenate(([begin], time[inside], [end]))
    window_power = np.interp(window_time, time, drawn)
    return float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)) / (end - begin))


def reference_load(vectors, begin, end):
    """Largest current that flows back into the reference source, in A, and the lowest and highest
    reference that the core sees against its own ground, in V, between two times."""
    time = vector(vectors, "time")
    if not time[0] <= begin < end <= time[-1]:
        raise LevelsError(f"the window {begin * 1e9:.2f} to {end * 1e9:.2f} ns lies outside the run")
    inside = (time >= begin) & (time <= end)
    # ngspice gives a source's current into its positive node, so a positive value is current sunk
    sunk = float(np.max(vector(vectors, REFERENCE_CURRENT)[inside]))
    seen = (vector(vectors, CORE_REFERENCE) - vector(vectors, CORE_GROUND))[inside]
    return max(sunk, 0.0), float(np.min(seen)), float(np.max(seen))


def power_window(vectors, results, levels):
    """From the start of the first conversion after start-up to the start of the one after the last level."""
    time = vector(vectors, "time")
    starts = crossings(time, vector(vectors, SAMPLE), rising=True)
    starts = starts[starts > results[0][0]]
    if len(starts) < levels + 1:
        raise LevelsError(f"the run ends before {levels} whole conversions follow the start-up conversion")
    return starts[0], starts[levels]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True)
    parser.add_argument("--levels", type=int, default=6, help="DC levels after the start-up conversion")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        results = conversions(vectors)
        worst, startup, offset, errors = level_errors(results, args.levels)
        begin, end = power_window(vectors, results, args.levels)
        watts = power(vectors, begin, end)
        sunk, lowest, highest = reference_load(vectors, begin, end)
        nominal = float(np.interp(begin, vector(vectors, "time"), vector(vectors, REFERENCE)))
    except (RawError, LevelsError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    for index, ((instant, x, lsb, code), error) in enumerate(zip(results, errors)):
        name = "start-up" if index == 0 else f"level {index}"
        print(f"{name:9} sampled at {instant * 1e9:8.2f} ns  input {x * 1e3:9.3f} mV  "
              f"code {code:4d}  ideal {ideal_code(x, lsb):4d}  error {error:+d}")
    print(f"common offset {offset:+.3f} LSB, power over {(end - begin) * 1e9:.1f} ns")
    print(f"dc_err_lsb = {worst:.3f}")
    print(f"startup_err_lsb = {startup:.3f}")
    print(f"power_mw = {watts * 1e3:.4f}")
    print(f"reference_sink_ma = {sunk * 1e3:.4f}")
    print(f"reference_dip_mv = {(nominal - lowest) * 1e3:.3f}")
    print(f"reference_rise_mv = {(highest - nominal) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
