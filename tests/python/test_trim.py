import pytest

from ullage.trim import TrimError, best_code, interior_best, nearest_code, rising, sar_search, step_at

PERIOD = 3.2


def line(code):
    return 0.9 + 240.0 / (36 + code)


def test_sar_keeps_largest_code_not_short():
    code = sar_search(lambda trial: line(trial) < PERIOD)
    assert line(code) >= PERIOD > line(code + 1)


def test_sar_clears_bit_on_short_line():
    assert sar_search(lambda trial: True) == 0
    assert sar_search(lambda trial: False) == 127


def test_best_code_nearest_in_both_orders():
    assert best_code({10: 3.25, 11: 3.19}, PERIOD) == 11
    assert best_code({11: 3.19, 10: 3.25}, PERIOD) == 11
    assert best_code({10: 3.21, 11: 3.15}, PERIOD) == 10
    assert best_code({11: 3.15, 10: 3.21}, PERIOD) == 10


def test_nearest_code_matches_exhaustive():
    exhaustive = best_code({code: line(code) for code in range(128)}, PERIOD)
    code, spans = nearest_code(line, PERIOD)
    assert code == exhaustive
    assert len(spans) <= 8


@pytest.mark.parametrize("offset", [-5.0, 2.5])
def test_nearest_code_at_range_ends(offset):
    code, _ = nearest_code(lambda code: line(code) + offset, PERIOD)
    assert code == (0 if offset < 0 else 127)


def test_rising_span_is_refused():
    with pytest.raises(TrimError):
        nearest_code(lambda code: 1.0 + code * 0.05, PERIOD)


def test_rising_catches_a_step_back_anywhere():
    assert rising([1.0, 2.0, 3.0])
    assert not rising([1.0, 3.0, 2.0])
    assert not rising([2.0, 1.0, 3.0])
    assert not rising([1.0, 1.0, 3.0])


def test_rising_needs_two_values():
    with pytest.raises(TrimError):
        rising([1.0])


def test_interior_best_in_both_orders():
    spans = {value: line(value / 2) for value in range(132, 141)}
    best = interior_best(spans, PERIOD, 0, 255)
    assert best == best_code({value: line(value / 2) for value in range(256)}, PERIOD)
    assert interior_best(dict(reversed(list(spans.items()))), PERIOD, 0, 255) == best
    assert 132 < best < 140


def test_interior_best_refuses_an_inner_edge():
    spans = {value: line(value / 2) for value in range(128, 137)}
    with pytest.raises(TrimError):
        interior_best(spans, PERIOD, 0, 255)
    with pytest.raises(TrimError):
        interior_best({value: span - 0.2 for value, span in spans.items()}, PERIOD, 0, 255)


def test_interior_best_takes_the_range_end():
    spans = {value: line(value / 2) - 5.0 for value in range(0, 5)}
    assert interior_best(spans, PERIOD, 0, 255) == 0


def test_step_at_takes_the_neighbour_across_the_period():
    spans = {10: 3.30, 11: 3.25, 12: 3.15, 13: 3.10}
    assert step_at(11, spans, PERIOD) == pytest.approx(0.10)
    assert step_at(12, spans, PERIOD) == pytest.approx(0.10)
    with pytest.raises(TrimError):
        step_at(10, spans, PERIOD)
    with pytest.raises(TrimError):
        step_at(14, spans, PERIOD)


def test_one_guess_with_a_step_matches_exhaustive():
    spans = {code: line(code) for code in range(128)}
    best = best_code(spans, PERIOD)
    for guess in (best - 5, best, best + 3):
        code, tried = nearest_code(line, PERIOD, (guess,), slope=line(best + 1) - line(best))
        assert code == best
        assert len(tried) <= 4


def test_one_guess_needs_a_falling_step():
    with pytest.raises(TrimError):
        nearest_code(line, PERIOD, (20,), slope=5e-12)
    with pytest.raises(TrimError):
        nearest_code(line, PERIOD, (20,))
