import pytest

from ullage.trim import TrimError, best_code, nearest_code, sar_search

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
