#!/usr/bin/env python3
"""Draws doc/channel_loss.png: the four channels' loss against frequency, from omera/channel.py."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import channel  # noqa: E402


def main():
    line = channel.Stripline()
    frequency = np.logspace(7, 10, 300)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, target in channel.CHANNELS.items():
        length = channel.length_for_loss(line, target)
        loss = -20 * np.log10(np.abs(channel.s21(line, length, frequency)))
        axes.semilogx(frequency / 1e9, loss, label=f"{name} ({length * 100:.0f} cm)")
    axes.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    # The ladder's own cutoff (dashed). Its loss groups every two sections also leave a notch near 7 GHz,
    # far above the band that a 2 Gb/s lane uses.
    axes.axvline(1 / (np.pi * line.section_length / line.velocity) / 1e9, color="grey", linewidth=0.8,
                 linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential loss (dB)")
    axes.set_title("Stripline channels, 100 ohm ports, pads excluded", fontsize=9)
    axes.set_ylim(60, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "channel_loss.png")


if __name__ == "__main__":
    main()
