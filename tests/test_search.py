"""Slack search of the margin and drift benches, on ideal stand-ins"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_margin  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# The search stops once each column's bound is a 64th of the SAE delay (500 ps here), and the
# slack it prints is the last delay that still read right.
TOLERANCE_PS = 500 / 64 + 1


def run(folder, **stand_ins):
    """Figures of the known-answer deck."""
    deck = os.path.join(folder, "search.sp")
    with open(deck, "w") as handle:
        handle.write(gen_margin.search_deck(**stand_ins))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    for name in ("code", "misreads", "slack_a_ps", "slack_b_ps", "slack_ps", "step_ps", "slack_steps"):
        assert name in figures, f"the deck printed no {name}"
    return figures


def test_known_slack(tmp_path):
    print("code 3 held, column A 150 ps and column B 300 ps of slack, 100 ps steps")
    figures = run(str(tmp_path))
    assert figures["code"] == 3
    assert figures["misreads"] == 0
    assert figures["step_ps"] == pytest.approx(100, abs=1)
    assert figures["slack_a_ps"] == pytest.approx(150 - TOLERANCE_PS / 2, abs=TOLERANCE_PS / 2)
    assert figures["slack_b_ps"] == pytest.approx(300 - TOLERANCE_PS / 2, abs=TOLERANCE_PS / 2)
    assert figures["slack_ps"] == figures["slack_a_ps"]
    assert figures["slack_steps"] == pytest.approx(figures["slack_ps"] / 100, rel=0.02)


def test_worst_column_either_way(tmp_path):
    print("column B the slower one: the worst slack follows it")
    figures = run(str(tmp_path), column_a_ps=100, column_b_ps=250)
    assert figures["slack_b_ps"] < figures["slack_a_ps"]
    assert figures["slack_ps"] == figures["slack_b_ps"]


def test_planted_sense_delay(tmp_path):
    print("40 ps more on the delay line's source, which leaves the code, adds 40 ps of slack")
    os.makedirs(tmp_path / "plain")
    os.makedirs(tmp_path / "late")
    plain = run(str(tmp_path / "plain"), sense_offset_ps=0)
    planted = run(str(tmp_path / "late"), sense_offset_ps=40)
    assert planted["code"] == plain["code"]
    for column in ("a", "b"):
        moved = planted[f"slack_{column}_ps"] - plain[f"slack_{column}_ps"]
        assert moved == pytest.approx(40, abs=TOLERANCE_PS)
