"""Loop gain of each integrator's OTA held in phi1 and in phi2, on the extracted int1 and int2 in their loop."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .loop_gain import BenchError, differential, phase_margin, unity_crossing
from .wrdata import RecordError

INTEGRATORS = ("int1", "int2")
PORTS = ["VDDA", "VSSA", "VSUB", "INP", "INN", "VCMO", "IBIAS", "PHI1", "PHI1B", "PHI1E", "PHI1DB", "PHI2", "PHI2B",
         "PHI2E", "D1", "D1B", "D0", "D0B", "OUTP", "OUTN"]
# Inner nets brought out as ports: the summing nodes, the pair's gates once split from them, the replica outputs, the
# CMFB pin, the boost capacitors' top plates and, in int2, the Cd2 plates
INNER = {"int1": ["vgp", "vgn", "vgp_gate", "vgn_gate", "vcmi", "cmfb", "vbcm", "xsp_ct", "xsn_ct"],
         "int2": ["vgp", "vgn", "vgp_gate", "vgn_gate", "vcmi", "cmfb", "vbcm", "xsp_ct", "xsn_ct", "dp", "dn"]}
SPLIT = {"vgp": "vgp_gate", "vgn": "vgn_gate"}
# Static phases, as fractions of VDDA: a held 1 enables D1 in phi2
PHASES = {
    "phi1": dict(PHI1=1, PHI1B=0, PHI1E=1, PHI1DB=0, PHI2=0, PHI2B=1, PHI2E=0, D1=0, D1B=1, D0=0, D0B=1),
    "phi2": dict(PHI1=0, PHI1B=1, PHI1E=0, PHI1DB=1, PHI2=1, PHI2B=0, PHI2E=1, D1=1, D1B=0, D0=0, D0B=1),
}
BOOST = 0.86  # a bootstrapped switch's gate drive over VDDA, the bootstrap_switch bench's 1.54 V at 1.8 V
SWEEP = "dec 40 10 10g"
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8", re.I)


class CellError(Exception):
    pass


def subcircuit(text, name):
    """The lines of .subckt name to its .ends, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined, re.M | re.S | re.I)
    if match is None:
        raise CellError(f"the netlist holds no subcircuit {name}")
    return match.group(0).splitlines()


def held(text, name):
    """name's subcircuit as NAME_held, its inner nets added to its ports and the gates of its OTA's input pair split
    from the summing nodes onto nets of their own."""
    lines = subcircuit(text, name)
    header, body = lines[0].split(), lines[1:]
    if header[2:] != PORTS:
        raise CellError(f"{name} has ports {' '.join(header[2:])}, not those of an integrator")
    nets = {node for line in body if line and line[0].lower() in "xcr" for node in line.split()[1:3 if line[0].lower() in "cr" else 5]}
    missing = [net for net in INNER[name] if net not in SPLIT.values() and net not in nets]
    if missing:
        raise CellError(f"{name} has no net {', '.join(missing)}")
    taken = [net for net in SPLIT.values() if net in nets]
    if taken:
        raise CellError(f"{name} already has a net {', '.join(taken)}")
    split = {net: 0 for net in SPLIT}
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower().startswith("x") and MOS.search(line) and words[2] in SPLIT:
            split[words[2]] += 1
            words[2] = SPLIT[words[2]]
            body[index] = " ".join(words)
    if not split["vgp"] or split["vgp"] != split["vgn"]:
        raise CellError(f"{name}: {split['vgp']} transistor gates on vgp and {split['vgn']} on vgn, not one pair")
    return "\n".join([f".subckt {name}_held {' '.join(PORTS + INNER[name])}", *body[:-1], f".ends {name}_held"])


def deck(header, cells, vdd, phases=PHASES):
    """The top deck: int1 into int2 into the comparator, refs' VCM on both VCMO, the phases as DC levels, a probe at
    each OTA's input pair and DC paths where only switching defines a node; one wrdata file per phase, integrator and
    injection."""
    first = next(iter(phases.values()))
    lines = ["* phase_loop: each integrator's OTA loop in each phase, held static", f".include {header}",
             f".include {cells}", f".param boost={BOOST:g}", "vdd vdd 0 {vdd}", "iin vdd ibias 10u",
             "xrefs vdd 0 0 ibias vcm ib1 ib2 refs",
             "einp inp 0 vcm 0 1", "einn inn 0 vcm 0 1", "xcmp vdd 0 v2p v2n phi1 y yb dout comparator", "cdout dout 0 100f"]
    lines += [f"v{net.lower()} {net.lower()} 0 {level * vdd:g}" for net, level in first.items()]
    feeds = {"int1": ("inp", "inn", "ib1", "v1p", "v1n"), "int2": ("v1p", "v1n", "ib2", "v2p", "v2n")}
    for name in INTEGRATORS:
        k = name[-1]
        inp, inn, bias, outp, outn = feeds[name]
        inner = [f"{net}{k}" for net in INNER[name]]
        lines.append(f"x{name} vdd 0 0 {inp} {inn} vcm {bias} " + " ".join(net.lower() for net in first)
                     + f" {outp} {outn} " + " ".join(inner) + f" {name}_held")
        lines += [
            # Probes: the summing node drives the gate
            f"vip{k} vgp{k} vgp_gate{k} dc 0 ac 0", f"vin{k} vgn{k} vgn_gate{k} dc 0 ac 0",
            f"iip{k} 0 vgp{k} dc 0 ac 0", f"iin{k} 0 vgn{k} dc 0 ac 0",
            # DC paths: Ci's unity feedback for the difference about VCMI, the CMFB pin on VBCM, the boost plates
            f"bsp{k} dcp{k} 0 v = v(vcmi{k}) + (v({outn}) - v({outp})) / 2", f"lsp{k} vgp{k} dcp{k} 1e12",
            f"bsn{k} dcn{k} 0 v = v(vcmi{k}) + (v({outp}) - v({outn})) / 2", f"lsn{k} vgn{k} dcn{k} 1e12",
            f"rcm{k} cmfb{k} vbcm{k} 1g",
            f"bctp{k} boostp{k} 0 v = v({inp}) + boost * v(vdd)", f"rctp{k} xsp_ct{k} boostp{k} 1g",
            f"bctn{k} boostn{k} 0 v = v({inn}) + boost * v(vdd)", f"rctn{k} xsn_ct{k} boostn{k} 1g",
        ]
        if name == "int2":
            lines += [f"rdp{k} dp{k} vcm 1g", f"rdn{k} dn{k} vcm 1g"]
    lines += [".control"]
    for phase, levels in phases.items():
        lines += [f"alter v{net.lower()} dc = {level * vdd:g}" for net, level in levels.items()]
        lines += ["op"]
        for name in INTEGRATORS:
            k = name[-1]
            outp, outn = feeds[name][3:]
            lines += [
                f"alter vip{k} ac = 1", f"alter vin{k} ac = -1", f"ac {SWEEP}",
                f"let vxd = v(vgp{k}) - v(vgn{k})", f"let vyd = v(vgp_gate{k}) - v(vgn_gate{k})",
                f"let vod = v({outp}) - v({outn})", f"wrdata {phase}_{name}_v.txt vxd vyd vod",
                f"alter vip{k} ac = 0", f"alter vin{k} ac = 0",
                f"alter iip{k} ac = 1", f"alter iin{k} ac = -1", f"ac {SWEEP}",
                f"let iyd = i(vip{k}) - i(vin{k})", f"wrdata {phase}_{name}_i.txt iyd",
                f"alter iip{k} ac = 0", f"alter iin{k} ac = 0",
            ]
    return lines + [".endc", ".end"]


def loop_figures(folder, phase, name):
    """(phase margin in degrees, loop crossing, open-loop unity-gain frequency and DC gain) of one OTA in one phase."""
    frequency, loop, open_loop = differential(Path(folder) / f"{phase}_{name}_v.txt", Path(folder) / f"{phase}_{name}_i.txt")
    pm, crossing = phase_margin(frequency, loop)
    ugbw, _, _ = unity_crossing(frequency, open_loop)
    return pm, crossing, ugbw, 20 * math.log10(abs(open_loop[0]))


def figures(folder, phases=PHASES):
    """{name: value}: each OTA's figures in each phase, and in each phase the least margin and unity-gain frequency."""
    found = {}
    for phase in phases:
        margins, bandwidths = [], []
        for name in INTEGRATORS:
            pm, crossing, ugbw, gain = loop_figures(folder, phase, name)
            found.update({f"pm_{phase}_{name}_deg": pm, f"crossing_{phase}_{name}_mhz": crossing / 1e6,
                          f"ugbw_{phase}_{name}_mhz": ugbw / 1e6, f"gain_{phase}_{name}_db": gain})
            margins.append(pm)
            bandwidths.append(ugbw / 1e6)
        found[f"pm_{phase}_deg"] = min(margins)
        found[f"ugbw_{phase}_mhz"] = min(bandwidths)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="the supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist and args.vdd):
        print("phase_loop: the run folder, the header, the netlist and the supply must be given", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    try:
        text = Path(args.netlist).read_text()
        cells = folder / "held.spice"
        cells.write_text(text + "\n" + "\n".join(held(text, name) for name in INTEGRATORS) + "\n")
        (folder / "phase_loop.sp").write_text("\n".join(deck(args.header, cells, float(args.vdd))) + "\n")
        done = subprocess.run(["ngspice", "-b", "phase_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        (folder / "phase_loop.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"^\s*(Error|error:)|Timestep too small|singular matrix", done.stdout + done.stderr, re.M):
            raise BenchError(f"ngspice failed in {folder / 'phase_loop.log'}")
        found = figures(folder)
    except (OSError, CellError, BenchError, RecordError) as error:
        print(f"phase_loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
