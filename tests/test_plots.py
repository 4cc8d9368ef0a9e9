import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "plots.py"
PLOTS = ["frequency_response.png", "noise_x64.png", "thd_spectrum.png"]
LISTING = "* The cells of bench model\n* hb_opamp, extracted by Magic\n.subckt hb_opamp a b\n.ends\n"


def response(gain, corner_hz, frequency):
    return gain / math.sqrt(1 + (frequency / corner_hz) ** 2)


def make_data(folder):
    """Data files of the model bench at one corner: single-pole ranges, a flat noise floor, three harmonics."""
    folder.mkdir(parents=True)
    frequencies = [10 ** (2 + 0.1 * step) for step in range(51)]
    for name, shift in (("channel_ac.csv", 1.0), ("model_response.csv", 1.05)):
        rows = [f"{f:g},{response(8, 900e3 * shift, f):.6g},{response(64, 110e3 * shift, f):.6g}" for f in frequencies]
        (folder / name).write_text("freq_hz,gain_x8,gain_x64\n" + "\n".join(rows) + "\n")
    rows = [f"{f:g},{13 * math.sqrt(1 + 200 / f):.6g}" for f in frequencies]
    (folder / "channel_noise.csv").write_text("freq_hz,en_nv\n" + "\n".join(rows) + "\n")
    rows = ["1000,0", "2000,-80", "3000,-85", "4000,-140", "12000,-150"]
    (folder / "model_spectrum.csv").write_text("freq_hz,dbc\n" + "\n".join(rows) + "\n")
    (folder / "command.log").write_text("thd_x8_dbc = -79.0\nbw8_khz = 945\nbw8_spice_khz = 900\n"
                                        "bw64_khz = 115.5\nbw64_spice_khz = 110\n")
    (folder / "cells.spice").write_text(LISTING)


@pytest.fixture
def data(tmp_path):
    folder = tmp_path / "run" / "tt"
    make_data(folder)
    return folder


def plot(data, output):
    output.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(data), str(output)],
                          capture_output=True, text=True, cwd=data.parent)


def test_plots_written(data, tmp_path):
    done = plot(data, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        image = (tmp_path / "out" / name).read_bytes()
        assert image.startswith(b"\x89PNG\r\n\x1a\n")
        assert 1000 < len(image) < 100_000


@pytest.mark.parametrize("name", ["channel_ac.csv", "model_response.csv", "channel_noise.csv", "model_spectrum.csv",
                                  "command.log", "cells.spice"])
def test_missing_file_fails(data, tmp_path, name):
    (data / name).unlink()
    done = plot(data, tmp_path / "out")
    assert done.returncode != 0
    assert done.stderr.startswith("Error:") and name in done.stderr
    assert not any((tmp_path / "out" / plot_name).exists() for plot_name in PLOTS)


@pytest.mark.parametrize("name, line", [
    ("channel_ac.csv", "1000,8.0"),
    ("model_response.csv", "1000,eight,64"),
    ("channel_noise.csv", "1000,13.0,extra"),
    ("model_spectrum.csv", "2000,nan"),
])
def test_garbled_line_fails(data, tmp_path, name, line):
    lines = (data / name).read_text().splitlines()
    lines.insert(3, line)
    (data / name).write_text("\n".join(lines) + "\n")
    done = plot(data, tmp_path / "out")
    assert done.returncode != 0
    assert done.stderr.startswith("Error:") and name in done.stderr and "line 4" in done.stderr


def test_wrong_header_fails(data, tmp_path):
    text = (data / "channel_noise.csv").read_text().replace("freq_hz,en_nv", "freq_hz,noise")
    (data / "channel_noise.csv").write_text(text)
    done = plot(data, tmp_path / "out")
    assert done.returncode != 0 and "header" in done.stderr


def test_response_without_corner_fails(data, tmp_path):
    lines = (data / "model_response.csv").read_text().splitlines()
    (data / "model_response.csv").write_text("\n".join(lines[:5]) + "\n")
    done = plot(data, tmp_path / "out")
    assert done.returncode != 0 and "3 dB" in done.stderr


def test_printed_bandwidth_that_the_data_do_not_show_fails(data, tmp_path):
    text = (data / "command.log").read_text().replace("bw64_spice_khz = 110", "bw64_spice_khz = 220")
    (data / "command.log").write_text(text)
    done = plot(data, tmp_path / "out")
    assert done.returncode != 0 and "channel gain_x64" in done.stderr
