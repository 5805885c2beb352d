import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_startup", ROOT / "bench" / "plot_startup.py")
plot_startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_startup)

RUN = Path(__file__).parent / "cases" / "startup"


def run_folder(tmp_path, transistors, model="copy"):
    (tmp_path / plot_startup.TRANSISTORS).write_text(transistors)
    if model == "copy":
        model = (RUN / plot_startup.MODEL).read_text()
    if model is not None:
        (tmp_path / plot_startup.MODEL).write_text(model)
    return tmp_path


def test_known_columns():
    (time, current), (model_time, model_current) = plot_startup.load_run(RUN)
    assert time[[0, 2, -1]] == pytest.approx([0.0208, 13.0, 300.0])
    assert current[[0, 2, -1]] == pytest.approx([0.01, 22.0, 1310.0])
    assert model_time[[2, 3, -1]] == pytest.approx([13.0, 13.0, 435.0])
    assert model_current[[0, 2, -1]] == pytest.approx([0.0, 24.0, 1300.0])


def test_plot_written(tmp_path):
    out = tmp_path / "startup.png"
    assert plot_startup.main(["plot_startup.py", str(RUN), str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


def test_missing_model_file(tmp_path, capsys):
    folder = run_folder(tmp_path, "0 1\n1 2\n", model=None)
    assert plot_startup.main(["plot_startup.py", str(folder), str(tmp_path / "out.png")]) == 1
    assert f"{plot_startup.MODEL}: missing" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_missing_folder(tmp_path):
    with pytest.raises(plot_startup.PlotError, match="no such run folder"):
        plot_startup.load_run(tmp_path / "absent")


def test_garbled_file(tmp_path):
    folder = run_folder(tmp_path, "# header\n0 1\n1 n/a\n")
    with pytest.raises(plot_startup.PlotError, match="not a numeric table"):
        plot_startup.load_run(folder)


def test_three_columns(tmp_path):
    folder = run_folder(tmp_path, "0 1 2\n1 2 3\n")
    with pytest.raises(plot_startup.PlotError, match="expected two columns"):
        plot_startup.load_run(folder)


def test_time_running_backwards(tmp_path):
    folder = run_folder(tmp_path, "2 1\n1 2\n")
    with pytest.raises(plot_startup.PlotError, match="time does not increase"):
        plot_startup.load_run(folder)


def test_negative_current(tmp_path):
    folder = run_folder(tmp_path, "0 1\n1 -2\n")
    with pytest.raises(plot_startup.PlotError, match="negative current"):
        plot_startup.load_run(folder)


def test_not_finite(tmp_path):
    folder = run_folder(tmp_path, "0 1\n1 nan\n")
    with pytest.raises(plot_startup.PlotError, match="not finite"):
        plot_startup.load_run(folder)


def test_usage():
    assert plot_startup.main(["plot_startup.py", str(RUN)]) == 2
