#!/usr/bin/env python3
"""A conversion from a fresh operating point against the fifth of a 50 MHz train at the same
input, outside CI. The linearity and codes benches convert from fresh operating points;
if a pair here differs by more than 0.1% of span (2 ps), they must convert in trains.
Run by signoff sim with signoff/trains.toml (make trains)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import converter  # noqa: E402
import edges  # noqa: E402

PERIOD_NS = 20.0
TRAIN = 5
INPUTS = (0.35, 0.6, 0.85)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = converter.supply()
    session = converter.Session(workdir)
    session.search()
    single = {}
    trains = {}
    for vin in INPUTS:
        single[vin] = session.convert(vin, "single")
        name = f"train{len(session.runs):03d}.txt"
        session.steps += [
            "alterparam cal_level=0",
            f"alterparam input_level={vin:.6f}",
            "reset",
            f"tran 10p {converter.LAUNCH_NS + (TRAIN - 1) * PERIOD_NS + converter.CONVERT_NS}n",
            f"wrdata {workdir / name} v(clk) v(dout)",
            "destroy all",
        ]
        session.runs.append(("train", vin, workdir / name))
        trains[vin] = len(session.runs) - 1
    session.run()

    largest = 0.0
    for vin in INPUTS:
        fresh = converter.delay_ns(session.runs[single[vin]][2], vdd)
        data = edges.read_wrdata(session.runs[trains[vin]][2])
        delays = edges.edge_delays(data["time"], data["v(clk)"], data["v(dout)"], vdd / 2)
        if len(delays) != TRAIN:
            raise RuntimeError(f"train at {vin} V: {len(delays)} conversions, expected {TRAIN}")
        difference_ps = (delays[-1] * 1e9 - fresh) * 1e3
        print(f"{vin} V: fresh {fresh:.5f} ns, train {', '.join(f'{d * 1e9:.5f}' for d in delays)} ns, "
              f"fifth less fresh {difference_ps:.3f} ps")
        largest = max(largest, abs(difference_ps))
    converter.figure("train_difference_ps", largest)


if __name__ == "__main__":
    main()
