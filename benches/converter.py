#!/usr/bin/env python3
"""Whole converter on transistors with the logic in d_cosim, converting DC inputs after four idle periods."""

import argparse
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
IDLE_PERIODS = 4
SYNC_PERIODS = 2
PERIODS_PER_CONVERSION = 12
VREF = 0.8
VCM = 0.85
FULL_SCALE = 1024

# codes spread over full scale, each input at the centre of its code
CODES = [37, 140, 243, 347, 450, 573, 676, 780, 883, 986]
BITS = [f"code{bit}" for bit in range(9, -1, -1)]
PHASES = ["p1", "p1e", "p2", "p2e"]
FLAGS = ["sampl", "convl", "exchangel"]

TOP = "xdut vinp vinn vrefp vrefn vcm ibias clk samp conv exchange dh dl vdda 0 burcyc"
LOGIC = ("xctrl clk rst_n dh dl samp conv exchange valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0"
         " vddd 0 ctrl_cosim")
LEVELS = [ROOT / "cells/mdac.spice", ROOT / "cells/burcyc.spice", ROOT / "benches/ctrl_cosim.spice"]
WELLS = ROOT / "benches/burcyc_wells.spice"


def input_volts(code):
    """Differential input at the centre of an ideal code."""
    return ((code + 0.5) / 512 - 1) * VREF


def ideal_code(volts, vref=VREF):
    """Ideal offset-binary code, clamped to 0..1023."""
    return min(1023, max(0, math.floor((volts / vref + 1) * 512)))


def opening(conversion):
    """Time of the rising clk that opens P1 of a measured conversion."""
    return CLOCK_DELAY + (IDLE_PERIODS + PERIODS_PER_CONVERSION * conversion) * PERIOD


def release():
    """Reset ends while clk is low, a quarter period before the rise that starts the logic's synchroniser.

    The first P1 opens two rises after that one, at opening(0).
    """
    return opening(0) - (SYNC_PERIODS + 0.25) * PERIOD


def chosen_codes(text):
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes")
    strangers = [code for code in codes if code not in CODES]
    if strangers:
        raise argparse.ArgumentTypeError(f"{strangers} are not among the inputs {CODES}")
    if len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"{text!r} repeats a code")
    return codes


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


def offset_and_gain(ideal, codes):
    """Offset and gain error in LSB from a least-squares line through code error against ideal code.

    The offset is the line's error at mid-scale and the gain error its change over the 1024 codes of full scale.
    """
    ideal = numpy.asarray(ideal, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if ideal.ndim != 1 or ideal.shape != codes.shape:
        raise ValueError(f"{ideal.size} ideal codes against {codes.size} converted codes")
    if not (numpy.all(numpy.isfinite(ideal)) and numpy.all(numpy.isfinite(codes))):
        raise ValueError("a code is not a number")
    if len(set(ideal)) < 2:
        raise ValueError("a line needs two inputs or more")
    slope, intercept = numpy.polyfit(ideal, codes - ideal, 1)
    return float(intercept + slope * FULL_SCALE / 2), float(slope * FULL_SCALE)


def stimulus(codes):
    """PWL points of the differential input, which moves to the next code 6 periods before each opening."""
    inputs = [input_volts(code) for code in codes]
    points = [(0.0, inputs[0])]
    for conversion, volts in enumerate(inputs[1:], start=1):
        change = opening(conversion) - 6 * PERIOD
        points += [(change, points[-1][1]), (change + 20e-9, volts)]
    return inputs, points


def pwl(points, sign, common=VCM):
    return " ".join(f"{time * 1e9:.3f}n {common + sign * volts / 2:.6f}" for time, volts in points)


def clock(vddd, duty):
    """Clock source with 2 ns edges, high for the duty's share of the period between the edges' midpoints."""
    if not 0.3 < duty < 0.7:
        raise ValueError(f"a duty of {duty} is outside the range the bench drives")
    return f"pulse(0 {vddd} {CLOCK_DELAY} 2n 2n {duty * PERIOD - 2e-9:.6g} {PERIOD:.6g})"


def fraction(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")


def stressed_pairs(netlist, levels=LEVELS):
    """Every pair of nodes that meets at a MOSFET of the simulated netlist, with one device that joins them."""
    text = "* simulated netlist\n" + "\n".join(stress.load_netlist(path) for path in [netlist, *levels])
    pairs = {}
    for device in stress.mosfets(stress.parse_netlist(text + f"\n{TOP}\n{LOGIC}\n"), top=["xdut", "xctrl"]):
        for first, second in stress.PAIRS:
            nodes = tuple(sorted((device.nodes[first], device.nodes[second])))
            if nodes[0] != nodes[1]:
                pairs.setdefault(nodes, f"{device.name} {stress.TERMINALS[first]}-{stress.TERMINALS[second]}")
    return pairs


def well_lines(nodes, include=WELLS):
    """The wells' junctions, which must each land on two nodes of the simulated netlist."""
    text = stress.load_netlist(include)
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("xwells_"):
            strangers = [node for node in words[1:3] if node not in nodes]
            if strangers:
                raise ValueError(f"{' and '.join(strangers)} of {words[0]} are not nodes of the simulated netlist")
    return text


def voltage(node):
    """Quoted, so that an expression reads a node such as x1/n whole."""
    return "0" if node == "0" else f'v("{node}")'


def probe(node):
    """save takes a node name bare, and saves nothing when it is quoted."""
    return f"v({node})"


def stress_lines(pairs, start, stop):
    """Largest voltage of each pair over the measured conversions.

    Each pair gets its own vector, because a failed let would leave the last pair in place and measure it again.
    """
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let pair_{index}_v = abs({voltage(first)} - {voltage(second)})")
        lines.append(f"meas tran pair_{index} max pair_{index}_v from={start} to={stop}")
        lines.append(f"unlet pair_{index}_v")
    return "\n".join(lines)


def pair_values(log, count):
    """Pair voltages in index order from the pair_N lines of the log; every pair must be there."""
    values = {}
    for line in log.splitlines():
        name, equal, value = line.partition("=")
        if equal and name.strip().startswith("pair_") and name.strip()[5:].isdigit():
            values[int(name.strip()[5:])] = float(value.split()[0]) if value.split() else float("nan")
    if any(value != value for value in values.values()):
        raise ValueError("a pair voltage has no value")
    if sorted(values) != list(range(count)):
        raise ValueError(f"{count - len(values)} of {count} pair voltages are missing")
    return [values[index] for index in range(count)]


def worst_pair(log, pairs):
    """Largest pair voltage and the device that it was found at."""
    values = pair_values(log, len(pairs))
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], list(pairs.values())[index]


def deck(header, netlist, vdd, vddd, points, count, data, pairs, wells, duty=0.5, common=VCM):
    waves = " ".join(probe(name) for name in ["valid", *BITS, *[f"xdut.{phase}" for phase in PHASES],
                                               *[f"xdut.xdrv.{flag}" for flag in FLAGS]])
    nodes = " ".join(probe(node) for node in sorted({node for pair in pairs for node in pair} - {"0"}))
    stop = opening(count) + PERIOD
    return f"""* burcyc converter at dc inputs
.include {header}
.include {netlist}
{chr(10).join(f".include {path}" for path in LEVELS)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock through 50 ohm, reset released between edges two periods before the first opening
vclk clk_source 0 {clock(vddd, duty)}
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release()} 0 {release() + 2e-9} {vddd})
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
vinp vinp_source 0 pwl({pwl(points, 1, common)})
rinp vinp_source vinp 500
vinn vinn_source 0 pwl({pwl(points, -1, common)})
rinn vinn_source vinn 500

{TOP}
{LOGIC}

.include {ROOT / "benches/code_pins.spice"}

{wells}

* bypass skips a device whose terminals moved less than the tolerance, which saves 13 %
* of the run and moves the residue by 0.07 mV at the first hold (tt)
.options bypass=1

.control
set num_threads=1

* ngspice lowers trtol to 1 whenever an xspice device is present, which doubles the run time
set xtrtol=7
shell ln -sf {ROOT}/build/cosim/burcyc_ctrl_cosim.so ctrl_cosim.so
save {waves} {nodes} v(xdut.op) v(xdut.on) i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 10n {stop}

* the ota's own offset, read in reset, where x sits on the outputs (p2 of the last idle period)
let reset_difference = v(xdut.op) - v(xdut.on)
meas tran reset_mean avg reset_difference from={opening(0) - PERIOD / 2 + 50e-9} to={opening(0) - 30e-9}
echo "reset_offset = $&reset_mean"

meas tran idda avg i(vdda) from={opening(0)} to={opening(count)}
meas tran irefp avg i(vrefp) from={opening(0)} to={opening(count)}
meas tran irefn avg i(vrefn) from={opening(0)} to={opening(count)}
echo "analog_current = $&idda"
echo "refp_current = $&irefp"
echo "refn_current = $&irefn"
wrdata {data} {waves}

* every terminal pair of every device
{stress_lines(pairs, opening(0), opening(count))}
.endc
.end
"""


def columns(path, count):
    """wrdata writes a time and a value column for each vector."""
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise ValueError(f"{path} has {table.shape} values, expected {2 * count} columns")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


MEASURES = ("analog_current", "refp_current", "refn_current", "reset_offset")


def figures(log):
    found = {}
    for line in log.splitlines():
        name, equal, value = line.partition(" = ")
        if equal and name.strip() in MEASURES:
            found[name.strip()] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="converts DC inputs on the whole converter")
    parser.add_argument("--codes", type=chosen_codes, default=CODES, help="inputs to convert, such as 37,573,986")
    parser.add_argument("--duty", type=fraction, default=0.5, help="share of the period that clk is high")
    parser.add_argument("--input-common", type=fraction, default=VCM, help="common mode of vinp and vinn in volts")
    arguments = parser.parse_args(argv)
    codes = arguments.codes
    print(f"* clock duty {arguments.duty:.3f}, input common mode {arguments.input_common:.3f} V")
    print(f"* corner {os.environ.get('SIGNOFF_CORNER') or 'unnamed'}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    library = ROOT / "build/cosim/burcyc_ctrl_cosim.so"
    if not library.is_file():
        sys.exit(f"{library} is missing: run make cosim")

    inputs, points = stimulus(codes)
    pairs = stressed_pairs(os.environ["SIGNOFF_NETLIST"])
    wells = well_lines({node for pair in pairs for node in pair})
    data = folder / "converter.dat"
    (folder / "converter.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                              vdd, vddd, points, len(codes), data, pairs, wells,
                                              arguments.duty, arguments.input_common))
    done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "converter.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.is_file():
        sys.exit(f"ngspice failed with exit code {done.returncode}; see {folder / 'converter.log'}")

    # codes
    names = ["valid", *BITS, *PHASES, *FLAGS]
    time, waves = columns(data, len(names))
    wave = dict(zip(names, waves))
    level = vddd / 2
    ideal = []
    converted = []
    for conversion, volts in enumerate(inputs):
        start = opening(conversion + 1)
        code = read_code(time, [wave[bit] for bit in BITS], wave["valid"], level, start + 30e-9, start + PERIOD - 30e-9)
        print(f"* conversion {conversion}: input {volts * 1e3:+.3f} mV, code {code}, ideal {ideal_code(volts)}")
        print(f"error_lsb = {code - ideal_code(volts)}")
        ideal.append(ideal_code(volts))
        converted.append(code)

    if len(set(ideal)) > 1:
        offset, gain = offset_and_gain(ideal, converted)
        print(f"offset_lsb = {offset:.3f}")
        print(f"gain_error_lsb = {gain:.3f}")
    else:
        print("* one input gives no offset or gain error")

    # power
    measured = figures(done.stdout)
    if set(measured) != set(MEASURES):
        sys.exit(f"the supply or reset measures are missing; see {folder / 'converter.log'}")
    print(f"power_uw = {-measured['analog_current'] * vdd * 1e6:.3f}")
    print(f"reference_current_ua = {-measured['refp_current'] * 1e6:.3f}")
    print(f"ota_reset_offset_mv = {measured['reset_offset'] * 1e3:.3f}")

    # timing and stress
    phases = {name: wave[name] for name in PHASES}
    flags = {name: wave[name] for name in FLAGS}
    print(f"flag_margin_ns = {flag_margin.least_margin(time, phases, flags, vdd / 2) * 1e9:.3f}")

    volts, where = worst_pair(done.stdout, pairs)
    print(f"vmax_pair_v = {volts:.4f}")
    print(f"* worst pair: {where}")
    print(f"vmax_pair_margin_v = {vdd - volts:.4f}")


if __name__ == "__main__":
    main()
