"""Least margin between an edge of a latched switch flag and the nearest clock phase edge."""

import numpy


def crossings(time, wave, level):
    """Times where a waveform crosses the level, by linear interpolation, with +1 for a rise and -1 for a fall."""
    above = wave > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + share * (time[index + 1] - time[index])
    return times, numpy.where(above[index + 1], 1, -1)


def least_margin(time, phases, flags, level):
    """Positive when every flag edge falls while all phases are low, by its distance to the nearest phase edge.

    A flag edge that falls while any phase is high counts as minus its distance to the nearest phase edge.
    """
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not numpy.all(numpy.diff(time) > 0):
        raise ValueError("time must rise strictly")
    if not phases or not flags:
        raise ValueError("need at least one phase and one flag")
    edges = numpy.sort(numpy.concatenate([crossings(time, numpy.asarray(wave, dtype=float), level)[0] for wave in phases.values()]))
    if len(edges) == 0:
        raise ValueError("no phase ever switches")
    high = numpy.zeros(len(time), dtype=bool)
    for wave in phases.values():
        high |= numpy.asarray(wave, dtype=float) > level
    margins = []
    for wave in flags.values():
        for moment in crossings(time, numpy.asarray(wave, dtype=float), level)[0]:
            distance = numpy.min(numpy.abs(edges - moment))
            inside = high[min(numpy.searchsorted(time, moment), len(time) - 1)]
            margins.append(-distance if inside else distance)
    if not margins:
        raise ValueError("no flag ever switches")
    return float(min(margins))
