import pytest

from reed_sentry import datasheet

HEADER = "row,where,value,unit,netlist\n"


def test_values_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "hysteresis,tt,60.5,mV,schematic\nhysteresis,slow_cold,60.83,mV,schematic\n"
                    "trim_step,tt sample 1,9.79,mV,configured\n")
    rows = datasheet.read_values(path)
    assert [entry[1] for entry in rows["hysteresis"]] == [60.5, 60.83]
    assert rows["trim_step"][0][0] == "tt sample 1"


@pytest.mark.parametrize("text", ["", HEADER, "row,where,value\nhysteresis,tt,60.5\n",
                                  HEADER + "hysteresis,tt,sixty,mV,schematic\n"])
def test_values_garbled_or_empty_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_and_greatest_in_either_order(order):
    entries = [("tt sample 1", 2.89, "V", "c"), ("slow_cold sample 4", 2.95, "V", "c"),
               ("tt sample 2", 2.91, "V", "c"), ("fast_hot sample 8", 2.86, "V", "c")][::order]
    figures = datasheet.summary(entries)
    assert figures["least"] == 2.86 and figures["least_at"] == "fast_hot sample 8"
    assert figures["greatest"] == 2.95 and figures["greatest_at"] == "slow_cold sample 4"
    assert figures["typical"] == pytest.approx(2.90)
    assert figures["count"] == 4


def test_summary_without_tt_has_no_typical():
    figures = datasheet.summary([("slow_cold", 1.0, "", "c"), ("fast_hot", 2.0, "", "c")])
    assert figures["typical"] is None


def test_limits_and_status():
    both = {"min": 2.857, "max": 2.943, "unit": "V"}
    assert datasheet.limit_text(both) == "2.857 to 2.943 V"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({"min": 45, "unit": "deg"}) == "at least 45 deg"
    assert datasheet.meets(both, 2.90) and not datasheet.meets(both, 2.95) and not datasheet.meets(both, 2.85)


def test_table_marks_a_miss_and_an_unmeasured_row():
    specs = [{"name": "a", "figure": "thresh.a", "about": "A", "max": 10, "unit": "mV"},
             {"name": "b", "figure": "thresh.b", "about": "B", "min": 0},
             {"name": "c", "figure": "thresh.c", "about": "C", "max": 1, "stretch": True}]
    values = {"a": [("tt", 5.0, "mV", "s"), ("fast_hot", 12.0, "mV", "s")], "c": [("tt", 0.5, "", "s")]}
    lines, missed = datasheet.table(specs, values)
    assert "missed" in lines[2] and "| 12 mV (fast_hot) |" in lines[2] and "| 5 mV (tt) |" in lines[2]
    assert "not measured" in lines[3]
    assert "met (stretch)" in lines[4]
    assert [spec["name"] for spec, _ in missed] == ["a", "b"]


def test_device_area(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\n"
                       "XM1 a b c d sg13_hv_nmos w=2u l=4u ng=1 m=3\n"
                       "XR1 a b VSS rhigh w=2u l=9u m=1 b=0\n"
                       "XC1 a b cap_cmim w=11e-6 l=11e-6 m=1\n"
                       "XM2 a b c c sg13_hv_pmos w=80u l=5u ng=4 m=1\n"
                       "CW a 0 2f\n.ends\n")
    assert datasheet.device_area(netlist) == pytest.approx(24 + 18 + 121 + 400)
