"""Collects the views of meisink from one whole sign-off run and the build into build/views/.

Usage: build/venv/bin/python doc/views.py [RUN] [--out DIR] [--partial]   (make views)
"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
import warnings
from pathlib import Path

import skrf

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "meisink.limits.toml"
GDS = ROOT / "build" / "gds" / "lna_core.gds"
OSDI = ROOT / "build" / "model" / "meisink.osdi"
EXAMPLE = ROOT / "model" / "example.sp"
EXAMPLE_CORNER = "tt"
EXAMPLE_TIMEOUT = 300


class ViewError(Exception):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def describe(corner):
    text = f"{corner['process']} transistors, {corner['vdd']:g} V, {corner['temp']:g} C"
    if "res" in corner:
        text += f", resistors and MIM capacitors {corner['res']}"
    return text


def required(path, what):
    if not path.is_file():
        raise ViewError(f"{path} is missing ({what})")
    return path


def corner_files(run, name):
    spec = run / "spec"
    files = {
        "s2p": required(spec / "sp" / name / "sp.s2p", f"no sp run at {name}"),
        "card": required(spec / "model" / name / "model_card.spice", f"no model fit at {name}"),
    }
    # the card is written before the model is swept, so a card alone does not show a finished bench
    required(spec / "model" / name / "model_sweep.json",
             f"the model bench did not finish at {name}, see {spec / 'model' / name / 'command.log'}")
    return files


def check_age(built, reference):
    if built.stat().st_mtime > reference.stat().st_mtime:
        raise ViewError(f"{built} was rebuilt after the run that wrote {reference}, sign off again first")


def collect(run, partial):
    if not run.is_dir():
        raise ViewError(f"{run} does not exist, make signoff writes it (or give RUN=FOLDER)")
    if not (run / "spec").is_dir():
        raise ViewError(f"{run} is not a sign-off run folder (it has no spec/)")
    files, skipped = {}, []
    for name in corners():
        try:
            files[name] = corner_files(run, name)
        except ViewError as exc:
            if not partial:
                raise
            print(f"views: skipped {name}: {exc}", file=sys.stderr)
            skipped.append(name)
    if EXAMPLE_CORNER not in files:
        raise ViewError(f"the example needs the {EXAMPLE_CORNER} card")

    netlist = required(run / "netlists" / "lna_core.spice",
                       "no extracted lna_core, the run may have simulated its schematic")
    required(GDS, "make layout draws it")
    required(OSDI, "make model compiles it")
    required(EXAMPLE, "the example deck")
    check_age(GDS, netlist)
    check_age(OSDI, files[EXAMPLE_CORNER]["card"])
    return files, netlist, skipped


def write_touchstone(source, target, name, corner):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        network = skrf.Network(str(source))
    network.comments = "\n".join([
        f" meisink, corner {name}: {describe(corner)}",
        " From the transistor-level S-parameter bench (benches/sp.sp) with the extracted lna_core,",
        " in a sign-off run of signoff/meisink.toml. PD is low and both ports are 50 ohm.",
        " The 150 fF mixer load on RFOUT lies inside port 2.",
    ])
    network.write_touchstone(str(target.with_suffix("")), skrf_comment=False)


def run_example(out):
    try:
        result = subprocess.run(["ngspice", "-b", EXAMPLE.name], cwd=out, capture_output=True,
                                text=True, timeout=EXAMPLE_TIMEOUT)
    except FileNotFoundError:
        raise ViewError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"{EXAMPLE.name} ran past {EXAMPLE_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    lines = text.splitlines()
    errors = [index for index, line in enumerate(lines) if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "\n".join(lines[errors[0]:errors[0] + 3]) if errors else f"exit {result.returncode}"
        raise ViewError(f"{EXAMPLE.name} failed in {out}:\n{detail}")
    printed = dict(re.findall(r"^(gain_db|iip3_dbm)\s*=\s*(\S+)", text, re.MULTILINE))
    if len(printed) != 2:
        raise ViewError(f"{EXAMPLE.name} printed no gain_db or iip3_dbm")
    return printed


def build_views(run, out, partial):
    files, netlist, skipped = collect(run, partial)
    table = corners()

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for name, corner_file in files.items():
        write_touchstone(corner_file["s2p"], out / f"meisink_{name}.s2p", name, table[name])
        shutil.copyfile(corner_file["card"], out / f"meisink_{name}.model.spice")
    shutil.copyfile(netlist, out / "lna_core.spice")
    shutil.copyfile(GDS, out / GDS.name)
    shutil.copyfile(OSDI, out / OSDI.name)
    shutil.copyfile(EXAMPLE, out / EXAMPLE.name)

    printed = run_example(out)
    print(f"{out}: {len(files)} corners, example at {EXAMPLE_CORNER}: "
          f"gain {float(printed['gain_db']):.2f} dB, IIP3 {float(printed['iip3_dbm']):.2f} dBm")
    if skipped:
        print(f"views: partial, no views at {', '.join(skipped)}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="views of meisink from a whole sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/meisink", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "views", type=Path)
    parser.add_argument("--partial", action="store_true",
                        help="leave out corners whose runs are missing, and say which")
    args = parser.parse_args()
    try:
        build_views(args.run, args.out, args.partial)
    except (ViewError, OSError) as exc:
        print(f"views: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
