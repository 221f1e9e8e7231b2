"""Linearity of output codes: DNL and INL by code density, SNDR and SFDR of a coherent tone."""

from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    pass


@dataclass
class CodeDensity:
    codes: np.ndarray
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray


def check_record(codes, bits=None):
    values = np.asarray(codes)
    if values.ndim != 1:
        raise LinearityError(f"a record must be one sequence, got an array of shape {values.shape}")
    if values.size == 0:
        raise LinearityError("empty record")
    if values.dtype.kind not in "iuf":
        raise LinearityError(f"a record must hold numbers, got {values.dtype}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise LinearityError("the record holds a value that is not a number")
    if bits is not None:
        if np.any(values != np.round(values)):
            raise LinearityError("the record holds a code that is not an integer")
        top = 2**bits - 1
        bad = np.flatnonzero((values < 0) | (values > top))
        if bad.size:
            raise LinearityError(f"code {values[bad[0]]:g} at sample {bad[0]} lies outside 0..{top}")
    return values


def code_density(codes, bits=10, reachable_only=False):
    """DNL and INL, in LSB, of the codes a uniform ramp gives.

    The two end codes take the overrange, so codes 1 to 2^bits - 2 are measured. With reachable_only set, only the
    codes strictly between the lowest and highest code seen are measured, for words whose offset leaves end
    codes empty (the nominal words, or the plain words 2 p(k+1) on a part with an offset). INL is taken at the
    upper transition of each code, on the end-point line.
    """
    values = check_record(codes, bits).astype(np.int64)
    counts = np.bincount(values, minlength=2**bits)
    if reachable_only:
        first, last = int(values.min()) + 1, int(values.max()) - 1
    else:
        first, last = 1, 2**bits - 2
    if last - first < 1:
        raise LinearityError(f"the record reaches too few codes to measure ({values.min()} to {values.max()})")
    measured = counts[first:last + 1]
    if measured.sum() == 0:
        raise LinearityError(f"no sample falls in codes {first} to {last}")
    dnl = measured / measured.mean() - 1
    return CodeDensity(codes=np.arange(first, last + 1), counts=measured, dnl=dnl, inl=np.cumsum(dnl))


def max_abs_inl(record, bits=10, reachable_only=False):
    """Largest |INL| of a CodeDensity, or of a record of codes measured as code_density does."""
    if not isinstance(record, CodeDensity):
        record = code_density(record, bits, reachable_only)
    return float(np.max(np.abs(record.inl)))


def max_abs_dnl(record, bits=10, reachable_only=False):
    if not isinstance(record, CodeDensity):
        record = code_density(record, bits, reachable_only)
    return float(np.max(np.abs(record.dnl)))


def sndr_sfdr(codes, signal_bin):
    """SNDR and SFDR in dB of a coherent record, without a window.

    The signal is its own bin. Noise and distortion are every other bin but DC, up to Nyquist, and SFDR is taken
    against the largest of them.
    """
    values = check_record(codes)
    count = values.size
    if count < 16:
        raise LinearityError(f"{count} samples are too few for a spectrum")
    try:
        whole = int(signal_bin) == signal_bin
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or not 0 < signal_bin < count / 2:
        raise LinearityError(f"signal bin {signal_bin} must be a whole bin between DC and Nyquist "
                             f"(1 to {(count - 1) // 2})")
    signal_bin = int(signal_bin)

    # One-sided power
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:(count + 1) // 2] *= 2

    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal == 0:
        raise LinearityError(f"bin {signal_bin} holds no signal")
    if others.sum() == 0:
        raise LinearityError("the record holds no noise or distortion, so it is not a converter output")
    largest = int(np.argmax(others))
    if others[largest] >= signal:
        spur = largest + 1 if largest + 1 < signal_bin else largest + 2
        raise LinearityError(f"bin {spur} holds more power than the signal bin {signal_bin}")
    return float(10 * np.log10(signal / others.sum())), float(10 * np.log10(signal / others[largest]))
