import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inl import best_fit_inl, read_columns

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).parent.parent / "tools" / "inl.py"


# line plus parabola

def test_parabola_bow():
    # the bow 0.08 (x - 0.5)^2 leaves residuals of +0.01, -0.005, -0.01, -0.005, +0.01 ns
    x = np.linspace(0.0, 1.0, 5)
    y = 1.0 + 2.0 * x + 0.08 * (x - 0.5) ** 2
    result = best_fit_inl(x, y)
    assert result.slope == pytest.approx(2.0, rel=1e-12)
    assert result.intercept == pytest.approx(1.01, rel=1e-12)
    assert result.residuals == pytest.approx([0.01, -0.005, -0.01, -0.005, 0.01], abs=1e-12)
    assert result.span == pytest.approx(2.0, rel=1e-12)
    assert result.inl_pct == pytest.approx(0.5, rel=1e-9)

    falling = best_fit_inl(x, -y)
    assert falling.span == pytest.approx(-2.0, rel=1e-12)
    assert falling.inl_pct == pytest.approx(0.5, rel=1e-9)


# worst point in both orders

@pytest.mark.parametrize("bow, worst, span", [
    ([1.5, 0.0, -2.0, -2.0, 2.5], 4, 8.01),
    ([2.5, -2.0, -2.0, 0.0, 1.5], 0, 7.99),
    ([-1.5, 0.0, 2.0, 2.0, -2.5], 4, 7.99),
    ([-2.5, 2.0, 2.0, 0.0, -1.5], 0, 8.01),
])
def test_worst_point(bow, worst, span):
    # every bow is orthogonal to a line on x = 0..4 and is therefore the exact residual
    x = np.arange(5.0)
    bow = 0.01 * np.array(bow)
    result = best_fit_inl(x, 1.0 + 2.0 * x + bow)
    assert result.worst_index == worst
    assert result.residuals == pytest.approx(bow, abs=1e-12)
    assert result.span == pytest.approx(span, rel=1e-12)
    assert result.inl_pct == pytest.approx(0.025 / span * 100, rel=1e-9)


@pytest.mark.parametrize("x, y, message", [
    ([0.0, 1.0], [0.0, 1.0], "at least 3"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "finite"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 1.0], "span"),
])
def test_bad_arrays(x, y, message):
    with pytest.raises(ValueError, match=message):
        best_fit_inl(x, y)


# two-column files

def test_command_line():
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "inl_bow.txt")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["inl_pct = 0.5", "span = 2"]


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="no_such.txt"):
        read_columns(CASES / "no_such.txt")


def test_garbled_file():
    with pytest.raises(ValueError, match="inl_garbled.txt:6: not a pair of numbers"):
        read_columns(CASES / "inl_garbled.txt")
