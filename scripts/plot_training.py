#!/usr/bin/env python3
"""Draws doc/training_trace.png from a make adapt run folder: boost code, sequencer states and flags against time."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import adaptation  # noqa: E402

STATES = ("reset", "settle", "tune", "cal", "adapt", "re-cal", "run", "park")
SHADES = ("#ffffff", "#f2f2f2", "#e4ecf7", "#fdf0d5", "#e3f1e0", "#fdf0d5", "#ffffff", "#f7e1e1")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of scripts/adapt.py (holds summary.json)")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "doc" / "training_trace.png")
    args = parser.parse_args()
    summary_file = args.run / "summary.json"
    if not summary_file.is_file():
        sys.exit(f"no summary.json in {args.run}: run make adapt first")
    summary = json.loads(summary_file.read_text())
    result = json.loads((args.run / "run" / "result.json").read_text())
    end = result["run_us"]
    folder = args.run.resolve()
    folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)

    # sequencer states as bands
    states = result["state_trace"] + [[end, None]]
    for (start, state), (stop, _) in zip(states, states[1:]):
        axes.axvspan(start, stop, color=SHADES[state], linewidth=0)
        if stop - start > 4:
            axes.text((start + stop) / 2, 30.5, STATES[state], ha="center", va="top", fontsize=7)

    times = [when for when, _ in result["boost_trace"]] + [end]
    codes = [code for _, code in result["boost_trace"]]
    axes.stairs(codes, times, baseline=None, color="C0", linewidth=1.5, label="boost code")
    axes.axhline(summary["optimal"], color="C3", linewidth=0.8, linestyle="--",
                 label=f"eye-optimal code {summary['optimal']}")
    for when, flags in result["flags_trace"]:
        if flags:
            axes.axvline(when, color="C1", linewidth=0.8, linestyle=":")
            axes.text(when, 1, adaptation.flag_names(flags), rotation=90, fontsize=7, color="C1")

    axes.set_xlim(0, end)
    axes.set_ylim(0, 31)
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("boost code")
    axes.set_title(f"Model, {summary['rate']:g} Gb/s over {summary['channel']}, parameters at {summary['corner']}, "
                   f"PRBS31 seed {summary['seed']}\nrun: {summary['command']} ({folder})", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
