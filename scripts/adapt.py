#!/usr/bin/env python3
"""Training on the link model from reset, printed as the boost code, sequencer state and flags against time."""

import argparse
import dataclasses
import json
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import adaptation, closedloop, params, train  # noqa: E402
from omera import spice  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
CELLS = ["frontend", "bias", "ctle", "balance", "slicer", "clkbuf", "clkdiv", "demux"]
STATES = ("reset", "settle", "tune", "calibrate", "adapt", "re-calibrate", "run", "park")
RUN_US = 140.0
HOLD_US = 10.0


def events(result):
    """The boost, state and flag traces merged in time order: (time, code, state, flags) at every change."""
    changes = sorted([(when, "code", value) for when, value in result["boost_trace"]]
                     + [(when, "state", value) for when, value in result["state_trace"]]
                     + [(max(when, 0.0), "flags", value) for when, value in result["flags_trace"]],
                     key=lambda item: item[0])
    now = {"code": None, "state": None, "flags": 0}
    rows = []
    for when, name, value in changes:
        now[name] = value
        if rows and abs(rows[-1][0] - when) < 1e-9:
            rows[-1] = (when, now["code"], now["state"], now["flags"])
        else:
            rows.append((when, now["code"], now["state"], now["flags"]))
    return rows


def report(table, optimal, result, rate, channel):
    print("time_us code state        flags")
    for when, code, state, flags in events(result):
        print(f"{when:7.2f} {code:4d} {STATES[state]:<12} {adaptation.flag_names(flags)}")
    settle = adaptation.settle_time(result["boost_trace"], optimal)
    print(f"{rate:g} Gb/s over {channel}, parameters at {table.corner} ({table.generated_by}): code {result['boost']}, "
          f"eye-optimal {optimal}, within one step from "
          + ("never" if settle is None else f"{settle:.1f} us")
          + f"; gm {result['gm_trim']}, trims {result['trim_even']}/{result['trim_odd']}/{result['trim_det']}; "
          f"flags {adaptation.flag_names(result['flags'])}; checker locked {result['locked']} with "
          f"{result['errors']} errors; state {STATES[result['state']]} at {result['run_us']:.1f} us")


def trained(source, rate, channel, seed, folder, command):
    table, optimal, result = train.run(source, rate, channel, seed, folder, run_us=RUN_US, hold_us=HOLD_US,
                                       trace_flags=True)
    report(table, optimal, result, rate, channel)
    summary = {"command": command, "corner": table.corner, "generated_by": table.generated_by, "rate": rate,
               "channel": channel, "seed": seed, "optimal": optimal}
    (Path(folder) / "summary.json").write_text(json.dumps(summary, indent=1))
    return result


def characterised(args):
    """Inside signoff: the blocks at its corner, saved where asked, then the training if a rate is given."""
    corner = spice.corner()
    folder = spice.workdir()
    table = params.from_blocks(folder / "blocks", corner, timing=True)
    if args.save:
        command = f"python3 scripts/adapt.py --corner {corner['name']} --save {args.save}"
        if corner["name"] == "tt" and ROOT / args.save == PARAMS:
            command = f"make params ({command})"
        table = dataclasses.replace(table, generated_by=f"{command}, blocks simulated by signoff sim at {corner['name']} "
                                                       f"({spice.provenance()})")
        params.save(table, ROOT / args.save)
        print(f"parameters at {corner['name']} saved in {args.save}")
    print(f"tune_code = {table.tune_code}")
    if args.rate is not None:
        result = trained(table, args.rate, args.channel, args.seed, folder / "train", args.command)
        print(f"trained_code = {result['boost']}")


def through_signoff(args):
    """Write a development configuration with this script as its one bench and run it at the corner."""
    inner = ["python3", "scripts/adapt.py", "--characterise", "--seed", str(args.seed)]
    if args.save:
        inner += ["--save", args.save]
    if args.rate is not None:
        inner += ["--rate", f"{args.rate:g}", "--channel", args.channel]
    inner += ["--command", args.command]
    # one configuration a corner, since it names the output and corners may run side by side
    config = ROOT / "build" / "dev" / f"adapt_{args.corner}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text('include = ["signoff/omera.toml"]\n\n[[bench]]\nname = "adapt"\n'
                      f"command = {json.dumps(shlex.join(inner))}\ncell = {json.dumps(CELLS)}\nminutes = 40\n")
    out = ROOT / "build" / "adapt" / args.corner
    return subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "adapt", "--corner", args.corner,
                           "--out", str(out)], cwd=ROOT).returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, help="Gb/s: 2.0, 1.5, 1.0 or 0.625")
    parser.add_argument("--channel", default="ch14db", help="ch4db, ch9db, ch14db or ch24db")
    parser.add_argument("--seed", type=int, default=0, help="PRBS31 seed (0: the all-ones start)")
    parser.add_argument("--params", type=Path, default=PARAMS, help="parameter file to train on")
    parser.add_argument("--corner", help="characterise the blocks through signoff sim at this corner instead")
    parser.add_argument("--save", help="with --corner: save the parameters to this file, relative to the project")
    parser.add_argument("--out", type=Path, help="run folder (default build/adapt/RATE_CHANNEL)")
    parser.add_argument("--characterise", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--command", default=" ".join(["scripts/adapt.py"] + sys.argv[1:]), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.rate is None and not args.save:
        parser.error("give --rate, or --corner with --save")
    if args.save and not (args.corner or args.characterise):
        parser.error("--save needs --corner")

    if args.characterise:
        characterised(args)
        return 0
    if args.corner:
        return through_signoff(args)
    folder = (args.out or ROOT / "build" / "adapt" / f"{args.rate:g}_{args.channel}").resolve()
    trained(args.params, args.rate, args.channel, args.seed, folder, args.command)
    print(f"run folder {folder}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, params.ParameterError, closedloop.LoopError, ValueError) as error:
        print(f"adapt failed: {error}", file=sys.stderr)
        sys.exit(1)
