#!/usr/bin/env python3
"""Run a bench deck at one process, supply and temperature, for the make targets."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("cascode", "pedestal", "ota", "flip_network", "inverting_stage")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistor and capacitor corners that go with each process, as in the specification's corners
RES_CAP = {"tt": "nom", "sf": "nom", "fs": "nom", "ss": "high", "ff": "low"}
KIT_LINE = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(RuntimeError):
    pass


def library():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise SimError(f"no model library at {path}; set PDK_ROOT")
    return path


def section(path, name):
    """A library section's cards with whole paths."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SimError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, vdd, temp, params, seed=None, rescap=None):
    if process not in PROCESSES:
        raise SimError(f"unknown corner {process!r}; choose one of {', '.join(PROCESSES)}")
    if rescap not in (None, "nom", "low", "high"):
        raise SimError(f"unknown resistor and capacitor corner {rescap!r}; choose nom, low or high")
    # resistors and capacitors follow the process unless a crossing sets them
    corner = rescap or RES_CAP[process]
    # a seed draws one mismatch sample from the kit's _mm section
    models = "\n".join(section(library(), process + ("_mm" if seed else "")))
    if corner != "nom":
        models = models.replace("res_nom", f"res_{corner}").replace("cap_nom", f"cap_{corner}")
        typical = "res_typical__cap_typical"
        models = models.replace(typical, f"res_{corner}__cap_{corner}")
    lines = [models, f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    for cell in CELLS:
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.exists():
            raise SimError(f"{netlist} is missing: run make netlists")
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n"


def expanded(path, seen=()):
    """The deck's lines with the project's own includes read in, as signoff reads them."""
    path = Path(path)
    if path in seen:
        raise SimError(f"{path} includes itself")
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not KIT_LINE.match(line):
            name = Path(match[1])
            included = name if name.is_absolute() else path.parent / name
            if not included.exists():
                raise SimError(f"{path}: no file {name} to include")
            yield from expanded(included, (*seen, path))
        else:
            yield line


def linked_cosim(lines, folder):
    """ngspice lowers the case of sim_args, so each co-simulation binary is linked into the run folder."""
    for n, line in enumerate(lines):
        match = re.match(r'(?i)(\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)', line)
        if match:
            place = Path(folder) / f"cosim{n}.vvp"
            place.unlink(missing_ok=True)
            if not Path(match[2]).exists():
                raise SimError(f"{match[2]} is missing: run make sequencer")
            place.symlink_to(match[2])
            line = line.replace(match[2], f"./{place.name}")
        yield line


def deck_text(deck, process, vdd, temp, params, seed=None, folder=".", rescap=None):
    lines = list(linked_cosim(list(expanded(deck)), folder))
    title, body = lines[0], [line for line in lines[1:] if not KIT_LINE.match(line)]
    # the run's parameters follow the deck's own defaults, and the last .param wins
    end = next((n for n, line in enumerate(body) if line.strip().lower() == ".end"), len(body))
    return "\n".join([title, *body[:end], header(process, vdd, temp, params, seed, rescap), ".end", ""])


def run(deck, folder, process="tt", vdd=1.8, temp=27, params=None, seed=None, minutes=30, rescap=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    path = folder / "run.sp"
    path.write_text(deck_text(deck, process, vdd, temp, params or {}, seed, folder, rescap))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode or bad:
        raise SimError(f"ngspice failed (see {folder / 'run.log'}): {(bad or ['exit code %d' % done.returncode])[0]}")
    return {match[1]: float(match[2]) for match in map(VALUE.match, log.split("\n")) if match}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--corner", default="tt", help="process corner: " + " ".join(PROCESSES))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--param", action="append", default=[], help="name=value, passed as .param")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed (1 or more)")
    parser.add_argument("--rescap", choices=("nom", "low", "high"), help="resistor and capacitor corner (default: the process's own)")
    args = parser.parse_args(argv)
    params = {}
    for item in args.param:
        name, _, value = item.partition("=")
        if not name or not value:
            parser.error(f"--param takes name=value, not {item!r}")
        params[name] = value
    try:
        if args.seed is not None and args.seed < 1:
            parser.error("--seed takes a whole number from 1")
        values = run(args.deck, args.out, args.corner, args.vdd, args.temp, params, args.seed, rescap=args.rescap)
    except SimError as error:
        print(f"sim.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
