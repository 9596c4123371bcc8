#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import converter  # noqa: E402
import edges  # noqa: E402
from inl import best_fit_inl  # noqa: E402
from pick import least_fall_rate  # noqa: E402

POINTS = 17
RAMP = "v(x1.xcore.xds.ramp)"
TRIP = "v(x1.it_s)"
TAIL = "v(x1.xcore.xds.ct)"

# the kit's unit ramp capacitor, measured at the corner; the ramp's parasitics are left
# out, so the ramp current below is low by their share
UNITS = 16


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = converter.supply()
    session = converter.Session(workdir)

    session.set_code(32)
    untrimmed = [session.convert(v, "untrimmed") for v in (converter.VREFLO, converter.VREFHI)]
    session.search()
    inputs = np.linspace(converter.VREFLO, converter.VREFHI, POINTS)
    sweep = [session.convert(v, "sweep") for v in inputs[:-1]]
    sweep.append(session.convert(inputs[-1], "sweep",
                                 saves=["v(clk)", "v(dout)", RAMP, TRIP, TAIL]))
    # with CAL low the latch and the reference cell are idle, so stopping CLK_CAL
    # must not move the 0.85 V delay
    session.set_cal_clock(False)
    held = session.convert(inputs[-1], "clk_cal_held")
    session.set_cal_clock(True)
    # the span one code away from the calibrated one: the search's step where it ended
    session.set_next_code()
    next_code = [session.convert(v, "next_code") for v in (converter.VREFLO, converter.VREFHI)]
    session.steps += [
        "alterparam cal_level=0",
        "reset",
        "op",
        "ac lin 1 1meg 1meg",
        "let unit_f=abs(i(vcprobe))/(2*pi*1e6)*1e15",
        "echo \"unit_cap_ff = $&unit_f\"",
    ]
    log = session.run()

    runs = session.runs
    delays = np.array([converter.delay_ns(runs[i][2], vdd) for i in sweep])
    low, high = (converter.delay_ns(runs[i][2], vdd) for i in untrimmed)
    held_ns = converter.delay_ns(runs[held][2], vdd)
    next_low, next_high = (converter.delay_ns(runs[i][2], vdd) for i in next_code)
    result = best_fit_inl(inputs, delays)

    # least ramp current of the signal cell at 0.85 V, from the ramp's slope
    data = edges.read_wrdata(runs[sweep[-1]][2])
    time, ramp, trip = data["time"], data[RAMP], data[TRIP]
    crossing = edges.crossings(time, ramp - trip, 0.0, "fall")
    if len(crossing) != 1:
        raise RuntimeError(f"the ramp crossed the trip level {len(crossing)} times")
    falling = (time > converter.LAUNCH_NS * 1e-9) & (time < crossing[0]) & (ramp < vdd - 0.02)
    if np.count_nonzero(falling) < 5:
        raise RuntimeError("the ramp at 0.85 V has too few samples between the rail and the trip level")
    slope = least_fall_rate(time[falling], ramp[falling])
    capacitance = UNITS * converter.echoed(log, "unit_cap_ff") * 1e-15
    tail = np.interp(crossing[0], time, data[TAIL])

    converter.figure("code", converter.echoed(log, "search_code"))
    converter.figure("next_code", converter.echoed(log, "next_code"))
    converter.figure("code_step_pct",
                     100 * abs((next_high - next_low) - (delays[-1] - delays[0])) / converter.SPAN_NS)
    converter.figure("inl_pct", result.inl_pct)
    converter.figure("span_ns", delays[-1] - delays[0])
    converter.figure("span_untrimmed_err_pct", 100 * ((high - low) / converter.SPAN_NS - 1))
    converter.figure("offset_ns", delays[0])
    converter.figure("ramp_current_ua", capacitance * slope * 1e6)
    converter.figure("trip_tail_mv", tail * 1e3)
    converter.figure("worst_input_v", inputs[result.worst_index])
    converter.figure("clk_cal_shift_ps", 1e3 * (held_ns - delays[-1]))


if __name__ == "__main__":
    main()
