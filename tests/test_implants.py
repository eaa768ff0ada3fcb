# Implant enclosure check tests

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = os.path.join(ROOT, "scripts", "implant_check.py")

# every drawn layout that make layout writes
DRAWN = ["t8_cell", "t8_tile", "t8_rtile", "t8_colwr", "t8_colrd", "t8_colslice", "t8_sdelay"]


def check(*paths):
    return subprocess.run([PYTHON_EXE, CHECK, *map(str, paths)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("implant_cases")
    subprocess.run([PYTHON_EXE, os.path.join(ROOT, "tests", "cases", "implant_cases.py"),
                    str(folder)], check=True)
    return folder


def test_drawn_layouts_meet_implant_enclosure():
    done = check(*(os.path.join(ROOT, "build", "layout", name + ".gds") for name in DRAWN))
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("name, rule, places", [
    ("tap_on_edge", "psd.5a", ["(0.500, 0.000)"]),
    ("tap_short", "psd.5a", ["(0.500, 0.050)"]),
    ("ndiff_short", "nsd.5a", ["(0.025, 0.500)"]),
])
def test_finds_short_enclosure(cases, name, rule, places):
    done = check(cases / f"{name}.gds")
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.startswith(f"{name}/{rule}: {len(places)} of ")
    assert done.stdout.rstrip().endswith(" at " + ", ".join(places))


@pytest.mark.parametrize("name", ["tap_enclosed", "butted"])
def test_passes_enclosed_and_butted(cases, name):
    done = check(cases / f"{name}.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"{name}: psd.5a and nsd.5a clean ({cases / name}.gds)\n"


def test_refuses_a_layout_without_diffusion(cases):
    done = check(cases / "no_diffusion.gds")
    assert done.returncode == 2
    assert "no diffusion or tap" in done.stdout


def test_refuses_a_missing_file(tmp_path):
    done = check(tmp_path / "absent.gds")
    assert done.returncode == 2, done.stdout + done.stderr
