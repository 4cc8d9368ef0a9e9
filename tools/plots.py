#!/usr/bin/env python3
"""Plots for the datasheet, from the data files of the model bench at one corner.

Run from the project's root after `signoff run signoff/hydrobridge.toml`: python3 tools/plots.py doc
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

import datasheet  # noqa: E402
import results  # noqa: E402
from results import ResultsError  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
NOISE_AT_HZ = 10e3
THD_SPAN_HZ = 11e3


def read_table(path, header):
    """Columns of a data file, which must have exactly the given header and numbers in every field."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"no data file: {error}") from None
    names = header.split(",")
    if not lines or lines[0].strip() != header:
        raise ResultsError(f"{path}: the header is not '{header}'")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(fields) != len(names) or len(values) != len(names) or not all(map(math.isfinite, values)):
            raise ResultsError(f"{path}, line {number}: unreadable '{line.strip()}'")
        for name, value in zip(names, values):
            columns[name].append(value)
    frequencies = columns[names[0]]
    if len(frequencies) < 2:
        raise ResultsError(f"{path}: fewer than two points")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ResultsError(f"{path}: the frequencies are not positive and rising")
    return columns


def positive(path, columns, names):
    for name in names:
        if min(columns[name]) <= 0:
            raise ResultsError(f"{path}: {name} is not positive everywhere, so it has no logarithm")


def db(values):
    return [20 * math.log10(value) for value in values]


def frequency_text(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.3g} Hz"


def log_interpolate(frequencies, values, at):
    """Value at one frequency, linear in log f and log value."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low)
            return math.exp(math.log(values[index - 1]) + share * math.log(values[index] / values[index - 1]))
    raise ResultsError(f"{frequency_text(at)} is outside the data, from {frequency_text(frequencies[0])} "
                       f"to {frequency_text(frequencies[-1])}")


def corner_3db(frequencies, gains, label):
    """The -3 dB frequency against the gain at the lowest frequency, interpolated in log f."""
    level = 20 * math.log10(gains[0]) - 3.0
    response = db(gains)
    for index in range(1, len(frequencies)):
        if response[index] < level:
            low, high = frequencies[index - 1], frequencies[index]
            share = (response[index - 1] - level) / (response[index - 1] - response[index])
            return math.exp(math.log(low) + share * math.log(high / low)), level
    raise ResultsError(f"{label} does not fall by 3 dB within the data")


def load(data):
    ac_path, model_path = data / "channel_ac.csv", data / "model_response.csv"
    noise_path, spectrum_path = data / "channel_noise.csv", data / "model_spectrum.csv"
    channel = read_table(ac_path, "freq_hz,gain_x8,gain_x64")
    model = read_table(model_path, "freq_hz,gain_x8,gain_x64")
    noise = read_table(noise_path, "freq_hz,en_nv")
    spectrum = read_table(spectrum_path, "freq_hz,dbc")
    positive(ac_path, channel, ["gain_x8", "gain_x64"])
    positive(model_path, model, ["gain_x8", "gain_x64"])
    positive(noise_path, noise, ["en_nv"])
    corners = {(name, column): corner_3db(table["freq_hz"], table[column], f"{name} {column}")
               for name, table in (("channel", channel), ("model", model)) for column in ("gain_x8", "gain_x64")}

    # the legend gives the bench's own -3 dB figures, which the tables print, and the curves' own
    # crossings are kept only as a check that the data agree with them within 2%
    printed = datasheet.model_figures(data, ["bw8_khz", "bw8_spice_khz", "bw64_khz", "bw64_spice_khz"])
    for (name, column), (f3db, level) in list(corners.items()):
        key = column.replace("gain_", "bw").replace("x", "") + ("_spice_khz" if name == "channel" else "_khz")
        bench = printed[key] * 1e3
        if abs(f3db / bench - 1) > 0.02:
            raise ResultsError(f"{name} {column}: the data cross -3 dB at {frequency_text(f3db)}, the bench printed "
                               f"{frequency_text(bench)}")
        corners[name, column] = (bench, level)
    shown = [(hertz / 1e3, level) for hertz, level in zip(spectrum["freq_hz"], spectrum["dbc"]) if hertz <= THD_SPAN_HZ]
    if not shown:
        raise ResultsError(f"{spectrum_path}: no bin below {frequency_text(THD_SPAN_HZ)}")
    return {
        "channel": channel,
        "model": model,
        "corners": corners,
        "noise": noise,
        "noise_at": log_interpolate(noise["freq_hz"], noise["en_nv"], NOISE_AT_HZ),
        "spectrum": shown,
        "thd": datasheet.model_figures(data, ["thd_x8_dbc"])["thd_x8_dbc"],
        "source": results.source_of(data),
    }


def noise_limit():
    rows = results.load_rows(datasheet.ROOT / "signoff" / "hydrobridge.limits.toml")
    row = next((row for row in rows if row["name"] == "noise_x64"), None)
    if row is None or "max" not in row or row.get("unit") != "nV/rtHz":
        raise ResultsError("the limits have no noise_x64 row with a max in nV/rtHz")
    return row["max"]


def frequency_response(figures, corner, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for column, label, colour in (("gain_x8", "x8", "tab:blue"), ("gain_x64", "x64", "tab:orange")):
        for name, kind, style, marker in (("channel", "transistors", "-", "o"), ("model", "model", "--", "x")):
            data = figures[name]
            f3db, level = figures["corners"][name, column]
            axes.semilogx(data["freq_hz"], db(data[column]), style, color=colour, linewidth=1.2,
                          label=f"{label} {kind}, -3 dB at {frequency_text(f3db)}")
            axes.plot([f3db], [level], marker, color=colour, markersize=7, markerfacecolor="none")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|vout - ref| / |vinp - vinn| (dB)")
    axes.set_title(f"Gain at {corner}: transistors, {figures['source']} (solid), model (dashed)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise_density(figures, corner, limit, path):
    data = figures["noise"]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(data["freq_hz"], data["en_nv"], "-", color="tab:blue", linewidth=1.2, label="x64, input-referred")
    axes.plot([NOISE_AT_HZ], [figures["noise_at"]], "o", color="tab:blue",
              label=f"{figures['noise_at']:.4g} nV/rtHz at {frequency_text(NOISE_AT_HZ)}")
    axes.plot([NOISE_AT_HZ], [limit], "v", color="tab:red", markersize=8,
              label=f"noise_x64 limit, {limit:g} nV/rtHz at {frequency_text(NOISE_AT_HZ)}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.set_title(f"x64 input-referred noise at {corner}: transistors, {figures['source']}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def thd_spectrum(figures, corner, path):
    kilohertz, levels = zip(*figures["spectrum"])
    bottom = 20 * math.floor(min(levels) / 20) - 10
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    markers, stems, base = axes.stem(kilohertz, levels, bottom=bottom, basefmt=" ")
    plt.setp(markers, markersize=3)
    plt.setp(stems, linewidth=0.8)
    axes.set_xlim(0, THD_SPAN_HZ / 1e3)
    axes.set_ylim(bottom, max(10, max(levels) + 10))
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level against the fundamental (dBc)")
    axes.set_title(f"Model output spectrum at {corner}, 1 Vpp at 1 kHz, x8: THD {figures['thd']:.4g} dBc", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the model bench's data files")
    parser.add_argument("output", nargs="?", default="doc", help="folder for the PNG files (default: doc)")
    parser.add_argument("--data", default="build/signoff/hydrobridge/spec/model/tt",
                        help="run folder of the model bench at one corner, which names the corner")
    arguments = parser.parse_args()
    data, output = Path(arguments.data), Path(arguments.output)
    try:
        if not data.is_dir():
            raise ResultsError(f"no run folder {data}: the model bench of signoff/hydrobridge.toml has not run at this corner")
        if not output.is_dir():
            raise ResultsError(f"no output folder {output}")

        # every file is read before any plot is written
        figures = load(data)
        limit = noise_limit()
        corner = data.resolve().name
        frequency_response(figures, corner, output / "frequency_response.png")
        noise_density(figures, corner, limit, output / "noise_x64.png")
        thd_spectrum(figures, corner, output / "thd_spectrum.png")
    except ResultsError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
