"""Model bench: the Verilog-A model fitted at one corner, swept, and held against the transistors."""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, tones, wake
from .errors import MeasurementError
from .noise import noise_figure_db
from .rawfile import read_raw

DECKS = Path("benches/model")
OSDI = Path("build/model/meisink.osdi")
TOP = Path("ip/meisink.spice")
CELL_FILES = ("lna_core.spice", "lna_bias.spice", "lna_buffer.spice")

F1, F2 = 2.135e9, 2.145e9
CENTER = (F1 + F2) / 2
LEVELS = (-30.0, -25.0)
NODES = (("", "v(rfout)"), ("_d", "v(xdut.d)"))
SWEEP_FREQUENCIES = (1.9e9, 2.0e9, 2.1e9, 2.14e9, 2.2e9, 2.3e9, 2.4e9)
COMPRESSION_LEVELS = tuple(range(-24, 8, 2))
COMPRESSION_GRID = 20e6
COMPRESSION_FREQUENCY = 2.14e9
# the transistors' tone levels in dBm, batch by batch until the gain has fallen 1 dB; the
# first level of the first batch gives the small-signal gain
TRANSISTOR_COMPRESSION = (
    (-30.0, -13.5, -12.0, -10.5, -9.0), (-7.5, -6.0, -4.5, -3.0), (-1.5, 0.0, 1.5, 3.0),
)
LOAD = 50.0
MIXER = 150e-15
DRAIN_INDUCTOR = 8e-9
OUTPUT_CAPACITOR = 10e-12
TAIL = 0.5e-6
SIMULATION_TIMEOUT = 1800
JOBS = "MEISINK_JOBS"

# ngspice -b exits 0 after most of these
FAILURE = re.compile(
    r"^\s*error|no such command|warning from checkvalid|simulation interrupted|timestep too small",
    re.IGNORECASE | re.MULTILINE,
)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the model bench runs under signoff")
    return value


def _link(source, target):
    source, target = Path(source).resolve(), Path(target)
    if target.exists() or target.is_symlink():
        if target.resolve() == source:
            return
        target.unlink()
    target.symlink_to(source)


def top_level(root):
    """meisink's top level without the cells that signoff's netlist carries."""
    lines = []
    for line in (root / TOP).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) in CELL_FILES:
            continue
        if match:
            line = f".include {(root / TOP.parent / match.group(1)).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(root, run):
    osdi = root / OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{OSDI} is missing; make builds it from model/meisink.va")
    _link(_environment("SIGNOFF_HEADER"), run / "header.spice")
    _link(_environment("SIGNOFF_NETLIST"), run / "cells.spice")
    _link(osdi, run / "meisink.osdi")
    (run / "top.spice").write_text(top_level(root))
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
    )
    for deck in sorted((root / DECKS).glob("*.sp")):
        shutil.copyfile(deck, run / deck.name)
    vdd = float(_environment("SIGNOFF_VDD"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    (run / "corner.spice").write_text(f".param vdd={vdd:g}\n.temp {temp:g}\n")
    return vdd


def simulate(run, deck, outputs, defines=None):
    """Run one deck in batch mode; fail unless it exits cleanly and writes every output.

    defines are ngspice variables given as -D name=value, and name the log.
    """
    defines = defines or {}
    for name in outputs:
        (run / name).unlink(missing_ok=True)
    log = run / ("_".join([Path(deck).stem, *defines.values()]) + ".log")
    command = ["ngspice", "-b", *(f"-D{name}={value}" for name, value in defines.items()), deck]
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                command, cwd=run, stdout=handle, stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT,
            )
        except FileNotFoundError:
            raise MeasurementError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{deck} ran past {SIMULATION_TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(text):
        raise MeasurementError(f"{deck} failed (exit {result.returncode}), see {log.name}")
    missing = [name for name in outputs if not (run / name).is_file()]
    if missing:
        raise MeasurementError(f"{deck} wrote no {', '.join(missing)}, see {log.name}")
    return text


def workers(count):
    """Simulations at once: every one of the step, or at most $MEISINK_JOBS."""
    limit = os.environ.get(JOBS)
    if not limit:
        return count
    try:
        limit = int(limit)
    except ValueError:
        raise MeasurementError(f"{JOBS} is {limit!r}, not a whole number") from None
    if limit < 1:
        raise MeasurementError(f"{JOBS} is {limit}, it must be at least 1")
    return min(count, limit)


def simulate_all(run, jobs):
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        futures = [pool.submit(simulate, run, *job) for job in jobs]
        return [future.result() for future in futures]


def printed(text, name):
    """Value that ngspice printed as 'name = value'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        raise MeasurementError(f"ngspice printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasurementError(f"ngspice printed {name} = {values[-1]!r}, not a number") from None


def _vector(plot, name):
    return np.asarray(plot.vector(name))


def _record(run, name, vector):
    plot = read_raw(run / name)
    return np.real(_vector(plot, "time")), np.real(_vector(plot, vector))


def _two_tone(run, name, vector, pin, f1=F1, f2=F2):
    time, signal = _record(run, name, vector)
    try:
        return tones.two_tone(time, signal, f1, f2, pin, LOAD)
    except MeasurementError as exc:
        raise MeasurementError(f"{name}: {exc}") from None


def _checked_pair(run, names, vector, f1=F1, f2=F2):
    lower, upper = (_two_tone(run, name, vector, pin, f1, f2) for name, pin in zip(names, LEVELS))
    try:
        return tones.check_pair(lower, upper)
    except MeasurementError as exc:
        raise MeasurementError(f"{names[0]} and {names[1]} at {vector}: {exc}") from None


def _on_record(level):
    return f"transistor_{level:g}.raw"


def _off_record(level):
    return f"transistor_off_{level:g}.raw"


def twotone_job(level, off=False):
    """Deck, outputs and defines of the transistor two-tone at one level, the sinker's bias on or off."""
    if off:
        return "transistor_nosinker.sp", [_off_record(level)], {"level": f"{level:g}"}
    return "transistor_twotone.sp", [_on_record(level)], {"level": f"{level:g}"}


def settle_ladder(run, ran):
    """The pair that each node settles on, running a lower level only where the pair above fails.

    A new level runs with the sinker's bias on and off at once, because the
    off record belongs at the lower level of the pair that a node settles on.
    """
    records = {vector: {} for _, vector in NODES}
    ran = set(ran)
    for _ in range(len(tones.LADDER)):
        rungs = {}
        for _, vector in NODES:
            try:
                rungs[vector] = tones.climb(
                    lambda level: _two_tone(run, _on_record(level), vector, level) if level in ran else None,
                    records=records[vector],
                )
            except MeasurementError as exc:
                raise MeasurementError(f"transistor two-tone at {vector}: {exc}") from None
        needed = sorted({rung.needed for rung in rungs.values() if rung.pair is None}, reverse=True)
        if not needed:
            break
        simulate_all(run, [twotone_job(level, off) for level in needed for off in (False, True)])
        ran.update(needed)
    for vector, rung in rungs.items():
        if rung.pair is None:
            raise MeasurementError(f"transistor two-tone at {vector}: the ladder did not settle")
        for failure in rung.failures:
            print(f"model bench: {vector} at {failure}; the pair below was tried", file=sys.stderr)
    return {vector: rung.pair for vector, rung in rungs.items()}


def _tone_record(level):
    return f"transistor_tone_{level:g}.raw"


def compression_job(level):
    return "transistor_compression.sp", [_tone_record(level)], {"level": f"{level:g}"}


def transistor_gain(run, level):
    """Gain (dB) of the transistor tone at 2.14 GHz and level dBm."""
    name = _tone_record(level)
    time, signal = _record(run, name, "v(rfout)")
    try:
        return tones.tone_gain_db(time, signal, COMPRESSION_FREQUENCY, level, LOAD, COMPRESSION_GRID)
    except MeasurementError as exc:
        raise MeasurementError(f"{name}: {exc}") from None


def compression_sweep(run, ran=(), batches=TRANSISTOR_COMPRESSION):
    """Transistor gains by level, running batch after batch until the gain has fallen 1 dB.

    ran lists the levels that were run already, with the other transistor runs.
    """
    gains = {}
    for batch in batches:
        simulate_all(run, [compression_job(level) for level in batch if level not in ran])
        gains |= {level: transistor_gain(run, level) for level in batch}
        if fit.compressed(list(gains), list(gains.values())):
            return gains
    highest = max(gains) if gains else None
    raise MeasurementError(
        f"the transistors' gain at 2.14 GHz falls by less than 1 dB up to {highest:g} dBm"
    )


def _load_impedance(frequency):
    return 1 / (1 / LOAD + 2j * np.pi * np.asarray(frequency) * MIXER)


def fit_small_signal(run):
    plot = read_raw(run / "transistor_ac.raw")
    frequency = np.real(_vector(plot, "frequency"))
    vin = _vector(plot, "v(rfin)")
    drain = _vector(plot, "v(xdut.d)")
    output = _vector(plot, "v(rfout)")
    # the source is 1 V behind 50 ohm, and ngspice's source current flows into its + node
    current = -_vector(plot, "i(vsrc)")
    network = fit.fit_input_network(frequency, vin / current)
    core = fit.fit_core(frequency, drain, network, DRAIN_INDUCTOR)
    zout_plot = read_raw(run / "transistor_zout.raw")
    if not np.allclose(np.real(_vector(zout_plot, "frequency")), frequency):
        raise MeasurementError("the output impedance sweep differs in frequency from the gain sweep")
    # 1 A into rfout, which the test load shunts
    zout = 1 / (1 / _vector(zout_plot, "v(rfout)") - 1 / _load_impedance(frequency))
    follower = fit.fit_follower(
        frequency, output / drain, _load_impedance(frequency), OUTPUT_CAPACITOR, zout
    )

    noise_plot = read_raw(run / "transistor_noise.raw")
    noise_frequency = np.real(_vector(noise_plot, "frequency"))
    nf_db = noise_figure_db(_vector(noise_plot, "inoise_spectrum"))
    noise = fit.fit_noise(noise_frequency, nf_db, network, core["gm"])
    reference = {"frequency": frequency, "zin": vin / current, "gain": output, "nf_db": nf_db}
    return network, core, follower, noise, reference


def fit_core_cubic(drain_records, network, core):
    """Complex c3 from the two-tone records at the drain, averaged over both levels."""
    estimates = []
    gain = fit.drain_gain([F1, F2, 2 * F1 - F2, 2 * F2 - F1], network | core)
    for record in drain_records:
        amplitudes = record.amplitudes
        control = -amplitudes[:2] / gain[:2]
        estimates.append(fit.cubic_coefficient(control, amplitudes[2:], -gain[2:]))
    return np.mean(estimates)


def fit_follower_cubic(run, follower):
    estimates = []
    frequencies = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    transfer = fit.output_transfer(frequencies, follower, _load_impedance(frequencies))
    for name, pin in zip(("follower_lo.raw", "follower_hi.raw"), (0.0, 5.0)):
        time, drive = _record(run, name, "v(in)")
        _, output = _record(run, name, "v(out)")
        inputs = tones.tone_amplitudes(time, drive, frequencies)
        outputs = tones.tone_amplitudes(time, output, frequencies)
        products = outputs[2:] - transfer[2:] * inputs[2:]
        estimates.append(fit.cubic_coefficient(inputs[:2], products, transfer[2:]))
    return np.mean(estimates)


def fit_wake_and_supply(run):
    plot = read_raw(run / "transistor_wake.raw")
    time = np.real(_vector(plot, "time"))
    pd = np.real(_vector(plot, "v(pd)"))
    supply = -np.real(_vector(plot, "i(vdd)"))
    core = np.abs(np.real(_vector(plot, "i(l.xdut.xld.l1)")))
    edges = wake.wake_edges(time, pd)
    final = wake.time_mean(time, core, time[-1] - TAIL, time[-1])
    settle = wake.settling_time(time, core, edges.second_wake, final)
    supply_figures = {
        "ion": wake.time_mean(time, supply, time[-1] - TAIL, time[-1]),
        "ipd": max(wake.time_mean(time, supply, edges.second_wake - TAIL, edges.second_wake), 0.0),
    }
    return fit.fit_wake(settle), supply_figures, settle


def transistor_figures(run, text, pairs):
    """IIP3 at RFOUT and at D with the sinker's bias on and off, the sinker's gain and the currents.

    The off record is at the lower level of the pair that the node settled on.
    """
    figures = {"sinker_ua": printed(text, "sinker_ua"), "core_ma": printed(text, "core_ma")}
    for suffix, vector in NODES:
        pair = pairs[vector]
        name = f"transistor_iip3{suffix}"
        off = _two_tone(run, _off_record(pair.lower.pin), vector, pair.lower.pin)
        try:
            tones.check_floor(off)
        except MeasurementError as exc:
            raise MeasurementError(f"{_off_record(pair.lower.pin)} at {vector}: {exc}") from None
        figures |= {
            f"{name}_dbm": pair.lower.iip3_dbm,
            f"{name}_im3_slope": pair.im3_slope,
            f"{name}_floor_db": pair.floor_margin_db,
            f"{name}_pin_dbm": pair.lower.pin,
            f"{name}_off_dbm": off.iip3_dbm,
            f"{name}_off_floor_db": off.floor_margin_db,
            f"sinker_gain{suffix}_db": pair.lower.iip3_dbm - off.iip3_dbm,
        }
    return figures


def lowest(values, frequencies):
    """Lowest value of a sweep and its frequency."""
    if len(values) != len(frequencies) or not values:
        raise MeasurementError("a sweep needs one value for each frequency")
    index = int(np.argmin(values))
    return float(values[index]), frequencies[index]


def model_card(parameters):
    listing = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model meisink_fitted meisink {listing}\n"


def model_figures(run, transistors, reference):
    figures = {}
    iip3 = []
    floors = []
    for index, center in enumerate(SWEEP_FREQUENCIES):
        names = [f"model_twotone_{index}_{level:g}.raw" for level in LEVELS]
        pair = _checked_pair(run, names, "v(rfout)", center - 5e6, center + 5e6)
        iip3.append(pair.lower.iip3_dbm)
        floors.append(pair.floor_margin_db)
    figures["iip3_min_dbm"], _ = lowest(iip3, SWEEP_FREQUENCIES)
    figures["iip3_floor_db"], _ = lowest(floors, SWEEP_FREQUENCIES)
    model_iip3 = iip3[SWEEP_FREQUENCIES.index(2.14e9)]
    figures["iip3_2140_dbm"] = model_iip3
    figures["iip3_error_db"] = abs(model_iip3 - transistors["transistor_iip3_dbm"])

    compression = []
    for index, center in enumerate(SWEEP_FREQUENCIES):
        gains = []
        for level in COMPRESSION_LEVELS:
            time, signal = _record(run, f"model_tone_{index}_{level:g}.raw", "v(rfout)")
            gains.append(tones.tone_gain_db(time, signal, center, level, LOAD, COMPRESSION_GRID))
        compression.append(fit.compression_point(COMPRESSION_LEVELS, gains))
    figures["p1db_min_dbm"], _ = lowest(compression, SWEEP_FREQUENCIES)
    figures["p1db_2140_dbm"] = compression[SWEEP_FREQUENCIES.index(COMPRESSION_FREQUENCY)]
    figures["p1db_error_db"] = abs(figures["p1db_2140_dbm"] - transistors["transistor_p1db_dbm"])

    plot = read_raw(run / "model_ac.raw")
    frequency = np.real(_vector(plot, "frequency"))
    current = -_vector(plot, "i(vsrc)")
    zin = _vector(plot, "v(rfin)") / current
    s11 = 20 * np.log10(np.abs((zin - LOAD) / (zin + LOAD)))
    s11_transistor = 20 * np.log10(np.abs((reference["zin"] - LOAD) / (reference["zin"] + LOAD)))
    gain = 20 * np.log10(np.abs(_vector(plot, "v(rfout)")))
    gain_transistor = 20 * np.log10(np.abs(reference["gain"]))
    if frequency.shape != reference["frequency"].shape or not np.allclose(frequency, reference["frequency"]):
        raise MeasurementError("model and transistor ac sweeps differ in frequency")
    figures["s11_error_db"] = float(np.max(np.abs(s11 - s11_transistor)))
    figures["gain_error_db"] = float(np.max(np.abs(gain - gain_transistor)))

    noise_plot = read_raw(run / "model_noise.raw")
    nf_model = noise_figure_db(_vector(noise_plot, "inoise_spectrum"))
    figures["nf_error_db"] = float(np.max(np.abs(nf_model - reference["nf_db"])))

    wake_plot = read_raw(run / "model_wake.raw")
    time = np.real(_vector(wake_plot, "time"))
    pd = np.real(_vector(wake_plot, "v(pd)"))
    supply = -np.real(_vector(wake_plot, "i(vdd)"))
    falling = wake.crossings(time, pd, pd.max() / 2, rising=False)
    if falling.size != 1:
        raise MeasurementError(f"model_wake.raw: PD falls {falling.size} times, once is expected")
    final = wake.time_mean(time, supply, time[-1] - TAIL, time[-1])
    figures["wake_us"] = wake.settling_time(time, supply, falling[0], final) * 1e6
    return figures, iip3, compression


def transistor_runs(run):
    """Every transistor run, with the two-tone at the ladder's first pair and the first tones.

    Returns the first run's log, the pair and the tone levels run.
    """
    lower, upper = tones.ladder_pairs(tones.LADDER)[0]
    levels = TRANSISTOR_COMPRESSION[0]
    texts = simulate_all(run, [
        twotone_job(lower),
        twotone_job(upper),
        twotone_job(lower, off=True),
        ("transistor_ac.sp", ["transistor_ac.raw", "transistor_noise.raw", "transistor_zout.raw"]),
        ("transistor_wake.sp", ["transistor_wake.raw"]),
        *(compression_job(level) for level in levels),
    ])
    return texts[0], (lower, upper), levels


def follower_run(run, text, drain_lower):
    """The output stage alone, driven at the drain's bias and tone amplitude of the whole run."""
    drain_v = printed(text, "drain_v")
    drain_tones = drain_lower.amplitudes[:2]
    (run / "follower_drive.spice").write_text(
        f".param drain_v={drain_v:.6g}\n.param vtone_lo={np.mean(np.abs(drain_tones)):.6g}\n"
    )
    simulate(run, "follower_twotone.sp", ["follower_lo.raw", "follower_hi.raw"])


def fit_model(run, text, drain_records, compression):
    network, core, follower, noise, reference = fit_small_signal(run)
    core_cubic = fit_core_cubic(drain_records, network, core)
    follower_cubic = fit_follower_cubic(run, follower)
    c3, tc3 = fit.all_pass_cubic(core_cubic, CENTER)
    b3, tb3 = fit.all_pass_cubic(follower_cubic, CENTER)
    envelope, supply, settle = fit_wake_and_supply(run)
    parameters = dict(network)
    parameters |= core | {"c3": c3, "tc3": tc3}
    parameters |= follower | {"b3": b3, "tb3": tb3}
    parameters["vclip"], _ = fit.fit_follower_clip(
        list(compression), list(compression.values()), COMPRESSION_FREQUENCY, parameters,
        _load_impedance(COMPRESSION_FREQUENCY),
    )
    parameters |= noise | supply | envelope
    parameters = {name: float(value) for name, value in parameters.items()}
    (run / "model_card.spice").write_text(model_card(parameters))
    (run / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    notes = {
        "transistor_wake_us": settle * 1e6,
        "c3_angle_deg": float(np.degrees(np.angle(core_cubic))),
        "b3_angle_deg": float(np.degrees(np.angle(follower_cubic))),
    }
    return reference, notes


def model_runs(run):
    simulate_all(run, [
        ("model_ac.sp", ["model_ac.raw", "model_noise.raw"]),
        ("model_twotone.sp", [f"model_twotone_{index}_{level:g}.raw"
                              for index in range(len(SWEEP_FREQUENCIES)) for level in LEVELS]),
        ("model_compression.sp", [f"model_tone_{index}_{level:g}.raw"
                                  for index in range(len(SWEEP_FREQUENCIES)) for level in COMPRESSION_LEVELS]),
        ("model_wake.sp", ["model_wake.raw"]),
    ])


def run_bench(root, run):
    prepare(root, run)
    text, first, tone_levels = transistor_runs(run)
    pairs = settle_ladder(run, first)
    gains = compression_sweep(run, tone_levels)
    drain = pairs["v(xdut.d)"]
    follower_run(run, text, drain.lower)
    reference, notes = fit_model(run, text, (drain.lower, drain.upper), gains)
    model_runs(run)
    transistors = transistor_figures(run, text, pairs)
    transistors["transistor_p1db_dbm"] = fit.compression_point(list(gains), list(gains.values()))
    figures, iip3, compression = model_figures(run, transistors, reference)
    figures |= transistors
    figures |= notes
    levels = sorted(gains)
    sweep = {
        "frequency": list(SWEEP_FREQUENCIES), "iip3_dbm": iip3, "p1db_dbm": compression,
        "transistor_pin_dbm": levels, "transistor_gain_db": [gains[level] for level in levels],
    }
    (run / "model_sweep.json").write_text(json.dumps(sweep, indent=1) + "\n")
    return figures


def main():
    try:
        run = Path(_environment("SIGNOFF_DIR"))
        figures = run_bench(Path.cwd(), run)
    except (MeasurementError, OSError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
