#!/usr/bin/env python3
"""The offset-free reference of the detector bench's run under signal: the nominal circuit's response at one
corner, written to tests/cases/detector_reference_CORNER.json.

Run with --corner; it goes through `signoff sim` at --samples 0 and reads the balance levels from the corner's
slopes file.
"""

import argparse
import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import comparator, spice, tune_cosim  # noqa: E402

CELLS = ["bias", "balance"]


def measured(out):
    """Inside signoff: tune, calibrate and read the response under signal on the nominal circuit."""
    if os.environ.get("SIGNOFF_SEED"):
        raise spice.SimulationError("the reference needs the nominal circuit, and this run is a mismatch sample")
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    slopes_file = comparator.slopes_path(corner["name"])
    levels = comparator.balance_levels(slopes_file)

    code = tune_cosim.search(folder / "tune", vdd)["code"]
    calibrated, _ = comparator.calibrate(folder / "comparator", vdd, code)
    trims = {rate: comparator.trim_code(values["sign"], values["coarse"], values["fine"])
             for rate, values in calibrated.items()}
    signal = comparator.under_signal(folder / "signal", vdd, code, trims, levels)

    table = {"generator": f"scripts/detector_reference.py --corner {corner['name']}, through signoff sim at "
                          f"--samples 0 ({spice.provenance()})",
             "corner": corner["name"], "slopes": slopes_file.name, "gm_code": code,
             "trim_det": {str(rate): trim for rate, trim in trims.items()},
             "levels_v": {str(rate): list(pair) for rate, pair in levels.items()},
             "response_v": {str(rate): values["response"] for rate, values in signal.items()},
             "under_signal_v": {str(rate): {key: values[key] for key in ("zero", "plus", "minus")}
                                for rate, values in signal.items()}}
    (ROOT / out).write_text(json.dumps(table, indent=1) + "\n")
    for rate, values in signal.items():
        print(f"rate {rate}: trim {trims[rate]}, response {values['response'] * 1e3:+.4f} mV at "
              f"{levels[rate][0] * 1e3:.2f} and {levels[rate][1] * 1e3:.2f} mV rms")
    print(f"reference at {corner['name']} written to {out}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


def through_signoff(corner, out):
    """A development configuration with this script as its one bench, run at the corner without mismatch."""
    inner = ["python3", "scripts/detector_reference.py", "--measure", "--out", str(out)]
    # one configuration a corner, since it names the output file and corners may run side by side
    config = ROOT / "build" / "dev" / f"detector_reference_{corner}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text('include = ["signoff/omera.toml"]\n\n[[bench]]\nname = "detector_reference"\n'
                      f"command = {json.dumps(shlex.join(inner))}\ncell = {json.dumps(CELLS)}\nminutes = 20\n")
    return subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "detector_reference", "--corner", corner,
                           "--samples", "0", "--out", str(Path("build") / "detector_reference" / corner)],
                          cwd=ROOT).returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold")
    parser.add_argument("--out", type=Path, help="relative to the project (default the corner's file in tests/cases)")
    parser.add_argument("--measure", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.measure:
        measured(args.out)
        return 0
    if not args.corner:
        parser.error("give --corner")
    out = args.out or comparator.reference_path(args.corner).relative_to(ROOT)
    return through_signoff(args.corner, out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"detector reference failed: {error}", file=sys.stderr)
        sys.exit(1)
