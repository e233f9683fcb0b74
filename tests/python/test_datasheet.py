import pytest

from ullage import datasheet, model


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


KNOWN = {"a": 0.034, "b": 3.48, "c": 0.425, "d": 5.42}


def bench_file(run, bench, where, name, text):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def span_ns(code, fine=0, done=0):
    return 32 * (KNOWN["a"] + KNOWN["b"] / model.current(code, fine, done))


def model_log(spans=None):
    """A model bench log as the bench prints it, for a line that follows the known laws."""
    spans = spans or {}
    lines = [f"fit code {code:3d}: lead 500.00 ps, span {spans.get(code, span_ns(code)) * 1e3:.2f} ps"
             for code, _, _ in model.FIT]
    for code, fine, done in model.HELD_OUT:
        for tap, delay in ((0, 0.5), (32, 0.5 + span_ns(code, fine, done))):
            lines.append(f"code {code:3d} fine {fine} done {done} tap {tap:2d}: model {delay * 1e3:8.2f} ps, "
                         f"transistors {delay * 1e3:8.2f} ps, error +0.000 %")
    lines += [f"{figure} = {KNOWN[name]:.6f}" for name, figure in model.PARAMETERS.items()]
    return "\n".join(lines + ["tap_delay_error_signed_pct = -1.000", "tap_delay_error_pct = 1.000"]) + "\n"


def photon_log(gate_ns=0.6):
    lines = ["no photon, period 1: count 0"]
    for offset in (-200, 0, 200):
        judged = {-200: " (outside)", 200: " (inside)"}.get(offset, "")
        lines.append(f"opening edge, photon {offset} ps: count {int(offset > 0)}{judged}")
    for offset in (200, 0, -200):
        judged = {200: " (outside)", -200: " (inside)"}.get(offset, "")
        lines.append(f"closing edge, photon {offset} ps: count {int(offset < 0)}{judged}")
    return "\n".join(lines + [f"spad_gate_ns = {gate_ns}", "false_counts = 0"]) + "\n"


def test_figures_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_open              =  2.050000e-09\nwidth_ns = 0.6075\ncore_current = -8.1e-04 from= 1e-07\n")
    assert datasheet.figures(log, ["width_ns", "t_open"]) == pytest.approx({"width_ns": 0.6075, "t_open": 2.05e-9})
    assert datasheet.figures(log, ["core_current"])["core_current"] == pytest.approx(-8.1e-4)


def test_missing_or_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(log, ["width_ns"])
    log.write_text("width_ns = 0.6\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(log, ["span_ns"])
    for garbled in ("width_ns = n/a\n", "width_ns = nan\n"):
        log.write_text(garbled)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.figures(log, ["width_ns"])


def test_absent_bench_or_point_is_reported(tmp_path):
    with pytest.raises(datasheet.MissingInput, match="no `model` bench"):
        datasheet.point(tmp_path, "model", "tt")
    bench_file(tmp_path, "dac_range", "tt_iref_scale_1.0", "run.log", "")
    assert datasheet.point(tmp_path, "dac_range", "tt iref_scale=1.0").name == "tt_iref_scale_1.0"
    with pytest.raises(datasheet.MissingInput, match="no run at ff_cold"):
        datasheet.point(tmp_path, "dac_range", "ff_cold iref_scale=1.0")


def test_model_fit_and_transistor_spans(tmp_path):
    folder = bench_file(tmp_path, "model", "tt", "command.log", model_log())
    parameters, spans = datasheet.model_fit(folder)
    assert parameters == pytest.approx(KNOWN)
    assert {setting: kind for setting, (kind, _) in spans.items()} == {
        (4, 0, 0): "fit", (64, 0, 0): "fit", (16, 0, 0): "held out", (43, 1, 1): "held out"}
    for setting, (_, delay) in spans.items():
        assert delay == pytest.approx(span_ns(*setting), abs=1e-5)
        assert datasheet.model_span(parameters, setting[0] + setting[1] / 2 + setting[2] * 3 / 8) == pytest.approx(delay, abs=1e-5)


def test_model_span_follows_the_dac_law():
    assert datasheet.model_span(KNOWN, 0) == pytest.approx(32 * (0.034 + 3.48 / (0.89 * 33)))
    assert datasheet.model_span(KNOWN, 127) < datasheet.model_span(KNOWN, 0)


def test_garbled_or_short_model_log_fails(tmp_path):
    for text in (model_log().replace("b_ns_ua = 3.480000", "b_ns_ua = x"),
                 model_log().replace("span ", "span x", 1),
                 "\n".join(line for line in model_log().splitlines() if "tap 32" not in line),
                 "\n".join(line for line in model_log().splitlines() if not line.startswith("fit code  64"))):
        folder = bench_file(tmp_path, "model", "tt", "command.log", text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.model_fit(folder)


def test_dac_range_ends_by_code(tmp_path):
    folder = bench_file(tmp_path, "dac_range", "tt_iref_scale_1.0", "run.log",
                        "delay_max_code_ns = 1.5040340000e+00\ndelay_min_code_ns = 4.7953800000e+00\n")
    assert datasheet.dac_range_ends(folder) == {(0, 0, 0): pytest.approx(4.79538), (127, 0, 0): pytest.approx(1.504034)}
    for text in ("delay_max_code_ns = 1.5\n", "delay_max_code_ns = 1.5\ndelay_min_code_ns = 4,8\n"):
        (folder / "run.log").write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.dac_range_ends(folder)


def test_photon_times_from_the_opening(tmp_path):
    folder = bench_file(tmp_path, "photon", "tt", "run.log", photon_log(0.6))
    photons, gate_ps = datasheet.photon_sweep(folder)
    assert gate_ps == pytest.approx(600)
    times = {(photon["edge"], photon["time_ps"]): (photon["counted"], photon["judged"]) for photon in photons}
    assert times[("opening", -200)] == (False, "outside")
    assert times[("opening", 200)] == (True, "inside")
    assert times[("closing", 800)] == (False, "outside")
    assert times[("closing", 400)] == (True, "inside")
    assert len(photons) == 6


def test_missing_or_garbled_photon_sweep_fails(tmp_path):
    folder = tmp_path / "spec" / "photon" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.photon_sweep(folder)
    for text in (photon_log().replace("photon 0 ps: count 0", "photon 0 ps: count ?", 1),
                 photon_log().replace("photon 200 ps", "photon 2OO ps", 1),
                 photon_log().replace("spad_gate_ns", "gate"),
                 "\n".join(line for line in photon_log().splitlines() if not line.startswith("closing"))):
        (folder / "run.log").write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.photon_sweep(folder)


def test_cell_sources_from_the_bench_netlist(tmp_path):
    text = ("* The cells of bench gate\n* delay_line, extracted by Magic\n.subckt delay_line a b\n.ends\n"
            "* sg13g2_buf_1\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n* starve_dac\n.subckt starve_dac iref\n.ends\n")
    folder = bench_file(tmp_path, "gate", "tt", "cells.spice", text)
    extracted, schematic = datasheet.cell_sources(folder)
    assert (extracted, schematic) == (["delay_line"], ["starve_dac"])
    assert datasheet.source(extracted, schematic, "gate") == "extracted and schematic"
    assert datasheet.source([], schematic, "photon") == "schematic"
    assert datasheet.source(extracted, [], "line") == "extracted"
    assert datasheet.source(extracted, schematic, "model") == "model"
    assert datasheet.source([], [], "logic") == "logic"
    (folder / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_sources(folder)


def test_reference_conditions_from_the_top_deck(tmp_path):
    with pytest.raises(datasheet.MissingInput):
        datasheet.reference_conditions(tmp_path)
    deck = ".param vdd=1.2\n.param period=3.2n step={period/32}\niref vdd iref {20u*iref_scale}\n"
    bench_file(tmp_path, "top", "tt", "run.sp", deck)
    assert datasheet.reference_conditions(tmp_path) == pytest.approx((20, 3.2))
    bench_file(tmp_path, "top", "tt", "run.sp", deck.replace("{20u*", "{2Ou*"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.reference_conditions(tmp_path)


def test_pins_fold_buses_in_port_order():
    table = datasheet.pin_table()
    assert "| `code[6:0]` | in |" in table and "| `osel[4:0]` | in |" in table
    assert table.index("`ref_clk`") < table.index("`code[6:0]`") < table.index("`vss`")


def test_curve_without_its_bench_is_reported_and_not_left_stale(tmp_path):
    target = tmp_path / "span_vs_code.png"
    target.write_bytes(b"stale")
    made, note = datasheet.drawn(target, datasheet.span_plot, tmp_path)
    assert not made and not target.exists() and "neither a `model` nor a `dac_range` bench" in note


def test_curve_with_part_of_its_benches_says_what_is_missing(tmp_path):
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        bench_file(tmp_path, "dac_range", f"{corner}_iref_scale_1.0", "run.log",
                   "delay_max_code_ns = 1.5\ndelay_min_code_ns = 4.8\n")
    bench_file(tmp_path, "model", "tt", "command.log", model_log())
    target = tmp_path / "span_vs_code.png"
    made, note = datasheet.drawn(target, datasheet.span_plot, tmp_path)
    assert made and target.stat().st_size < 100_000
    assert "has no run at ss_hot" in note and "dac_range" not in note


def test_garbled_bench_point_fails_the_curve(tmp_path):
    bench_file(tmp_path, "gate", "tt", "command.log", "width_ns = 0.6O75\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.drawn(tmp_path / "gate_width.png", datasheet.gate_plot, tmp_path)


def test_table_without_its_bench_is_reported(tmp_path):
    table, note = datasheet.gate_table(tmp_path)
    assert table == "" and "no `gate` bench" in note
    bench_file(tmp_path, "gate", "tt", "command.log",
               "trim_code = 14\nstep_at_code_ps = 69.4\nodd_even_step = -0.0643\nbuffer_rise_ps = 41.2\n"
               "buffer_fall_ps = 38.9\nbuffer_rise_ps_per_ff = 4.10\nbuffer_fall_ps_per_ff = 3.55\nwidth_ns = 0.6075\n")
    table, note = datasheet.gate_table(tmp_path)
    assert "| tt | 14 | 69.4 | -0.064 | 41.2, 38.9 | 4.10, 3.55 | 0.608 |" in table and "no run at ff_cold" in note


def test_span_budget_parts_add_to_the_span_error():
    found = {"replica_error_ps": -4.0, "offset_ps": 1.5, "operation_shift_ps": 6.0, "span_error_ps": 12.0,
             "step_at_code_ps": 88.0}
    part = datasheet.span_budget(found)
    assert part["rest"] == pytest.approx(8.5)
    assert part["half"] == pytest.approx(44.0)
    assert part["replica"] + part["offset"] + part["shift"] + part["rest"] == pytest.approx(part["span"])
    # a part of the other sign changes the rest by twice its size
    flipped = datasheet.span_budget(dict(found, replica_error_ps=4.0))
    assert flipped["rest"] == pytest.approx(0.5)


def test_span_budget_table_needs_every_bench(tmp_path):
    bench_file(tmp_path, "top", "tt", "run.log", "replica_error_ps = -4.0\nspan_error_ps = 12.0\n")
    bench_file(tmp_path, "gate", "tt", "command.log", "operation_shift_ps = +6.0\nstep_at_code_ps = 88.0\n")
    table, note = datasheet.budget_table(tmp_path)
    assert table == "" and "no `detector` bench" in note
    bench_file(tmp_path, "detector", "tt", "run.log", "offset_ps = 1.5\n")
    table, note = datasheet.budget_table(tmp_path)
    assert "| tt | -4.0 | +1.5 | +6.0 | +8.5 | 44.0 | +12.0 |" in table


def top_result(run, worst, other, code=15, fine=1):
    return bench_file(run, "top", "tt", "run.log", f"code_value = {code}\nfine_value = {fine}\n"
                      f"span_error_operation_ps = {worst}\nother_value = {other}\n")


def held_run(run, setting, worst, corner="tt"):
    return bench_file(run, "held", f"{corner}_held_code_{setting >> 1}_held_fine_{setting & 1}", "run.log",
                      f"span_error_held_ps = {worst}\n")


def test_drift_table_from_the_run_that_holds_it(tmp_path):
    main, held, drift = tmp_path / "main", tmp_path / "held", tmp_path / "drift"
    table, note, run, rows = datasheet.drift_table([main, held, drift])
    assert run is None and "make drift" in note
    bench_file(drift, "drift", "tt", "command.log", "span_ps_per_mv = -2.156\nspan_ps_per_k = -3.263\n")
    top_result(main, "-20.0", 32)
    held_run(held, 32, "+30.0")
    table, note, run, rows = datasheet.drift_table([main, held, drift])
    # the other result's 30 ps leaves 20 ps of the limit
    assert run == drift and "| tt | -2.16 | -3.26 | 15, 1: -20.0 | 16, 0: +30.0 | 9.3 | 6.1 |" in table
    assert "by 9.3 mV or the temperature by 6.1 K" in " ".join(datasheet.recalibration(rows))


def test_search_margin_takes_the_worse_result_of_either_sign(tmp_path):
    for searched, other, left in (("+35.0", "-10.0", 35.0), ("-10.0", "+35.0", 35.0), ("-35.0", "+40.0", 40.0),
                                  ("+40.0", "-35.0", 40.0)):
        top_result(tmp_path, searched, 30)
        held_run(tmp_path, 30, other)
        found = datasheet.search_margin([tmp_path], "tt")
        assert found["left"] == pytest.approx(left) and found["margin"] == pytest.approx(50.0 - left)
        assert found["searched"][:2] == (15, 1) and found["other"][:2] == (15, 0)


def test_search_margin_clips_the_interval(tmp_path):
    top_result(tmp_path, "+55.0", 32)
    held_run(tmp_path, 32, "-20.0")
    drift = tmp_path / "drift"
    bench_file(drift, "drift", "tt", "command.log", "span_ps_per_mv = -2.0\nspan_ps_per_k = -1.0\n")
    rows, notes = datasheet.drift_intervals([tmp_path], drift)
    assert rows[0]["margin"] == pytest.approx(-5.0) and rows[0]["supply"] == 0.0 and rows[0]["temp"] == 0.0
    assert "no drift margin at tt" in " ".join(datasheet.recalibration(rows))


def test_held_result_from_the_first_run_that_holds_it(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    held_run(first, 27, "-9.5", corner="ff_cold")
    held_run(second, 32, "-18.7")
    assert datasheet.held_result([first, second], "tt") == (32, -18.7)
    assert datasheet.held_result([first, second], "ff_cold") == (27, -9.5)
    with pytest.raises(datasheet.MissingInput, match="at ss_hot"):
        datasheet.held_result([first, second], "ss_hot")


def test_held_at_another_setting_than_top_names_is_reported(tmp_path):
    top_result(tmp_path, "+15.0", 31)
    held_run(tmp_path, 32, "-18.7")
    with pytest.raises(datasheet.MissingInput, match="holds setting 16, 0, but `top` names 15, 1"):
        datasheet.search_margin([tmp_path], "tt")


def test_two_held_settings_at_one_corner_or_a_garbled_log_fail(tmp_path):
    held_run(tmp_path, 32, "x")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.held_result([tmp_path], "tt")
    held_run(tmp_path, 32, "-18.7")
    held_run(tmp_path, 31, "+15.0")
    with pytest.raises(datasheet.DatasheetError, match="2 held settings at tt"):
        datasheet.held_result([tmp_path], "tt")


def test_dnl_steps_and_dac_currents(tmp_path):
    steps = [0.01 * k - 0.1 for k in range(32)]
    folder = bench_file(tmp_path, "line_dnl", "tt_sample_1", "command.log",
                        "".join(f"step {k:2d} to {k + 1:2d}: {value:+.3f}\n" for k, value in enumerate(steps)))
    assert datasheet.dnl_steps(folder) == pytest.approx(steps)
    (folder / "command.log").write_text("".join(f"step {k:2d} to {k + 1:2d}: +0.100\n" for k in range(31)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dnl_steps(folder)
    (folder / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dnl_steps(folder)

    sweep = "".join(f"code {code:3d} fine {fine}: sink {20 + code + fine / 2:.3f} uA, source 1.000 uA\n"
                    for code in range(128) for fine in (0, 1))
    folder = bench_file(tmp_path, "dac_sweep", "tt", "command.log", sweep)
    points = datasheet.dac_currents(folder)
    assert points[0] == (0, 20) and points[3] == pytest.approx((1.5, 21.5))
    (folder / "command.log").write_text(sweep.replace("sink 25.000", "sink nan", 1))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dac_currents(folder)


def test_calibration_proof_by_point(tmp_path):
    assert "no `cal` bench" in datasheet.proof_table(tmp_path)[1]
    bench_file(tmp_path, "cal", "tt_iref_scale_0.9", "command.log",
               "searched_code = 17\nsearched_fine = 0\nbest_code = 16\nbest_fine = 1\ncode_error_lsb = 0.5\n"
               "currents_monotonic = 1\nsearch_cycles = 44.00\n")
    table, _ = datasheet.proof_table(tmp_path)
    assert "| tt, iref_scale 0.9 | 17, 0 | 16, 1 | 0.5 | yes | 44.00 |" in table
    bench_file(tmp_path, "cal", "tt_iref_scale_1.0", "command.log", "searched_code = 14\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.proof_table(tmp_path)


def test_netlists_by_bench_name_the_absent_benches(tmp_path):
    bench_file(tmp_path, "photon", "tt", "cells.spice", "* The cells of bench photon\n* spad_frontend\n")
    table, note = datasheet.netlist_table(tmp_path)
    assert "| `photon` | 1 | none | `spad_frontend` |" in table
    assert "`model`" in note and "`photon`" not in note


def test_pin_without_a_description_fails(monkeypatch):
    monkeypatch.delitem(datasheet.PINS, "clr")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_table()


def test_verdict_from_the_report(tmp_path):
    assert datasheet.verdict(tmp_path) == "which recorded no verdict"
    (tmp_path / "report.json").write_text('{"version": "1.6c", "verdict": "OPEN"}')
    assert datasheet.verdict(tmp_path) == "which ended with verdict OPEN in signoff 1.6c"
    (tmp_path / "report.json").write_text('{"version": "1.6c", "verd')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdict(tmp_path)
