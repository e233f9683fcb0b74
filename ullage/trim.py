BITS = 7


def sar_search(line_is_short):
    """The successive-approximation search of the logic: a short line clears the trial bit."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not line_is_short(trial):
            code = trial
    return code


def best_code(spans, period):
    """The code whose span lies nearest the period; spans maps code to span."""
    if not spans:
        raise ValueError("no spans to choose from")
    return min(sorted(spans), key=lambda code: abs(spans[code] - period))


def nearest_by_bisection(span_of, period):
    """Code nearest the period on a monotonic line: the SAR result and its upper neighbour."""
    spans = {}

    def short(code):
        spans[code] = span_of(code)
        return spans[code] < period

    low = sar_search(short)
    for code in (low, min(low + 1, 2**BITS - 1)):
        if code not in spans:
            spans[code] = span_of(code)
    return best_code({code: spans[code] for code in (low, min(low + 1, 2**BITS - 1))}, period), spans


class TrimError(RuntimeError):
    pass


def rising(values):
    """True when every value lies above the one before it."""
    values = list(values)
    if len(values) < 2:
        raise TrimError("a monotonic check needs two values or more")
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def interior_best(spans, period, lowest, highest):
    """Nearest span to the period within a window of settings, which must not lie on an edge of the
    window unless that edge is the end of the range; a best setting on an inner edge means that the
    window may not hold the best setting of the whole range."""
    best = best_code(spans, period)
    if best == min(spans) and best != lowest or best == max(spans) and best != highest:
        raise TrimError(f"best setting {best} lies on the edge of the window {min(spans)}..{max(spans)}")
    return best


def nearest_code(span_of, period, guesses=(16, 20), limit=12, offset=18.5, slope=None):
    """Code whose span lies nearest the period, on a line that gets shorter as the code rises.

    The span of a starved line is near a + b/(code + offset), so secant steps are taken in
    1/(code + offset) from two guesses, then the walk ends on an adjacent pair of codes that
    brackets the period. Returns the code and every span simulated on the way.
    """
    top = 2**BITS - 1
    spans = {}

    def span(code):
        code = max(0, min(top, code))
        if code not in spans:
            if len(spans) >= limit:
                raise TrimError(f"no bracket of the period within {limit} simulations: {spans}")
            spans[code] = span_of(code)
        return spans[code]

    def inverse(code):
        return 1.0 / (code + offset)

    for code in guesses:
        span(code)
    # one guess and a span step per code expected there: the second code is the one the step
    # predicts, or the neighbour toward the period where that is the guess itself
    if len(guesses) == 1 and slope is not None:
        if slope >= 0:
            raise TrimError("the expected span step per code must be negative")
        guess = guesses[0]
        predicted = int(round(guess + (period - spans[guess]) / slope))
        if predicted == guess:
            predicted = guess + 1 if spans[guess] >= period else guess - 1
        span(predicted)
    elif len(guesses) < 2:
        raise TrimError("a trim search needs two guesses, or one with an expected span step")
    while True:
        long = [code for code in spans if spans[code] >= period]
        short = [code for code in spans if spans[code] < period]
        if long and max(long) == top:
            return top, spans
        if short and min(short) == 0:
            return 0, spans
        if long and short and min(short) - max(long) == 1:
            low, high = max(long), min(short)
            return best_code({low: spans[low], high: spans[high]}, period), spans
        if long and short:
            low, high = max(long), min(short)
        else:
            ordered = sorted(spans, key=lambda code: abs(spans[code] - period))
            low, high = sorted(ordered[:2])
        slope = (spans[high] - spans[low]) / (inverse(high) - inverse(low))
        if slope <= 0:
            raise TrimError(f"span does not fall as the code rises: {spans}")
        reach = inverse(low) + (period - spans[low]) / slope
        target = 1.0 / reach - offset if reach > 0 else float(top)
        nxt = int(round(min(max(target, 0.0), float(top))))
        if long and short:
            nxt = min(max(nxt, low + 1), high - 1)
        if nxt in spans:
            nxt = max(long) + 1 if long else min(short) - 1
        span(nxt)


def step_at(code, spans, period):
    """Span step between the code and its neighbour on the other side of the period."""
    if code not in spans:
        raise TrimError(f"code {code} has no span")
    side = spans[code] >= period
    neighbours = [other for other in (code - 1, code + 1) if other in spans and (spans[other] >= period) != side]
    if not neighbours:
        raise TrimError(f"no neighbour of code {code} across the period: {spans}")
    return abs(spans[code] - spans[neighbours[0]])
