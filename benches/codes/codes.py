#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import converter  # noqa: E402
from pick import falling_steps, nearest  # noqa: E402


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = converter.supply()
    session = converter.Session(workdir)

    session.search()
    pairs = []
    for code in range(converter.CODES):
        session.set_code(code)
        pairs.append((session.convert(converter.VREFLO, f"low{code}"),
                      session.convert(converter.VREFHI, f"high{code}")))
    log = session.run()

    runs = session.runs
    spans = np.array([converter.delay_ns(runs[high][2], vdd) - converter.delay_ns(runs[low][2], vdd)
                      for low, high in pairs])
    best = nearest(spans, converter.SPAN_NS)
    largest_fall, flat_steps = falling_steps(spans)
    code = int(converter.echoed(log, "search_code"))

    with open(workdir / "spans.txt", "w") as table:
        table.write("code span_ns\n")
        for index, span in enumerate(spans):
            table.write(f"{index} {span:.6f}\n")

    converter.figure("cal_code", code)
    converter.figure("best_code", best)
    converter.figure("code_error", abs(code - best))
    converter.figure("step_max_pct", 100 * largest_fall / converter.SPAN_NS)
    converter.figure("nonmonotonic_steps", flat_steps)
    converter.figure("range_low", spans[-1] / converter.SPAN_NS)
    converter.figure("range_high", spans[0] / converter.SPAN_NS)


if __name__ == "__main__":
    main()
