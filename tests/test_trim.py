import numpy as np
import pytest

from reed_sentry import trim


def lagging(time, rail, threshold, lag_s, supply):
    shifted = np.interp(time - lag_s, time, rail)
    return np.where(shifted > threshold, supply, 0.0)


def pass_waves(threshold, lag_s=3e-6):
    """AVDD33 at the fused runs' pass: 2.99 V, down to 2.81 V and up to 3.0 V at 5 mV/us."""
    run = trim.fused_run(85, 1.2, 0)
    times, levels = zip(*run.sources["avdd"].points)
    time = np.linspace(0, times[-1], 20001)
    rail = np.interp(time, times, levels)
    waves = {"time": time, "v(xf.avdd33)": rail,
             "v(xf.xdut.cmp33)": lagging(time, rail, threshold, lag_s, rail)}
    return waves, run.windows


def test_avdd_threshold_cancels_the_lag():
    for threshold in (2.883, 2.911):
        waves, windows = pass_waves(threshold)
        assert trim.avdd_threshold(waves, windows, "trimmed") == pytest.approx(threshold, abs=3e-4)


def test_a_threshold_outside_the_pass_fails():
    waves, windows = pass_waves(2.80)
    with pytest.raises(ValueError):
        trim.avdd_threshold(waves, windows, "trimmed")


def test_dvdd_thresholds_keep_hysteresis_and_remove_lag():
    run = trim.fused_run(27, 1.2, 27)
    times, levels = zip(*run.sources["dvdd"].points)
    tm_times, tm_levels = zip(*run.sources["tm"].points)
    time = np.linspace(0, run.stop, 40001)
    rail = np.interp(time, times, levels)
    tm = np.interp(time, tm_times, tm_levels)
    shifted = np.interp(time - 2e-6, time, rail)
    good = True
    decision = np.zeros(time.size)
    for index, value in enumerate(shifted):
        good = value > (1.045 if good or tm[index] > 0.6 else 1.058)
        decision[index] = 3.3 if good else 0.0
    waves = {"time": time, "v(xf.avdd33)": np.full(time.size, 3.3), "v(xf.dvdd12)": rail,
             "v(xf.xdut.cmp12)": decision}
    fall, rise = trim.dvdd_thresholds(waves, run.windows)
    assert fall == pytest.approx(1.045, abs=3e-4)
    assert rise == pytest.approx(1.058, abs=3e-4)


def test_code_is_read_msb_first():
    time = np.array([0.0, 1.0])
    waves = {"time": time}
    for bit, level in zip(range(4, -1, -1), (1.2, 0.0, 0.0, 1.2, 1.2)):
        waves[f"v(tc{bit})"] = np.full(2, level)
    assert trim.code_from(waves, [f"v(tc{bit})" for bit in range(4, -1, -1)], 0.5, 0.6) == 0b10011


def test_plan_searches_first_and_ends_at_the_corner_temperature():
    assert [run.temp for run in trim.plan(1.2, 27)] == [27, 0, 85, 27]
    assert [run.temp for run in trim.plan(1.08, 0)] == [27, 85, 0]
    assert [run.temp for run in trim.plan(1.32, 85)] == [27, 0, 85]
    with pytest.raises(ValueError):
        trim.plan(1.2, 125)


def test_search_ends_on_the_eighth_edge_after_tm():
    run = trim.search_run(1.2)
    edges = [time for (time, level), (_, before) in zip(run.sources["tclk"].points[1:],
                                                        run.sources["tclk"].points)
             if level > before]
    after = [edge for edge in edges if edge > trim.TM_SEARCH]
    assert len(after) == 8
    assert after[0] - trim.TM_SEARCH == pytest.approx(0.5e-6 + 10e-9, abs=1e-9)
    assert run.windows["code"] > after[-1]


def test_padded_sources_share_one_netlist():
    table = trim.padded(trim.plan(1.08, 0))
    for name in table[0]:
        counts = {len(points[name]) for points in table}
        assert len(counts) == 1
        for points in table:
            times = [time for time, _ in points[name]]
            assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_deck_fuses_the_code_in_every_later_run(tmp_path):
    deck, runs = trim.write_deck(tmp_path, "header.spice", "cells.spice",
                                 {"vdd": 3.135, "dvdd": 1.08, "temp": 0})
    text = deck.read_text()
    assert text.count("reset") == len(runs) - 1
    assert "alterparam trim4_v0=$fuse4" in text
    assert 'set fuse4 = "$&fuse4"' in text
    assert text.count("tran 0.1u") == len(runs)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.evaluate(tmp_path, trim.plan(1.2, 27), 1.2)


def test_a_code_that_did_not_reach_the_ladder_fails():
    time = np.array([0.0, 1.0])
    waves = {"time": time}
    for bit, level in zip(range(4, -1, -1), (1.2, 1.2, 0.0, 0.0, 0.0)):
        waves[f"v(xf.xdut.code{bit})"] = np.full(2, level)
    trim.check_code(waves, {"untrimmed_fall": 0.5}, {"untrimmed_fall": 0b11000}, 0.6)
    with pytest.raises(ValueError):
        trim.check_code(waves, {"untrimmed_fall": 0.5}, {"untrimmed_fall": 0b10000}, 0.6)


def test_trim_bits_and_tm_never_change_together():
    run = trim.fused_run(27, 1.2, 27)
    changes = []
    for name in ["tm"] + [f"trim{bit}" for bit in range(5)]:
        points = run.sources[name].points
        changes += [round(time, 9) for (time, level), (_, before) in zip(points[1:], points)
                    if level != before and time > 2e-6]
    assert len(changes) == len(set(changes))


def test_hand_run_needs_the_extracted_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    with pytest.raises(SystemExit, match="extracted"):
        trim.hand_setup("tt", 7, tmp_path)
