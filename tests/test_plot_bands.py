import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_bands.py"


def load_script():
    spec = importlib.util.spec_from_file_location("plot_bands", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_points(path, rows):
    path.write_text("band,vctrl_v,freq_mhz\n" + "".join(f"{b},{v},{f}\n" for b, v, f in rows))


def full_rows():
    return [(band, vctrl, 100 * (band + 1) * vctrl) for band in range(8) for vctrl in (1.35, 0.75, 1.05)]


def test_points_sorted_by_control_voltage(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    write_points(path, full_rows())
    curves = module.read_bands(path)
    assert [v for v, _ in curves[3]] == [0.75, 1.05, 1.35]
    assert curves[3][2][1] == pytest.approx(540.0)
    assert curves[0][0][1] == pytest.approx(75.0)


def test_missing_band_raises(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    write_points(path, [row for row in full_rows() if row[0] != 5])
    with pytest.raises(ValueError):
        module.read_bands(path)


def test_garbled_value_raises(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    rows = full_rows()
    rows[4] = (rows[4][0], rows[4][1], "nan?")
    write_points(path, rows)
    with pytest.raises(ValueError):
        module.read_bands(path)


def test_nan_frequency_raises(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    rows = full_rows()
    rows[7] = (rows[7][0], rows[7][1], "nan")
    write_points(path, rows)
    with pytest.raises(ValueError):
        module.read_bands(path)


def test_empty_file_raises(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    path.write_text("band,vctrl_v,freq_mhz\n")
    with pytest.raises(ValueError):
        module.read_bands(path)


def test_missing_file_raises(tmp_path):
    module = load_script()
    with pytest.raises(FileNotFoundError):
        module.read_bands(tmp_path / "absent.csv")


def test_window_is_the_swept_range(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    rows = [(band, vctrl, 100 * (band + 1) * vctrl) for band in range(8) for vctrl in (1.2825, 0.7125, 0.9975)]
    write_points(path, rows)
    assert module.window(module.read_bands(path)) == (0.7125, 1.2825)


def test_window_differs_between_bands_raises(tmp_path):
    module = load_script()
    path = tmp_path / "bands.csv"
    rows = full_rows()
    rows[0] = (rows[0][0], 1.30, rows[0][2])
    write_points(path, rows)
    with pytest.raises(ValueError):
        module.window(module.read_bands(path))
