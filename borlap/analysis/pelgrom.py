import dataclasses
import math
import os
import re
from pathlib import Path

from .switch_ron import DEVICES, ModelError, evaluate, read_device, spice_lines, spice_number

REFERENCE = Path("sky130A", "libs.ref", "sky130_fd_pr", "spice")
DRAW = re.compile(r"agauss\(([^(),]+),([^(),]+),([^(),]+)\)")
LINEARITY = 1e-6  # relative difference allowed between the +1 and -1 sigma shifts


@dataclasses.dataclass
class Finger:
    """One transistor instance of a device, with the sigma of its threshold shift in volts."""

    kind: str
    w: float  # um
    l: float  # um
    card: str
    sigma: float

    @property
    def weight(self):
        return self.w / self.l


@dataclasses.dataclass
class PairEstimate:
    side_a: list
    side_b: list

    @staticmethod
    def device_sigma(fingers):
        # Fingers at one gate voltage share the device's current in proportion to W/L, so the
        # device's threshold shift is the W/L-weighted mean of its fingers' shifts.
        total = sum(finger.weight for finger in fingers)
        return math.sqrt(sum((finger.weight * finger.sigma) ** 2 for finger in fingers)) / total

    @property
    def sigma_a(self):
        return self.device_sigma(self.side_a)

    @property
    def sigma_b(self):
        return self.device_sigma(self.side_b)

    @property
    def sigma(self):
        """Input-referred offset sigma in volts, from the threshold terms alone."""
        return math.hypot(self.sigma_a, self.sigma_b)


# MISMATCH OF ONE FINGER

def finger_sigma(kind, w, l, corner="tt"):
    """Sigma of delvto for one instance of w by l um, as the kit draws it when MC_MM_SWITCH is 1."""
    device = read_device(kind, w, l, corner)
    where = f"{DEVICES[kind]} w={w:g} l={l:g}"

    if "delvto" not in device.instance:
        raise ModelError(f"{where}: no delvto on the transistor")
    drawn = drawn_names(device.scope)
    scopes = {}
    for step in (-1, 0, 1):
        scopes[step] = {name: shifted(text, step) for name, text in device.scope.items()}
        scopes[step]["mc_mm_switch"] = "1"

    def moved(text, what):
        if not draws(text, drawn):
            return False
        low, high = (evaluate(shifted(text, step), scopes[step], what) for step in (0, 1))
        return low != high

    # Only delvto may move with the mismatch draws, because the estimate has no term for the
    # others. Process draws sit behind MC_PR_SWITCH, which stays as the corner sets it.
    for name, text in device.instance.items():
        if name != "delvto" and moved(text, f"{where} {name}"):
            raise ModelError(f"{where}: {name} has a mismatch draw that the estimate leaves out")
    for name, text in device.card.values.items():
        if moved(text, f"{device.card.name} {name}"):
            raise ModelError(f"{device.card.name}: {name} has a mismatch draw that the estimate leaves out")
    if not draws(device.instance["delvto"], drawn):
        raise ModelError(f"{where}: delvto holds no agauss draw")

    shifts = [evaluate(shifted(device.instance["delvto"], step), scopes[step], f"{where} delvto") for step in (-1, 0, 1)]
    up, down = shifts[2] - shifts[1], shifts[1] - shifts[0]
    if up <= 0 or abs(up - down) > LINEARITY * up:
        raise ModelError(f"{where}: delvto moves by {down:g} and {up:g} V for -1 and +1 sigma")
    return Finger(kind, w, l, device.card.name, up)


def draws(text, drawn):
    return bool(DRAW.search(text)) or any(name in drawn for name in re.findall(r"[a-z_][\w.]*", text))


def drawn_names(scope):
    """The parameters that hold an agauss draw, directly or through other parameters."""
    drawn = {name for name, text in scope.items() if DRAW.search(text)}
    while True:
        more = {name for name, text in scope.items() if name not in drawn and draws(text, drawn)}
        if not more:
            return drawn
        drawn |= more


def shifted(expression, step):
    """The expression with every agauss draw replaced by its mean plus step sigmas."""
    return DRAW.sub(lambda match: f"(({match.group(1)})+({step})*({match.group(2)})/({match.group(3)}))", expression)


# PAIR

def pair_sigma(kind, fingers_a, fingers_b, corner="tt"):
    """Offset estimate of a pair whose sides are lists of (w, l) fingers in um."""
    if not fingers_a or not fingers_b:
        raise ValueError("each side needs at least one finger")
    cache = {}

    def finger(size):
        if size not in cache:
            cache[size] = finger_sigma(kind, *size, corner)
        return cache[size]

    return PairEstimate([finger(size) for size in fingers_a], [finger(size) for size in fingers_b])


def pelgrom_offset(kind, w, l, fingers, corner="tt"):
    """Offset sigma in volts of a pair of two equal devices of fingers fingers of w by l um."""
    side = [(float(w), float(l))] * fingers
    return pair_sigma(kind, side, side, corner).sigma


def width_offset(kind, width_a, width_b, gm_over_id):
    """Systematic offset in volts, V(GA) - V(GB) at equal drain currents, of a width imbalance.

    Equal currents need log(Wa/Wb) / (gm/Id) less gate drive on the wider side. That is exact in
    weak inversion and within 3% of the square law for a 12% imbalance.
    """
    drive = math.log(width_a / width_b) / gm_over_id
    return drive if kind == "pfet" else -drive


# REFERENCE MODELS

def reference_slope(kind, w, l):
    """The vth0 mismatch slope (V um) of the kit's discrete reference model bin that holds w by l um.

    These are the libs.ref models with one bin per drawn size. ngspice runs the continuous models
    instead, so this is a cross-check of their single slope.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    device = DEVICES[kind]
    folder = Path(root) / REFERENCE
    models = folder / f"{device}.pm3.spice"
    mismatch = folder / f"{device}__mismatch.corner.spice"
    for path in (models, mismatch):
        if not path.is_file():
            raise ModelError(f"{path} is missing")

    # SLOPES
    slopes = {}
    for line in spice_lines(mismatch):
        match = re.fullmatch(r"\.param\s+(\S+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not match:
            raise ModelError(f"{mismatch}: cannot read {line!r}")
        value = spice_number(match.group(2))
        if value is None:
            raise ModelError(f"{mismatch}: {match.group(1)} = {match.group(2)} is not a number")
        slopes[match.group(1).lower()] = value

    # BIN
    held = []
    pattern = re.compile(r"\.model\s+(\S+)\s+\w+\s+(.*)", re.IGNORECASE)
    for line in spice_lines(models):
        match = pattern.match(line)
        if not match:
            continue
        text = match.group(2).lower()
        limits = {}
        for name in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{name}\s*=\s*(\S+)", text)
            limits[name] = spice_number(found.group(1)) if found else None
            if limits[name] is None:
                raise ModelError(f"{models}: {match.group(1)} has no readable {name}")
        if limits["lmin"] <= l * 1e-6 < limits["lmax"] and limits["wmin"] <= w * 1e-6 < limits["wmax"]:
            held.append((match.group(1).lower(), text))
    if len(held) != 1:
        names = ", ".join(name for name, _ in held) or "none"
        raise ModelError(f"{device} w={w:g} l={l:g}: expected one reference bin to hold the device, found {names}")
    card, text = held[0]
    vth0 = re.search(r"\bvth0\s*=\s*\{([^}]*)\}", text)
    slope = vth0 and re.search(r"\*\s*\(?\s*(" + re.escape(device) + r"__vth0_slope\d*)\s*/\s*sqrt", vth0.group(1))
    if not slope:
        raise ModelError(f"{models}: {card} has no vth0 mismatch slope")
    if slope.group(1) not in slopes:
        raise ModelError(f"{mismatch}: {slope.group(1)} is not defined")
    return card, slopes[slope.group(1)]
