import pytest

from ullage import datasheet


def rows(*numbers):
    return [{"value": str(number), "where": f"p{k}"} for k, number in enumerate(numbers)]


def test_worst_of_a_max_limit_in_both_orders():
    spec = {"max": 0.3}
    for order in (rows(0.1, 0.29), rows(0.29, 0.1)):
        worst, met = datasheet.judge(spec, order)
        assert float(worst["value"]) == 0.29 and met


def test_worst_of_a_band_is_the_value_past_it():
    spec = {"min": -50, "max": 50}
    for order in (rows(-70.9, 51.6, -1.4), rows(51.6, -1.4, -70.9)):
        worst, met = datasheet.judge(spec, order)
        assert float(worst["value"]) == -70.9 and not met


def test_worst_of_a_min_limit():
    worst, met = datasheet.judge({"min": 3.8}, rows(7.5, 4.15))
    assert float(worst["value"]) == 4.15 and met


def test_missing_and_garbled_figures_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ntop,tt,n/a,ps,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_rows_kept_to_their_corners():
    measured = [{"where": "tt", "value": "785"}, {"where": "ff_cold", "value": "953"}]
    assert datasheet.at_corners({"corners": ["tt"]}, measured) == measured[:1]
    assert datasheet.at_corners({}, measured) == measured
