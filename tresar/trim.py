"""Production trim of Tresar: trim words from a captured ramp, by code density."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg

from tresar.redundancy import TRESAR_STEPS

DECISIONS = 12
RAW_WORDS = 2**DECISIONS
TOP_CODE = 1023
FRACTION = 16
WORD_MAX = 2**13 - 1
OFFSET_MIN = -(2**10)
OFFSET_MAX = 2**10 - 1

# W1..W11 near 2 p(k+1), W12 near 1
NOMINAL = np.array([2.0 * p for p in TRESAR_STEPS] + [1.0])

# Ramp acceptance, margins in LSB
MIN_PER_CODE = 8
MIN_END_COUNT = 4
END_SHARE = 0.1
ORDER_MARGIN = 5.0
ORDER_SHARE = 0.01
NOISE_LIMIT = 1.5
NOISE_REACH = 16.0

# Ramp centre, in LSB
# The overrange counts see the ramp's centring error plus the part's own offset, and the comparator alone is
# allowed 20 mV (6.8 LSB) at 3 sigma, so they can only catch a gross error. A zero-input capture measures the
# ramp's centre on its own.
OFF_CENTRE_LIMIT = 10.0
ZERO_LIMIT = 1.5
MIN_ZERO_COUNT = 16

# Fit and its acceptance, in LSB
CLEARANCE = 0.5
RELATIVE_TOLERANCE = 0.1
ABSOLUTE_TOLERANCE = 0.25


class TrimError(Exception):
    pass


@dataclass
class Trim:
    weights: np.ndarray
    offset: float
    words: list
    offset_word: int
    counts: np.ndarray = field(repr=False)
    conversions: int = 0
    transitions: int = 0
    fit_rms: float = 0.0
    code_counts: float = 0.0
    off_centre: float = 0.0
    noise: float = 0.0
    zero_shift: float = float("nan")


def decisions(words):
    """Decisions d1..d12 of raw words, one row a word (raw[11] is d1)."""
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> (DECISIONS - 1 - np.arange(DECISIONS))) & 1


def check_raw(raw_codes):
    values = np.asarray(raw_codes)
    if values.ndim != 1:
        raise TrimError(f"raw codes must form one sequence, got an array of shape {values.shape}")
    if values.size == 0:
        raise TrimError("no raw codes")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise TrimError("a raw code is not an integer")
    elif values.dtype.kind not in "iu":
        raise TrimError(f"raw codes must be integers, got {values.dtype}")
    values = values.astype(np.int64)
    bad = np.flatnonzero((values < 0) | (values >= RAW_WORDS))
    if bad.size:
        raise TrimError(f"raw code {values[bad[0]]} at conversion {bad[0]} lies outside 0..{RAW_WORDS - 1}")
    return values


def read_codes(path):
    """Raw words of a captured ramp, one decimal word a line, blank lines skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if not re.fullmatch(r"[+-]?[0-9]+", text):
            raise TrimError(f"{path} line {number}: {text!r} is not a decimal raw word")
        codes.append(int(text))
    return check_raw(codes)


def ramp_scatter(raw, seen, edges):
    """Input noise of the ramp, in counts rms, from the spread of each word's conversions about their mean.

    A word that the noise-free ramp puts on n consecutive conversions spreads by (n^2 - 1)/12 in variance, and
    input noise adds its own variance to that. The two overrange words are left out, because the ramp's ends cut
    them."""
    rank = np.searchsorted(seen, raw)
    inner = (rank > 0) & (rank < len(seen) - 1)
    position = np.arange(len(raw), dtype=float)
    sizes = np.bincount(rank, minlength=len(seen)).astype(float)
    means = np.bincount(rank, weights=position, minlength=len(seen)) / np.maximum(sizes, 1)
    spread = np.sum((position[inner] - means[rank[inner]]) ** 2)
    uniform = np.sum(sizes[1:-1] * (sizes[1:-1] ** 2 - 1) / 12)
    return float(np.sqrt(max(spread - uniform, 0.0) / max(np.count_nonzero(inner), 1)))


def check_order(raw, seen, edges, per_code, noise):
    """Each conversion must sit where the histogram puts its word, within ORDER_MARGIN LSB, and the ramp's
    noise must stay within NOISE_LIMIT."""
    rank = np.searchsorted(seen, raw)
    position = np.arange(len(raw))
    distance = np.maximum.reduce([np.zeros(len(raw)), edges[rank] - position, position + 1 - edges[rank + 1]])
    astray = np.flatnonzero(distance > ORDER_MARGIN * per_code)
    noise_lsb = noise / per_code

    # Noise scatters conversions a few LSB about their place, while a capture out of order puts most of them
    # hundreds of LSB away.
    near = astray.size and np.median(distance[astray]) < NOISE_REACH * per_code
    if astray.size > ORDER_SHARE * len(raw) and not near:
        first = astray[0]
        raise TrimError(
            f"raw codes are not in ramp order: {astray.size} of {len(raw)} conversions lie more than "
            f"{ORDER_MARGIN:g} LSB from where the histogram places their word, the first at conversion {first} "
            f"(word {raw[first]}). A ramp must rise in conversion order, so a shuffled capture, a ramp run "
            f"backwards or inverted decisions all stop here")
    if astray.size > ORDER_SHARE * len(raw) or noise_lsb > NOISE_LIMIT:
        raise TrimError(
            f"the ramp is too noisy: its conversions scatter about {noise_lsb:.2f} LSB rms about their place, and "
            f"{astray.size} of {len(raw)} lie more than {ORDER_MARGIN:g} LSB from it, while the trim accepts "
            f"{NOISE_LIMIT:g} LSB rms. Noise on the ramp source or its common mode, or a noisy supply, gives this")


def check_centre(counts, per_code):
    """Midpoint of the ramp against the converter's own midpoint, in LSB, from the two overrange counts."""
    low, high = int(counts[0]), int(counts[-1])
    centre = (high - low) / (2 * per_code)
    if abs(centre) > OFF_CENTRE_LIMIT:
        side = "above" if centre > 0 else "below"
        raise TrimError(
            f"the ramp is off centre: the all-ones word holds {high} conversions and the all-zeros word {low}, "
            f"which puts the ramp's midpoint {abs(centre):.1f} LSB {side} the converter's own midpoint, more than "
            f"the {OFF_CENTRE_LIMIT:g} LSB that the comparator's offset and a ramp centred within 9 mV allow. "
            f"Either the ramp source is off centre or the part's own offset lies beyond the comparator's 20 mV")
    return centre


def zero_position(zero_codes, gains, constant):
    """Position on the ramp, in counts, of the zero-input capture."""
    zero = check_raw(zero_codes)
    if zero.size < MIN_ZERO_COUNT:
        raise TrimError(f"the zero-input capture holds {zero.size} conversions, at least {MIN_ZERO_COUNT} are needed")
    ends = np.count_nonzero((zero == 0) | (zero == RAW_WORDS - 1))
    if ends:
        raise TrimError(f"{ends} conversions of the zero-input capture read an overrange word, so the inputs "
                        f"were not shorted to the common mode")
    return float(np.mean(decisions(zero) @ gains) + constant)


def transition_table(seen, edges):
    """Position, decision index (0 for d1) and lower word of every transition between neighbouring words."""
    lower, upper = seen[:-1], seen[1:]
    _, exponent = np.frexp((lower ^ upper).astype(float))
    decision = DECISIONS - exponent
    return edges[1:-1].astype(float), decision, lower


def clearances(position, decision):
    """Distance, in counts, from each transition to the nearest transition of a more significant decision."""
    result = np.full(len(position), np.inf)
    for k in range(1, DECISIONS):
        here = decision == k
        earlier = np.sort(position[decision < k])
        if not here.any() or earlier.size == 0:
            continue
        index = np.searchsorted(earlier, position[here])
        below = earlier[np.clip(index - 1, 0, earlier.size - 1)]
        above = earlier[np.clip(index, 0, earlier.size - 1)]
        result[here] = np.minimum(np.abs(position[here] - below), np.abs(position[here] - above))
    return result


def solve(raw_codes, over_range=0.02, zero_codes=None):
    """Trim words from the raw words of a ramp that runs over_range beyond full scale at both ends.

    The ramp must be uniform and symmetric about 0 V, so its centre in time is 0 V. zero_codes, the raw words of a
    capture with both inputs at the common mode, if given, check that centre.
    """
    raw = check_raw(raw_codes)
    if not 0 < over_range < 0.5:
        raise TrimError(f"over_range {over_range} must lie between 0 and 0.5")

    # Ramp size and ends
    conversions = len(raw)
    needed = int(MIN_PER_CODE * (TOP_CODE + 1) * (1 + 2 * over_range))
    if conversions < needed:
        raise TrimError(f"{conversions} conversions are too few for a ramp, at least {needed} are needed "
                        f"({MIN_PER_CODE} a code)")
    counts = np.bincount(raw, minlength=RAW_WORDS)
    expected = conversions * over_range / (1 + 2 * over_range)
    least = max(MIN_END_COUNT, END_SHARE * expected)
    for word, name in ((0, "all-zeros"), (RAW_WORDS - 1, "all-ones")):
        if counts[word] < least:
            raise TrimError(
                f"truncated histogram: the {name} word holds {counts[word]} conversions, at least {least:.0f} "
                f"are needed, so the ramp does not reach the overrange at that end")

    seen = np.flatnonzero(counts)
    edges = np.concatenate([[0], np.cumsum(counts[seen])])
    per_code = (conversions - counts[0] - counts[-1]) / (TOP_CODE - 1)
    noise = ramp_scatter(raw, seen, edges)
    check_order(raw, seen, edges, per_code, noise)
    off_centre = check_centre(counts, per_code)

    # Transitions of decisions 1 to 11
    # A transition of decision k lies at the threshold that d1..d(k-1) leave, which is linear in the weights of
    # groups 2..k, plus the comparator offset at the common mode of decision k. A transition closer than
    # CLEARANCE to one of a more significant decision is left out: comparator noise there moves conversions
    # across both, which biases it by up to 0.4 sigma. Noise on the input needs no such margin, because it moves
    # every decision of a conversion together. Decision 12 is left out too, because on a ramp its transitions
    # only occur in such slivers.
    position, decision, lower = transition_table(seen, edges)
    keep = (decision < DECISIONS - 1) & (clearances(position, decision) > CLEARANCE * per_code)
    position, decision, lower = position[keep], decision[keep], lower[keep]

    # Least squares for the group weights
    # Every transition is read to the same precision (one count of ramp plus the noise), so the fit is
    # unweighted. Each decision gets its own threshold offset, because the comparator offset follows the common
    # mode, which moves over decisions 1 to 5. The solve is unbounded, because check_weights judges every weight
    # against its nominal afterwards and a bound would only hide a wrong sign there.
    groups = DECISIONS - 2
    signs = 2 * decisions(lower)[:, :groups] - 1
    before = np.arange(groups)[None, :] < decision[:, None]
    present = np.unique(decision)
    matrix = np.column_stack([np.where(before, signs, 0), decision[:, None] == present[None, :]]).astype(float)
    solution, _, rank, _ = scipy.linalg.lstsq(matrix, position)
    if rank < matrix.shape[1]:
        unseen = [k + 2 for k in range(groups) if not np.any(matrix[:, k])]
        which = f" (no clean transition follows group {unseen[0]})" if unseen else ""
        raise TrimError(f"the ramp does not determine every group weight{which}")
    residual = position - matrix @ solution
    group = solution[:groups]

    # Weights on the converter's own full scale
    # Groups 11 and 12 are both one unit, and group 12 shows only in decision-12 transitions, so it takes the
    # weight of group 11. W11 and W12 are then 2 and 1 times that weight.
    gains = np.concatenate([2 * group, [2 * group[-1], group[-1]]])
    scale = TOP_CODE / gains.sum()
    weights = gains * scale

    # Offset
    # The centres of the in-range words, weighted by their counts, give the offset of least mean-square error,
    # which then takes the ramp's centre in time to 511.5.
    inner = seen[1:-1]
    centres = (edges[1:-2] + edges[2:-1]) / 2
    constant = np.average(centres - decisions(inner) @ gains, weights=counts[inner])
    offset = scale * (constant - conversions / 2) + TOP_CODE / 2
    check_weights(weights)

    zero_shift = float("nan")
    if zero_codes is not None:
        zero_shift = scale * (conversions / 2 - zero_position(zero_codes, gains, constant))
        if abs(zero_shift) > ZERO_LIMIT:
            side = "above" if zero_shift > 0 else "below"
            raise TrimError(
                f"the ramp is off centre: its midpoint lies {abs(zero_shift):.2f} LSB {side} the zero-input "
                f"capture, more than {ZERO_LIMIT:g} LSB. The trim takes the ramp's midpoint as 0 V, so the ramp "
                f"source must be centred")

    # Registers
    # The converter resolves 1024 levels over its own full scale, and the words put them on 0..1023 with an
    # offset word of less than half an LSB. The measured offset stays in the output and is reported instead.
    # A whole-LSB offset word would move the whole set of levels off one end (code 1023 is never reached for
    # -1 LSB), and a gain above 1 to reach both ends would space the levels more than a code apart, a missing
    # code every 1 / (gain - 1) codes. The input range is set by the DAC and the comparator either way, so
    # leaving the offset costs no range. A receiver takes it out with its own DC correction.
    words = [int(np.floor(FRACTION * w + 0.5)) for w in weights]
    offset_word = fractional_offset(seen, counts[seen], words)
    check_registers(words, offset_word)

    return Trim(weights=weights, offset=float(offset), words=words, offset_word=offset_word, counts=counts,
                conversions=conversions, transitions=len(position),
                fit_rms=float(scale * np.sqrt(np.mean(residual**2))), code_counts=1 / scale,
                off_centre=off_centre, noise=noise / per_code, zero_shift=zero_shift)


def fractional_offset(seen, counts, words):
    """The offset word: 0, or the fraction of an LSB nearest 0 that leaves no output code empty on the ramp.

    With the kit's matching every level lies within about 0.1 LSB of a whole code and the word stays 0. With
    several times that mismatch the groups' fractions spread the levels over the whole LSB, and a level on a
    rounding boundary can skip a code (code 294 of a part at eight times the kit's mismatch). A fraction of an
    LSB moves every level off such boundaries together. It is kept as small as it can be, because every
    fraction also moves the levels that were fine, and on that part INL grew from 0.60 to 0.94 LSB between
    0 and 5/16. The all-ones word must still give 1023, which bounds the word from below."""
    levels = decisions(seen) @ np.asarray(words, dtype=np.int64)
    lowest = max(-(FRACTION // 2 - 1), FRACTION * TOP_CODE - FRACTION // 2 - int(levels.max()))
    best, widest = 0, -1
    for word in sorted(range(lowest, FRACTION // 2), key=abs):
        codes = np.clip((levels + word + FRACTION // 2) >> 4, 0, TOP_CODE)
        narrowest = np.bincount(codes, weights=counts, minlength=TOP_CODE + 1).min()
        if narrowest > 0:
            return word
        if narrowest > widest:
            best, widest = word, narrowest
    return best


def check_weights(weights):
    for k, (weight, nominal) in enumerate(zip(weights, NOMINAL), start=1):
        if not weight > 0:
            raise TrimError(f"W{k} solved as {weight:.3f} LSB, not positive")
        if abs(weight - nominal) > RELATIVE_TOLERANCE * nominal + ABSOLUTE_TOLERANCE:
            raise TrimError(
                f"W{k} solved as {weight:.3f} LSB, far from its nominal {nominal:g} LSB. A swapped ramp or "
                f"decision sign, swapped DAC groups or a broken group gives this")


def whole(value):
    try:
        return int(value) == value
    except (TypeError, ValueError, OverflowError):
        return False


def check_registers(words, offset_word):
    if len(words) != DECISIONS:
        raise TrimError(f"{len(words)} trim words given, {DECISIONS} are needed")
    for k, word in enumerate(words, start=1):
        if not whole(word) or not 0 <= word <= WORD_MAX:
            raise TrimError(f"W{k} = {word} does not fit an unsigned Q9.4 word (0..{WORD_MAX})")
    if not whole(offset_word) or not OFFSET_MIN <= offset_word <= OFFSET_MAX:
        raise TrimError(f"offset word {offset_word} does not fit a signed Q6.4 word ({OFFSET_MIN}..{OFFSET_MAX})")


def output_codes(raw_codes, words, offset_word):
    """dout of the sequencer for each raw word: (offset + sum of the words of the set decisions + 8) >>> 4,
    clamped to 0..1023."""
    raw = check_raw(raw_codes)
    check_registers(list(words), offset_word)
    total = int(offset_word) + decisions(raw) @ np.asarray(words, dtype=np.int64)
    return np.clip((total + FRACTION // 2) >> 4, 0, TOP_CODE)


def write_words(path, result, source="ramp"):
    lines = [f"# Tresar trim from {source}: {result.conversions} conversions, W1..W12 Q9.4, OFFSET Q6.4",
             f"# offset left in the output: {result.offset:+.2f} LSB"]
    lines += [f"W{k} {word}" for k, word in enumerate(result.words, start=1)]
    lines.append(f"OFFSET {result.offset_word}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_words(path):
    """(words, offset_word) from a words file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            name, value = fields
            values[name] = int(value)
        except ValueError:
            raise TrimError(f"{path} line {number}: {text!r} is not a register and a decimal value") from None
    names = [f"W{k}" for k in range(1, DECISIONS + 1)] + ["OFFSET"]
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"{path} lacks {', '.join(missing)}")
    words = [values[f"W{k}"] for k in range(1, DECISIONS + 1)]
    check_registers(words, values["OFFSET"])
    return words, values["OFFSET"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim words of a Tresar part from a captured ramp")
    parser.add_argument("--codes", required=True, help="raw words in conversion order, one decimal word a line")
    parser.add_argument("--out", required=True, help="words file to write")
    parser.add_argument("--over-range", type=float, default=0.02,
                        help="how far the ramp runs beyond full scale at each end, as a fraction of full scale")
    parser.add_argument("--zero", help="raw words with both inputs at the common mode, to check the ramp's centre")
    args = parser.parse_args(argv)
    try:
        zero = read_codes(args.zero) if args.zero else None
        result = solve(read_codes(args.codes), over_range=args.over_range, zero_codes=zero)
        write_words(args.out, result, source=Path(args.codes).name)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"trim: cannot write {args.out}: {error}", file=sys.stderr)
        return 1
    print(f"trim: {result.conversions} conversions, {result.transitions} transitions, "
          f"fit rms {result.fit_rms:.3f} LSB, noise {result.noise:.2f} LSB rms, offset {result.offset:+.3f} LSB "
          f"left in the output -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
