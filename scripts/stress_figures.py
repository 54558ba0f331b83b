#!/usr/bin/env python3
"""Largest voltage between two terminals of any top-switch device, from the node waveforms of the stress bench."""

import itertools
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "top_switch.spice"
WAVEFORMS = "stress_nodes.txt"
INSTANCE = "xtop"

# top_switch ports as the stress bench wires them, ground as None
PORTS = {"tp": "v(tp)", "tn": "v(tn)", "vcm": "v(vcm)", "tsw": "v(tswd)", "tswb": "v(tswb)",
         "vdd": "v(vdd)", "vss": None}


class StressError(Exception):
    pass


def devices(text, subckt="top_switch"):
    """(name, nodes) of every kit device in the subckt; wire-load capacitors are no device."""
    found, ports, inside = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            ports = words[2:] if inside else ports
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1]))
    if ports is None or not found:
        raise StressError(f"no devices of {subckt} found")
    return ports, found


def read_waveforms(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "time":
        raise StressError("waveforms have no header line beginning with time")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise StressError(f"waveform line {number} has {len(row)} fields, not {len(names)}")
        try:
            for name, value in zip(names, row):
                columns[name].append(float(value))
        except ValueError:
            raise StressError(f"waveform line {number} is not numeric") from None
    return columns


def column(columns, ports, node, length):
    if node in ports:
        name = PORTS.get(node, f"unknown port {node}")
    else:
        name = f"v({INSTANCE}.{node})"
    if name is None:
        return [0.0] * length
    if name not in columns:
        raise StressError(f"node {node} of the top switch is not in the waveforms ({name})")
    return columns[name]


def stress(columns, ports, found):
    length = len(columns["time"])
    worst = {}
    for name, nodes in found:
        waves = [column(columns, ports, node, length) for node in dict.fromkeys(nodes)]
        worst[name] = max(abs(a - b) for first, second in itertools.combinations(waves, 2)
                          for a, b in zip(first, second)) if len(waves) > 1 else 0.0
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("stress_figures: give a run folder or set SIGNOFF_DIR")
    path = Path(folder) / WAVEFORMS
    try:
        if not path.is_file():
            raise StressError(f"no waveforms at {path}")
        ports, found = devices(CELL.read_text())
        worst = stress(read_waveforms(path.read_text()), ports, found)
    except StressError as error:
        sys.exit(f"stress_figures: {error}")
    for name, value in worst.items():
        print(f"{name}_v = {value:.4f}")
    device = max(worst, key=worst.get)
    print(f"worst device: {device}")
    print(f"voltage_v = {worst[device]:.4f}")


if __name__ == "__main__":
    main(sys.argv)
