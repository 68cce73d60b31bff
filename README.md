# BORLAP

BORLAP is a Python library of SKY130 layout primitives and the analog blocks built from them. Every cell is drawn with klayout.db on our own device generators and comes with a SPICE subcircuit written from its parameters and an xschem 3.4 symbol. The library is being proved on sdm2, a fully differential, second-order, 1-bit switched-capacitor delta-sigma modulator (40 kHz band, OSR 128, fs 10.24 MHz, 1.8 V) for sensor read-out beside noisy digital logic.

The device generators, the transmission gate, the guard rings and a deep n-well test cell exist now. The modulator and its blocks do not exist yet; `signoff/pending` lists every row and cell of the specification that is not built or not met.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: drc, lvs and pex of every cell, the specification rows, the fault check. Only a last line of `SIGNOFF PASS` is signed off. |
| Magic, Netgen, KLayout | called by `signoff` for extraction, LVS and DRC |
| ngspice 45 | the benches, run by `signoff` and by the tests |
| xschem 3.4 (3.4.7 here) | symbols, and netlists of schematics |
| Python 3.11 with klayout, numpy, scipy, matplotlib, pytest | the generators and the tests; `make` builds `.venv` |
| the sky130A PDK under `$PDK_ROOT` | rules, models and tool set-up |

klayout is taken from `$PYTHON_EXE` where that interpreter has it, otherwise from PyPI.

## Set-up and use

On a fresh machine:

    make mod      # builds everything that exists, signs it off, prints what is pending
    make check    # what CI runs: the primitive sign-off and the tests

`make prims` writes the sweep cells to `build/prims/<name>.gds|.spice|.sym`. `.ci/run` runs `make check` with an empty HOME and prints `signoff/pending`.

## Primitives

Each generator checks its parameters against the rules in `borlap/tech/sky130.py`, places the devices, routes and labels every port on metal in the top cell. A parameter below the kit's minimum raises a `ValueError` that names the rule and the value, and no file is written. The cell name carries the parameters, and the same parameters always give the same name and the same layout.

| Generator | Parameters (um) | Ports |
|---|---|---|
| `tgate` | `wn`, `wp` (total), `l`, `fingers` | A B EN ENB VDD VSS |
| `ptap_ring` | `inner_w`, `inner_h`, `ring_w`, `rows` | VSS |
| `nwell_ring` | as `ptap_ring`, and `filled` (n-well over the opening) or `dnwell` (deep n-well under a hollow ring) | VDD |
| `guarded` | a ring with a minimum nfet (`kind="nfet"`, p+ ring) or pfet (filled n-well ring) inside | D G S VSS or VDD |
| `isolated_nfet` | `w`, `l`, `fingers` of an nfet in the isolated p-well of a deep n-well | D G S VDDA VSSA VSUB |
| `mim_unit` | `w`, `l` of a cap_mim_m3_1 plate | TOP BOT |

The devices below them (`borlap/devices`) are nfet_01v8 and pfet_01v8 with contacted source and drain columns and a gate bar on either side, contact and via arrays, a cap_mim_m3_1 unit, tap strips and rings, and met1 to met4 wires and via stacks.

A guard ring alone holds no device, and signoff's lvs refuses such a cell in an analog configuration. The rings are therefore signed off in the form `guarded`, around the transistor whose body they tie, which lvs then checks. `isolated_nfet` shows that Magic's extraction keeps VSSA (the isolated p-well) and VSUB (the substrate) apart: its LVS passes with the nfet's body on VSSA, and the fault that drops the deep n-well makes lvs fail.

## Sign-off

`signoff/prims.toml` lists the 49 cells of the sweep table in `borlap/sweep.py` (15 transmission gates, 13 rings of each kind, 4 deep n-well cells, 4 MiM units), the tgate bench and two faults (a cut n-to-p spacing in `tgate`, caught by drc, and the deep n-well dropped from `isolated_nfet`, caught by lvs). The limits and corners are the locked copies in `signoff/*.limits.toml`.

`signoff run signoff/prims.toml` ends in `SIGNOFF OPEN`. drc, lvs and pex pass on all 49 cells, both faults are caught, and `tgate_ron` passes. That row holds the modulator's DAC gate (wn 1 um, wp 3 um, l 0.15 um) to 2000 ohm 0.2 V from either rail, and the gate reads 1376, 1859 and 1050 ohm at tt, ss and ff, each time at the high end, where its pfet carries the current. The open rows are the pair, mirror and capacitor reference rows, which come with the next part. The gate first planned for the DAC, with wp 2 um, stays in the sweep. It reads 2817 ohm at ss, over the limit, and `doc/tgate_ron.md` keeps its attempts beside the hand calculation.

Time to generate the DAC tgate (wp 3 um) and sign it off as one whole process (drc, lvs, pex and tgate_ron at three corners): median of five runs 3.7 s (3.4 to 4.0 s), with `benches/time_tgate.sh` on an 8-core machine.
