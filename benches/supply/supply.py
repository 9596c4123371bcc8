#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import converter  # noqa: E402
from pick import largest_change_pct  # noqa: E402

STEP = 0.05
LOW_SUPPLY = 1.08
HIGH_SUPPLY = 1.32


def steps(vdd):
    """Supply steps toward mid-range: up from the low end, down from the high end, both
    ways between."""
    if vdd - STEP < LOW_SUPPLY - 1e-9:
        return [STEP]
    if vdd + STEP > HIGH_SUPPLY + 1e-9:
        return [-STEP]
    return [STEP, -STEP]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = converter.supply()
    session = converter.Session(workdir)

    session.search()
    points = {}
    for step in [0.0] + steps(vdd):
        session.set_supply_step(step)
        points[step] = (session.convert(converter.VREFLO, "low"),
                        session.convert(converter.VREFHI, "high"))
    session.run()

    runs = session.runs
    spans = {}
    for step, (low, high) in points.items():
        supply = vdd + step
        spans[step] = (converter.delay_ns(runs[high][2], supply)
                       - converter.delay_ns(runs[low][2], supply))
    converter.figure("span_ns", spans[0.0])
    converter.figure("span_shift_pct", largest_change_pct(spans[0.0], [spans[step] for step in steps(vdd)]))


if __name__ == "__main__":
    main()
