"""Calibration logic against a replica row stand-in, in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "tonwell8_cal.sv",
    ROOT / "rtl" / "tonwell8_cal_cosim.sv",
    ROOT / "tests" / "cases" / "cal_replica_stub.sv",
    ROOT / "tests" / "cases" / "cal_tb.sv",
]
CYCLE_LIMIT = 64
NEVER = 16


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    # a missing simulator must fail, not skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path_factory.mktemp("cal") / "cal_tb.vvp"
    print(f"compiling {len(SOURCES)} sources with iverilog -g2012")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return image


def run(bench, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    print("running", " ".join(arguments))
    done = subprocess.run(["vvp", "-n", str(bench), *arguments],
                          check=True, capture_output=True, text=True).stdout

    def number(pattern):
        found = re.search(pattern, done, re.MULTILINE)
        assert found, f"no '{pattern}' in the bench output:\n{done}"
        return int(found[1])

    result = {
        "cycles": number(r"done cycles=(\d+)"),
        "code": number(r"^ready=\d+ code=(\d+)"),
        "fail": number(r"^ready=\d+ code=\d+ fail=(\d+)"),
        "ready": number(r"^ready=(\d+)"),
        "ready_fell": number(r"ready_fell=(-?\d+)"),
        "replica_writes": number(r"writes replica=(\d+)"),
        "data_writes": number(r"writes replica=\d+ data=(\d+)"),
        "unknown": number(r"unknown=(\d+)"),
        "wrapper_mismatches": number(r"wrapper_mismatches=(\d+)"),
        "reads": [int(n) for n in re.findall(r"reads code=\d+ count=(\d+)", done)],
        "log": done,
    }
    assert len(result["reads"]) == 16
    print(f"  code {result['code']}, fail {result['fail']}, {result['cycles']} cycles")
    return result


def check_clean(result):
    assert result["ready"] == 1
    assert result["unknown"] == 0
    assert result["data_writes"] == 0
    assert result["wrapper_mismatches"] == 0
    assert result["cycles"] <= CYCLE_LIMIT


@pytest.mark.parametrize("first_pass", range(15))
def test_first_pass_plus_guard(bench, first_pass):
    result = run(bench, pass_from=first_pass)
    check_clean(result)
    assert result["code"] == first_pass + 1
    assert result["fail"] == 0
    assert result["replica_writes"] == 1

    # two reads at each code up to the first pass, none after
    assert result["reads"] == [2] * (first_pass + 1) + [0] * (15 - first_pass)

    # synchroniser 2, write 1, three cycles a code, decided on the last
    assert result["cycles"] == 7 + 3 * first_pass


def test_pass_only_at_last_code(bench):
    result = run(bench, pass_from=15)
    check_clean(result)
    assert (result["code"], result["fail"]) == (15, 1)
    assert result["reads"] == [2] * 16


def test_never_pass(bench):
    result = run(bench, pass_from=NEVER)
    check_clean(result)
    assert (result["code"], result["fail"]) == (15, 1)
    assert result["reads"] == [2] * 16
    assert result["cycles"] == 52


@pytest.mark.parametrize("flaky", [0, 5, 9])
def test_one_good_read_is_not_a_pass(bench, flaky):
    result = run(bench, pass_from=flaky, flaky_code=flaky)
    check_clean(result)
    assert result["code"] == flaky + 2
    assert result["fail"] == 0


def test_recal_after_ready(bench):
    result = run(bench, pass_from=5, recal_at=30)
    check_clean(result)
    assert result["ready_fell"] == 30
    assert result["replica_writes"] == 2
    assert (result["code"], result["fail"]) == (6, 0)

    # no synchroniser after recal
    assert result["cycles"] == 4 + 3 * 5


def test_recal_worst_case(bench):
    result = run(bench, pass_from=NEVER, recal_at=60)
    check_clean(result)
    assert result["ready_fell"] == 60
    assert (result["code"], result["fail"]) == (15, 1)
    assert result["cycles"] == 49


def test_recal_during_calibration_restarts(bench):
    result = run(bench, pass_from=5, recal_at=12)
    check_clean(result)
    assert result["replica_writes"] == 2
    assert (result["code"], result["fail"]) == (6, 0)
    assert result["cycles"] == 4 + 3 * 5

    # codes before the restart are read again
    assert result["reads"][:3] == [4, 4, 4]


@pytest.mark.parametrize("recal_at", [12, 60])
def test_held_recal_restarts_once(bench, recal_at):
    # RECAL high for 20 edges restarts at its rise alone, during a calibration or after it
    result = run(bench, pass_from=NEVER, recal_at=recal_at, recal_hold=20)
    check_clean(result)
    assert result["replica_writes"] == 2
    assert (result["code"], result["fail"]) == (15, 1)
    assert result["cycles"] == 49


def test_failed_calibration_clears_on_recal(bench):
    result = run(bench, pass_from=NEVER, recal_at=60, pass_after_recal=3)
    check_clean(result)
    assert (result["code"], result["fail"]) == (4, 0)


def test_reset_mid_calibration(bench):
    result = run(bench, pass_from=5, reset_at=12)
    check_clean(result)
    assert "reset_cleared ready=0 code=0 fail=0" in result["log"]
    assert (result["code"], result["fail"]) == (6, 0)
    assert result["cycles"] == 22


def test_unfinished_run_fails(bench):
    # a run that never reports done must not pass as a result
    with pytest.raises(AssertionError):
        run(bench, pass_from=5, recal_at=500)
