"""Datasheet plots from one whole sign-off run.

Usage: build/venv/bin/python doc/plots.py [RUN] [--out DIR] [--partial]   (make plots)
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meisink.band import band_mask
from meisink.errors import MeasurementError
from meisink.noise import noise_figure_db
from meisink.rawfile import read_raw
from meisink.sparams import read_s2p
from meisink.wake import wake_edges

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
COLOURS = {
    "tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
    "ff_hot": "tab:red", "ff_cold": "tab:orange",
}
BAND = (1.9e9, 2.4e9)
SIZE = (6.4, 4.0)
DPI = 100
WAKE_BEFORE = 0.5e-6
WAKE_AFTER = 1.5e-6
CORE_VECTORS = ("i(l.xdut.xld.l1)", "l.xdut.xld.l1#branch")
TRANSISTORS = "transistor level, extracted lna_core"
MODEL = "Verilog-A model fitted at each corner"


def gather(run, bench, name, read, partial, corners=CORNERS):
    """Calls read(path) on each corner's file. With partial, a corner without one is skipped."""
    found, missing = {}, []
    for corner in corners:
        path = run / "spec" / bench / corner / name
        if not path.is_file():
            if not partial:
                raise MeasurementError(f"{path} is missing: the run holds no {bench} run at {corner}")
            missing.append(corner)
            continue
        found[corner] = read(path)
    if not found:
        raise MeasurementError(f"{run / 'spec' / bench} holds no {name} at any corner")
    return found, missing


def real_vector(plot, name):
    return np.real(np.asarray(plot.vector(name)))


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.grid(True, color="0.88")
    return fig, axes


def save(fig, axes, path, source, missing):
    axes.legend(fontsize=8)
    note = f"From a sign-off run of signoff/meisink.toml, {source}."
    if missing:
        note += f" No data at {', '.join(missing)}."
    fig.text(0.01, 0.015, note, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size / 1000:.1f} kB")


def band_sparams(path):
    frequency, s = read_s2p(path)
    mask = band_mask(frequency, BAND, str(path))
    return frequency[mask], s[mask]


def plot_sparam(out, sparams, row, column, name):
    data, missing = sparams
    fig, axes = figure(f"|{name}| from 1.9 to 2.4 GHz")
    for corner, (frequency, s) in data.items():
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s[:, row, column])),
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"|{name}| (dB)")
    save(fig, axes, out / f"{name.lower()}.png", TRANSISTORS, missing)


def noise_record(path):
    plot = read_raw(path)
    return real_vector(plot, "frequency"), noise_figure_db(plot.vector("inoise_spectrum"))


def plot_noise(out, noise):
    data, missing = noise
    fig, axes = figure("Noise figure from a 50 ohm source")
    for corner, (frequency, nf) in data.items():
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    save(fig, axes, out / "nf.png", TRANSISTORS, missing)


def model_sweep(path):
    try:
        sweep = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise MeasurementError(f"{path}: not JSON ({exc})") from None
    keys = ("frequency", "iip3_dbm", "p1db_dbm")
    tone_keys = ("transistor_pin_dbm", "transistor_gain_db")
    absent = [key for key in keys + tone_keys if key not in sweep]
    if absent:
        raise MeasurementError(f"{path} holds no {', '.join(absent)}")
    values = [np.asarray(sweep[key], dtype=float) for key in keys]
    if len({value.size for value in values}) != 1:
        raise MeasurementError(f"{path}: frequency, iip3_dbm and p1db_dbm differ in length")
    tones = [np.asarray(sweep[key], dtype=float) for key in tone_keys]
    if tones[0].size != tones[1].size or tones[0].size < 2:
        raise MeasurementError(f"{path}: transistor_pin_dbm and transistor_gain_db differ in length or are short")
    return dict(zip(keys + tone_keys, values + tones))


def plot_model(out, model):
    data, missing = model
    shown = (
        ("iip3_dbm", "iip3", "IIP3 of the model, tones 5 MHz either side", "IIP3 (dBm)"),
        ("p1db_dbm", "p1db", "Input 1 dB compression point of the model", "Input P1dB (dBm)"),
    )
    for key, name, title, label in shown:
        fig, axes = figure(title)
        for corner, sweep in data.items():
            axes.plot(sweep["frequency"] / 1e9, sweep[key], marker="o", markersize=4,
                      color=COLOURS[corner], label=corner)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(label)
        save(fig, axes, out / f"{name}.png", MODEL, missing)

    fig, axes = figure("Gain compression of a 2.14 GHz tone through the whole circuit")
    for corner, sweep in data.items():
        order = np.argsort(sweep["transistor_pin_dbm"])
        level = sweep["transistor_pin_dbm"][order]
        gain = sweep["transistor_gain_db"][order]
        axes.plot(level, gain - gain[0], marker="o", markersize=4, color=COLOURS[corner], label=corner)
    axes.axhline(-1, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Gain less its value at the lowest level (dB)")
    save(fig, axes, out / "compression.png", TRANSISTORS, missing)


def wake_record(path):
    plot = read_raw(path)
    core = next((name for name in CORE_VECTORS if name in plot.vectors), None)
    if core is None:
        raise MeasurementError(f"{path} holds none of {', '.join(CORE_VECTORS)} (it has {', '.join(plot.names)})")
    time = real_vector(plot, "time")
    edges = wake_edges(time, real_vector(plot, "v(pd)"))
    if time[-1] < edges.second_wake + WAKE_AFTER:
        raise MeasurementError(f"{path} ends {(time[-1] - edges.second_wake) * 1e6:.2f} us after PD falls again")
    shown = (time >= edges.second_wake - WAKE_BEFORE) & (time <= edges.second_wake + WAKE_AFTER)
    return time[shown] - edges.second_wake, np.abs(real_vector(plot, core)[shown])


def plot_wake(out, wake):
    data, missing = wake
    fig, axes = figure("Core drain current at wake-up after a power-down")
    for corner, (time, current) in data.items():
        axes.plot(time * 1e6, current * 1e3, color=COLOURS[corner], label=corner)
    axes.axvline(0, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(-WAKE_BEFORE * 1e6, WAKE_AFTER * 1e6)
    axes.set_xlabel("Time from the PD falling edge (µs)")
    axes.set_ylabel("Core drain current (mA)")
    save(fig, axes, out / "wake.png", TRANSISTORS, missing)


def reference_current(plot, ramp):
    pattern = re.compile(rf"@m\.x{ramp}\.\S*xmref\S*\[id\]", re.IGNORECASE)
    names = [name for name in plot.names if pattern.search(name)]
    if len(names) != 1:
        raise MeasurementError(f"{plot.path} holds {len(names)} reference currents of the {ramp} ramp, one is expected")
    return np.abs(real_vector(plot, names[0]))


def startup_record(path):
    plot = read_raw(path)
    time = real_vector(plot, "time")
    ramps = {}
    for ramp in ("fast", "slow"):
        supply = real_vector(plot, f"v(vdd_{ramp})")
        top = np.argmax(supply >= supply.max() * (1 - 1e-6))
        ramps[ramp] = (time[top], supply.max(), reference_current(plot, ramp))
    return time, ramps


def plot_startup(out, startup):
    data, _ = startup
    time, ramps = data["tt"]
    fig, axes = figure("Reference current after a supply ramp from zero, tt")
    for (ramp, (rise, vdd, current)), colour in zip(ramps.items(), ("tab:red", "tab:blue")):
        label = f"{ramp} ramp, 0 to {vdd:.3g} V in {rise * 1e6:.3g} µs"
        axes.plot(time * 1e6, current * 1e6, color=colour, label=label)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlim(0.01, time[-1] * 1e6)
    axes.set_xlabel("Time from the start of the ramp (µs)")
    axes.set_ylabel("Reference current (µA)")
    save(fig, axes, out / "startup.png", "transistor level, lna_bias from its schematic", [])


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a whole sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/meisink", type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    parser.add_argument("--partial", action="store_true",
                        help="skip corners whose run is missing and name them under the plot")
    args = parser.parse_args()

    run, partial = args.run, args.partial

    # every file is read before the first plot is written, so a failed run leaves doc/ as it was
    try:
        if not run.is_dir():
            raise MeasurementError(f"{run} does not exist, make signoff writes it (or give RUN=FOLDER)")
        if not (run / "spec").is_dir():
            raise MeasurementError(f"{run} is not a sign-off run folder (it has no spec/)")
        sparams = gather(run, "sp", "sp.s2p", band_sparams, partial)
        noise = gather(run, "noise", "noise.raw", noise_record, partial)
        model = gather(run, "model", "model_sweep.json", model_sweep, partial)
        wake = gather(run, "wake", "wake.raw", wake_record, partial)
        startup = gather(run, "startup", "startup.raw", startup_record, partial, corners=("tt",))
    except MeasurementError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_sparam(args.out, sparams, 1, 0, "S21")
    plot_sparam(args.out, sparams, 0, 0, "S11")
    plot_noise(args.out, noise)
    plot_model(args.out, model)
    plot_wake(args.out, wake)
    plot_startup(args.out, startup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
