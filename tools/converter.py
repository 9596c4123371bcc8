#!/usr/bin/env python3
"""Whole-converter runs for the command benches: the trim search through the latch,
conversions at fixed inputs and codes, all in one ngspice session per sample."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = 64
FIRST_BIT = 32
VREFHI = 0.85
VREFLO = 0.35
SPAN_NS = 2.0

# one conversion from a settled operating point: CLK rises at 0.3 ns, CLK_CAL at 2.3 ns,
# and the latch has decided well before the end of the run; the launch comes soon after
# the start, because every nanosecond before it costs the same steps as the ramp
LAUNCH_NS = 0.3
CAL_SKEW_NS = 2.0
RUN_NS = 11.3
DECIDE_NS = 10.8
# a conversion alone ends once DOUT has passed 90% of the supply, about 0.1 ns after its
# 50% point, because the run's time goes in the ramp and the edges at a step of at most
# 10 ps; CONVERT_NS bounds a run whose DOUT never rises (its latest edge, at 0.85 V on
# code 0 at ss_cold, is 7.9 ns after the launch), and such a run has no conversion and fails
CONVERT_NS = 9.8
DOUT_STOP = 0.9

CIRCUIT = """\
.include {root}/ip/core.spice
.include {root}/ip/anstel.spice
.include {stdcells}
.param code=32 cal_level=1 input_level=0.6 supply_step=0 cal_clock_on=1
.csparam half={{(vdd+supply_step)/2}}
vdd vdd 0 {{vdd+supply_step}}
iref vdd iref 10u
rvin vinsrc vin 1k
vvin vinsrc 0 {{input_level}}
rhi hisrc vrefhi 1k
vhi hisrc 0 {vrefhi}
rlo losrc vreflo 1k
vlo losrc 0 {vreflo}
rclk clksrc clk 50
vclk clksrc 0 pulse(0 {{vdd+supply_step}} {launch}n 100p 100p 9.9n 20n)
rclc clcsrc clk_cal 50
vclc clcsrc 0 pulse(0 {{(vdd+supply_step)*cal_clock_on}} {cal_launch}n 100p 100p 9.9n 20n)
rcal calsrc cal 1k
vcal calsrc 0 {{cal_level*(vdd+supply_step)}}
{trim}
x1 vdd 0 iref vin vrefhi vreflo clk clk_cal t0 t1 t2 t3 t4 t5 cal cmp dout anstel
xload q qn dout 0 vdd vdd 0 sg13g2_dfrbp_1
cload dout 0 10f
xcprobe cprobe 0 cap_cmim w=5u l=5u
vcprobe cprobe 0 dc 0 ac 1
"""


def _trim_sources():
    lines = []
    for bit in range(6):
        level = f"floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})"
        lines.append(f"rt{bit} tsrc{bit} t{bit} 1k")
        lines.append(f"vt{bit} tsrc{bit} 0 {{(vdd+supply_step)*({level})}}")
    return "\n".join(lines)


class Session:
    """Builds one ngspice deck of control steps, runs it, and reads the results.

    Every run's plot is destroyed once its figures are out: ngspice keeps all node
    vectors of every transient, and the 134-run session of the codes bench grew to
    1.9 GB without this."""

    def __init__(self, workdir, saves=("v(clk)", "v(dout)"), temperature=None):
        self.workdir = Path(workdir)
        self.temperature = temperature
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.saves = list(saves)
        self.steps = []
        self.runs = []
        self.step_volts = 0.0

    def search(self):
        """Successive approximation through the latch, code 32 first, as the logic does.

        The search state lives in shell variables, because vectors made by let stay in the
        plot of the run before and are not seen after the next transient."""
        half = supply() / 2
        self.steps += ["alterparam cal_level=1", "alterparam supply_step=0", "set code = 0"]
        self.step_volts = 0.0
        bit = FIRST_BIT
        while bit >= 1:
            self.steps += [
                f"let trialvec = $code + {bit}",
                "set trial = \"$&trialvec\"",
                "alterparam code=$trial",
                "reset",
                f"tran 10p {RUN_NS}n",
                "let cmpv=-1",
                f"meas tran cmpv find v(cmp) at={DECIDE_NS}n",
                "if cmpv lt 0",
                "  echo ERROR: no latch decision",
                "  quit 1",
                "end",
                f"echo \"decision_{bit} = $&cmpv\"",
                f"if cmpv gt {half:.4f}",
                "  set code = $trial",
                "end",
                "destroy all",
            ]
            bit //= 2
        self.steps += ["echo \"search_code = $code\"", "alterparam code=$code"]

    def set_code(self, code):
        self.steps.append(f"alterparam code={int(code)}")

    def set_next_code(self):
        """The code next to the one the search found: one up, or one down from 63."""
        self.steps += [
            f"let nextvec = $code + 1 - 2*($code ge {CODES - 1})",
            "set next = \"$&nextvec\"",
            "echo \"next_code = $next\"",
            "alterparam code=$next",
        ]

    def set_cal_clock(self, running):
        """CLK_CAL toggling as in service, or held low."""
        self.steps.append(f"alterparam cal_clock_on={1 if running else 0}")

    def set_supply_step(self, volts):
        self.steps.append(f"alterparam supply_step={volts:.4f}")
        self.step_volts = float(f"{volts:.4f}")

    def convert(self, vin, tag, saves=None):
        """One conversion of the signal cell with CAL low; returns the run's index.

        The run stops at a breakpoint once DOUT has risen, which leaves the waveform up to
        there as a full-length run would have it; 'delete all' clears the breakpoint."""
        name = f"run{len(self.runs):03d}.txt"
        vectors = " ".join(saves or self.saves)
        stop = DOUT_STOP * (supply() + self.step_volts)
        self.steps += [
            "alterparam cal_level=0",
            f"alterparam input_level={vin:.6f}",
            "reset",
            f"stop when v(dout) > {stop:.4f}",
            f"tran 10p {CONVERT_NS}n",
            f"wrdata {self.workdir / name} {vectors}",
            "destroy all",
            "delete all",
        ]
        self.runs.append((tag, vin, self.workdir / name))
        return len(self.runs) - 1

    def deck(self):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if self.temperature is not None:
            # ngspice takes the temperature when it reads the circuit, so a session at
            # another one is a deck of its own
            header, found = re.subn(r"^\.temp\s+\S+\s*$", f".temp {self.temperature:g}",
                                    header, flags=re.M)
            if found != 1:
                raise RuntimeError(f"the corner header has {found} .temp lines, expected one")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        circuit = CIRCUIT.format(
            root=ROOT, stdcells=os.path.expandvars(STDCELLS), vrefhi=VREFHI, vreflo=VREFLO,
            launch=LAUNCH_NS, cal_launch=LAUNCH_NS + CAL_SKEW_NS, trim=_trim_sources())
        control = "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"
                             ] + self.steps)
        return (f"anstel converter runs\n{header}\n{netlist}\n{circuit}\n"
                f".control\n{control}\n.endc\n.end\n")

    def run(self):
        path = self.workdir / "session.sp"
        path.write_text(self.deck())
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.workdir / "session.log").write_text(log)
        if result.returncode != 0 or "ERROR:" in log:
            raise RuntimeError(f"ngspice failed (exit {result.returncode}); see "
                               f"{self.workdir / 'session.log'}")
        for tag, vin, wave in self.runs:
            if not wave.exists():
                raise RuntimeError(f"ngspice wrote no {wave}; see {self.workdir / 'session.log'}")
        return log


def echoed(log, name):
    """A value that the session printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not found:
        raise RuntimeError(f"the session printed no {name}")
    return float(found[-1])


def delay_ns(wave, vdd):
    """CLK 50% rising to DOUT 50% rising, in ns, from one conversion's waveform."""
    data = edges.read_wrdata(wave)
    delays = edges.edge_delays(data["time"], data["v(clk)"], data["v(dout)"], vdd / 2)
    if len(delays) != 1:
        raise RuntimeError(f"{wave}: {len(delays)} conversions, expected one")
    return delays[0] * 1e9


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def figure(name, value):
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")
