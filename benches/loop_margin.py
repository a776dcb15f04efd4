#!/usr/bin/env python3
"""Phase margin of a loop from Middlebrook's voltage and current injections, carried as tones in one transient.

A record is a table with a header line naming time, forward_v, return_v, forward_i
and return_i. The voltage injection sits in series between the return and the
forward node, and the current injection enters the node between them. The time
steps are uniform and the record is one window long, so every tone lies on a whole
bin, and the two injections are told apart by the bins that each one carries.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy

COLUMNS = ("time", "forward_v", "return_v", "forward_i", "return_i")


class LoopError(Exception):
    pass


# records

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise LoopError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise LoopError(f"{path}: lacks the columns {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise LoopError(f"{path}: line {number} holds {len(words)} values where {len(header)} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopError(f"{path}: line {number} holds a value that is not a number") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise LoopError(f"{path}: holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def uniform_time(time, least=64):
    if len(time) < least:
        raise LoopError(f"{len(time)} time points, fewer than {least}")
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-3 * step:
        raise LoopError("time steps are not uniform, so the transient was not linearized")
    return time[-1] - time[0]


# tones

def spectrum(time, window, waves, bins):
    """Complex amplitude of each bin in each wave, fitted together with a quadratic drift.

    The normal equations are solved directly, because the basis is well conditioned
    and a threaded least-squares solver took seconds on a loaded machine.
    """
    phase = 2 * numpy.pi * numpy.outer(time - time[0], bins) / window
    position = (time - time[0]) / window - 0.5
    basis = numpy.hstack([numpy.cos(phase), numpy.sin(phase), numpy.vstack([numpy.ones_like(time), position, position**2]).T])
    solution = numpy.linalg.solve(basis.T @ basis, basis.T @ numpy.column_stack(waves))
    count = len(bins)
    return (solution[:count] - 1j * solution[count:2 * count]).T


def tone_bins(time, window, injected, least=3):
    """Bins that carry an injection, at least a twentieth of its strongest tone."""
    count = len(time) - 1
    amplitude = numpy.abs(numpy.fft.rfft(injected[:count] - numpy.mean(injected[:count])))
    amplitude[0] = 0
    found = numpy.nonzero(amplitude > amplitude.max() / 20)[0]
    if len(found) < least:
        raise LoopError(f"an injection carries {len(found)} tones, fewer than {least}")
    return found


def interpolate(bins, values, at):
    """Complex values at other bins, linear in log frequency on log magnitude and unwrapped phase."""
    logs = numpy.log(bins)
    magnitude = numpy.interp(numpy.log(at), logs, numpy.log(numpy.abs(values)))
    angle = numpy.interp(numpy.log(at), logs, numpy.unwrap(numpy.angle(values)))
    return numpy.exp(magnitude + 1j * angle)


def loop_gain(record):
    """Frequencies in Hz and loop gain from one record."""
    time = record["time"]
    window = uniform_time(time)
    voltage_bins = tone_bins(time, window, record["forward_v"] - record["return_v"])
    current_bins = tone_bins(time, window, record["forward_i"] + record["return_i"])
    if numpy.intersect1d(voltage_bins, current_bins).size:
        raise LoopError("the voltage and the current injection share a bin")
    bins = numpy.union1d(voltage_bins, current_bins)
    fitted = dict(zip(COLUMNS[1:], spectrum(time, window, [record[name] for name in COLUMNS[1:]], bins)))
    if numpy.any(fitted["forward_v"][numpy.isin(bins, voltage_bins)] == 0) or numpy.any(fitted["forward_i"][numpy.isin(bins, current_bins)] == 0):
        raise LoopError("the forward side carries no tone")

    voltage = numpy.isin(bins, voltage_bins)
    current = numpy.isin(bins, current_bins)
    by_voltage = -fitted["return_v"][voltage] / fitted["forward_v"][voltage]
    by_current = fitted["return_i"][current] / fitted["forward_i"][current]

    low = max(voltage_bins.min(), current_bins.min())
    high = min(voltage_bins.max(), current_bins.max())
    shared = bins[(bins >= low) & (bins <= high)]
    tv = interpolate(voltage_bins, by_voltage, shared)
    ti = interpolate(current_bins, by_current, shared)
    return shared / window, (tv * ti - 1) / (tv + ti + 2)


# margin

def margin(frequency, gain, most_lead=45.0):
    """Least phase margin over every unity-gain crossing, with its frequency.

    The phase is unwrapped from the lowest tone, which must lag by less than 180
    degrees and lead by no more than most_lead, so a loop of the wrong sign fails
    rather than reading as a wide margin.
    """
    order = numpy.argsort(frequency)
    frequency, gain = numpy.asarray(frequency)[order], numpy.asarray(gain)[order]
    magnitude = numpy.abs(gain)
    if numpy.any(magnitude == 0):
        raise LoopError("the loop gain is zero at a tone")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if phase[0] > most_lead:
        raise LoopError(f"the loop leads by {phase[0]:.1f} degrees at its lowest tone, so its sign is wrong")
    if magnitude[0] < 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at the lowest tone, {frequency[0]:.4g} Hz, below the crossing")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is {magnitude[-1]:.3g} at the highest tone, {frequency[-1]:.4g} Hz, above the crossing")

    above = magnitude >= 1
    worst = None
    for k in numpy.nonzero(above[:-1] != above[1:])[0]:
        share = numpy.log(magnitude[k]) / (numpy.log(magnitude[k]) - numpy.log(magnitude[k + 1]))
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        found = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or found < worst[0]:
            worst = (found, crossing)
    return worst


# common-mode refresh

def refresh_decay(record, level, lead, least_step):
    """Decay of a common-mode step from one refresh to the next, and the first period's correction.

    The common mode is read lead ahead of each rise of p1 or p2, where a refresh
    starts. Each reading is compared with the one two refreshes before, so a kick
    that one phase alone gives the common mode at every refresh cancels. The decay
    is the square root of the worst ratio of such a change to the one before it
    in the same phase, the mean decay of one refresh over both phases.
    """
    time = record["time"]
    if len(time) < 2 or not numpy.all(numpy.diff(time) > 0):
        raise LoopError("time must rise strictly")
    starts = []
    for name in ("p1", "p2"):
        wave = record[name]
        high = wave > level
        for k in numpy.nonzero(high[1:] & ~high[:-1])[0]:
            starts.append(time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))
    starts = numpy.sort(starts) - lead
    starts = starts[starts >= time[0]]
    if len(starts) < 6:
        raise LoopError(f"{len(starts)} refreshes, fewer than 6")
    common = numpy.interp(starts, time, record["common"])
    changes = common[2:] - common[:-2]
    if abs(changes[0]) < least_step:
        raise LoopError(f"the first period moves the common mode by {abs(changes[0]) * 1e3:.3g} mV, under {least_step * 1e3:.3g} mV")
    return float(numpy.sqrt(numpy.max(numpy.abs(changes[2:] / changes[:-2])))), float(changes[0])


# command line

def parse_pairs(pairs):
    groups = []
    for pair in pairs:
        label, _, files = pair.partition("=")
        if not label or not files:
            raise LoopError(f"'{pair}' is not LABEL=FILE[,FILE...]")
        groups.append((label, files.split(",")))
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="*", metavar="LABEL=FILE[,FILE...]",
                        help="records of one label; the label's margin is the least of its records")
    parser.add_argument("--refresh", metavar="FILE", help="common-mode record of a refresh run (time, common, p1, p2)")
    parser.add_argument("--lead", type=float, default=20e-9, help="time ahead of a refresh where the common mode is read, s")
    parser.add_argument("--least-step", type=float, default=1e-3, help="least correction over the first period of a refresh run, V")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        if not arguments.records and not arguments.refresh:
            raise LoopError("no record given")
        results = []
        for label, files in parse_pairs(arguments.records):
            found = min(margin(*loop_gain(read_table(folder / name, COLUMNS))) for name in files)
            results.append((label, found))
        decay = None
        if arguments.refresh:
            level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
            record = read_table(folder / arguments.refresh, ("time", "common", "p1", "p2"))
            decay = refresh_decay(record, level, arguments.lead, arguments.least_step)
    except LoopError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    for label, (degrees, crossing) in results:
        print(f"pm_{label}_deg = {degrees:.3f}")
        print(f"fc_{label}_mhz = {crossing / 1e6:.3f}")
    for label, (degrees, crossing) in results:
        print(f"pm_deg = {degrees:.3f}")
    if decay:
        print(f"refresh_decay = {decay[0]:.4f}")
        print(f"refresh_step_mv = {decay[1] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
