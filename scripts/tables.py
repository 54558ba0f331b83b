#!/usr/bin/env python3
"""Build the sizing tables (gm/ID, switch resistance, inverter delay) with ngspice on the kit."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt_1p20V_27C": ("mos_tt", 1.2, 27),
    "ss_1p08V_m40C": ("mos_ss", 1.08, -40),
    "ff_1p32V_85C": ("mos_ff", 1.32, 85),
}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("tables: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        sys.exit(f"tables: no ngspice set-up under {kit}")
    return kit


def junctions(w_um):
    area = w_um * 0.34
    perimeter = 2 * (w_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        sys.exit(f"tables: ngspice failed on {deck}, see {log}")
    return result.stdout


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * count:
        sys.exit(f"tables: {path} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def header(kit, corner):
    model, _, temp = CORNERS[corner]
    return (f"* sizing table at {corner}\n"
            f".lib {kit}/models/cornerMOSlv.lib {model}\n"
            f".temp {temp}\n.option num_threads=1\n")


def gmid_table(kit, folder, corner, polarity):
    _, vdd, _ = CORNERS[corner]
    device = f"sg13_lv_{polarity}"
    sign = 1 if polarity == "nmos" else -1
    rows = []
    for l_um in LENGTHS_UM:
        inst = f"n.xm.n{device}"
        deck = header(kit, corner) + (
            f"xm d g 0 0 {device} w=1u l={l_um}u {junctions(1.0)}\n"
            f"vd d 0 {sign * vdd / 2}\nvg g 0 0\n"
            ".control\n"
            f"save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]\n"
            f"dc vg 0 {sign * vdd} {sign * 0.01}\n"
            f"wrdata gmid.dat @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]\n"
            ".endc\n.end\n")
        run_deck(folder, f"gmid_{polarity}_{corner}", deck)
        vgs, (ids, gm, gds, cgg, vth) = read_columns(folder / "gmid.dat", 5)
        for k in range(len(vgs)):
            current = abs(ids[k])
            if current < 1e-12:
                continue
            rows.append({
                "l_um": l_um,
                "vgs": round(abs(vgs[k]), 4),
                "id_per_w_ua_um": current * 1e6,
                "gm_id": abs(gm[k]) / current,
                "gm_gds": abs(gm[k]) / max(abs(gds[k]), 1e-18),
                "ft_ghz": abs(gm[k]) / (2 * np.pi * max(abs(cgg[k]), 1e-21)) * 1e-9,
                "vth": abs(vth[k]),
            })
    return rows


def switch_table(kit, folder, corner):
    """Channel resistance at zero drop of 1 um NMOS, PMOS and their transmission gate against the signal level."""
    _, vdd, _ = CORNERS[corner]
    rows = []
    for l_um in LENGTHS_UM:
        deck = header(kit, corner) + (
            f"xn a vdd a 0 sg13_lv_nmos w=1u l={l_um}u {junctions(1.0)}\n"
            f"xp a 0 a vdd sg13_lv_pmos w=1u l={l_um}u {junctions(1.0)}\n"
            f"vdd vdd 0 {vdd}\nva a 0 0\n"
            ".control\n"
            "save @n.xn.nsg13_lv_nmos[gds] @n.xp.nsg13_lv_pmos[gds]\n"
            "dc va 0 1.0 0.01\n"
            "wrdata switch.dat @n.xn.nsg13_lv_nmos[gds] @n.xp.nsg13_lv_pmos[gds]\n"
            ".endc\n.end\n")
        run_deck(folder, f"switch_{corner}_{l_um}", deck)
        level, (gn, gp) = read_columns(folder / "switch.dat", 2)
        for k in range(len(level)):
            rows.append({
                "l_um": l_um,
                "level": round(level[k], 3),
                "r_nmos_kohm_um": 1e-3 / max(abs(gn[k]), 1e-15),
                "r_pmos_kohm_um": 1e-3 / max(abs(gp[k]), 1e-15),
                "r_gate_kohm_um": 1e-3 / max(abs(gn[k]) + abs(gp[k]), 1e-15),
            })
    return rows


def delay_table(kit, folder, corner):
    """Inverter (wn = 1 um, wp = 2 um, minimum length) delay into a swept load."""
    _, vdd, _ = CORNERS[corner]
    rows = []
    for load_ff in [2, 5, 10, 20, 50, 100, 200]:
        deck = header(kit, corner) + (
            f"xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u {junctions(2.0)}\n"
            f"xn y a 0 0 sg13_lv_nmos w=1u l=0.13u {junctions(1.0)}\n"
            f"vdd vdd 0 {vdd}\n"
            f"va a 0 pulse(0 {vdd} 0.2n 50p 50p 4.8n 10n)\n"
            f"cl y 0 {load_ff}f\n"
            ".tran 2p 10n\n"
            f".meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1\n"
            f".meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1\n"
            ".end\n")
        log = run_deck(folder, f"delay_{corner}_{load_ff}", deck)
        values = {}
        for line in log.splitlines():
            match = re.match(r"\s*(tphl|tplh)\s*=\s*(\S+)", line)
            if match:
                values[match.group(1)] = match.group(2)
        try:
            tphl, tplh = float(values["tphl"]), float(values["tplh"])
        except (KeyError, ValueError):
            sys.exit(f"tables: no delay measured at {corner}, {load_ff} fF")
        rows.append({"load_ff": load_ff, "tphl_ps": tphl * 1e12, "tplh_ps": tplh * 1e12})
    return rows


def write_csv(path, rows):
    if not rows:
        sys.exit(f"tables: nothing to write to {path}")
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()

    kit = kit_root()
    out = Path(args.out).resolve()
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {kit}/osdi/{name}\n" for name in OSDI))

    for corner in args.corner or list(CORNERS):
        for polarity in ("nmos", "pmos"):
            write_csv(out / f"gmid_{polarity}_{corner}.csv", gmid_table(kit, work, corner, polarity))
        write_csv(out / f"switch_{corner}.csv", switch_table(kit, work, corner))
        write_csv(out / f"delay_{corner}.csv", delay_table(kit, work, corner))
        print(f"tables: {corner} written to {out}")


if __name__ == "__main__":
    main()
