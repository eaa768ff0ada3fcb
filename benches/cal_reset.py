"""Reset test of tonwell8_cal in Icarus, on the RTL and on the routed netlist."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cal_reset.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "tonwell8_cal" / "base" / "6_final.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# Each case must give known outputs on both views. The last two drive an input unknown where the
# logic reads it, which the RTL's if statements hide and the netlist must show.
CASES = [
    ("reset from time zero", {}, "known"),
    ("RECAL unknown while RST_N is low", {"recal_mode": 1}, "known"),
    ("q unknown between reads", {"q_mode": 1}, "known"),
    ("q unknown between reads, no code passing", {"q_mode": 1, "pass_from": 16}, "known"),
    ("RST_N asserted in a calibration", {"reset_at": 12, "recal_mode": 1, "q_mode": 1}, "known"),
    ("RECAL in a calibration", {"recal_at": 14, "q_mode": 1}, "known"),
    ("RECAL after READY", {"recal_at": 40, "q_mode": 1}, "known"),
    ("RECAL unknown after READY", {"recal_mode": 2}, "unknown"),
    ("first read at the passing code unknown", {"q_mode": 2}, "unknown"),
]


def compile_view(view, folder):
    image = folder / f"{view}.vvp"
    if view == "rtl":
        sources = [ROOT / "rtl" / "tonwell8_cal.sv"]
        defines = []
    else:
        sources = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST]
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command = ["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources), str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        print(done.stdout + done.stderr)
        return None
    return image


def run_case(image, plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=120)
    found = re.search(r"^unknown=(\d+) wrong=(\d+)$", done.stdout, re.MULTILINE)
    ended = re.search(r"^reads=(\d+) ready=(\S+) code=(\S+) fail=(\S+)$", done.stdout, re.MULTILINE)
    if done.returncode or not found or not ended:
        return None, done.stdout + done.stderr
    return (int(found[1]), int(found[2]), ended.group(0)), done.stdout


def main():
    failures = []
    endings = {}

    # the netlist comes from the flow, which runs once for this test and the flow bench
    print("waiting for the routed netlist")
    flow = subprocess.run([str(ROOT / "flow" / "cal_flow.sh"), "netlist"], capture_output=True,
                          text=True)
    print(flow.stdout.strip())
    views = ["rtl", "netlist"]
    if flow.returncode or not NETLIST.is_file():
        print(flow.stderr.strip())
        failures.append("netlist: the flow gave no routed netlist")
        views = ["rtl"]

    with tempfile.TemporaryDirectory(dir="/tmp") as scratch:
        for view in views:
            print(f"compiling the {view}")
            image = compile_view(view, Path(scratch))
            if image is None:
                failures.append(f"{view}: does not compile")
                continue
            for name, plusargs, expect in CASES:
                result, log = run_case(image, plusargs)
                if result is None:
                    print(log)
                    failures.append(f"{view}, {name}: the simulation did not finish")
                    continue
                unknown, wrong, ending = result
                print(f"{view:8s} {name}: {unknown} unknown outputs, {wrong} wrong values, {ending}")
                if expect == "known":
                    # both views must end the calibration alike
                    if endings.setdefault(name, ending) != ending:
                        failures.append(f"{view}, {name}: ends with {ending}, the RTL with {endings[name]}")
                    if unknown:
                        failures.append(f"{view}, {name}: {unknown} unknown outputs")
                        print(log)
                    if wrong:
                        failures.append(f"{view}, {name}: {wrong} wrong values")
                        print(log)
                elif view == "netlist" and not unknown:
                    failures.append(f"{view}, {name}: no unknown output, so the test cannot see one")

    for failure in failures:
        print("FAILED", failure)
    print(f"failures = {len(failures)}")
    return 1 if "netlist" not in views else 0


if __name__ == "__main__":
    sys.exit(main())
