#!/usr/bin/env python3
"""The calibration logic's search at the boundary codes, through d_cosim and the kit
buffers, against an emulated latch decision.

Each boundary code runs from power-up in its own ngspice process. ngspice 45's
Verilator shim keeps the last reported outputs in a static array that outlives
`reset`, and reports only bits that differ from it, so a second run in one session
starts with outputs that the new instance never received (doc/design_notes.rst,
calibration logic)."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build/rtl/anstel_cal_cosim.so"
LOGIC = ROOT / "benches/common/cal_logic.spice"
RUN = ROOT / "benches/cal_logic/cal_logic.sp"

# the search must end at best - 1 (0 for best = 0, 63 for best = 64): both ends,
# both sides of every first-bit decision, and a middle code
TARGETS = [32, 0, 1, 31, 33, 63, 64, 17]
PERIOD = 20e-9
MAX_CAL_CYCLES = 40
VALID_CYCLES = 25
MAX_SKEW_PS = 100
NAMES = ["t_edge", "t_release", "t_done", "t_cal", "t_valid", "code_reset", "cal_reset",
         "code_done", "code_end", "done_end", "valid_end", "cal_end"]


def deck(best):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    logic = LOGIC.read_text().replace("$ROOT", str(ROOT))
    run = RUN.read_text()
    title, body = run.split("\n", 1)
    body = re.sub(r"^\.param best=\d+$", f".param best={best}", body, count=1, flags=re.M)
    if f".param best={best}" not in body:
        raise RuntimeError(f"{RUN} has no '.param best=' line")
    return f"{title}\n{header}\n{netlist}\n{logic}\n{body}"


def simulate(workdir, best):
    path = workdir / f"best_{best}.sp"
    path.write_text(deck(best))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (workdir / f"best_{best}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}; see {workdir}/best_{best}.log")
    # ngspice exits 0 when d_cosim cannot load its library or a run stops; a
    # measure that finds no edge is a wrong search, judged below
    if re.search(r"cannot open shared|failed to load|interrupted|incomplete or empty", log, re.I):
        raise RuntimeError(f"ngspice did not run the logic; see {workdir}/best_{best}.log")
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise RuntimeError(f"best = {best}: the run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def judge(best, v, half):
    """The ways in which one run went wrong, and its printed figures."""
    wrong = [name for name in NAMES[:5] if v[name] < 0]
    if wrong:
        return [f"no edge on {', '.join(wrong)}"], {}
    expected = min(max(best - 1, 0), 63)
    code = round(v["code_done"])
    # whole clock periods counted from the first CLK edge
    cycles = int((v["t_done"] - v["t_edge"]) // PERIOD) - int((v["t_release"] - v["t_edge"]) // PERIOD)
    valid = int((v["t_valid"] - v["t_edge"]) // PERIOD) - int((v["t_done"] - v["t_edge"]) // PERIOD)
    skew = (v["t_cal"] - v["t_done"]) * 1e12
    checks = [
        (code == expected, f"code {code}, expected {expected}"),
        (round(v["code_end"]) == code, f"code moved to {round(v['code_end'])} after DONE"),
        (cycles <= MAX_CAL_CYCLES, f"{cycles} cycles from reset release to DONE"),
        (valid == VALID_CYCLES, f"VALID {valid} cycles after DONE"),
        (round(v["code_reset"]) == 32, f"code {round(v['code_reset'])} in reset"),
        (v["cal_reset"] > half, "CAL low in reset"),
        (abs(skew) <= MAX_SKEW_PS, f"CAL fell {skew:.0f} ps from DONE rising"),
        (v["done_end"] > half and v["valid_end"] > half and v["cal_end"] < half,
         "DONE, VALID or CAL wrong at the end"),
    ]
    shown = {"code": code, "cal_cycles": cycles, "valid_cycles": valid,
             "cal_done_skew_ps": skew}
    return [text for ok, text in checks if not ok], shown


def main():
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing; run make cosim")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    failures = 0
    worst_cycles = 0
    for best in TARGETS:
        problems, shown = judge(best, simulate(workdir, best), half)
        line = ", ".join(f"{k} {v:g}" for k, v in shown.items())
        print(f"best {best}: {line}" + (f"; WRONG: {'; '.join(problems)}" if problems else ""))
        failures += bool(problems)
        worst_cycles = max(worst_cycles, shown.get("cal_cycles", 0))
    print(f"cal_cycles_max = {worst_cycles}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
