#!/usr/bin/env python3
"""Draws the slicer-input eye of one lane run: plot_eye.py RUN_FOLDER OUT.png (RUN_FOLDER holds summary.json)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from omera import spice  # noqa: E402


def main(run, out):
    summary = json.loads((run / "summary.json").read_text())
    ui = summary["ui_s"]
    step = ui / 100
    offsets = np.arange(-ui, ui + step / 2, step)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)

    # two UIs a trace, the sampling instant in the middle, over every segment's window
    for segment in summary["segments"]:
        time, waves = spice.read_wrdata(run / segment["folder"] / "lane.txt", len(summary["vectors"]))
        diff = waves[0] - waves[1]
        start, stop = segment["window_start_s"], segment["window_stop_s"]
        centre = segment["first_sample_s"]
        while centre - ui < start:
            centre += ui
        while centre + ui < stop:
            axes.plot(offsets / ui, np.interp(centre + offsets, time, diff) * 1e3, color="tab:blue",
                      linewidth=0.4, alpha=0.5)
            centre += ui

    axes.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"Slicer-input eye, {summary['rate_gbps']} Gb/s over {summary['channel']}, "
                   f"{summary['corner']}, code {summary['boost_code']}: "
                   f"{summary['eye_height_mv']:.0f} mV, {summary['eye_width_ui']:.2f} UI", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
