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


def tap_event(time, tap0, tap, number, level, launch):
    """The launched edge at tap number: the first tap 0 rise after launch, then that tap's own edge."""
    start = first_crossing(time, tap0, level, "rise", launch)
    if number == 0:
        return start
    return first_crossing(time, tap, level, "rise" if number % 2 == 0 else "fall", start)


def opening_errors(openings, step):
    """Error of each opening against its place OPEN steps after the first, in steps."""
    openings = np.asarray(openings, float)
    if openings.ndim != 1 or openings.size < 2 or not np.all(np.isfinite(openings)):
        raise WaveformError("openings must be two finite times or more")
    if not (np.isfinite(step) and step > 0):
        raise WaveformError(f"step must be a positive time, not {step!r}")
    return (openings - openings[0]) / step - np.arange(openings.size)


def opening_dnl(openings, step):
    """Each step between consecutive openings against the nominal step, in steps."""
    errors = opening_errors(openings, step)
    return np.diff(errors)


def quiet(time, values, level, begin, end):
    """True when values do not cross level between begin and end."""
    found = np.concatenate([crossings(time, values, level, "rise"), crossings(time, values, level, "fall")])
    return not np.any((found >= begin) & (found <= end))


def odd_even_difference(edges):
    """Mean of the steps that start at even taps less the mean of those at odd taps, in steps."""
    steps = np.diff(np.asarray(edges, float))
    if steps.size < 2:
        raise WaveformError("an odd and even difference needs three taps or more")
    mean = (edges[-1] - edges[0]) / steps.size
    if mean <= 0:
        raise WaveformError("taps are not in time order")
    return float((steps[0::2].mean() - steps[1::2].mean()) / mean)


def buffer_delays(time, outputs, taps, numbers, level, after):
    """Stage output to tap delay of the launched edge at each tap number: even stage outputs fall and
    their taps rise, odd ones rise and their taps fall."""
    delays = {}
    for number, output, tap in zip(numbers, outputs, taps, strict=True):
        edge, other = ("fall", "rise") if number % 2 == 0 else ("rise", "fall")
        start = first_crossing(time, output, level, edge, after)
        delays[number] = first_crossing(time, tap, level, other, start) - start
    return delays
