import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from edges import crossings, edge_delays, read_wrdata

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).parent.parent / "tools" / "edges.py"
NS = 1e-9


def pulses(t, rises, width=2 * NS, ramp=0.1 * NS, high=1.2):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + ramp, rise + ramp + width, rise + 2 * ramp + width]
        values += [0.0, high, high, 0.0]
    return np.interp(t, times, values)


# ramp crossings

def test_ramp_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, 0.2, 1.0, 1.2])
    assert crossings(t, v, 0.3, "rise") == pytest.approx([1.125 * NS], rel=1e-12)
    assert crossings(t, v, 0.3, "fall").size == 0
    assert crossings(t, v[::-1], 0.3, "fall") == pytest.approx([1.875 * NS], rel=1e-12)
    assert crossings(t, v[::-1], 0.3, "rise").size == 0


def test_bad_edge_name():
    with pytest.raises(ValueError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# generated pulse trains

def test_delay_per_cycle_in_both_orders():
    t = np.arange(0, 20 * NS, 10e-12)
    launch = pulses(t, [1 * NS, 11 * NS])
    early_late = pulses(t, [2.5 * NS, 13.5 * NS])
    late_early = pulses(t, [3.5 * NS, 12.5 * NS])
    assert edge_delays(t, launch, early_late, 0.6) == pytest.approx([1.5 * NS, 2.5 * NS], rel=1e-9)
    assert edge_delays(t, launch, late_early, 0.6) == pytest.approx([2.5 * NS, 1.5 * NS], rel=1e-9)


def test_first_output_edge_is_taken():
    t = np.arange(0, 10 * NS, 10e-12)
    launch = pulses(t, [1 * NS])
    out = pulses(t, [2 * NS, 5.5 * NS], width=1 * NS)
    assert edge_delays(t, launch, out, 0.6) == pytest.approx([1 * NS], rel=1e-9)


def test_missing_output_edge_is_an_error():
    t = np.arange(0, 20 * NS, 10e-12)
    launch = pulses(t, [1 * NS, 11 * NS])
    out = pulses(t, [2.5 * NS])
    with pytest.raises(ValueError, match="no rise edge of the output"):
        edge_delays(t, launch, out, 0.6)


# ngspice wrdata file

def test_wrdata_delays():
    data = read_wrdata(CASES / "pulses.txt")
    assert list(data) == ["time", "v(launch)", "v(out)"]
    assert len(data["time"]) == 115
    t, launch, out = data["time"], data["v(launch)"], data["v(out)"]
    assert edge_delays(t, launch, out, 0.6) == pytest.approx([1.55 * NS] * 2, rel=1e-6)
    assert edge_delays(t, launch, out, 0.6, out_edge="fall") == pytest.approx([3.75 * NS] * 2, rel=1e-6)
    assert edge_delays(t, launch, out, 0.6, "fall", "fall") == pytest.approx([1.65 * NS] * 2, rel=1e-6)


def test_command_line():
    result = subprocess.run(
        [sys.executable, str(TOOL), str(CASES / "pulses.txt"), "launch", "out", "--level", "0.6"],
        capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["1.550000", "1.550000"]


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="no_such.txt"):
        read_wrdata(CASES / "no_such.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty.txt: empty"),
    ("pulses_no_header.txt", "pulses_no_header.txt:1: no header"),
    ("pulses_short_row.txt", "pulses_short_row.txt:12: 2 columns"),
    ("pulses_garbled.txt", r"pulses_garbled.txt:36: v\(out\) is not a number"),
])
def test_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)
