import re
import shutil
import subprocess

import common


def test_no_unknown_output_after_reset():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    build = common.BUILD / "reset"
    build.mkdir(parents=True, exist_ok=True)
    sources = [str(common.RTL / f"{name}.sv") for name in common.TOP_MODULES]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(common.RTL), "-o", str(build / "reset_tb.vvp"),
                    str(common.ROOT / "tb" / "reset_tb.sv"), *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build / "reset_tb.vvp")], capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")
    found = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found, f"the reset test printed no count:\n{result.stdout}{result.stderr}"
    assert int(found.group(1)) == 0
    assert result.returncode == 0, result.stderr
