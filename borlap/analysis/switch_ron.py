import ast
import dataclasses
import math
import os
import re
from pathlib import Path

EPSILON_0 = 8.8541878e-12  # F/m
THERMAL_VOLTAGE = 0.025852  # V at 300 K
INTRINSIC = 1.45e10  # silicon carriers per cm3 at 300 K, the unit of ndep
LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CARD_TYPES = {"nfet": "nmos", "pfet": "pmos"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
BIN_TOLERANCE = 1e-9  # relative, so that 0.42 um times 1e-6 still reaches a 4.2e-7 bin edge

# Width and length terms the estimate leaves out; the kit sets them to zero.
UNUSED_GEOMETRY = ("xl", "xw", "ll", "lw", "lwl", "wl", "ww", "wwl")


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Card:
    name: str
    values: dict  # parameter: expression text


@dataclasses.dataclass
class Device:
    kind: str
    card: Card
    scope: dict  # kit and subcircuit parameters as expressions
    instance: dict  # parameters on the subcircuit's transistor line
    scale: float  # metres per unit of instance w and l

    def value(self, name):
        """A card parameter as it stands, without binning."""
        if name not in self.card.values:
            raise ModelError(f"{self.card.name}: no {name}")
        return evaluate(self.card.values[name], self.scope, f"{self.card.name} {name}")

    def binned(self, name, l_eff, w_eff):
        """P0 + PL/Leff + PW/Weff + PP/(Leff Weff), with sizes in metres unless binunit is 1 (um)."""
        unit = 1e6 if self.value("binunit") == 1 else 1.0
        l_bin, w_bin = l_eff * unit, w_eff * unit
        total = self.value(name)
        for prefix, divisor in (("l", l_bin), ("w", w_bin), ("p", l_bin * w_bin)):
            if prefix + name in self.card.values:
                total += self.value(prefix + name) / divisor
        return total

    def on_line(self, name, default=None):
        if name not in self.instance:
            if default is None:
                raise ModelError(f"{DEVICES[self.kind]}: no {name} on its transistor")
            return default
        return evaluate(self.instance[name], self.scope, f"{DEVICES[self.kind]} {name}")


@dataclasses.dataclass
class Estimate:
    """The hand figures behind one on-resistance. Lengths in metres, mobility in m2/Vs, Cox in F/m2."""

    kind: str
    card: str
    w_eff: float
    l_eff: float
    u0: float
    cox: float
    vth: float
    overdrive: float
    mobility_factor: float  # 1 / (1 + ua E + ub E^2)
    plain_ohms: float  # square law with u0
    channel_ohms: float  # square law with u0 times the mobility factor
    rdsw_ohms: float
    diffusion_ohms: float  # rsh (nrd + nrs)

    @property
    def ohms(self):
        return self.channel_ohms + self.rdsw_ohms + self.diffusion_ohms


# READING

def pdk_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise ModelError(f"no model library at {path}")
    return path


def logical_lines(text, source="netlist"):
    """Lines of SPICE text with continuations joined and comments dropped.

    An inline ; or $ starts a comment only after whitespace, so a name holding $ (Magic writes some) is kept.
    """
    lines = []
    for raw in text.splitlines():
        line = re.split(r"(?:^|\s)[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"{source}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_lines(path):
    """Logical lines of a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    return logical_lines(text, path)


def assignments(text, where):
    """The name = value pairs of a line, lower case. A value may hold spaces inside brackets."""
    text = text.lower()
    depth, depths = 0, []
    for char in text:
        depth += (char in "{(") - (char in "})")
        if depth < 0:
            break
        depths.append(depth)
    if depth:
        raise ModelError(f"{where}: unbalanced brackets in {text!r}")
    names = [match for match in re.finditer(r"([a-z_][\w.]*)\s*=(?!=)", text) if depths[match.start()] == 0]
    pairs = {}
    for index, match in enumerate(names):
        end = names[index + 1].start() if index + 1 < len(names) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelError(f"{where}: {match.group(1)} has no value")
        pairs[match.group(1)] = value
    return pairs


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(expression, scope, where, active=()):
    """The value of a parameter expression whose names are looked up, and evaluated in turn, in scope."""
    number = spice_number(expression)
    if number is not None:
        return number
    try:
        tree = ast.parse(expression.replace("{", "(").replace("}", ")"), mode="eval")
    except SyntaxError as error:
        raise ModelError(f"{where}: cannot parse {expression!r}") from error
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
            divisor = value(node.right)
            if divisor == 0:
                raise ModelError(f"{where}: division by zero in {expression!r}")
            return value(node.left) / divisor
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [value(argument) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1 and arguments[0] >= 0:
                return math.sqrt(arguments[0])
            if node.func.id == "exp" and len(arguments) == 1:
                return math.exp(arguments[0])
            # Monte Carlo draws sit behind MC_PR_SWITCH and MC_MM_SWITCH, which every corner
            # section sets to zero, so a draw is taken at its mean.
            if node.func.id in ("agauss", "gauss") and len(arguments) == 3:
                return arguments[0]
        raise ModelError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {expression!r}")

    def lookup(name):
        if name not in scope:
            raise ModelError(f"{where}: {name} is not defined")
        if name in active:
            raise ModelError(f"{where}: {name} is defined in terms of itself")
        return evaluate(scope[name], scope, f"{where}, {name}", (*active, name))

    return value(tree.body)


def lib_section(path, corner):
    lines = spice_lines(path)
    heads = [" ".join(line.lower().split()) for line in lines]
    try:
        start = heads.index(f".lib {corner}")
        end = heads.index(f".endl {corner}", start)
    except ValueError as error:
        raise ModelError(f"{path}: no section .lib {corner}") from error
    return lines[start + 1:end]


def included(section, library, pattern):
    """The one file of the section's includes whose name matches pattern."""
    found = []
    for line in section:
        words = line.split(None, 1)
        if words[0].lower() == ".include" and len(words) == 2:
            target = words[1].strip().strip("'\"")
            if re.fullmatch(pattern, Path(target).name):
                found.append(library.parent / target)
    if len(found) != 1:
        raise ModelError(f"{library}: expected one include matching {pattern}, found {len(found)}")
    if not found[0].is_file():
        raise ModelError(f"{library}: included file {found[0]} is missing")
    return found[0]


def parameters(lines, where):
    scope = {}
    for line in lines:
        if line.lower().startswith(".param"):
            scope.update(assignments(line[len(".param"):], where))
    return scope


def read_device(kind, w, l, corner="tt"):
    """The kit's model card of one device, the bin that holds w and l (um), with the corner's parameters."""
    if kind not in DEVICES:
        raise ValueError(f"kind must be one of {', '.join(DEVICES)}, not {kind!r}")
    library = pdk_library()
    section = lib_section(library, corner)
    global_file = included(section, library, r"models_global\.spice")
    corner_file = included(section, library, r"parameters_fet_\w+\.spice")
    fet_file = included(section, library, r"models_fet\.spice")

    # KIT PARAMETERS
    global_lines = spice_lines(global_file)
    scope = parameters(section, library)
    scope.update(parameters(spice_lines(corner_file), corner_file))
    scope.update(parameters(global_lines, global_file))
    scales = [re.match(r"\.options?\s+scale\s*=\s*(\S+)", line.lower()) for line in global_lines]
    scales = [spice_number(match.group(1)) for match in scales if match]
    if not scales or None in scales:
        raise ModelError(f"{global_file}: no readable .option scale")

    # SUBCIRCUIT
    subckt = DEVICES[kind]
    lines = spice_lines(fet_file)
    heads = [line.lower().split()[:2] for line in lines]
    try:
        start = heads.index([".subckt", subckt])
        end = next(index for index in range(start, len(lines)) if heads[index][:1] == [".ends"])
    except (ValueError, StopIteration) as error:
        raise ModelError(f"{fet_file}: no subcircuit {subckt}") from error
    body = lines[start:end]
    scope.update(assignments(body[0], fet_file))
    scope.update(parameters(body, fet_file))
    scope.update({"w": repr(float(w)), "l": repr(float(l))})
    transistors = [line for line in body if line[0].lower() == "m"]
    if len(transistors) != 1:
        raise ModelError(f"{fet_file}: {subckt} holds {len(transistors)} transistors, not one")
    words = transistors[0].lower().split()
    if len(words) < 6:
        raise ModelError(f"{fet_file}: cannot read the transistor line of {subckt}")
    base, instance = words[5], assignments(" ".join(words[6:]), fet_file)

    # BIN
    cards = []
    for line in body:
        match = re.match(r"\.model\s+(\S+)\s+(\w+)(.*)", line, re.IGNORECASE)
        if match and re.fullmatch(re.escape(base) + r"\.\d+", match.group(1).lower()):
            name = match.group(1).lower()
            if match.group(2).lower() != CARD_TYPES[kind]:
                raise ModelError(f"{fet_file}: {name} is {match.group(2)}, not {CARD_TYPES[kind]}")
            cards.append(Card(name, assignments(match.group(3), f"{fet_file}, {name}")))
    if not cards:
        raise ModelError(f"{fet_file}: no model cards {base}.N in {subckt}")
    held = [card for card in cards if holds(Device(kind, card, scope, instance, scales[-1]), w, l)]
    if len(held) != 1:
        names = ", ".join(card.name for card in held) or "none"
        raise ModelError(f"{subckt} w={w:g} l={l:g}: expected one bin to hold the device, found {names}")
    return Device(kind, held[0], scope, instance, scales[-1])


def holds(device, w, l):
    """The standard binning rule, min <= size < max, as HSPICE and ngspice with ngbehavior=hsa apply it."""
    w, l = w * device.scale, l * device.scale
    lmin, lmax, wmin, wmax = (device.value(name) * (1 - BIN_TOLERANCE) for name in ("lmin", "lmax", "wmin", "wmax"))
    return lmin <= l < lmax and wmin <= w < wmax


# HAND CALCULATION

def estimate(kind, w, l, vgs, corner="tt", vsb=0.0):
    """On-resistance figures of one nfet or pfet at small Vds, with w and l in um, and vgs and the source-to-body
    reverse bias vsb as magnitudes in volts."""
    if vgs <= 0:
        raise ValueError(f"vgs is a magnitude in volts, not {vgs}")
    if vsb < 0:
        raise ValueError(f"vsb is a reverse bias in volts, not {vsb}")
    device = read_device(kind, w, l, corner)
    card = device.card.name
    for name in UNUSED_GEOMETRY:
        if name in device.card.values and device.value(name) != 0:
            raise ModelError(f"{card}: {name} is not zero and the estimate leaves it out")

    # GEOMETRY
    w_eff = w * device.scale - 2 * device.value("wint")
    l_eff = l * device.scale - 2 * device.value("lint")
    if w_eff <= 0 or l_eff <= 0:
        raise ModelError(f"{card}: effective size {w_eff:g} m by {l_eff:g} m")

    # SQUARE LAW
    sign = 1 if kind == "nfet" else -1
    vth = sign * (device.binned("vth0", l_eff, w_eff) + device.on_line("delvto", default=0.0)) + body_effect(device, vsb)
    toxe = device.value("toxe")
    cox = device.value("epsrox") * EPSILON_0 / toxe
    u0 = device.binned("u0", l_eff, w_eff)
    overdrive = vgs - vth
    if vth <= 0 or overdrive <= 0 or u0 <= 0:
        raise ModelError(f"{card}: Vth = {vth:.3f} V and u0 = {u0:g} m2/Vs at |Vgs| = {vgs} V")
    plain = 1 / (u0 * cox * w_eff / l_eff * overdrive)

    # The plain square law misses the tgate bench by more than 1.5 (it gives 0.56 times the nfet's
    # resistance and 3.2 times the pfet's), so two first-order terms are added. Mobility is scaled by
    # 1 / (1 + ua E + ub E^2) at the mobmod 0 field E = (Vov + 2 Vth) / toxe. The pfet's ua is negative,
    # so its factor is above one. The series resistance is rdsw over Weff plus the diffusion resistors
    # rsh nrd and rsh nrs that the kit's subcircuit places outside the channel.
    if device.value("mobmod") != 0:
        raise ModelError(f"{card}: the mobility factor is the mobmod 0 form, not mobmod {device.value('mobmod'):g}")
    field = (overdrive + 2 * vth) / toxe
    ua, ub = device.binned("ua", l_eff, w_eff), device.binned("ub", l_eff, w_eff)
    mobility_factor = 1 / (1 + ua * field + ub * field**2)
    if mobility_factor <= 0:
        raise ModelError(f"{card}: mobility factor {mobility_factor:g} at {field:g} V/m")
    channel = plain / mobility_factor

    # SERIES
    rdsw = device.binned("rdsw", l_eff, w_eff) / (w_eff * 1e6) ** device.value("wr")
    diffusion = device.value("rsh") * (device.on_line("nrd") + device.on_line("nrs"))
    return Estimate(kind, card, w_eff, l_eff, u0, cox, vth, overdrive, mobility_factor, plain, channel, rdsw, diffusion)


def body_effect(device, vsb):
    """Threshold rise at a source-to-body reverse bias vsb: BSIM4's k1 (sqrt(phis + vsb) - sqrt(phis)) + k2 vsb
    term, with phis = 0.4 V + kT/q ln(ndep / ni) + phin at 300 K."""
    if vsb == 0:
        return 0.0
    phis = 0.4 + THERMAL_VOLTAGE * math.log(device.value("ndep") / INTRINSIC) + device.value("phin")
    return device.value("k1") * (math.sqrt(phis + vsb) - math.sqrt(phis)) + device.value("k2") * vsb


def square_law_ron(kind, w, l, vgs, corner="tt", vsb=0.0):
    """Square-law triode on-resistance in ohms of an nfet or pfet; w and l in um, vgs and vsb magnitudes in volts."""
    return estimate(kind, w, l, vgs, corner, vsb).ohms
