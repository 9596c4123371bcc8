#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import converter  # noqa: E402
from pick import largest_change_pct  # noqa: E402

TRIM_C = 27
COLD_C = -20
HOT_C = 85


def span_runs(session):
    return (session.convert(converter.VREFLO, "low"), session.convert(converter.VREFHI, "high"))


def span_ns(session, pair, vdd):
    low, high = (session.runs[index][2] for index in pair)
    return converter.delay_ns(high, vdd) - converter.delay_ns(low, vdd)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = converter.supply()

    # one calibration at 27 C, its code kept at both ends of the range
    trim = converter.Session(workdir / "trim", temperature=TRIM_C)
    trim.search()
    trimmed = span_runs(trim)
    code = int(converter.echoed(trim.run(), "search_code"))
    span_trim = span_ns(trim, trimmed, vdd)

    # at -20 C: the 27 C code, then a calibration of its own
    cold = converter.Session(workdir / "cold", temperature=COLD_C)
    cold.set_code(code)
    cold_trim_code = span_runs(cold)
    cold.search()
    cold_own = span_runs(cold)
    cold_code = int(converter.echoed(cold.run(), "search_code"))

    # at 85 C: the 27 C code and the -20 C code
    hot = converter.Session(workdir / "hot", temperature=HOT_C)
    hot.set_code(code)
    hot_trim_code = span_runs(hot)
    hot.set_code(cold_code)
    hot_cold_code = span_runs(hot)
    hot.run()

    span_cold = span_ns(cold, cold_trim_code, vdd)
    span_hot = span_ns(hot, hot_trim_code, vdd)
    span_cold_own = span_ns(cold, cold_own, vdd)
    span_hot_cold_code = span_ns(hot, hot_cold_code, vdd)

    converter.figure("code", code)
    converter.figure("cold_code", cold_code)
    converter.figure("span_ns", span_trim)
    converter.figure("span_cold_ns", span_cold)
    converter.figure("span_hot_ns", span_hot)
    converter.figure("drift_pct", largest_change_pct(span_trim, [span_cold, span_hot]))
    converter.figure("cold_to_hot_pct", largest_change_pct(span_cold_own, [span_hot_cold_code]))


if __name__ == "__main__":
    main()
