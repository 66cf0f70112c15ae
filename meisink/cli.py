"""Command line of the measurement package: python3 -m meisink COMMAND ..."""

import argparse
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import noise, sparams, tones, wake
from .errors import MeasurementError
from .rawfile import read_raw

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


def run_twotone(args):
    if len(args.records) not in (2, 4):
        raise MeasurementError("give FILE PIN, or FILE PIN FILE2 PIN2")
    results = []
    for name, level in zip(args.records[0::2], args.records[1::2]):
        try:
            pin = float(level)
        except ValueError:
            raise MeasurementError(f"input power {level!r} of {name} is not a number") from None
        time, signal = _record(args, name)
        with _about(name):
            results.append(tones.two_tone(time, signal, args.f1, args.f2, pin, args.load))

    lower = min(results, key=lambda result: result.pin)
    figures = {args.name: lower.iip3_dbm}
    if len(results) == 2:
        upper = max(results, key=lambda result: result.pin)
        im3_slope, _ = tones.check_slopes(lower, upper)
        figures[f"{args.name}_im3_slope"] = im3_slope

    if args.off is not None:
        off = _off_record(args)
        if off.pin != lower.pin:
            raise MeasurementError(
                f"the --off record is at {off.pin:g} dBm and the lower record at {lower.pin:g} dBm; "
                "the sinker's gain is taken at one input level"
            )
        figures[args.off_name] = off.iip3_dbm
        figures[args.gain_name] = lower.iip3_dbm - off.iip3_dbm
    return figures


def _off_record(args):
    if args.off_name is None or args.gain_name is None:
        raise MeasurementError("--off needs --off-name and --gain-name")
    name, level = args.off
    try:
        pin = float(level)
    except ValueError:
        raise MeasurementError(f"input power {level!r} of {name} is not a number") from None
    time, signal = _record(args, name)
    with _about(name):
        return tones.two_tone(time, signal, args.f1, args.f2, pin, args.load)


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

    twotone = commands.add_parser("twotone", parents=[common], help="IIP3 from one or two two-tone records")
    twotone.add_argument("--f1", type=float, required=True)
    twotone.add_argument("--f2", type=float, required=True)
    twotone.add_argument("--load", type=float, required=True, help="load resistance in ohm")
    twotone.add_argument("--vector", required=True, help="output voltage vector, for example v(rfout)")
    twotone.add_argument("--name", required=True, help="name of the printed figure")
    twotone.add_argument(
        "--off", nargs=2, default=None, metavar=("FILE", "PIN"),
        help="record with the sinker's bias off, at the lower record's level",
    )
    twotone.add_argument("--off-name", default=None, help="name of the IIP3 of the --off record")
    twotone.add_argument("--gain-name", default=None, help="name of the IIP3 less that of the --off record")
    twotone.add_argument(
        "records", nargs="+", metavar="FILE PIN",
        help="raw file and available power of each tone in dBm, once or twice",
    )
    twotone.set_defaults(run=run_twotone)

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
