# Rails excursion tests

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import rails

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.95


def write_raw(path, waves, points=None, drop=0):
    """Write waves ({name: values}, time first) as ngspice's binary raw file."""
    names = list(waves)
    count = len(names)
    points = points if points is not None else len(waves[names[0]])
    lines = ["Title: rails test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.endswith("#branch") else "voltage")
        shown = name if index == 0 or kind == "current" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    body = table.tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(body[:len(body) - drop])


def bump(time, at, height):
    """Triangle of the given height (volts, either sign) centred at `at`, 1 ns wide."""
    return height * np.clip(1 - abs(time - at) / 0.5e-9, 0, None)


def case(tmp_path, colrd_high, sdelay_low, colwr_low=0.3):
    time = np.linspace(0, 20e-9, 2001)
    supply = np.full_like(time, VDD)
    waves = {"time": time, "vdd": supply,
             "xrd.sh": VDD + bump(time, 5e-9, colrd_high),
             "xrd.sn": np.where(time > 10e-9, VDD, 0.0),
             "xsd.vr": bump(time, 12e-9, -sdelay_low),
             "xwr.lowl": bump(time, 15e-9, -colwr_low),
             "m.xrd.xmps.msky130": VDD + bump(time, 3e-9, 1.0),
             "vsupply#branch": np.full_like(time, 5.0)}
    write_raw(tmp_path / rails.RAW, waves)
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.rails"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in:\n{output}")


def test_known_excursions(tmp_path):
    print("colrd 120 mV above VDD, delay line 80 mV below VSS")
    waves = rails.read_raw(case(tmp_path, 0.12, 0.08) / rails.RAW)
    found = rails.excursions(waves, "xrd")
    assert set(found) == {"xrd.sh", "xrd.sn"}
    assert found["xrd.sh"][0] == pytest.approx(0.12, abs=1e-3)
    assert found["xrd.sh"][1] == pytest.approx(5e-9, abs=2e-11)
    assert found["xrd.sn"][0] == pytest.approx(0.0, abs=1e-9)
    name, volts, time, below = rails.worst(rails.excursions(waves, "xsd"))
    assert (name, below) == ("xsd.vr", True)
    assert volts == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("colrd_high, sdelay_low, net", [(0.12, 0.25, "xsd.vr"),
                                                         (0.25, 0.12, "xrd.sh")])
def test_worst_in_either_order(tmp_path, colrd_high, sdelay_low, net):
    print(f"colrd {colrd_high} V, delay line {sdelay_low} V: worst is {net}")
    result = run(case(tmp_path, colrd_high, sdelay_low))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "rails_excursion_mv") == pytest.approx(250, abs=1)
    assert f"worst net {net}," in result.stdout
    assert figure(result.stdout, "rails_colrd_mv") == pytest.approx(colrd_high * 1e3, abs=1)


def test_write_column_printed_not_judged(tmp_path):
    print("write column 300 mV below VSS stays out of the judged figure")
    result = run(case(tmp_path, 0.05, 0.04, colwr_low=0.3))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "rails_colwr_mv") == pytest.approx(300, abs=1)
    assert figure(result.stdout, "rails_excursion_mv") == pytest.approx(50, abs=1)


def test_missing_file_fails(tmp_path):
    print("no raw file")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "rails_excursion_mv" not in result.stdout


def test_truncated_file_fails(tmp_path):
    print("raw file cut short")
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / rails.RAW, {"time": time, "vdd": time * 0 + VDD, "xrd.sh": time * 0},
              drop=16)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "rails_excursion_mv" not in result.stdout


def test_missing_supply_or_block_fails(tmp_path):
    print("no vdd, then no delay-line net")
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / rails.RAW, {"time": time, "xrd.sh": time * 0, "xsd.vr": time * 0,
                                     "xwr.lowl": time * 0})
    with pytest.raises(rails.RawError):
        rails.excursions(rails.read_raw(tmp_path / rails.RAW), "xrd")
    write_raw(tmp_path / rails.RAW, {"time": time, "vdd": time * 0 + VDD, "xrd.sh": time * 0})
    result = run(tmp_path)
    assert result.returncode != 0
    assert "rails_excursion_mv" not in result.stdout
