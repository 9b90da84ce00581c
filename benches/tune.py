#!/usr/bin/env python3
"""The detector's gm tuning as the logic runs it: tune.sv's search on the cell in one transient, then the
filters at the code it ends on."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel.spectrum import F1, F2  # noqa: E402
from omera import clocked_cal, detector, spice, tune_cosim  # noqa: E402

RATE_CODE = 0


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    rate_code = int(os.environ.get("OMERA_TUNE_RATE", RATE_CODE))
    vvp = clocked_cal.compile_rtl(folder / "rtl", tune_cosim.RTL_TOP, tune_cosim.RTL_SOURCES)
    result = tune_cosim.run(folder / "search", vdd, rate_code, vvp, clocked_cal.find_libraries())

    print(f"gm search at {corner['name']}, rate code {rate_code}, from the operating point at code "
          f"{tune_cosim.RESET_CODE}; {spice.provenance()}")
    print("| trial | code | tune rises, ns | replica crossing, ns | na, mV |")
    print("| --- | --- | --- | --- | --- |")
    for index, (rise, code, crossed, na) in enumerate(result["trials"]):
        shown = "none while tune is high" if crossed is None else f"{crossed * 1e9:.1f}"
        print(f"| {index + 1} | {code} | {rise * 1e9:.1f} | {shown} | {na * 1e3:.1f} |")
    if result["code"] is None:
        raise spice.SimulationError(f"the search had not ended at the sequencer's tune time-out, "
                                    f"{result['stop'] * 1e6:.2f} us after enable")
    code = result["code"]
    print(f"the search ended on code {code} with fail {result['fail']}, {result['time'] * 1e6:.3f} us after "
          f"enable against the sequencer's {result['stop'] * 1e6:.2f} us")

    measured = detector.filters(folder / "filters", vdd, code)
    f1 = [measured[rate]["f1"] for rate in range(4)]
    if max(f1) - min(f1) > 1e-3 * F1:
        raise spice.SimulationError("LPF1 moves with the rate setting")
    print(f"g_code = {code}")
    print(f"g_margin = {detector.margin(code)}")
    print(f"tune_fail = {result['fail']}")
    print(f"tune_us = {result['time'] * 1e6:.3f}")
    print(f"tune_timeout_us = {result['stop'] * 1e6:.3f}")
    print(f"timeout_margin_us = {(result['stop'] - result['time']) * 1e6:.3f}")
    print(f"trials = {len(result['trials'])}")
    print(f"f1_mhz = {f1[0] / 1e6:.2f}")
    for rate in range(4):
        print(f"f2_r{rate}_mhz = {measured[rate]['f2'] / 1e6:.1f}")
    print(f"f1_err_pct = {100 * abs(f1[0] / F1 - 1):.2f}")
    print(f"f2_err_pct = {max(100 * abs(measured[rate]['f2'] / F2[rate] - 1) for rate in range(4)):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
