import numpy as np
import pytest

from reed_sentry import measure, post

DVDD = 1.2


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def comparator(time, rail, fall, rise, lag_s, supply):
    """Decision of a comparator with hysteresis and a fixed lag."""
    shifted = np.interp(time - lag_s, time, rail)
    good, out = False, np.zeros(time.size)
    for index, value in enumerate(shifted):
        good = value > (fall if good else rise)
        out[index] = supply[index] if good else 0.0
    return out


def test_highest_where_reads_every_point_in_either_order():
    signal = np.array([0.0, 0.3, 0.05, 0.2])
    assert measure.highest_where(signal, [True, True, False, True]) == 0.3
    assert measure.highest_where(signal[::-1], [True, False, True, True]) == 0.3
    assert measure.highest_where(signal, [True, False, True, True]) == 0.2


def test_highest_where_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.highest_where([0.1, 0.2], [False, False])
    with pytest.raises(ValueError):
        measure.highest_where([0.1, np.nan], [True, True])
    with pytest.raises(ValueError):
        measure.highest_where([0.1, 0.2, 0.3], [True, True])


def lowrail_waves(pulse):
    """AVDD33 at 0 V, DVDD12 ramping in 10 us; RSTn follows DVDD12 by `pulse` in one window."""
    time = np.linspace(0, 60e-6, 6001)
    dvdd = np.interp(time, [0, 10e-6], [0, DVDD])
    rstn = np.where((dvdd > 0.29) & (dvdd < 0.43), pulse * dvdd, 0.0)
    return {"time": time, "v(xf.avdd33)": np.zeros_like(time), "v(xf.dvdd12)": dvdd,
            "v(pd)": np.zeros_like(time), "v(rstn)": rstn, "v(bod33)": dvdd, "v(bod12)": dvdd}


LOWRAIL_RUNS = ("lowrail_1us.txt", "lowrail_100us.txt", "lowrail_1ms_avdd33_off.txt",
                "lowrail_1ms_avdd33_on.txt")


@pytest.mark.parametrize("order", [(0.0, 1.0, 0.5, 0.2), (0.2, 0.5, 0.0, 1.0)])
def test_lowrail_gives_the_highest_rstn_of_the_runs(tmp_path, monkeypatch, capsys, order):
    for name, pulse in zip(LOWRAIL_RUNS, order):
        write(tmp_path / name, lowrail_waves(pulse))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["lowrail"])
    out = capsys.readouterr().out
    result = figures(out)
    assert result["rstn_high_v"] == pytest.approx(0.43, abs=0.002)
    assert result["wrong_states"] > 0


def test_lowrail_without_a_run_fails(tmp_path, monkeypatch):
    write(tmp_path / "lowrail_1us.txt", lowrail_waves(0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.main(["lowrail"])


def thresh_waves(fall33, rise33, fall12, rise12):
    time = np.linspace(0, 158e-6, 31601)
    avdd = np.interp(time, [0, 10e-6, 22e-6, 42e-6, 62e-6, 100e-6, 101e-6, 104e-6, 116e-6, 130e-6, 158e-6],
                     [0, 3.04, 3.04, 2.84, 3.04, 3.04, 2.96, 2.96, 2.84, 2.98, 2.98])
    dvdd = np.interp(time, [0, 1e-6, 63e-6, 64e-6, 69e-6, 82e-6, 95e-6, 131e-6, 144e-6, 157e-6, 158e-6],
                     [0, DVDD, DVDD, 1.11, 1.11, 0.98, 1.11, 1.11, 0.98, 1.11, DVDD])
    tm_high = time > 97e-6
    cmp33 = np.where(tm_high, comparator(time, avdd, fall33, fall33, 3e-6, avdd),
                     comparator(time, avdd, fall33, rise33, 3e-6, avdd))
    cmp12 = np.where(tm_high, comparator(time, dvdd, fall12, fall12, 2e-6, avdd),
                     comparator(time, dvdd, fall12, rise12, 2e-6, avdd))
    return {"time": time, "v(xf.avdd33)": avdd, "v(xf.dvdd12)": dvdd,
            "v(xf.xdut.cmp33)": cmp33, "v(xf.xdut.cmp12)": cmp12}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_thresh_removes_the_lag_from_the_hysteresis(tmp_path, monkeypatch, capsys):
    write(tmp_path / "thresh.txt", thresh_waves(2.905, 2.965, 1.046, 1.056))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["thresh"])
    result = figures(capsys.readouterr().out)
    assert result["hyst33_mv"] == pytest.approx(60.0, abs=0.3)
    assert result["lag33_mv"] == pytest.approx(30.0, abs=0.5)
    assert result["hyst12_mv"] == pytest.approx(10.0, abs=0.3)
    assert result["vth12_rise"] == pytest.approx(1.056, abs=3e-4)


def test_thresh_with_a_comparator_that_never_trips_fails(tmp_path, monkeypatch):
    waves = thresh_waves(2.905, 2.965, 1.046, 1.056)
    waves["v(xf.xdut.cmp33)"] = waves["v(xf.avdd33)"].copy()
    write(tmp_path / "thresh.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((ValueError, SystemExit)):
        post.main(["thresh"])


def iq_waves(active, absent, down):
    time = np.linspace(0, 185e-6, 3701)
    avdd = np.select([time < 75e-6, time < 130e-6], [-active, -absent], -down)
    return {"time": time, "v(rstn)": np.full(time.size, DVDD), "i(vavdd)": avdd,
            "i(vdvdd)": np.where(time < 75e-6, -1e-6, 0.0)}


def sar_cell_waves(current, code4=0.0, tcode4=0.0, sleep=DVDD, rail=0.05):
    # the gate netlist draws more while its supply settles, outside the window
    time = np.linspace(0, 20e-6, 2001)
    return {"time": time, "v(dvdd)": np.full(time.size, DVDD),
            "i(vdsar)": np.where(time < 10e-6, -10 * current, -current),
            "v(sleep)": np.full(time.size, sleep), "v(dvdd_sw)": np.full(time.size, rail),
            "v(code4)": np.full(time.size, code4), "v(code0)": np.zeros(time.size),
            "v(tcode4)": np.full(time.size, tcode4), "v(tcode0)": np.zeros(time.size)}


def write_iq(folder, macro, cells):
    write(folder / "iq.txt", macro)
    write(folder / "sar_cells.txt", cells)


def test_iq_reads_each_window(tmp_path, monkeypatch, capsys):
    write_iq(tmp_path, iq_waves(9e-6, 40e-9, 3e-9), sar_cell_waves(0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    post.main(["iq"])
    result = figures(capsys.readouterr().out)
    assert result["active_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["no_dvdd12_na"] == pytest.approx(40.0, rel=1e-3)
    assert result["pd_na"] == pytest.approx(3.0, rel=1e-3)


def test_iq_adds_the_gate_netlist_to_power_down(tmp_path, monkeypatch, capsys):
    write_iq(tmp_path, iq_waves(9e-6, 40e-9, 3e-9), sar_cell_waves(8.5e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    post.main(["iq"])
    result = figures(capsys.readouterr().out)
    assert result["pd_sar_cells_na"] == pytest.approx(8.5, rel=1e-3)
    assert result["pd_na"] == pytest.approx(11.5, rel=1e-3)
    assert result["active_ua"] == pytest.approx(10.0, rel=1e-3)


def test_iq_without_the_gate_netlist_current_fails(tmp_path, monkeypatch):
    cells = sar_cell_waves(8.5e-9)
    del cells["i(vdsar)"]
    write_iq(tmp_path, iq_waves(9e-6, 40e-9, 3e-9), cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises(SystemExit, match="i\\(vdsar\\)"):
        post.main(["iq"])


def test_iq_without_the_gate_netlist_run_fails(tmp_path, monkeypatch):
    write(tmp_path / "iq.txt", iq_waves(9e-6, 40e-9, 3e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises((SystemExit, FileNotFoundError, ValueError)):
        post.main(["iq"])


@pytest.mark.parametrize("state", [{"tcode4": DVDD}, {"code4": DVDD}, {"sleep": 0.0}, {"rail": DVDD},
                                   {"sleep": 0.0, "rail": DVDD}])
def test_iq_with_the_gate_netlist_out_of_power_down_fails(tmp_path, monkeypatch, state):
    write_iq(tmp_path, iq_waves(9e-6, 40e-9, 3e-9), sar_cell_waves(8.5e-9, **state))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises(SystemExit, match="power-down state"):
        post.main(["iq"])


def test_iq_without_the_rail_vector_fails(tmp_path, monkeypatch):
    cells = sar_cell_waves(8.5e-9)
    del cells["v(dvdd_sw)"]
    write_iq(tmp_path, iq_waves(9e-6, 40e-9, 3e-9), cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises(SystemExit, match="dvdd_sw"):
        post.main(["iq"])


def test_iq_with_reset_held_fails(tmp_path, monkeypatch):
    waves = iq_waves(9e-6, 40e-9, 3e-9)
    waves["v(rstn)"] = np.zeros_like(waves["time"])
    write_iq(tmp_path, waves, sar_cell_waves(8.5e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    with pytest.raises(SystemExit):
        post.main(["iq"])


def start_waves(settle_s, vbg_end):
    time = np.linspace(0, 50e-6, 5001)
    return {"time": time, "v(xf.avdd33)": np.interp(time, [0, 2e-6, 12e-6], [0, 0, 3.3]),
            "v(xf.dvdd12)": np.full(time.size, DVDD), "v(rstn)": np.zeros(time.size),
            "v(xf.xdut.vbg)": np.interp(time, [0, 12e-6, 12e-6 + settle_s], [0, 0, vbg_end])}


@pytest.mark.parametrize("plus, minus", [((6e-6, 1.14), (8e-6, 0.94)), ((8e-6, 0.94), (6e-6, 1.14))])
def test_offset_start_keeps_the_worse_start(tmp_path, monkeypatch, capsys, plus, minus):
    write(tmp_path / "offset_plus.txt", start_waves(*plus))
    write(tmp_path / "offset_minus.txt", start_waves(*minus))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["offset_start"])
    result = figures(capsys.readouterr().out)
    assert result["vbg_settle_us"] == pytest.approx(8.0, rel=0.01)
    assert result["vbg_lowest_v"] == pytest.approx(0.94, abs=1e-4)


def test_offset_start_with_a_bandgap_that_never_starts_fails(tmp_path, monkeypatch):
    write(tmp_path / "offset_plus.txt", start_waves(6e-6, 0.0))
    write(tmp_path / "offset_minus.txt", start_waves(6e-6, 1.1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main(["offset_start"])
