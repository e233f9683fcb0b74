import pytest

from ullage import logic_bench, model


def record(error, cycles):
    return {"code_error_lsb": str(error), "cycles": str(cycles)}


def test_search_within_limits_passes():
    assert logic_bench.judge(record(1.0, 100)) == []
    assert logic_bench.judge(record(0.0, 42)) == []


def test_code_error_and_cycles_each_fail():
    assert len(logic_bench.judge(record(1.5, 42))) == 1
    assert len(logic_bench.judge(record(0.5, 101))) == 1
    assert len(logic_bench.judge(record(2.0, 200))) == 2


def test_search_to_the_wrong_end_fails():
    assert logic_bench.judge(record(114.0, 42))


@pytest.mark.parametrize("bad", [{"cycles": "42"}, {"code_error_lsb": "x", "cycles": "42"},
                                 {"code_error_lsb": "nan", "cycles": "42"}])
def test_garbled_record(bad):
    if bad.get("code_error_lsb") == "nan":
        assert logic_bench.judge(bad)
    else:
        with pytest.raises(model.ModelError):
            logic_bench.judge(bad)


def test_fits_read_back(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text("# generated\ncorner,a,b,c,d\ntt,0.03,1.7,0.42,2.7\nff_cold,0.02,1.6,0.29,2.2\n")
    fits = model.read_fits(path)
    assert fits["tt"] == {"a": 0.03, "b": 1.7, "c": 0.42, "d": 2.7}
    assert list(fits) == ["tt", "ff_cold"]


def test_fits_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_fits(tmp_path / "none.csv")
    path = tmp_path / "fits.csv"
    path.write_text("corner,a,b,c,d\ntt,0.03,x,0.42,2.7\n")
    with pytest.raises(model.ModelError):
        model.read_fits(path)
    path.write_text("corner,a,b,c,d\n")
    with pytest.raises(model.ModelError):
        model.read_fits(path)
