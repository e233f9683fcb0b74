import numpy as np

from .waveform import WaveformError


def crossings(time, values, level, edge):
    """Times at which values cross level on a rising or falling edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values differ in length or hold fewer than two samples")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, edge, after=None):
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        where = "" if after is None else f" after {after:.4g} s"
        raise WaveformError(f"no {edge} through {level:g}{where}")
    return float(found[0])


def delay(time, start, stop, level, start_edge, stop_edge, after=None):
    """Time from an edge of start to the next edge of stop."""
    begin = first_crossing(time, start, level, start_edge, after)
    return first_crossing(time, stop, level, stop_edge, begin) - begin


def tap_edges(time, taps, level, after):
    """The launched edge at every tap: even taps rise, odd taps fall, each after the one before."""
    edges, previous = [], after
    for number, values in enumerate(taps):
        previous = first_crossing(time, values, level, "rise" if number % 2 == 0 else "fall", previous)
        edges.append(previous)
    return np.array(edges)


def dnl(edges):
    """Per-step DNL against the mean step of the span, in steps."""
    steps = np.diff(np.asarray(edges, float))
    if steps.size == 0:
        raise WaveformError("DNL needs two taps or more")
    mean = (edges[-1] - edges[0]) / steps.size
    if mean <= 0:
        raise WaveformError("taps are not in time order")
    return steps / mean - 1.0


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])
