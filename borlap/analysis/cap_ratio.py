import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ngspice
from .switch_ron import ModelError, logical_lines

# At 1 MHz a 350 fF unit is 455 kohm, so 1 kohm of wiring in series lowers its reading by (wRC)^2,
# 5 ppm, and the 2 uA read stays far above abstol. The kit's MiM model has no series resistance.
FREQUENCY = 1e6  # Hz

# Floating metal in an extraction has no DC path, and the operating point before .ac then fails.
# 1e12 ohm to ground gives it one, and at 1 MHz it is 1e6 times smaller than 1 pF of coupling.
SHUNT = 1e12  # ohm
SETTINGS = ("ngbehavior=hsa", "ng_nomodcheck", "numdgt=10")
COMBINED = Path("sky130A", "libs.tech", "combined")

# Corners for runs outside signoff, as signoff/prims.limits.toml has them: process, res, cap, temp.
CORNERS = {
    "tt": ("tt", "typical", "typical", 27),
    "ss": ("ss", "high", "high", 85),
    "ff": ("ff", "low", "low", -40),
}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


class CapRatioError(Exception):
    pass


# NETLIST

def read_subckt(netlist, cell=None):
    """(name, ports) of the subcircuit to measure: cell, or else the one not instantiated by another."""
    path = Path(netlist)
    if not path.is_file():
        raise CapRatioError(f"no netlist at {path}")
    try:
        lines = logical_lines(path.read_text(), path)
    except (OSError, UnicodeDecodeError, ModelError) as error:
        raise CapRatioError(f"cannot read {path}: {error}") from None

    subckts, used, open_subckt = {}, set(), None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".ends":
            open_subckt = None
        elif words[0].lower() == ".subckt":
            if len(words) < 2:
                raise CapRatioError(f"{path}: .subckt line without a name")
            if open_subckt:
                raise CapRatioError(f"{path}: .subckt {open_subckt} has no .ends")
            open_subckt = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word.endswith(":"):
                    break
                ports.append(word)
            subckts[words[1].lower()] = (words[1], ports)
        elif words[0][0].lower() == "x":
            used.update(word.lower() for word in words[1:] if "=" not in word)

    if open_subckt:
        raise CapRatioError(f"{path}: .subckt {open_subckt} has no .ends")
    if not subckts:
        raise CapRatioError(f"{path}: no .subckt in the netlist")
    if cell is not None:
        if cell.lower() not in subckts:
            raise CapRatioError(f"{path}: no subcircuit {cell}")
        return subckts[cell.lower()]
    tops = [key for key in subckts if key not in used]
    if len(tops) != 1:
        names = ", ".join(subckts[key][0] for key in tops) or "none"
        raise CapRatioError(f"{path}: cannot tell which subcircuit to measure (top level: {names}); name it with --cell")
    return subckts[tops[0]]


def group_ports(ports, count):
    """The (TOPk, BOTk) port names of groups 1 to count, as the netlist spells them."""
    spelled = {port.upper(): port for port in ports}
    pairs, missing = [], []
    for group in range(1, count + 1):
        names = (f"TOP{group}", f"BOT{group}")
        missing += [name for name in names if name not in spelled]
        pairs.append(tuple(spelled.get(name) for name in names))
    if missing:
        raise CapRatioError(f"ports {' '.join(ports)} lack {' '.join(missing)}")
    return pairs


# KIT HEADER

def kit_header(corner):
    """Deck lines with the models and settings of one of CORNERS, in the form signoff writes."""
    if corner not in CORNERS:
        raise CapRatioError(f"corner must be one of {', '.join(CORNERS)}, not {corner!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CapRatioError("PDK_ROOT is not set")
    kit = Path(root) / COMBINED
    process, res, cap, temp = CORNERS[corner]
    rescap = f"res_{res}__cap_{cap}"
    nominal = {"typical": "nom"}
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{nominal.get(res, res)}.spice",
        f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
        *(f"continuous/{name}.spice" for name in MODEL_FILES),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise CapRatioError(f"{kit}: missing {', '.join(missing)}")
    switches = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
    return [
        f"* {corner}",
        *(f".param {switch}" for switch in switches),
        *(f".include {kit / name}" for name in files),
        ".option seed=1",
        f".temp {temp}",
    ]


# MEASUREMENT

def deck(header, netlist, cell, ports, pairs, frequency=FREQUENCY):
    """One instance of the cell for each group, every port on its own 0 V source, BOTk driven in instance k."""
    lines = [
        "* capacitance between TOPk and BOTk, one instance for each group",
        f".option rshunt={SHUNT:g}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
    ]
    for group, (_, bottom) in enumerate(pairs, 1):
        nets = [f"g{group}_{index}" for index in range(len(ports))]
        lines.append(f"xg{group} {' '.join(nets)} {cell}")
        for index, port in enumerate(ports):
            drive = 1 if port == bottom else 0
            lines.append(f"vg{group}_{index} g{group}_{index} 0 dc 0 ac {drive}")
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    # The current into TOPk is read with its sign, so a negative element between the plates is refused.
    for group, (top, _) in enumerate(pairs, 1):
        lines.append(f"let cap_{group} = imag(i(vg{group}_{ports.index(top)})) / (2 * pi * frequency)")
    lines += [f"print cap_{group}" for group in range(1, len(pairs) + 1)]
    lines += [".endc", ".end"]
    return lines


def problems(output):
    """Lines of an ngspice log that void a run. A value ngspice cannot read becomes a model name, with only a warning."""
    return [line.strip() for line in output.splitlines() if re.search(r"error|warning|can't find|cannot|singular", line, re.I)]


def measure(header, netlist, ratios, folder, cell=None, frequency=FREQUENCY):
    """Capacitance in farads between TOPk and BOTk of each group k = 1 .. len(ratios)."""
    if not Path(header).is_file():
        raise CapRatioError(f"no header at {header}")
    name, ports = read_subckt(netlist, cell)
    pairs = group_ports(ports, len(ratios))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        result = ngspice.run(folder, deck(header, netlist, name, ports, pairs, frequency), SETTINGS)
    except ngspice.SimulationError as error:
        raise CapRatioError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise CapRatioError("ngspice timed out") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    found = problems(output)
    if result.returncode != 0 or found:
        detail = "; ".join(found[:5]) or f"exit code {result.returncode}"
        raise CapRatioError(f"ngspice failed ({detail}), see {folder / 'run.log'}")

    capacitances = []
    for group, (top, bottom) in enumerate(pairs, 1):
        values = re.findall(rf"^cap_{group} = ([^\s,]+)", result.stdout, re.M)
        if len(values) != 1:
            raise CapRatioError(f"no single result for {top}-{bottom} in {folder / 'run.log'}")
        try:
            value = float(values[0])
        except ValueError:
            raise CapRatioError(f"{top}-{bottom} result {values[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CapRatioError(f"{top}-{bottom} capacitance is {value:g} F")
        capacitances.append(value)
    return capacitances


def ratio_error_pct(capacitances, ratios):
    units = [capacitance / ratio for capacitance, ratio in zip(capacitances, ratios, strict=True)]
    return (max(units) / min(units) - 1) * 100


# COMMAND

def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="cap_ratio",
        description="Ratio error of a unit-capacitor array: C between TOPk and BOTk, per unit, worst over best.",
    )
    parser.add_argument("--ratios", nargs="+", type=positive, required=True, help="units in groups 1, 2, ...")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--corner", choices=CORNERS, help="write the kit's header for this corner instead")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--cell", help="subcircuit to measure, default the netlist's top level")
    parser.add_argument("--frequency", type=positive, default=FREQUENCY, help=f"Hz, default {FREQUENCY:g}")
    options = parser.parse_args(argv)
    if len(options.ratios) < 2:
        parser.error("a ratio needs at least two groups")
    if options.corner and options.header:
        parser.error("--corner and a header (--header or $SIGNOFF_HEADER) exclude each other")
    for name in ("netlist", "dir"):
        if not getattr(options, name):
            parser.error(f"no --{name} and no $SIGNOFF_{name.upper()}")
    if not options.header and not options.corner:
        parser.error("no --header, --corner or $SIGNOFF_HEADER")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        header = options.header
        if options.corner:
            folder = Path(options.dir)
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text("\n".join(kit_header(options.corner)) + "\n")
        capacitances = measure(header, options.netlist, options.ratios, options.dir, options.cell, options.frequency)
    except (CapRatioError, OSError) as error:
        print(f"cap_ratio: {error}", file=sys.stderr)
        return 1

    for group, (capacitance, count) in enumerate(zip(capacitances, options.ratios), 1):
        print(f"c{group}_ff = {capacitance * 1e15:.4f}")
        print(f"u{group}_ff = {capacitance / count * 1e15:.4f}")
    print(f"ratio_error_pct = {ratio_error_pct(capacitances, options.ratios):.6g}")
    return 0
