#!/usr/bin/env python3
"""Whole converter on transistors with the logic in d_cosim: ten DC inputs after one warm-up conversion.

Run by signoff as a command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD
and SIGNOFF_VDDD. Prints error_lsb for each input, power_uw, and the timing and stress figures.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flag_margin  # noqa: E402
import stress  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.2e6
CLOCK_DELAY = 100e-9
PERIODS_PER_CONVERSION = 12
VREF = 0.8
VCM = 0.85

# codes spread over full scale, each input at the centre of its code
CODES = [37, 140, 243, 347, 450, 573, 676, 780, 883, 986]
BITS = [f"code{bit}" for bit in range(9, -1, -1)]
PHASES = ["p1", "p1e", "p2", "p2e"]
FLAGS = ["sampl", "convl"]


def input_volts(code):
    """Differential input at the centre of an ideal code."""
    return ((code + 0.5) / 512 - 1) * VREF


def ideal_code(volts, vref=VREF):
    """Ideal offset-binary code, clamped to 0..1023."""
    return min(1023, max(0, math.floor((volts / vref + 1) * 512)))


def opening(conversion):
    """Time of the rising clk that opens P1 of a conversion; reset is released 1.5 periods in."""
    return CLOCK_DELAY + (2 + PERIODS_PER_CONVERSION * conversion) * PERIOD


def read_code(time, bits, valid, level, start, stop):
    """Code on the pins while valid is high in [start, stop], by the mean of each bit over that window."""
    window = (time > start) & (time < stop)
    if not window.any():
        raise ValueError(f"no samples between {start:.4g} s and {stop:.4g} s")
    if not (valid[window] > level).all():
        raise ValueError(f"valid is not high over {start:.4g} to {stop:.4g} s")
    code = 0
    for column in bits:
        share = (column[window] > level).mean()
        if 0.05 < share < 0.95:
            raise ValueError(f"a code bit changes between {start:.4g} s and {stop:.4g} s")
        code = 2 * code + int(share > 0.5)
    return code


def stimulus():
    """PWL points of the differential input: conversion 0 warms up at the first code's input."""
    inputs = [input_volts(CODES[0])] + [input_volts(code) for code in CODES]
    points = [(0.0, inputs[0])]
    for conversion, volts in enumerate(inputs[1:], start=1):
        change = opening(conversion) - 6 * PERIOD
        points += [(change, points[-1][1]), (change + 20e-9, volts)]
    return inputs, points


def pwl(points, sign):
    return " ".join(f"{time * 1e9:.3f}n {VCM + sign * volts / 2:.6f}" for time, volts in points)


TOP = "xdut vinp vinn vrefp vrefn vcm ibias clk samp conv dh dl vdda 0 burcyc"


def stressed_pairs():
    """Every pair of nodes that meets at a MOSFET of the macro, with one device that joins them, from the cell files."""
    text = "* burcyc cells\n" + "".join(path.read_text() + "\n" for path in sorted((ROOT / "cells").glob("*.spice")))
    pairs = {}
    for device in stress.mosfets(stress.parse_netlist(text + TOP + "\n"), top="xdut"):
        for first, second in stress.PAIRS:
            nodes = tuple(sorted((device.nodes[first], device.nodes[second])))
            if nodes[0] != nodes[1]:
                pairs.setdefault(nodes, f"{device.name} {stress.TERMINALS[first]}-{stress.TERMINALS[second]}")
    return pairs


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def stress_lines(pairs, start, stop):
    """Largest voltage of each pair over the measured conversions, after the start from a dc operating point."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let pair = abs({voltage(first)} - {voltage(second)})")
        lines.append(f"meas tran pair_{index} max pair from={start} to={stop}")
    return "\n".join(lines)


def worst_pair(log, pairs):
    """Largest pair voltage and its device, from the pair_N lines of the log; every pair must be there."""
    values = {}
    for line in log.splitlines():
        name, equal, value = line.partition("=")
        if equal and name.strip().startswith("pair_"):
            values[int(name.strip()[5:])] = float(value.split()[0]) if value.split() else float("nan")
    if any(value != value for value in values.values()):
        raise ValueError("a pair voltage has no value")
    if sorted(values) != list(range(len(pairs))):
        raise ValueError(f"{len(pairs) - len(values)} of {len(pairs)} pair voltages are missing")
    index = max(values, key=values.get)
    return values[index], list(pairs.values())[index]


def deck(header, netlist, vdd, vddd, points, stop, data, pairs):
    waves = " ".join(f"v({name})" for name in ["valid", *BITS, *[f"xdut.{phase}" for phase in PHASES],
                                                  *[f"xdut.xdrv.{flag}" for flag in FLAGS]])
    nodes = " ".join(sorted({voltage(node) for pair in pairs for node in pair} - {"0"}))
    return f"""* burcyc converter, ten dc inputs
.include {header}
.include {netlist}
.include {ROOT}/cells/mdac.spice
.include {ROOT}/cells/burcyc.spice
.include {ROOT}/benches/ctrl_cosim.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock through 50 ohm, reset released between edges
vclk clk_source 0 pulse(0 {vddd} {CLOCK_DELAY} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {CLOCK_DELAY + 1.5 * PERIOD} 0 {CLOCK_DELAY + 1.5 * PERIOD + 2e-9} {vddd})
rrst rst_source rst_n 50

* references through 50 ohm with 20 pF at each pin
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 50
crefp vrefp 0 20p
vrefn vrefn_source 0 0.45
rrefn vrefn_source vrefn 50
crefn vrefn 0 20p
vcm vcm_source 0 {VCM}
rcm vcm_source vcm 50
ccm vcm 0 20p

* bias current with 10 Mohm in parallel
ibias 0 ibias 1u
ribias ibias 0 10meg

* inputs through 500 ohm
vinp vinp_source 0 pwl({pwl(points, 1)})
rinp vinp_source vinp 500
vinn vinn_source 0 pwl({pwl(points, -1)})
rinn vinn_source vinn 500

{TOP}
xctrl clk rst_n dh dl samp conv valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vddd 0 ctrl_cosim

* code pins
cvalid valid 0 10f
{chr(10).join(f"c{bit} {bit} 0 10f" for bit in BITS)}

.control
set num_threads=1

* ngspice lowers trtol to 1 whenever an xspice device is present, which doubles the run time
set xtrtol=7
shell ln -sf {ROOT}/build/cosim/burcyc_ctrl_cosim.so ctrl_cosim.so
save {waves} {nodes} i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 10n {stop}
meas tran idda avg i(vdda) from={opening(1)} to={opening(len(CODES) + 1)}
meas tran irefp avg i(vrefp) from={opening(1)} to={opening(len(CODES) + 1)}
meas tran irefn avg i(vrefn) from={opening(1)} to={opening(len(CODES) + 1)}
echo "analog_current = $&idda"
echo "refp_current = $&irefp"
echo "refn_current = $&irefn"
wrdata {data} {waves}

* every terminal pair of every device of the macro
{stress_lines(pairs, opening(1), opening(len(CODES) + 1))}
.endc
.end
"""


def columns(path, count):
    """wrdata writes a time and a value column for each vector."""
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise ValueError(f"{path} has {table.shape} values, expected {2 * count} columns")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def figures(log):
    found = {}
    for line in log.splitlines():
        name, equal, value = line.partition(" = ")
        if equal and name.strip() in ("analog_current", "refp_current", "refn_current"):
            found[name.strip()] = float(value)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    library = ROOT / "build/cosim/burcyc_ctrl_cosim.so"
    if not library.is_file():
        sys.exit(f"{library} is missing: run make cosim")

    inputs, points = stimulus()
    pairs = stressed_pairs()
    stop = opening(len(CODES) + 1) + PERIOD
    data = folder / "converter.dat"
    (folder / "converter.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                              vdd, vddd, points, stop, data, pairs))
    done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "converter.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.is_file():
        sys.exit(f"ngspice failed with exit code {done.returncode}; see {folder / 'converter.log'}")

    names = ["valid", *BITS, *PHASES, *FLAGS]
    time, waves = columns(data, len(names))
    wave = dict(zip(names, waves))
    level = vddd / 2
    for conversion, volts in enumerate(inputs):
        start = opening(conversion + 1)
        code = read_code(time, [wave[bit] for bit in BITS], wave["valid"], level, start + 30e-9, start + PERIOD - 30e-9)
        print(f"* conversion {conversion}: input {volts * 1e3:+.3f} mV, code {code}, ideal {ideal_code(volts)}")
        if conversion:
            print(f"error_lsb = {code - ideal_code(volts)}")

    measured = figures(done.stdout)
    if set(measured) != {"analog_current", "refp_current", "refn_current"}:
        sys.exit(f"the supply measures are missing; see {folder / 'converter.log'}")
    print(f"power_uw = {-measured['analog_current'] * vdd * 1e6:.3f}")
    print(f"reference_current_ua = {-measured['refp_current'] * 1e6:.3f}")

    phases = {name: wave[name] for name in PHASES}
    flags = {name: wave[name] for name in FLAGS}
    print(f"flag_margin_ns = {flag_margin.least_margin(time, phases, flags, vdd / 2) * 1e9:.3f}")

    volts, where = worst_pair(done.stdout, pairs)
    print(f"vmax_pair_v = {volts:.4f}")
    print(f"* worst pair: {where}")
    print(f"vmax_pair_margin_v = {vdd - volts:.4f}")


if __name__ == "__main__":
    main()
