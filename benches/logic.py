#!/usr/bin/env python3
"""Logic bench: the control logic in Icarus closing tuning, calibration and the boost loop around the link model."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import adaptation, balance, closedloop, params  # noqa: E402
from linkmodel.link import eye_centre  # noqa: E402
from linkmodel.train import prbs_seed  # noqa: E402
from omera import spice  # noqa: E402
from omera.workers import workers  # noqa: E402
from omera.prbs import prbs7, prbs31  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"

DESIGN_CHANNEL = "ch14db"
BRING_UP_US = 140.0
HOLD_US = 12.0

# DR6: from the lowest rate to the highest and back, the line switched 20 and 80 us after the rate write
RATE_CHANGES = ((3, 0), (0, 3))
SWITCH_US = (20.0, 80.0)
RATE_CHANGE_CHANNEL = "ch4db"
RATE_CHANGE_US = 340.0

# calibration that can't succeed: both slicers offset by half as much again as the trim reaches
CAL_FAIL_REACH = 1.5
CAL_FAIL_RATE = 0

# DR8: balance codes set by the detector's weight at 2 Gb/s over the design channel
BALANCE_RATE = 0
BALANCE_TARGETS = (8, 16, 24)
BALANCE_SEEDS = 20
BALANCE_US = 100.0
LEVELS_US = 48.0
LEVELS_SETTLE_US = 2.0
LEVELS_SEED = 99

RESET_FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def unknown_outputs(text):
    """The count that the Icarus reset test prints; a log without it means the test did not run."""
    found = RESET_FIGURE.findall(text)
    if len(found) != 1:
        raise BenchError("the reset test printed " + ("no" if not found else "more than one") + " unknown_outputs")
    return int(found[0])


def reset_test(folder):
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the PATH")
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", "rtl", "-o", str(image),
                            "tb/reset_tb.sv", *sources], cwd=ROOT, capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "reset_run.log").write_text(run.stdout + run.stderr)
    return unknown_outputs(run.stdout)


def _case(item):
    """One closed-loop run in a worker; a run that can't finish comes back as its error."""
    name, case, build, folder = item
    try:
        return name, closedloop.run_case(case, build, folder), None
    except (closedloop.LoopError, OSError) as error:
        return name, None, str(error)


def _levels(item, targets=BALANCE_TARGETS):
    """The detector's squarer levels at each target code and its neighbours, on a PRBS31 stretch of its own."""
    path, rate_code, channel, instant, gm_code = item
    table = params.load(path)
    period = 8 / params.BIT_RATES[rate_code]
    periods = int(round(LEVELS_US * 1e-6 / period))
    bits = prbs31(periods * 8, seed=prbs_seed(LEVELS_SEED))
    codes = [code for target in targets for code in (target - 1, target, target + 1)]
    first, second = adaptation.detector_levels(table, rate_code, channel, bits, instant, gm_code,
                                               int(round(LEVELS_SETTLE_US * 1e-6 / period)), codes)
    return {target: (first[3 * index:3 * index + 3], second[3 * index:3 * index + 3])
            for index, target in enumerate(targets)}


def optimum(table, rate_code, channel):
    """(eye-optimal code, its sampling instant) on the noiseless PRBS7 eye."""
    frequency, transfers = table.equalised(rate_code, channel)
    ui = 1 / params.BIT_RATES[rate_code]
    code = balance.eye_optimal_code(balance.eye_heights(frequency, transfers, ui))
    return code, eye_centre(frequency, transfers[code], ui, prbs7(127))[0]


def trim_reach(table):
    """Threshold shift that the slicer trim reaches in both directions, V."""
    zero = table.slicer_threshold(0)
    return min(abs(table.slicer_threshold(code) - zero) for code in (15, 31))


def gbps(rate_code):
    return f"{params.BIT_RATES[rate_code] / 1e9:g}"


def run_bits(result):
    """Bits the checker saw in run before the status was read."""
    entered = [when for when, state in result["state_trace"] if state == adaptation.RUN_STATE]
    if not entered or result["state"] != adaptation.RUN_STATE:
        return 0
    return int((result["run_us"] - entered[-1]) * 1e-6 * params.BIT_RATES[result["rate_code"]])


def trace_text(result):
    return " ".join(f"{when:.1f}:{code}" for when, code in result["boost_trace"])


def setup(folder):
    path = Path(os.environ.get("OMERA_PARAMS", PARAMS))
    table = params.load(path)
    print(f"logic bench on the model, parameters {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({table.corner}, generated by {table.generated_by})")
    build = closedloop.build(folder / "rtl")
    saved = folder / "params.json"
    params.save(table, saved)
    return table, saved, build


def base_case(path, optimal, rate_code, channel, seed, run_us):
    return {"params": str(path), "rate_code": rate_code, "channel": channel, "prbs_seed": prbs_seed(seed),
            "noise_seed": 100 + seed, "instant": optimal[(rate_code, channel)][1], "run_us": run_us}


def run_cases(cases, build, folder, workers):
    """Every case side by side; returns the results and the errors of runs that could not finish."""
    results, errors = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = [pool.submit(_case, (name, case, build, folder / "cases" / name)) for name, case in cases.items()]
        for future in running:
            name, result, error = future.result()
            if error:
                errors[name] = error
            else:
                results[name] = result
    return results, errors


def report_errors(errors):
    if errors:
        for name, error in errors.items():
            print(f"{name} could not run: {error}", file=sys.stderr)
        raise BenchError(f"{len(errors)} closed-loop runs could not run")


def judge_into(checks):
    def judge(name, found):
        for check in found:
            checks.append((name, check))
            mark = "ok  " if check.passed else "FAIL"
            print(f"  {mark} {check.name:<13} {check.detail}")
    return judge


def sequences():
    """Reset, bring-up at every rate, the DR6 rate changes and the calibration that can't succeed."""
    start_cpu, start_wall = spice.cpu_seconds(), time.time()
    folder = spice.workdir()
    unknown = reset_test(folder)
    print(f"reset test in Icarus: {unknown} outputs unknown after reset")
    table, path, build = setup(folder)

    # eye-optimal codes and sampling instants
    optimal = {}
    for rate_code in params.RATE_CODES:
        optimal[(rate_code, DESIGN_CHANNEL)] = optimum(table, rate_code, DESIGN_CHANNEL)
    for rate_code in {rate for change in RATE_CHANGES for rate in change}:
        optimal[(rate_code, RATE_CHANGE_CHANNEL)] = optimum(table, rate_code, RATE_CHANGE_CHANNEL)

    cases = {}
    for rate_code in params.RATE_CODES:
        cases[f"bring_up_r{rate_code}"] = dict(base_case(path, optimal, rate_code, DESIGN_CHANNEL, 0, BRING_UP_US),
                                               until_state=adaptation.RUN_STATE, hold_us=HOLD_US)
    for first, second in RATE_CHANGES:
        for switch in SWITCH_US:
            cases[f"rate_r{first}_r{second}_{switch:.0f}us"] = dict(
                base_case(path, optimal, first, RATE_CHANGE_CHANNEL, 1, RATE_CHANGE_US),
                until_state=adaptation.RUN_STATE, hold_us=HOLD_US,
                rate_change={"rate_code": second, "switch_us": switch,
                             "instant": optimal[(second, RATE_CHANGE_CHANNEL)][1], "prbs_seed": prbs_seed(2)})
    offset = CAL_FAIL_REACH * trim_reach(table)
    cases["cal_fail"] = dict(base_case(path, optimal, CAL_FAIL_RATE, DESIGN_CHANNEL, 3, BRING_UP_US),
                             until_state=adaptation.RUN_STATE, hold_us=HOLD_US, assumed={"slicer_offset_v": offset})
    count = workers()
    results, errors = run_cases(cases, build, folder, count)
    cpu, wall = spice.cpu_seconds() - start_cpu, time.time() - start_wall

    checks = []
    judge = judge_into(checks)
    print(f"bring-up from reset over {DESIGN_CHANNEL}, PRBS31 (flags none expected)")
    for rate_code in params.RATE_CODES:
        name = f"bring_up_r{rate_code}"
        if name not in results:
            continue
        result = results[name]
        print(f"{gbps(rate_code)} Gb/s: code {result['boost']}, gm {result['gm_trim']}, trims "
              f"{result['trim_even']}/{result['trim_odd']}/{result['trim_det']}, {run_bits(result)} bits checked "
              f"in run, trace {trace_text(result)}")
        judge(name, adaptation.bring_up_checks(result, optimal[(rate_code, DESIGN_CHANNEL)][0]))

    print(f"rate change with restart over {RATE_CHANGE_CHANNEL} (DR6)")
    for first, second in RATE_CHANGES:
        for switch in SWITCH_US:
            name = f"rate_r{first}_r{second}_{switch:.0f}us"
            if name not in results:
                continue
            result = results[name]
            events = result["events"]
            times = ", ".join(f"{key} {events[key]:.1f}" for key in ("rate_write", "switch", "restart") if key in events)
            print(f"{gbps(first)} to {gbps(second)} Gb/s, line switched {switch:.0f} us after the write ({times} us): "
                  f"code {result['boost']}, trace {trace_text(result)}")
            judge(name, adaptation.rate_change_checks(result, optimal[(second, RATE_CHANGE_CHANNEL)][0], second))

    flagged = 0
    print(f"calibration that can't succeed: slicers offset by {offset * 1e3:.1f} mV, the trim reaching "
          f"{trim_reach(table) * 1e3:.1f} mV, at {gbps(CAL_FAIL_RATE)} Gb/s over {DESIGN_CHANNEL}")
    if "cal_fail" in results:
        result = results["cal_fail"]
        flagged = adaptation.cal_fail_flagged(result)
        print(f"  flags {adaptation.flag_names(result['flags'])}, trims {result['trim_even']}/{result['trim_odd']}")
        judge("cal_fail", adaptation.cal_fail_checks(result))

    failed = [f"{name}.{check.name}" for name, check in checks if not check.passed]
    print("failed checks: " + (", ".join(failed) if failed else "none"))
    print(f"{len(results) + len(errors)} closed-loop runs on {count} workers: {cpu:.0f} s of CPU, {wall:.0f} s wall")
    summary = {"params": str(path), "results": results, "errors": errors, "failed": failed,
               "optimal": {f"{key[0]}_{key[1]}": value[0] for key, value in optimal.items()}}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    report_errors(errors)

    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cal_fail_flagged = {flagged}")


def search(target):
    """DR8: the boost search from reset over seeds, with the detector's weight set for a balance at `target`."""
    if target not in BALANCE_TARGETS:
        raise BenchError(f"no DR8 case at balance code {target}; the cases are {BALANCE_TARGETS}")
    start_cpu, start_wall = spice.cpu_seconds(), time.time()
    folder = spice.workdir()
    table, path, build = setup(folder)
    optimal = {(BALANCE_RATE, DESIGN_CHANNEL): optimum(table, BALANCE_RATE, DESIGN_CHANNEL)}

    near = _levels((str(path), BALANCE_RATE, DESIGN_CHANNEL, optimal[(BALANCE_RATE, DESIGN_CHANNEL)][1],
                    table.tune_code), (target,))[target]
    weight = adaptation.weight_for(*near, 1)
    cases = {f"balance_{target}_s{seed}": dict(base_case(path, optimal, BALANCE_RATE, DESIGN_CHANNEL, 100 + seed,
                                                         BALANCE_US),
                                               weight=weight, until_state=adaptation.RECAL_STATE, hold_us=0.0)
             for seed in range(1, BALANCE_SEEDS + 1)}
    count = workers()
    results, errors = run_cases(cases, build, folder, count)
    cpu, wall = spice.cpu_seconds() - start_cpu, time.time() - start_wall

    print(f"boost search over seeds (DR8) at {gbps(BALANCE_RATE)} Gb/s over {DESIGN_CHANNEL}, the detector's "
          f"weight c scaled so that half its noiseless decisions at the code ask for more, from {LEVELS_US:.0f} us "
          f"of PRBS31 at gm code {table.tune_code}; misses are listed and not counted as failures")
    fraction = None
    runs = [results[name] for name in cases if name in results]
    if len(runs) == len(cases):
        turn = target - 1 + adaptation.noiseless_turn(*near, weight)
        more = adaptation.asks_more(*near, weight)
        fraction, misses = adaptation.settled_fraction(runs, target)
        codes = [run["boost"] for run in runs]
        print(f"balance {target}: weight {weight:.3f}, noiseless turn {turn:.2f}, asking for more at "
              f"codes {target - 1}, {target}, {target + 1}: {more[0]:.2f}, {more[1]:.2f}, {more[2]:.2f}; settled "
              f"{len(runs) - len(misses)} of {len(runs)}, codes {' '.join(map(str, codes))}")
        for index in misses:
            seed = index + 1
            print(f"  miss: seed {seed} (PRBS31 start {prbs_seed(100 + seed):#010x}), code {runs[index]['boost']}, "
                  f"trace {trace_text(runs[index])}")
    print(f"{len(results) + len(errors)} closed-loop runs on {count} workers: {cpu:.0f} s of CPU, "
          f"{wall:.0f} s wall")
    summary = {"params": str(path), "target": target, "weight": weight, "results": results, "errors": errors}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    report_errors(errors)
    print(f"settled = {fraction:.2f}")


def main(argv):
    if len(argv) == 1:
        sequences()
    elif len(argv) == 3 and argv[1] == "--search":
        try:
            target = int(argv[2])
        except ValueError:
            raise BenchError(f"balance code {argv[2]!r} is not a whole number") from None
        search(target)
    else:
        raise BenchError("usage: logic.py [--search BALANCE_CODE]")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, spice.SimulationError, params.ParameterError, closedloop.LoopError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
