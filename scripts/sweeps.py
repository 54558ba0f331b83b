#!/usr/bin/env python3
"""Sweeps kept out of CI: benches at the crossed corners, and the mismatch records, written into doc/."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)", re.IGNORECASE)

CROSSED = ["ss_1p32V_m40C", "ff_1p08V_85C", "ss_bcs_1p08V_m40C", "ff_wcs_1p32V_85C"]
SKEWED = ["sf_1p08V_m40C", "fs_1p08V_m40C"]

# bench, corners, conditions, then each figure shown with its limit (None: reported)
CROSSED_RUNS = [
    ("comparator", CROSSED + SKEWED, [], [("delay_ns", 12), ("offset_mv", None), ("kickback_mv", None)]),
    ("comparator_noise", CROSSED + SKEWED, [], [("noise_uv", None)]),
    ("settle", CROSSED, ["vin_fs=1,-1,0"], [("error_lsb", 0.5)]),
    ("stress", CROSSED, [], [("voltage_v", 1.65), ("gate_v", None)]),
    ("convert", CROSSED, ["vin_fs=0.9,-0.494", "reset_clocks=2"], [("error_lsb", 3), ("power_uw", None), ("vcm_offset_mv", 40)]),
    ("startup", CROSSED, [], [("wakeup_us", 4), ("vcm_in_band_us", None), ("gate_settled_us", None)]),
]


class SweepError(Exception):
    pass


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_folders(out, bench):
    folder = out / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if (path / "run.log").is_file())
    if not runs:
        raise SweepError(f"no run of {bench} in {folder}")
    return runs


def read_run(path):
    text = (path / "run.log").read_text(errors="replace")
    post = path / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    return figures_of(text)


def corner_of(name, corners):
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if len(found) != 1:
        raise SweepError(f"run folder {name} matches corners {found}")
    return found[0], name[len(found[0]):].strip("_")


def worst(values, limit):
    """The value furthest past or nearest to a max limit, or the largest magnitude where none."""
    if not values:
        raise SweepError("no values")
    return max(values) if limit is not None else max(values, key=abs)


def spread(values):
    if len(values) < 2:
        raise SweepError("a spread needs two values or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def signoff_sim(config, bench, corners, conditions, out, cores, samples=None, run=True):
    if not run:
        return 0
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--out", str(out), "-j", str(cores)]
    for condition in conditions:
        command += ["--at", condition]
    command += ["--samples", str(samples if samples is not None else 0)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def crossed(out_root, cores, run=True):
    corners = CROSSED + SKEWED
    rows = []
    for bench, bench_corners, conditions, shown in CROSSED_RUNS:
        out = out_root / "crossed" / bench
        signoff_sim("sweeps/crossed.toml", bench, bench_corners, conditions, out, cores, run=run)
        cells = {}
        for path in run_folders(out, bench):
            corner, point = corner_of(path.name, corners)
            values = read_run(path)
            for name, limit in shown:
                if name not in values:
                    text = "no value"
                else:
                    value = values[name]
                    text = f"{value:.4g}" + (" (over)" if limit is not None and value > limit else "")
                cells.setdefault((name, point), {})[corner] = text
        for (name, point), by_corner in cells.items():
            limit = dict(shown)[name]
            label = f"{bench}.{name}" + (f" at {point}" if point else "")
            rows.append([label, "" if limit is None else f"max {limit}",
                         *[by_corner.get(corner, "") for corner in corners]])
    text = ["Crossed corners",
            "===============",
            "",
            "Written by ``scripts/sweeps.py crossed`` (``make crossed``) from ``signoff sim sweeps/crossed.toml``, "
            "schematic netlists except where the configuration names a layout. "
            "Each bench ran once at each crossing, and a value marked (over) is past the limit beside it.",
            "",
            table(["Figure", "Limit", *corners], rows), ""]
    (ROOT / "doc" / "crossed_corners.rst").write_text("\n".join(text))


def mismatch(out_root, cores, comparator_samples, convert_samples, run=True):
    out = out_root / "mismatch" / "comparator"
    signoff_sim("signoff/intsplitsar.toml", "comparator", ["ss_1p08V_m40C"], [], out, cores, comparator_samples, run)
    delays, trips = [], []
    for path in run_folders(out, "comparator"):
        values = read_run(path)
        if "delay_ns" not in values or "trip_mv" not in values:
            raise SweepError(f"{path} printed no delay_ns or trip_mv")
        delays.append(values["delay_ns"])
        trips.append(values["trip_mv"])
    trip_mean, trip_sigma = spread(trips)

    out = out_root / "mismatch" / "convert"
    signoff_sim("signoff/intsplitsar.toml", "convert", ["tt_1p20V_27C"], ["vin_fs=0", "reset_clocks=2"],
                out, cores, convert_samples, run)
    offsets = []
    for path in run_folders(out, "convert"):
        values = read_run(path)
        if not {"half_a_lsb", "half_b_lsb", "code"} <= values.keys():
            raise SweepError(f"{path} printed no half offsets or code")
        sample = re.search(r"_sample_(\d+)$", path.name)
        offsets.append((int(sample[1]) if sample else 0, values["half_a_lsb"], values["half_b_lsb"], values["code"] - 512))

    offsets.sort()
    rows = [[f"sample {number}" if number else "nominal devices", f"{a:+.1f}", f"{b:+.1f}", f"{whole:+.0f}"]
            for number, a, b, whole in offsets]
    sampled = [row for row in offsets if row[0]]
    rows.append([f"rms of the {len(sampled)} samples",
                 *[f"{math.sqrt(sum(row[k] ** 2 for row in sampled) / len(sampled)):.2f}" for k in (1, 2, 3)]])
    text = ["Mismatch records",
            "================",
            "",
            "Written by ``scripts/sweeps.py mismatch`` (``make mismatch``) from ``signoff sim signoff/intsplitsar.toml``, "
            "on the netlists that the configuration names.",
            "",
            "Comparator",
            "----------",
            "",
            f"{len(delays)} fixed-seed mismatch samples at ss_1p08V_m40C, each decision taken 0.5 mV beyond its own trip point.",
            "",
            table(["Figure", "Value"], [
                ["worst decision time", f"{worst(delays, 12):.3f} ns"],
                ["trip point mean", f"{trip_mean:+.2f} mV"],
                ["trip point sigma", f"{trip_sigma:.2f} mV"],
                ["largest trip point magnitude", f"{max(map(abs, trips)):.2f} mV"],
            ]),
            "",
            "Converter offsets before calibration",
            "------------------------------------",
            "",
            f"First conversion after reset at vin_fs = 0 and tt_1p20V_27C, with nominal devices "
            f"and in {convert_samples} fixed-seed mismatch samples. A half's value is its own result in output LSB "
            "with nominal weights, and the converter's is dout - 512.",
            "",
            table(["Run", "Half A (LSB)", "Half B (LSB)", "Converter (LSB)"], rows),
            ""]
    (ROOT / "doc" / "mismatch.rst").write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["crossed", "mismatch"])
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--comparator-samples", type=int, default=200)
    parser.add_argument("--convert-samples", type=int, default=8)
    parser.add_argument("--no-run", action="store_true", help="write the tables from the runs already in --out")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    try:
        if args.sweep == "crossed":
            crossed(out, args.cores, not args.no_run)
        else:
            mismatch(out, args.cores, args.comparator_samples, args.convert_samples, not args.no_run)
    except SweepError as error:
        sys.exit(f"sweeps: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
