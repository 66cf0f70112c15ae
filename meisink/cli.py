"""Command line of the measurement package: python3 -m meisink COMMAND ..."""

import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import noise, sparams, tones, wake
from .errors import MeasurementError
from .rawfile import read_raw, write_raw

BAND = (1.9e9, 2.4e9)
STABILITY_BAND = (0.1e9, 10e9)


def _resolve(args, name):
    base = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR") or "."
    return Path(base) / name


def _real_vector(plot, name):
    vector = plot.vector(name)
    if np.iscomplexobj(vector):
        raise MeasurementError(f"{plot.path}: vector {name!r} is complex, a real plot is needed")
    return vector


@contextmanager
def _about(name):
    try:
        yield
    except MeasurementError as exc:
        raise MeasurementError(f"{name}: {exc}") from None


def _band(values):
    low, high = values
    if not 0 <= low < high:
        raise MeasurementError(f"--band needs a low edge below the high edge, not {low:g} {high:g}")
    return low, high


# commands

def run_sp(args):
    frequency, s = sparams.read_s2p(_resolve(args, args.file))
    with _about(args.file):
        return sparams.band_figures(frequency, s, _band(args.band))


def run_stab(args):
    frequency, s = sparams.read_s2p(_resolve(args, args.file))
    with _about(args.file):
        return sparams.stability_figures(frequency, s, _band(args.band))


def run_noise(args):
    plot = read_raw(_resolve(args, args.file))
    frequency = np.real(plot.vector("frequency"))
    inoise = plot.vector("inoise_spectrum")
    with _about(args.file):
        return {"nf_max_db": noise.nf_max_db(frequency, inoise, _band(args.band), args.rs)}


def _record(args, name):
    plot = read_raw(_resolve(args, name))
    return _real_vector(plot, "time"), _real_vector(plot, args.vector)


def _level(text, name):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"input power {text!r} of {name} is not a number") from None


def _records(values):
    if len(values) < 2 or len(values) % 2:
        raise MeasurementError("give FILE PIN, once or for each level of the ladder")
    records = {}
    for name, text in zip(values[0::2], values[1::2]):
        level = _level(text, name)
        if level in records:
            raise MeasurementError(f"{name} and {records[level]} are both at {level:g} dBm")
        records[level] = name
    return records


def _stem(name):
    return name[: -len("_dbm")] if name.endswith("_dbm") else name


def _two_tone(args, name, level):
    time, signal = _record(args, name)
    with _about(name):
        return tones.two_tone(time, signal, args.f1, args.f2, level, args.load)


def run_twotone(args):
    files = _records(args.records)
    figures = {}
    stem = _stem(args.name)
    if len(files) == 1:
        ((level, name),) = files.items()
        lower = _two_tone(args, name, level)
        with _about(name):
            tones.check_floor(lower)
        figures[args.name] = lower.iip3_dbm
        figures[f"{stem}_floor_db"] = lower.floor_margin_db
    else:
        rung = tones.climb(lambda level: _two_tone(args, files[level], level), list(files))
        for failure in rung.failures:
            print(f"meisink twotone: {args.vector} at {failure}; trying the pair below", file=sys.stderr)
        lower = rung.pair.lower
        figures[args.name] = lower.iip3_dbm
        figures[f"{args.name}_im3_slope"] = rung.pair.im3_slope
        figures[f"{stem}_floor_db"] = rung.pair.floor_margin_db
        figures[f"{stem}_pin_dbm"] = lower.pin

    if args.off:
        if args.off_name is None or args.gain_name is None:
            raise MeasurementError("--off needs --off-name and --gain-name")
        off_files = _records([value for pair in args.off for value in pair])
        if lower.pin not in off_files:
            levels = ", ".join(f"{level:g}" for level in off_files)
            raise MeasurementError(
                f"no --off record at {lower.pin:g} dBm, the lower record's level (given: {levels} dBm); "
                "the sinker's gain is taken at one input level"
            )
        name = off_files[lower.pin]
        off = _two_tone(args, name, lower.pin)
        with _about(name):
            tones.check_floor(off)
        figures[args.off_name] = off.iip3_dbm
        figures[f"{_stem(args.off_name)}_floor_db"] = off.floor_margin_db
        figures[args.gain_name] = lower.iip3_dbm - off.iip3_dbm
    return figures


def run_needs(args):
    files = _records(args.records)
    if args.level not in files:
        raise MeasurementError(f"{args.level:g} dBm is not a level of the ladder")
    present = {level: name for level, name in files.items() if _resolve(args, name).is_file()}
    if args.level in present:
        raise MeasurementError(f"{present[args.level]} is already there")
    plots = {level: read_raw(_resolve(args, name)) for level, name in present.items()}
    vectors = sorted({name for plot in plots.values() for name in plot.names[1:]})
    if not vectors:
        raise MeasurementError("no record holds a vector to walk the ladder on")

    needed = False
    for vector in vectors:
        def read(level):
            if level not in plots:
                return None
            plot = plots[level]
            with _about(present[level]):
                return tones.two_tone(
                    _real_vector(plot, "time"), _real_vector(plot, vector), args.f1, args.f2, level, args.load
                )

        rung = tones.climb(read, list(files))
        for failure in rung.failures:
            print(f"meisink needs: {vector} at {failure}", file=sys.stderr)
        if rung.pair is None:
            if rung.needed != args.level:
                raise MeasurementError(f"{vector} needs a record at {rung.needed:g} dBm first")
            needed = True
    write_raw(_resolve(args, args.write), {"needed": np.array([float(needed)])}, plotname="ladder")
    return {}


def run_tone(args):
    time, signal = _record(args, args.file)
    with _about(args.file):
        return {"gain_db": tones.tone_gain_db(time, signal, args.f, args.pin, args.load)}


def run_wake(args):
    plot = read_raw(_resolve(args, args.file))
    time = _real_vector(plot, "time")
    waves = [_real_vector(plot, name) for name in (args.pd, args.core, args.buffer, args.sinker)]
    with _about(args.file):
        return wake.wake_figures(time, *waves, threshold=args.threshold, tail=args.tail)


# argument parsing

def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument(
        "--dir", default=argparse.SUPPRESS,
        help="folder that file arguments are relative to (default: $SIGNOFF_DIR, else the current folder)",
    )

    parser = argparse.ArgumentParser(
        prog="python3 -m meisink",
        description="Print testbench figures as 'name = value' lines.",
    )
    parser.add_argument("--dir", default=None, help=argparse.SUPPRESS)
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    sp = commands.add_parser("sp", parents=[common], help="S21 and S11 figures of a Touchstone file")
    sp.add_argument("file", metavar="FILE.s2p")
    sp.add_argument("--band", nargs=2, type=float, default=BAND, metavar=("LOW", "HIGH"))
    sp.set_defaults(run=run_sp)

    stab = commands.add_parser("stab", parents=[common], help="Rollett K and |Delta| of a Touchstone file")
    stab.add_argument("file", metavar="FILE.s2p")
    stab.add_argument("--band", nargs=2, type=float, default=STABILITY_BAND, metavar=("LOW", "HIGH"))
    stab.set_defaults(run=run_stab)

    noise_command = commands.add_parser("noise", parents=[common], help="noise figure from a .noise raw file")
    noise_command.add_argument("file", metavar="FILE.raw")
    noise_command.add_argument("--band", nargs=2, type=float, default=BAND, metavar=("LOW", "HIGH"))
    noise_command.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    noise_command.set_defaults(run=run_noise)

    twotone = commands.add_parser("twotone", parents=[common], help="IIP3 from one record or a ladder of records")
    twotone.add_argument("--f1", type=float, required=True)
    twotone.add_argument("--f2", type=float, required=True)
    twotone.add_argument("--load", type=float, required=True, help="load resistance in ohm")
    twotone.add_argument("--vector", required=True, help="output voltage vector, for example v(rfout)")
    twotone.add_argument("--name", required=True, help="name of the printed figure")
    twotone.add_argument(
        "--off", nargs=2, action="append", default=[], metavar=("FILE", "PIN"),
        help="record with the sinker's bias off; give one for each level that the ladder may settle on",
    )
    twotone.add_argument("--off-name", default=None, help="name of the IIP3 of the --off record")
    twotone.add_argument("--gain-name", default=None, help="name of the IIP3 less that of the --off record")
    twotone.add_argument(
        "records", nargs="+", metavar="FILE PIN",
        help="raw file and available power of each tone in dBm, once or for each level of the ladder",
    )
    twotone.set_defaults(run=run_twotone)

    needs = commands.add_parser(
        "needs", parents=[common], help="whether the ladder of two-tone records needs the record at a level"
    )
    needs.add_argument("--f1", type=float, required=True)
    needs.add_argument("--f2", type=float, required=True)
    needs.add_argument("--load", type=float, required=True, help="load resistance in ohm")
    needs.add_argument("--level", type=float, required=True, help="level of the next record in dBm")
    needs.add_argument("--write", required=True, metavar="FILE", help="raw file for the answer, vector 'needed'")
    needs.add_argument(
        "records", nargs="+", metavar="FILE PIN", help="raw file and level of every rung of the ladder",
    )
    needs.set_defaults(run=run_needs)

    tone = commands.add_parser("tone", parents=[common], help="transducer gain of a single tone")
    tone.add_argument("--f", type=float, required=True)
    tone.add_argument("--pin", type=float, required=True, help="available input power in dBm")
    tone.add_argument("--load", type=float, required=True, help="load resistance in ohm")
    tone.add_argument("--vector", required=True, help="output voltage vector")
    tone.add_argument("file", metavar="FILE")
    tone.set_defaults(run=run_tone)

    wake_command = commands.add_parser("wake", parents=[common], help="wake-up figures of the power-down bench")
    wake_command.add_argument("file", metavar="FILE")
    wake_command.add_argument("--pd", required=True)
    wake_command.add_argument("--core", required=True)
    wake_command.add_argument("--buffer", required=True)
    wake_command.add_argument("--sinker", required=True)
    wake_command.add_argument("--threshold", type=float, default=None, help="PD threshold in V")
    wake_command.add_argument("--tail", type=float, default=0.5e-6, help="averaging time in s")
    wake_command.set_defaults(run=run_wake)

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasurementError as exc:
        print(f"meisink {args.command}: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"meisink {args.command}: {name} is not finite ({value})", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
