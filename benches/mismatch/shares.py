#!/usr/bin/env python3
"""Sources of the cell-to-cell difference that sets the span after calibration.

Calibration times the signal cell at VREFHI against the reference cell at VREFLO launched
one span later, so the calibrated span is off by the reference cell's delay at 0.35 V less
the signal cell's. This run estimates that difference from operating points with both
paths at 0.35 V (CAL high, VREFHI = VREFLO = VIN = 0.35 V, code 32):

    dt = T * (dVsw/Vsw - dI/I) - (Vos_r - Vos_s) / (I/C)

with I each cell's ramp current, Vsw its trip swing (VDD - IT), Vos its trip comparator's
DC offset (the forced ramp level at which it flips, less the trip level: a positive offset
trips the falling ramp early), C the 16 ramp units
and T = C * Vsw / I. The launch gates, the buffers and the comparators' dynamic delay are
left out. Each group runs alone with the kit's mismatch (mm_ok=0 on every other device);
switching devices off changes the draws, so the shares are rms figures over the seeds,
not a split of one seed's figure.

Usage: [JOBS=n] shares.py OUTDIR [SEEDS]; writes OUTDIR/shares.txt. Outside CI; about two
minutes a group on one core, one ngspice run a job."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CELLS = ["bias_mirror", "in_mux", "conditioner", "delay_cell", "trim_dac", "strongarm",
         "out_buffer", "core", "anstel"]
VIN = 0.35
VDD = 1.2
UNIT_FF = 38.4
UNITS = 16

# groups by cell and instance name
GROUPS = {
    "conditioner loop M1-M4": ("conditioner", r"XM[1-4]$"),
    "conditioner input copy XMP/XMK/XMPC/XMKC": ("conditioner", r"XM[PK]C?$"),
    "conditioner R": ("conditioner", r"XR$"),
    "conditioner copy mirror XN1/XN2": ("conditioner", r"X(N[12]|RN[12])$"),
    "conditioner transconductor": ("conditioner", r"X(NB|T[12]|RD|I[12]|NS|RC|PB|PS[12]|PC[12]|NM[12]|RM[12])$"),
    "conditioner rest": ("conditioner", r"X(MX|CD|CC|RCC|CA|ENN|ENP|OFF.*|SU.*)$"),
    "bias mirror": ("bias_mirror", r"X.*"),
    "cell output mirror": ("delay_cell", r"X(MI|MO|KD|SF|K|RF|CF)$"),
    "trim dac": ("trim_dac", r"X.*"),
    "cell ramp": ("delay_cell", r"X(C[0-9]+|PC|SW|SD)$"),
    "cell trip level": ("delay_cell", r"X(RT|CREF[01])$"),
    "cell comparator": ("delay_cell", r"X(CB|CT|CA|CR|BA|BB|CLA|CLB|COP|CMP|CMN|CON)$"),
}

DEVICE = re.compile(r"^(X\S+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", re.I)

STIMULUS = """\
vdd vdd 0 {vdd}
iref vdd iref 10u
vin vin 0 {vin}
vhi vrefhi 0 {vin}
vlo vreflo 0 {vin}
vclk clk 0 0
vclc clk_cal 0 0
vcal cal 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
x1 vdd 0 iref vin vrefhi vreflo clk clk_cal t0 t1 t2 t3 t4 t5 cal cmp dout anstel
vramps x1.xcore.xds.ramp 0 {vdd}
vrampr x1.xcore.xdr.ramp 0 {vdd}
"""

CONTROL = """\
.control
set num_threads=1
op
let is = @n.x1.xcore.xds.xk.nsg13_lv_nmos[ids]
let ir = @n.x1.xcore.xdr.xk.nsg13_lv_nmos[ids]
let vs = v(vdd) - v(x1.it_s)
let vr = v(vdd) - v(x1.it_r)
echo "ramp_s = $&is"
echo "ramp_r = $&ir"
echo "swing_s = $&vs"
echo "swing_r = $&vr"
let los = v(x1.it_s) - 0.1
let his = v(x1.it_s) + 0.1
let lor = v(x1.it_r) - 0.1
let hir = v(x1.it_r) + 0.1
set los = "$&los"
set his = "$&his"
set lor = "$&lor"
set hir = "$&hir"
dc vramps $los $his 0.0002
let os = -1
meas dc os when v(x1.xcore.xds.trip)={half} cross=1
echo "tripped_s = $&os"
dc vrampr $lor $hir 0.0002
let orr = -1
meas dc orr when v(x1.xcore.xdr.trip)={half} cross=1
echo "tripped_r = $&orr"
.endc
.end
"""


def netlist(group):
    """The cells with every device outside the group's mismatch switched off."""
    lines = []
    for cell in CELLS:
        path = ROOT / "ip" / f"{cell}.spice"
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                on = group is not None and GROUPS[group][0] == cell and re.match(
                    GROUPS[group][1], match.group(1), re.I)
                if group is not None and not on:
                    line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines)


def header(seed):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd={VDD}",
    ])


def run(workdir, group, seed):
    tag = "all" if group is None else re.sub(r"\W+", "_", group)
    deck = workdir / f"{tag}_{seed}.sp"
    deck.write_text(f"mismatch shares\n{header(seed)}\n{netlist(group)}\n.include {STDCELLS}\n"
                    f"{STIMULUS.format(vdd=VDD, vin=VIN)}\n{CONTROL.format(half=VDD / 2)}")
    # the kit's spinit loads the psp model from the kit that PDK names
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("SPICE_USERINIT_DIR",
                   os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=workdir, env=env)
    log = result.stdout + result.stderr
    (workdir / f"{tag}_{seed}.log").write_text(log)
    values = {}
    for name in ("ramp_s", "ramp_r", "swing_s", "swing_r", "tripped_s", "tripped_r"):
        found = re.findall(rf"^{name} = (\S+)", log, re.M)
        if result.returncode != 0 or not found:
            raise RuntimeError(f"{deck}: no {name} (exit {result.returncode})")
        values[name] = float(found[-1])
    if values["tripped_s"] < 0 or values["tripped_r"] < 0:
        raise RuntimeError(f"{deck}: a comparator did not trip in its sweep")
    # offset: the forced ramp level at which the comparator flips, above the trip level
    values["offset_s"] = values["tripped_s"] - (VDD - values["swing_s"])
    values["offset_r"] = values["tripped_r"] - (VDD - values["swing_r"])
    capacitance = UNITS * UNIT_FF * 1e-15
    current = values["ramp_s"]
    swing = values["swing_s"]
    ramp_time = capacitance * swing / current
    current_ps = -ramp_time * (values["ramp_r"] / current - 1) * 1e12
    swing_ps = ramp_time * (values["swing_r"] / swing - 1) * 1e12
    offset_ps = -(values["offset_r"] - values["offset_s"]) / (current / capacitance) * 1e12
    return current_ps, swing_ps, offset_ps


def main():
    workdir = Path(sys.argv[1]).resolve()
    seeds = range(1, int(sys.argv[2]) + 1) if len(sys.argv) > 2 else range(1, 11)
    workdir.mkdir(parents=True, exist_ok=True)
    rows = []
    groups = [None] + list(GROUPS)
    jobs = int(os.environ.get("JOBS", "1"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = {(group, seed): pool.submit(run, workdir, group, seed)
                   for group in groups for seed in seeds}
    for group in groups:
        figures = np.array([results[group, seed].result() for seed in seeds])
        total = figures.sum(axis=1)
        name = "all devices" if group is None else group
        rows.append((name, figures, total))
        print(f"{name}: rms {np.sqrt(np.mean(total ** 2)):.1f} ps", flush=True)
    with open(workdir / "shares.txt", "w") as table:
        table.write("# generated by benches/mismatch/shares.py: estimated reference-minus-signal\n"
                    "# delay at 0.35 V in ps, rms over seeds "
                    f"{seeds.start} to {seeds.stop - 1}, tt, 27 C, code 32\n")
        table.write(f"{'group':44s} {'current':>8s} {'swing':>8s} {'offset':>8s} {'total':>8s}\n")
        for name, figures, total in rows:
            rms = np.sqrt(np.mean(figures ** 2, axis=0))
            table.write(f"{name:44s} {rms[0]:8.1f} {rms[1]:8.1f} {rms[2]:8.1f} "
                        f"{np.sqrt(np.mean(total ** 2)):8.1f}\n")
        table.write("\nper seed, all devices (current, swing, offset, total):\n")
        for seed, figure, sum_ in zip(seeds, rows[0][1], rows[0][2]):
            table.write(f"seed {seed}: {figure[0]:.1f} {figure[1]:.1f} {figure[2]:.1f} {sum_:.1f}\n")


if __name__ == "__main__":
    main()
