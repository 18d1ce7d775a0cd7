import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"


def table():
    rows = plots.read_rows(CASES / "plots_config.toml")
    values = plots.read_values(CASES / "plots_values.csv")
    pending = plots.read_pending(CASES / "plots_pending")
    return {line[0]: line for line in plots.table_rows(rows, values, pending)}


# counts from the resolution reads

def test_count_is_the_window_over_one_period():
    points = plots.read_counts(CASES / "plots_resolution.log")
    assert [t for t, _ in points] == [-40, 0, 60, 125]
    assert [c for _, c in points] == pytest.approx([204.8, 327.68, 409.6, 512.0])


@pytest.mark.parametrize("name", ["plots_resolution_garbled.log", "plots_resolution_short.log",
                                  "plots_resolution_falling.log", "empty.txt", "missing.log"])
def test_bad_resolution_log_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_counts(CASES / name)


# local slope of the sweep

def test_local_slope_against_average():
    steps, value = plots.read_bend(CASES / "plots_sweep.dat")
    assert [t for t, _ in steps] == pytest.approx([1.25, 83.75])
    assert [r for _, r in steps] == pytest.approx([-1 / 3, 1 / 3])
    assert value == pytest.approx(1 / 3)


def test_straight_sweep_has_no_bend():
    steps, value = plots.read_bend(CASES / "line.txt")
    assert value == pytest.approx(0, abs=1e-6)
    assert all(r == pytest.approx(0, abs=1e-6) for _, r in steps)


@pytest.mark.parametrize("name", ["short.txt", "garbled.txt", "empty.txt", "missing.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_bend(CASES / name)


# wake-up samples

def test_wakeup_settles_where_it_last_enters_the_band():
    points = plots.read_wakeup(CASES / "plots_wakeup.txt")
    assert len(points) == 10
    assert points[0] == (-1.0, 0.0)
    assert plots.settle_time(points) == pytest.approx(5 + 2 / 3)


@pytest.mark.parametrize("points, expected", [
    ([(0, 0.0), (1, 0.98), (2, 1.0)], 1.5),
    ([(0, 0.0), (1, 1.03), (2, 1.0)], 1 + 2 / 3),
])
def test_settle_from_either_side(points, expected):
    assert plots.settle_time(points) == pytest.approx(expected)


def test_wakeup_inside_the_band_from_the_start_fails():
    with pytest.raises(plots.PlotError, match="enable edge"):
        plots.settle_time([(0, 1.0), (1, 1.0)])


def test_unsettled_wakeup_fails():
    with pytest.raises(plots.PlotError, match="plots_wakeup_unsettled.txt: .* at the last sample"):
        plots.read_wakeup(CASES / "plots_wakeup_unsettled.txt")


@pytest.mark.parametrize("name", ["plots_wakeup_garbled.txt", "plots_wakeup_headless.txt", "empty.txt",
                                  "missing.txt"])
def test_bad_wakeup_samples_fail(name):
    with pytest.raises(plots.PlotError):
        plots.read_wakeup(CASES / name)


# model error after trim

def test_model_error_is_reading_less_temperature():
    points = plots.read_model(CASES / "plots_model.log")
    assert [t for t, _ in points] == [-40 + 5 * step for step in range(34)]
    assert points[0][1] == pytest.approx(-0.8)
    assert points[13][1] == pytest.approx(-0.15)
    assert points[-1][1] == pytest.approx(0.85)


@pytest.mark.parametrize("name, message", [
    ("plots_model_garbled.log", "cannot read"),
    ("plots_model_short.log", "33 model reads"),
    ("plots_model_gap.log", "5 C steps"),
    ("empty.txt", "0 model reads"),
    ("missing.log", "missing.log"),
])
def test_bad_model_log_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_model(CASES / name)


# electrical table

@pytest.mark.parametrize("row, first, second, expected", [
    ({"max": 2.5}, 1.0, 2.0, 2.0),
    ({"max": 2.5}, 2.0, 1.0, 2.0),
    ({"min": 1}, 13.2, 10.4, 10.4),
    ({"min": 1}, 10.4, 13.2, 10.4),
])
def test_worst_in_either_order(row, first, second, expected):
    values = [(first, "tt", "tt", "configured"), (second, "tt", "tt", "configured")]
    assert plots.worst(row, values)[0] == expected


def test_rows_take_the_worst_at_each_corner():
    lines = table()
    assert lines["error"][2:5] == ["0.5 C", "2 C (worst of 2)", "0.7 C"]
    assert lines["rise"][2:5] == ["10.4 counts (worst of 2)", "", "10.4 counts (worst of 2)"]
    assert lines["spread"][2] == "0.0142"
    assert lines["spread"][5] == "extracted layout"


def test_status_of_each_kind_of_row():
    lines = table()
    assert lines["error"][-1] == "met"
    assert lines["error_stretch"][-1] == "missed (stretch, gates nothing)"
    assert lines["model_error"][-2:] == ["model", "not built"]
    assert lines["wakeup"][-1] == "not met, 28.1 us in the open items list"
    assert lines["settle"][-1] == "not met, an open item"
    assert lines["shift"][-1] == "not measured"


@pytest.mark.parametrize("reason, unit, expected", [
    ("no figure; 11.33 uA for the front end alone, without the controller", "uA", "11.33 uA for the front end alone"),
    ("24.0 uA (for the whole circuit)", "uA", "24.0 uA"),
    ("28.1 us at ss_cold against 10 us", "us", "28.1 us"),
])
def test_pending_figure_keeps_what_it_covers(reason, unit, expected):
    assert plots.pending_figure(reason, unit) == expected


def test_spread_row_names_its_current():
    row = {"name": "untrimmed_spread", "statistic": "sigma/mean", "samples": 30, "max": 0.02}
    assert plots.limit_text(row) == "≤ 0.02 (sigma/mean of the core's I_PTAT at 27 C, 30 samples)"


def test_note_marks_its_corner_and_stands_under_the_table():
    rows = [{"name": "trim_error", "figure": "trim.error_max_degc", "max": 2.5, "unit": "C"}]
    values = {"trim_error": [(0.5, "tt", "tt", "layout"), (0.9, "ff_hot", "ff_hot", "layout")]}
    line = plots.table_rows(rows, values, {})[0]
    assert line[2:5] == ["0.5 C", "", "0.9 C [#note1]_"]
    text = plots.electrical_rst(rows, values, {}, "a test run")
    assert text.count(".. [#note1] At ff_hot") == 1


def test_pending_rows_of_other_configurations_are_ignored():
    pending = plots.read_pending(CASES / "plots_pending")
    assert sorted(pending) == ["model_error", "settle", "wakeup"]


def test_generated_table_says_so_and_names_the_run():
    rows = plots.read_rows(CASES / "plots_config.toml")
    text = plots.electrical_rst(rows, plots.read_values(CASES / "plots_values.csv"),
                                plots.read_pending(CASES / "plots_pending"), "a test run")
    assert text.startswith(".. Generated by scripts/plots.py")
    assert "a test run" in text.splitlines()[2]


def test_rows_of_another_configuration_fail():
    rows = plots.read_rows(CASES / "plots_limits.toml")
    with pytest.raises(plots.PlotError, match="spread"):
        plots.table_rows(rows, plots.read_values(CASES / "plots_values.csv"), {})


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "plots_pending", "missing.csv"])
def test_bad_values_table_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / name)


def test_command_fails_on_an_incomplete_run(tmp_path):
    (tmp_path / "spec" / "resolution" / "tt").mkdir(parents=True)
    sys.argv = ["plots.py", str(tmp_path), "--out", str(tmp_path / "out")]
    with pytest.raises(SystemExit) as stop:
        plots.main()
    assert "plots:" in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def make_run(folder, model_logs=None):
    spec = folder / "spec"
    files = {"values.csv": "plots_values.csv", "wakeup/ss_cold/wakeup.txt": "plots_wakeup.txt"}
    for corner in plots.CORNERS:
        files[f"resolution/{corner}/command.log"] = "plots_resolution.log"
        files[f"sweep/{corner}/sweep.txt"] = "plots_sweep.dat"
        files[f"model/{corner}/command.log"] = (model_logs or {}).get(corner, "plots_model.log")
    for name, case in files.items():
        (spec / name).parent.mkdir(parents=True, exist_ok=True)
        (spec / name).write_bytes((CASES / case).read_bytes())


def command(monkeypatch, folder):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(folder), "--run-name", "a test run", "--out", str(folder / "out"),
                                      "--config", str(CASES / "plots_config.toml"),
                                      "--pending", str(CASES / "plots_pending")])
    plots.main()


def test_command_writes_every_plot(tmp_path, monkeypatch):
    make_run(tmp_path)
    command(monkeypatch, tmp_path)
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == ["count.png", "electrical.rst", "model_error.png", "nonlinearity.png", "wakeup.png"]


def test_command_stops_on_one_bad_model_log(tmp_path, monkeypatch):
    make_run(tmp_path, {"ff_hot": "plots_model_short.log"})
    with pytest.raises(SystemExit) as stop:
        command(monkeypatch, tmp_path)
    assert "model/ff_hot/command.log" in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_command_stops_on_an_unsettled_wakeup(tmp_path, monkeypatch):
    make_run(tmp_path)
    (tmp_path / "spec/wakeup/ss_cold/wakeup.txt").write_bytes((CASES / "plots_wakeup_unsettled.txt").read_bytes())
    with pytest.raises(SystemExit) as stop:
        command(monkeypatch, tmp_path)
    assert "wakeup/ss_cold/wakeup.txt" in str(stop.value.code)
    assert not (tmp_path / "out").exists()
