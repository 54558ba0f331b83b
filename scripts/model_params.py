#!/usr/bin/env python3
"""Parameters of the converter model from block simulations at one signoff corner."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HALF = ROOT / "cells" / "half.spice"
DECKS = ROOT / "benches" / "model"

PLATES = 24
CAP_MODEL = "cap_cmim"
MISMATCH_PERCENT_UM = 1.0
CAP_SEEDS = {("a", "p"): 1, ("a", "n"): 2, ("b", "p"): 3, ("b", "n"): 4}
COMPARATOR_SEEDS = {"a": 1, "b": 2}
SOURCE_OHMS = 500.0
HALVES_ON_INPUT = 2
DECISION_DELAY = 31.25e-9
TRIP_RANGE = 0.04
AC_HERTZ = 1e6
LEVELS = 9
JOBS = 2

# nets of the top-plate environment held by a source, and nets left to the circuit
HOLDS = {"vss": "0", "vdd": "{vdd}", "vcm": "{vref/2}", "tswd": "0", "tswb": "{vdd}", "cclkd": "0"}
FREE = {"outp", "outn"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
MEASURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.I)
PLATE = re.compile(r"^b([pn])(\d+)$")
FATAL = re.compile(r"error|unable to find definition|timestep too small|aborted|cannot|not found|fatal", re.I)


class ParamsError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ParamsError(f"'{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]\s|;", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ParamsError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (pins, element lines)} of every .subckt, names and nets lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ParamsError("a .subckt line has no name")
            pins = [word for word in words[2:] if "=" not in word]
            current = words[1]
            found[current] = (pins, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.lower())
    return found


def element(line):
    """(name, nets, model, parameters) of an element line; model is None for a plain capacitor."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if name.startswith("x"):
        if len(plain) < 2:
            raise ParamsError(f"instance {name} has no nets")
        return name, plain[:-1], plain[-1], parameters
    if name.startswith("c"):
        if len(plain) != 3:
            raise ParamsError(f"capacitor {name} is not 'name net net value'")
        return name, plain[:2], None, {"value": plain[2]}
    return name, plain, "?", parameters


def read_half(text):
    cells = subcircuits(text)
    if "half" not in cells:
        raise ParamsError("no .subckt half")
    return [element(line) for line in cells["half"][1]]


def half_instance(half, model):
    found = [item for item in half if item[2] == model]
    if len(found) != 1:
        raise ParamsError(f"the half has {len(found)} instances of {model}, not one")
    return found[0]


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def cap_instances(netlist, half):
    """Each cap_cmim of both arrays as {side: [(instance, plate, w_um, l_um, m)]} in the half's nets."""
    cells = subcircuits(netlist)
    sides = {"p": [], "n": []}
    for array in ("msb_array", "lsb_array"):
        if array not in cells:
            raise ParamsError(f"the netlist has no .subckt {array}")
        pins, lines = cells[array]
        _, nets, _, _ = half_instance(half, array)
        if len(nets) != len(pins):
            raise ParamsError(f"{array} has {len(pins)} pins and the half connects {len(nets)}")
        outside = dict(zip(pins, nets))
        for line in lines:
            name, ends, model, parameters = element(line)
            if model != CAP_MODEL:
                continue
            if len(ends) != 2:
                raise ParamsError(f"{array} {name} has {len(ends)} nets, not two")
            mapped = [outside.get(net, f"{array}.{net}") for net in ends]
            tops = [net for net in mapped if net in ("tp", "tn")]
            if not tops:
                continue
            other = [net for net in mapped if net not in ("tp", "tn")]
            match = PLATE.match(other[0]) if len(other) == 1 else None
            if not match or tops[0] != "t" + match.group(1):
                raise ParamsError(f"{array} {name} joins {mapped[0]} and {mapped[1]}, not a top plate and its own plate")
            plate = int(match.group(2))
            if plate >= PLATES:
                raise ParamsError(f"{array} {name} is on plate {plate}, beyond {PLATES - 1}")
            try:
                width = round(spice_number(parameters["w"]) * 1e6, 6)
                length = round(spice_number(parameters["l"]) * 1e6, 6)
                copies = int(round(spice_number(parameters.get("m", "1"))))
            except KeyError as missing:
                raise ParamsError(f"{array} {name} has no {missing.args[0]}") from None
            if width <= 0 or length <= 0 or copies < 1:
                raise ParamsError(f"{array} {name} has w={width} um, l={length} um, m={copies}")
            sides[match.group(1)].append((f"{array}.{name}", plate, width, length, copies))
    for side, found in sides.items():
        found.sort(key=lambda item: (item[1], natural(item[0])))
        empty = sorted(set(range(PLATES)) - {item[1] for item in found})
        if empty:
            raise ParamsError(f"plates {empty} of side {side} have no capacitor")
    return sides


def relative_sigma(width_um, length_um):
    return MISMATCH_PERCENT_UM / 100.0 / math.sqrt(width_um * length_um)


def draw_mismatch(instances, unit_caps, seed):
    """Capacitance added to each plate by one draw of every instance; m copies share a draw."""
    rng = np.random.default_rng(seed)
    offsets = np.zeros(PLATES)
    for _, plate, width, length, copies in instances:
        nominal = unit_caps[(width, length)] * copies
        offsets[plate] += nominal * relative_sigma(width, length) * rng.standard_normal()
    return offsets


def mismatch_header(text, seed):
    """The corner header with every .lib section that has a _mismatch twin swapped to it, and its own seed."""
    lines, swapped = [], 0
    for line in text.splitlines():
        match = re.match(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if match:
            path, section = match.groups()
            try:
                library = Path(path).read_text()
            except OSError:
                raise ParamsError(f"cannot read the model library {path}") from None
            if re.search(rf"^\s*\.lib\s+{re.escape(section)}_mismatch\s*$", library, re.I | re.M):
                line = f".lib {path} {section}_mismatch"
                swapped += 1
        elif re.match(r"^\s*\.options?\b", line, re.I):
            line = re.sub(r"\s*\bseed\s*=\s*\S+", "", line, flags=re.I)
            if len(line.split()) < 2:
                continue
        lines.append(line)
    if not swapped:
        raise ParamsError("no .lib section of the header has a mismatch twin")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def read_measures(text, names):
    """Values that a deck echoed; every name must be there once as a finite number, and no error line."""
    for line in text.splitlines():
        if FATAL.search(line) and not line.lstrip().startswith(("Note", "Warning")):
            raise ParamsError(f"simulator reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ParamsError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParamsError(f"{match.group(1)} is '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise ParamsError(f"{match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError("missing measures: " + ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else ""))
    return values


def environment_lines(half, driven_plate=None):
    """The half's elements on the top plates and their wire loads, the rest held by sources."""
    chosen, nets = [], set()
    for name, ends, model, parameters in half:
        on_top = "tp" in ends or "tn" in ends
        wire = model is None and all(PLATE.match(net) or net in ("tp", "tn", "vss") for net in ends)
        if not (on_top or wire):
            continue
        if model == "?":
            raise ParamsError(f"element {name} on a top plate is neither an instance nor a capacitor")
        if model is None:
            chosen.append(f"{name} {' '.join(ends)} {parameters['value']}")
        else:
            chosen.append(" ".join([name, *ends, model, *(f"{key}={value}" for key, value in parameters.items())]))
        nets.update(ends)
    for net in ("tp", "tn"):
        if net not in nets:
            raise ParamsError(f"nothing in the half is on {net}")
    holds = []
    for net in sorted(nets, key=natural):
        if net in ("tp", "tn") or net in FREE:
            continue
        if PLATE.match(net):
            if net != driven_plate:
                holds.append(f"v{net} {net} 0 dc 0 ac 0")
        elif net in HOLDS:
            holds.append(f"vhold_{net} {net} 0 dc {HOLDS[net]}")
        else:
            raise ParamsError(f"net {net} of the top-plate environment has no level")
    return chosen, holds


def plate_nets(side):
    return [f"b{side}{plate}" for plate in range(PLATES)]


def capacitance_echoes(prefix, sources):
    lines = []
    for source in sources:
        lines.append(f"let value = imag(i({source})) / omega")
        lines.append(f'echo "{prefix}_{source} = $&value"')
    return lines


def caps_deck(half, unit_sizes, tracked, first, header, netlist):
    chosen, holds = environment_lines(half)
    units = []
    for index, (width, length) in enumerate(unit_sizes):
        units.append(f"xunit{index} unit{index} 0 {CAP_MODEL} w={width:.6g}u l={length:.6g}u")
        units.append(f"vunit{index} unit{index} 0 dc 0 ac 1")
    plates = {side: [f"v{net}" for net in plate_nets(side)] for side in "pn"}
    unit_sources = [f"vunit{index}" for index in range(len(unit_sizes))]
    lines = [
        "capacitance of the top plates and bottom plates by ac current",
        f".include {header}",
        f".include {netlist}",
        "",
        *chosen,
        "",
        "vtp tp 0 dc {vref/2} ac 0",
        "vtn tn 0 dc {vref/2} ac 0",
        *holds,
        "",
        "* bare capacitors of each drawn size",
        *units,
        "",
        ".nodeset v(outp)=0 v(outn)={vdd}",
        "",
        ".control",
        "set noaskquit",
        f"let omega = 2 * pi * {AC_HERTZ:g}",
    ]
    for side, top in (("p", "vtp"), ("n", "vtn")):
        lines += [f"* {top[1:]} driven", f"alter {top} acmag = 1", f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}"]
        lines += capacitance_echoes(f"top{side}", [top] + plates["p"] + plates["n"] + (unit_sources if side == "p" else []))
        lines += [f"alter {top} acmag = 0"]
    for side in "pn":
        group = [f"v{net}" for net in plate_nets(side) if net in tracked]
        lines += [f"* tracked plates of side {side} driven together"]
        lines += [f"alter {source} acmag = 1" for source in group]
        lines += [f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}"]
        lines += capacitance_echoes(f"track{side}", group)
        lines += [f"alter {source} acmag = 0" for source in group]
    lines += [f"* plate {first[2:]} alone", f"alter v{first} acmag = 1", f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}"]
    lines += capacitance_echoes("first", [f"v{first}"])
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def caps_names(unit_count, tracked, first):
    names = []
    for side, top in (("p", "vtp"), ("n", "vtn")):
        sources = [top] + [f"v{net}" for net in plate_nets("p") + plate_nets("n")]
        sources += [f"vunit{index}" for index in range(unit_count)] if side == "p" else []
        names += [f"top{side}_{source}" for source in sources]
    for side in "pn":
        names += [f"track{side}_v{net}" for net in plate_nets(side) if net in tracked]
    return names + [f"first_v{first}"]


def drivers_into(half, net):
    """Driver instances from a control port of the half to net, first one first."""
    chain = []
    while True:
        found = [item for item in half if item[2] == "driver" and item[1][1] == net]
        if not found:
            return chain
        if len(found) > 1:
            raise ParamsError(f"net {net} has {len(found)} drivers")
        chain.insert(0, found[0])
        net = found[0][1][0]


def switch_of(half, plate_net):
    found = [item for item in half if item[2] == "bottom_switch" and item[1][0] == plate_net]
    if len(found) != 1:
        raise ParamsError(f"plate {plate_net} has {len(found)} bottom switches, not one")
    return found[0]


def settle_deck(half, plate_net, header, netlist):
    chosen, holds = environment_lines(half, driven_plate=plate_net)
    name, nets, _, parameters = switch_of(half, plate_net)
    bottom, _, _, _, up_net, down_net = nets[:6]
    lines = [
        "bottom-plate step through its driver and switch, residue at the decision",
        f".include {header}",
        f".include {netlist}",
        "",
        *chosen,
        "",
        "* top plates float as in conversion, a 1 Gohm leak sets their operating point",
        "rtp tp vcm 1g",
        "rtn tn vcm 1g",
        *holds,
        "vhold_vref vref 0 dc {vref}",
        "vhold_vin vin 0 dc {vref/2}",
        "",
        "* the plate steps up at 5 ns and down at 125 ns",
        "vup up_in 0 pwl(0 0 5n 0 5.1n {vdd} 125n {vdd} 125.1n 0)",
        "vdown down_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 125n 0 125.1n {vdd})",
    ]
    for control, source in ((up_net, "up_in"), (down_net, "down_in")):
        chain = drivers_into(half, control)
        if not chain:
            raise ParamsError(f"switch {name} input {control} has no driver")
        # the first driver's input is the half's control port, driven here by the step source
        first_input = chain[0][1][0]
        for driver, ends, model, values in chain:
            source_net = source if ends[0] == first_input else ends[0]
            size = values.get("size", "1")
            lines.append(f"{driver} {source_net} {ends[1]} vdd vss driver size={size}")
    size = parameters.get("size", "1")
    lines += [
        f"{name} {bottom} vin vss vdd {up_net} {down_net} vref vdd vss bottom_switch size={size}",
        "",
        ".nodeset v(outp)=0 v(outn)={vdd}",
        f".save v({bottom})",
        "",
        ".control",
        "set noaskquit",
        "tran 0.1n 245n",
        f"meas tran before find v({bottom}) at=4.9n",
        f"meas tran up_decision find v({bottom}) at={5e-9 + DECISION_DELAY:.6g}",
        f"meas tran up_final find v({bottom}) at=120n",
        f"meas tran down_decision find v({bottom}) at={125e-9 + DECISION_DELAY:.6g}",
        f"meas tran down_final find v({bottom}) at=245n",
        *[f'echo "settle_{item} = $&{item}"' for item in ("before", "up_decision", "up_final", "down_decision", "down_final")],
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


SETTLE_NAMES = [f"settle_{item}" for item in ("before", "up_decision", "up_final", "down_decision", "down_final")]


def template_deck(name, header, netlist, parameters=None):
    """A deck of benches/model (or of benches) with the corner's header and cells included and its .param defaults replaced."""
    path = DECKS / name if (DECKS / name).exists() else ROOT / "benches" / name
    text = path.read_text()
    title, _, body = text.partition("\n")
    for key, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value}", body, flags=re.M)
        if count != 1:
            raise ParamsError(f"{name} has {count} .param lines for {key}, not one")
    return "\n".join([title, f".include {header}", f".include {netlist}"]) + "\n" + body


def spiceinit_lines(environ):
    """The simulator start-up that loads the kit's OSDI models, from signoff's run if there is one."""
    candidates = []
    if environ.get("SPICE_USERINIT_DIR"):
        candidates.append(Path(environ["SPICE_USERINIT_DIR"]) / ".spiceinit")
    if environ.get("SIGNOFF_DIR"):
        for parent in Path(environ["SIGNOFF_DIR"]).resolve().parents:
            candidates.append(parent / "spice" / ".spiceinit")
    for candidate in candidates:
        if candidate.is_file():
            lines = candidate.read_text().splitlines()
            if any(line.split()[:1] == ["osdi"] for line in lines):
                return lines
    kit = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise ParamsError(f"no .spiceinit with OSDI models and none in {kit}")
    return ["set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in models]


def run_decks(decks, folder, environ):
    """Run every (name, text) in ngspice, two at a time, and return {name: log text}."""
    lines = [line for line in spiceinit_lines(environ) if not line.startswith(("set num_threads", "set numdgt"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set numdgt=10", *lines]) + "\n")
    env = dict(environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    for name, text in decks:
        (folder / f"{name}.sp").write_text(text)

    def one(name):
        with open(folder / f"{name}.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / f"{name}.log").read_text()
        if code != 0:
            first = next((line.strip() for line in text.splitlines() if FATAL.search(line)), "no error line")
            raise ParamsError(f"ngspice exited with {code} on {name} ({first}), see {folder / (name + '.log')}")
        return text

    if not shutil.which("ngspice"):
        raise ParamsError("ngspice is not on the path")
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(one, name) for name, _ in decks}
        return {name: future.result() for name, future in futures.items()}


def corner_from(environ):
    needed = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise ParamsError("not set: " + ", ".join(missing))
    try:
        corner = {"corner": environ["SIGNOFF_CORNER"], "temp_c": float(environ["SIGNOFF_TEMP"]),
                  "vdd": float(environ["SIGNOFF_VDD"]), "vref": float(environ["SIGNOFF_VREF"])}
    except ValueError as error:
        raise ParamsError(f"a corner variable is not a number: {error}") from None
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise ParamsError(f"no file {path}")
    return corner, header.resolve(), netlist.resolve()


def capacitances(values, unit_sizes, tracked, first):
    """Plate and parasitic capacitance of each side, bare unit values, and the loads of tracking."""
    result = {"unit": {size: -values[f"topp_vunit{index}"] for index, size in enumerate(unit_sizes)}}
    if any(value <= 0 for value in result["unit"].values()):
        raise ParamsError("a bare capacitor's capacitance is not positive")
    for side in "pn":
        plates = np.array([values[f"top{side}_vb{side}{plate}"] for plate in range(PLATES)])
        total = -values[f"top{side}_vt{side}"]
        if np.any(plates <= 0) or total <= plates.sum():
            raise ParamsError(f"side {side} capacitance is not positive: total {total:.4g} F, plates {plates.sum():.4g} F")
        result[side] = {"plates": plates, "parasitic": total - plates.sum(),
                        "tracked": -sum(values[f"track{side}_v{net}"] for net in plate_nets(side) if net in tracked)}
    result["first_plate"] = -values[f"first_v{first}"]
    return result


def input_load(tracked, wires):
    """Load on the input through the sampling gates of both halves, the worse side."""
    return max(HALVES_ON_INPUT * (tracked[side] + wires[side]) for side in "pn")


def input_wires(half):
    return {side: sum(spice_number(values["value"]) for _, ends, model, values in half
                      if model is None and set(ends) == {net, "vss"})
            for side, net in (("p", "vinp"), ("n", "vinn"))}


def tau_table(track_values, plate_load, input_load):
    table = []
    for index in range(LEVELS):
        level = track_values[f"level_{index}"]
        ron = track_values[f"ron_{index}"]
        if ron <= 0:
            raise ParamsError(f"sampling gate resistance at {level:.3g} V is {ron:.4g} ohm")
        table.append([level, ron * plate_load + SOURCE_OHMS * input_load])
    return table


def settle_residue(values, vref, floor):
    step = vref
    up = abs(values["settle_up_final"] - values["settle_up_decision"]) / step
    down = abs(values["settle_down_final"] - values["settle_down_decision"]) / step
    if abs(values["settle_up_final"] - values["settle_before"]) < 0.9 * step:
        raise ParamsError("the plate did not reach vref after the rising step")
    if abs(values["settle_down_final"] - values["settle_before"]) > 0.1 * step:
        raise ParamsError("the plate did not return to ground after the falling step")
    return max(up, down), max(up, down, floor)


def header_option(text, name, default):
    for line in text.splitlines():
        if re.match(r"^\s*\.options?\b", line, re.I):
            match = re.search(rf"\b{name}\s*=\s*(\S+)", line, re.I)
            if match:
                return spice_number(match.group(1))
    return default


def _extract(out, nominal, environ):
    environ = dict(os.environ if environ is None else environ)
    out = Path(out).resolve()
    corner, header, netlist = corner_from(environ)
    half = read_half(HALF.read_text())
    netlist_text = netlist.read_text()
    header_text = header.read_text()
    instances = cap_instances(netlist_text, half)
    unit_sizes = sorted({(width, length) for side in instances.values() for _, _, width, length, _ in side})
    tracked = {item[1][0] for item in half if item[2] == "bottom_switch" and item[1][2] not in ("vss", "vdd")}

    areas = {}
    for _, plate, width, length, copies in instances["p"]:
        areas[plate] = areas.get(plate, 0.0) + width * length * copies
    largest = f"bp{max(areas, key=lambda plate: (areas[plate], -plate))}"
    first = f"bp{min(plate for plate in range(PLATES) if f'bp{plate}' in tracked)}"
    switch_size = switch_of(half, first)[3].get("size", "1")

    folder = out.parent / f"{out.stem}_sim"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    trip_decks = {}
    if nominal:
        trip_decks["nominal"] = header
    else:
        for name, seed in COMPARATOR_SEEDS.items():
            path = folder / f"header_seed{seed}.spice"
            path.write_text(mismatch_header(header_text, seed))
            trip_decks[name] = path
    decks = [(f"trip_{name}", template_deck("comparator_trip.sp", path, netlist)) for name, path in trip_decks.items()]
    decks += [
        ("caps", caps_deck(half, unit_sizes, tracked, first, header, netlist)),
        ("settle", settle_deck(half, largest, header, netlist)),
        ("track", template_deck("track.sp", header, netlist, {"size_switch": switch_size, "levels": LEVELS})),
        ("noise", template_deck("comparator_noise.sp", header, netlist)),
    ]
    logs = run_decks(decks, folder, environ)

    def measures(name, names):
        try:
            return read_measures(logs[name], names)
        except ParamsError as error:
            raise ParamsError(f"{name}: {error} (log {folder / (name + '.log')})") from None

    caps = capacitances(measures("caps", caps_names(len(unit_sizes), tracked, first)), unit_sizes, tracked, first)
    track = measures("track", ["vcm_v"] + [f"{kind}_{index}" for kind in ("level", "ron") for index in range(LEVELS)])
    noise = measures("noise", ["noise_uv", "integration_ns"])
    settle = measures("settle", SETTLE_NAMES)
    trips = {}
    for name in trip_decks:
        values = measures(f"trip_{name}", ["trip_v", "trip_lo", "trip_hi"])
        if values["trip_lo"] <= -TRIP_RANGE or values["trip_hi"] >= TRIP_RANGE:
            raise ParamsError(f"comparator {name} trips outside +/-{TRIP_RANGE * 1e3:g} mV")
        trips[name] = values["trip_v"]

    cu = caps["unit"][min(unit_sizes, key=lambda size: size[0] * size[1])]
    load = input_load({side: caps[side]["tracked"] for side in "pn"}, input_wires(half))
    plate_load = caps["first_plate"]
    tau = tau_table(track, plate_load, load)

    vntol = header_option(header_text, "vntol", 1e-6)
    residue_raw, residue = settle_residue(settle, corner["vref"], vntol / corner["vref"])

    halves = {}
    for name in "ab":
        halves[name] = {}
        for side in "pn":
            plates = caps[side]["plates"].copy()
            if not nominal:
                plates += draw_mismatch(instances[side], caps["unit"], CAP_SEEDS[(name, side)])
            halves[name][f"cap_{side}"] = [float(value) for value in plates]
        for side in "pn":
            halves[name][f"parasitic_{side}"] = float(caps[side]["parasitic"])
        halves[name].update({
            "trip_v": float(trips["nominal" if nominal else name]),
            "noise_v": float(noise["noise_uv"] * 1e-6),
            "settle_residue": float(residue),
            "tau_sample": [[float(level), float(value)] for level, value in tau],
        })

    drawn = ("" if nominal else
             "; kit mismatch drawn for each cap_cmim instance, sigma 1 % over sqrt(area in um2), numpy seeds "
             + ", ".join(f"{name}/{side} {seed}" for (name, side), seed in CAP_SEEDS.items()))
    caps_note = f"ac current at {AC_HERTZ:g} Hz from each bottom plate into the top plate, arrays of the signoff netlist" + drawn
    parasitic_note = ("total ac capacitance of the top plate less its plates, comparator in reset, top switch off, "
                      "the half's wire loads, the other top plate and every bottom plate at ac ground")
    floored = residue > residue_raw
    notes = {
        "cap_p": caps_note,
        "cap_n": caps_note,
        "parasitic_p": parasitic_note,
        "parasitic_n": parasitic_note,
        "trip_v": ("nominal devices" if nominal else
                   "one draw of the kit's mismatch sections for each half, ngspice seed "
                   + " and ".join(f"{seed} for {name}" for name, seed in COMPARATOR_SEEDS.items()))
                  + ", 12-step bisection of the first decision to 20 uV",
        "noise_v": (f"input-referred .noise of the comparator held at mid integration, over its {noise['integration_ns']:.3g} ns "
                    "window, nominal devices, the same for both halves, an estimate"),
        "settle_residue": (f"plate {largest[2:]} stepped through its drivers and switch, worse of rise and fall, "
                           f"{DECISION_DELAY * 1e9:g} ns after the driver input, ideal reference, simulated {residue_raw:.3g}"
                           + (f", floored at the simulator's vntol over vref ({vntol / corner['vref']:.3g})" if floored else "")),
        "tau_sample": (f"dc on-resistance of the sampling gate of plate {first[2:]} times that plate's load "
                       f"({plate_load * 1e15:.4g} fF), plus {SOURCE_OHMS:g} ohm times the input's load over both halves "
                       f"({load * 1e12:.4g} pF); the top-plate tie and the switch junctions are left out, an estimate"),
        "vcm": "dc operating point of vcm_gen from vref, unloaded",
    }
    estimated = ["noise_v", "tau_sample"] + (["settle_residue"] if floored else [])
    params = {**corner, "vcm": float(track["vcm_v"]), "mismatch": not nominal, "estimated": estimated,
              "notes": notes, "a": halves["a"], "b": halves["b"]}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=1) + "\n")
    details = {"cu": cu, "residue": residue_raw, "plate_load": plate_load, "input_load": load,
               "integration_ns": noise["integration_ns"]}
    return params, details


def extract(out, nominal=False, environ=None):
    """Simulate the blocks at the corner of environ (default os.environ), write out and return the parameters."""
    return _extract(out, nominal, environ)[0]


def figures(params, details):
    """name = value lines for the run's log; plate values in Cu go on lines of their own."""
    cu = details["cu"]
    lines = [f"cu_ff = {cu * 1e15:.5g}"]
    for name in "ab":
        half = params[name]
        for side in "pn":
            plates = np.array(half[f"cap_{side}"])
            lines.append(f"cap_{name}_{side}_sum_ff = {plates.sum() * 1e15:.6g}")
            lines.append(f"parasitic_{name}_{side}_ff = {half[f'parasitic_{side}'] * 1e15:.5g}")
            lines.append(f"plates {name}/{side} in Cu: " + " ".join(f"{value / cu:.3f}" for value in plates))
        lines.append(f"trip_{name}_mv = {half['trip_v'] * 1e3:.4f}")
        lines.append(f"noise_{name}_uv = {half['noise_v'] * 1e6:.4g}")
    half = params["a"]
    lines.append(f"settle_residue = {half['settle_residue']:.3g}")
    lines.append(f"settle_residue_simulated = {details['residue']:.3g}")
    lines.append(f"plate_load_ff = {details['plate_load'] * 1e15:.5g}")
    lines.append(f"input_load_pf = {details['input_load'] * 1e12:.5g}")
    for index, (level, tau) in enumerate(half["tau_sample"]):
        lines.append(f"tau_{index}_ns = {tau * 1e9:.4g}")
        lines.append(f"tau level {index}: {level:.4g} V")
    lines.append(f"vcm_v = {params['vcm']:.5g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="JSON file to write, simulations go in a folder beside it")
    parser.add_argument("--nominal", action="store_true", help="no capacitor or comparator mismatch")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        params, details = _extract(args.out, args.nominal, None)
    except (ParamsError, OSError) as error:
        sys.exit(f"model_params: {error}")
    for line in figures(params, details):
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"params_seconds = {cpu:.1f}")
    print(f"params_wall_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
