#!/usr/bin/env python3
"""Datasheet plots from the model bench's codes at one corner: spectrum after trim, DNL and INL before and after."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tresar import linearity  # noqa: E402

TONE_CYCLES = 2047
SAMPLE_RATE = 2e6


def spectrum(codes, source, out):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power[TONE_CYCLES] + 1e-30)
    frequency = np.arange(len(power)) * SAMPLE_RATE / len(codes)
    sndr, sfdr = linearity.sndr_sfdr(codes, TONE_CYCLES)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"after trim, -0.5 dBFS at bin {TONE_CYCLES} of {len(codes)}: "
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    axes.text(0.01, 0.02, source, transform=axes.transAxes, fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def linearity_plot(untrimmed, trimmed, source, out):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for codes, label in ((untrimmed, "before trim"), (trimmed, "after trim")):
        density = linearity.code_density(codes, reachable_only=True)
        axes[0].plot(density.codes, density.dnl, linewidth=0.5, label=label)
        axes[1].plot(density.codes, density.inl, linewidth=0.7, label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title("code density of a ramp 2 % beyond full scale", fontsize=9)
    axes[1].text(0.01, 0.03, source, transform=axes[1].transAxes, fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", required=True, help="codes.npz of the model bench at one corner")
    parser.add_argument("--source", required=True, help="the run named under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args(argv)
    try:
        record = np.load(args.codes)
        untrimmed, trimmed, tone = record["untrimmed"], record["trimmed"], record["tone"]
    except (OSError, KeyError, ValueError) as error:
        print(f"model_plots: cannot read {args.codes}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spectrum(tone, args.source, out / "spectrum_trimmed.png")
    linearity_plot(untrimmed, trimmed, args.source, out / "linearity.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
