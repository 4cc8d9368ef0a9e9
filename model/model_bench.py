#!/usr/bin/env python3
"""Command bench `model`: characterise the blocks at the corner, then run the behavioural model.

Run by signoff from the project's root once for each corner, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_VDD set. Prints its figures as "name = value" lines and
exits non-zero when any simulation fails or a figure is missing.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analysis  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "model" / "char"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
CLOAD = 2e-12
CLOAD_V1 = 60e-15
RSOURCE = 2.5e3
FIT_LIMIT_PCT = 10
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def figures(text, names, where):
    found = {name: value for name, value in FIGURE.findall(text)}
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{where} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{where}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{where}: {name} = {found[name]} is not finite")
    return values


def spice(folder, deck, names, params=None):
    """Runs a deck of model/char in folder and returns the figures that it echoes."""
    shutil.copy(CHAR / deck, folder / deck)
    if params is not None:
        (folder / "params.inc").write_text("".join(f".param {name}={value:.10g}\n" for name, value in params.items()))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {deck} failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return figures(text, names + [Path(deck).stem + "_done"], deck)


def model_run(binary, simulator, folder, plusargs, name):
    record = folder / f"{name}.{simulator}.txt"
    command = ([binary] if simulator == "verilator" else ["vvp", "-n", binary]) + plusargs + [f"+out={record}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / f"{name}.{simulator}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise BenchError(f"{simulator} run {name} failed (exit {result.returncode}): {(result.stdout + result.stderr)[-300:]}")
    values = figures(result.stdout, ["noise_10k_nv", "model_done"], f"{simulator} {name}")
    return record, values


def bandwidth_of(gain, frequency):
    """-3 dB frequency of an AC magnitude against its value at the first frequency."""
    magnitude = numpy.abs(gain)
    below = numpy.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise BenchError("the channel's response does not fall 3 dB within the sweep")
    k = below[0]
    # log-linear between the two points around the crossing
    level = 20 * math.log10(magnitude[0] / math.sqrt(2))
    upper, lower = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    share = (upper - level) / (upper - lower)
    return 10 ** (math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))


def at_frequency(frequency, values, target):
    return float(10 ** numpy.interp(math.log10(target), numpy.log10(frequency), numpy.log10(values)))


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temp_c = float(env["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.inc").write_text(
        f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'cells' / 'hb_top.spice'}\n")
    (folder / "bridge.inc").write_text(f".include {ROOT / 'benches' / 'lib' / 'bridge.inc'}\n")

    # the model in both simulators, from source
    build = folder / "model_build"
    result = subprocess.run(["make", "-s", "model", f"MODEL_BUILD={build}"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model build failed: {(result.stdout + result.stderr)[-300:]}")
    verilator = str(build / "verilator" / "Vhb_model_tb")
    icarus = str(build / "icarus" / "hb_model_tb.vvp")

    # ladder and reference buffer
    ladder = spice(folder, "ladder.sp", ["lad_runit", "lad_ron"])
    frequency, (tap,) = fit.complex_vectors(folder / "ladder_ac.txt", 1)
    clead, ctap = fit.lead_capacitor(frequency, tap, ladder["lad_runit"])
    refbuf = spice(folder, "refbuf.sp", ["buf_vref", "buf_rout"])

    # the channel's operating point at zero input: ref, v1 and the string's currents at x64, and the
    # load lines at x8, where a differential input moves vout by -14 times v1's change
    runit = ladder["lad_runit"]
    string = 64 * runit
    vdd = float(env["SIGNOFF_VDD"])
    gain1 = 64 / 63
    ratio = refbuf["buf_rout"] * gain1 / string
    ref = (refbuf["buf_vref"] + ratio * 0.5) / (1 + ratio)
    v1 = ref + gain1 * (0.5 - ref)
    v1_x8 = ref + 64 / 56 * (0.5 - ref)
    rth1 = string * 56 * runit / (string + 56 * runit)
    operating = dict(vo1=v1, vo2=ref, iload1=2 * (ref - v1) / string, iload2=-(ref - v1) / string,
                     rth1=rth1, rth2=string,
                     th1_a=rth1 * ((ref + 14 * v1_x8) / string + 7 * ref / 8 / (56 * runit)),
                     th1_b=rth1 * (-14 / string + 1 / 8 / (56 * runit)),
                     th2_a=v1_x8 + ref / 14, th2_b=-1 / 14,
                     top1=v1 + 0.1, bottom1=v1_x8 - 0.1, top2=vdd - 0.1, bottom2=0.1)

    # op-amps: open-loop AC, noise, and the output stage's curve
    quiescent = spice(folder, "opamp.sp", ["oa1_v1q", "oa1_vo", "oa2_v1q", "oa2_vo", "cload_a", "cload_b"], operating)
    spice(folder, "curve.sp", [], operating)
    ramp = fit.read_columns(folder / "curve.txt", 8)
    plusargs = []
    opamps = {}
    for index, name in enumerate(["oa1", "oa2"], 1):
        runs = []
        for label in "ab":
            frequency, vectors = fit.complex_vectors(folder / f"{name}_ac_{label}.txt", 6)
            runs.append((quiescent[f"cload_{label}"], frequency, *vectors[:4], vectors[5]))
            if label == "a":
                cin = fit.input_capacitance(frequency, vectors[4])
        values = fit.opamp(runs)
        values["cin"] = cin
        # the fit's worst error on the open-loop gain, both loads, 1 kHz to 10 MHz, which holds OA1's
        # unity-gain frequency
        values["fit_err_pct"] = 0.0
        for cload, frequency, first, zero, out, mirror, bias in runs:
            band = (frequency >= 1e3) & (frequency <= 10e6)
            model_gain = fit.opamp_gain(values, frequency[band], cload)
            values["fit_err_pct"] = max(values["fit_err_pct"], float(100 * numpy.max(numpy.abs(model_gain / out[band] - 1))))
        if values["fit_err_pct"] > FIT_LIMIT_PCT:
            raise BenchError(f"{name}'s fit misses its open-loop gain by {values['fit_err_pct']:.3g}% below 10 MHz")
        noise = fit.read_columns(folder / f"{name}_noise.txt", 2)
        values["enw"], values["fc"] = fit.noise(noise[:, 0], noise[:, 1])
        values["v1q"] = quiescent[f"{name}_v1q"]
        load = operating[f"iload{index}"]
        # the stage's open-circuit voltage at v1q, with the load's current through R2
        values["voq"] = quiescent[f"{name}_vo"] - values["r2"] * load
        out = ramp[:, 4 * index - 1]
        source = operating[f"th{index}_a"] + operating[f"th{index}_b"] * out
        first_points, open_points = fit.curve(ramp[:, 4 * index - 3], out, values["r2"], operating[f"rth{index}"], source)
        opamps[name] = values
        for key in ["gm1", "r1", "c1", "cc", "rz", "gm2", "r2", "c2", "gml", "kb", "fb", "ff", "fm", "cin", "v1q", "voq",
                    "enw", "fc"]:
            plusargs.append(f"+{name}_{key}={values[key]:.10g}")
        plusargs.append(f"+{name}_npts={len(first_points)}")
        for k, (vf, vo) in enumerate(zip(first_points, open_points)):
            plusargs += [f"+{name}_tv1_{k}={vf:.10g}", f"+{name}_tvo_{k}={vo:.10g}"]
    plusargs += [f"+lad_runit={runit:.10g}", f"+lad_clead={clead:.10g}", f"+lad_ron={ladder['lad_ron']:.10g}",
                 f"+buf_vref={refbuf['buf_vref']:.10g}", f"+buf_rout={refbuf['buf_rout']:.10g}",
                 f"+cload={CLOAD:.10g}", f"+cload_v1={CLOAD_V1:.10g}", f"+rsource={RSOURCE:.10g}", f"+temp_c={temp_c:g}"]
    (folder / "model_params.txt").write_text("\n".join(plusargs) + "\n")

    # the transistor channel through the bridge
    spice(folder, "channel.sp", [])
    noise = fit.read_columns(folder / "channel_noise_x64.txt", 2)
    spice_noise = at_frequency(noise[:, 0], noise[:, 1], 10e3) * 1e9
    ac = {}
    for label in ["x8", "x64"]:
        frequency, (gain,) = fit.complex_vectors(folder / f"channel_ac_{label}.txt", 1)
        ac[label] = (frequency, gain)
    spice_bw64 = bandwidth_of(ac["x64"][1], ac["x64"][0])
    spice_bw8 = bandwidth_of(ac["x8"][1], ac["x8"][0])

    # model: step records in both simulators, the THD record in Verilator
    step64 = ["+g64=1", "+record=0", "+amplitude=1e-3", "+settle_us=20", "+length_us=100", "+decimate=1"]
    step8 = ["+g64=0", "+record=0", "+amplitude=5e-3", "+settle_us=20", "+length_us=40", "+decimate=1"]
    results = {}
    for simulator, binary in [("verilator", verilator), ("icarus", icarus)]:
        for name, args in [("step_x64", step64), ("step_x8", step8)]:
            record, printed = model_run(binary, simulator, folder, plusargs + args, name)
            time, y = analysis.read_record(record)
            amplitude = float(args[2].split("=")[1])
            results[(simulator, name)] = analysis.bandwidth(time, y, amplitude, before=y[0]) + (printed["noise_10k_nv"], time, y, amplitude)
    sine = ["+g64=0", "+record=1", "+amplitude=0.0625", "+freq=1000", "+settle_us=20", "+length_us=5000", "+decimate=200"]
    record, _ = model_run(verilator, "verilator", folder, plusargs + sine, "thd_x8")
    sine_time, sine = analysis.read_record(record)
    keep = sine_time >= 1e-3 - 1e-12
    sine_time, sine = sine_time[keep] - sine_time[keep][0], sine[keep]
    thd_dbc, harmonics = analysis.thd(sine_time, sine, 1000.0)

    bw64 = results[("verilator", "step_x64")][1]
    bw8 = results[("verilator", "step_x8")][1]
    difference = max(abs(results[("icarus", name)][1] / results[("verilator", name)][1] - 1) for name in ["step_x64", "step_x8"])
    if difference > 1e-3:
        raise BenchError(f"Verilator and Icarus differ by {100 * difference:.3g}% in bandwidth")

    # data for the datasheet's plots
    grid = numpy.logspace(2, 8, 241)
    with open(folder / "channel_ac.csv", "w") as handle:
        handle.write("freq_hz,gain_x8,gain_x64\n")
        low8 = numpy.interp(grid, ac["x8"][0], numpy.abs(ac["x8"][1]))
        low64 = numpy.interp(grid, ac["x64"][0], numpy.abs(ac["x64"][1]))
        for f, a, b in zip(grid, low8, low64):
            handle.write(f"{f:.6g},{a:.6g},{b:.6g}\n")
    model_grid = grid[grid <= 50e6]
    with open(folder / "model_response.csv", "w") as handle:
        handle.write("freq_hz,gain_x8,gain_x64\n")
        responses = []
        for name in ["step_x8", "step_x64"]:
            _, _, _, time, y, amplitude = results[("verilator", name)]
            step = (time[-1] - time[0]) / (len(time) - 1)
            impulse = numpy.diff(numpy.concatenate([[y[0]], y]))
            responses.append(numpy.abs(analysis.response(impulse, step, amplitude, model_grid)))
        for f, a, b in zip(model_grid, *responses):
            handle.write(f"{f:.6g},{a:.6g},{b:.6g}\n")
    with open(folder / "channel_noise.csv", "w") as handle:
        handle.write("freq_hz,en_nv\n")
        for f, e in noise:
            handle.write(f"{f:.6g},{e * 1e9:.6g}\n")
    spectrum = numpy.fft.rfft(sine - numpy.mean(sine))
    bins = numpy.fft.rfftfreq(len(sine), sine_time[1] - sine_time[0])
    fundamental = numpy.abs(spectrum[numpy.argmin(numpy.abs(bins - 1000.0))])
    with open(folder / "model_spectrum.csv", "w") as handle:
        handle.write("freq_hz,dbc\n")
        for f, value in zip(bins, numpy.abs(spectrum)):
            if 0 < f <= 12e3:
                handle.write(f"{f:.6g},{20 * math.log10(max(value, 1e-300) / fundamental):.6g}\n")

    # figures
    for name, values in opamps.items():
        for key in ["gm1", "r1", "c1", "cc", "rz", "gm2", "r2", "c2", "gml", "kb", "fb", "ff", "fm", "cin", "enw", "fc",
                    "fit_err_pct"]:
            print(f"{name}_{key} = {values[key]:.6g}")
    print(f"lad_runit = {runit:.6g}")
    print(f"lad_clead = {clead:.6g}")
    print(f"lad_ctap = {ctap:.6g}")
    print(f"lad_ron = {ladder['lad_ron']:.6g}")
    print(f"buf_vref = {refbuf['buf_vref']:.6g}")
    print(f"buf_rout = {refbuf['buf_rout']:.6g}")
    print(f"bw64_khz = {bw64 / 1e3:.6g}")
    print(f"bw64_spice_khz = {spice_bw64 / 1e3:.6g}")
    print(f"bw64_err_pct = {100 * abs(bw64 / spice_bw64 - 1):.6g}")
    print(f"bw8_khz = {bw8 / 1e3:.6g}")
    print(f"bw8_spice_khz = {spice_bw8 / 1e3:.6g}")
    print(f"bw8_err_pct = {100 * abs(bw8 / spice_bw8 - 1):.6g}")
    print(f"noise_10k_nv = {results[('verilator', 'step_x64')][2]:.6g}")
    print(f"noise_spice_10k_nv = {spice_noise:.6g}")
    print(f"sim_diff_pct = {100 * difference:.6g}")
    for k, frequency_k, level in harmonics:
        print(f"thd_h{k}_dbc = {level:.6g}")
    print(f"thd_x8_dbc = {thd_dbc:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, analysis.AnalysisError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
