#!/usr/bin/env python3
"""Datasheet plots from one model bench run: INL and DNL, the output spectrum and the weights' convergence."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def codes(run, name):
    return linearity.read_codes(run / "runs" / name / "codes.txt")


def inl_dnl(run, corner, out):
    calibrated = linearity.code_density(codes(run, "sine"))
    nominal = linearity.code_density(codes(run, "uncalibrated"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    top.plot(nominal["codes"], nominal["inl"], color="0.7", linewidth=0.6, label="nominal weights")
    top.plot(calibrated["codes"], calibrated["inl"], color="C0", linewidth=0.6, label="calibrated")
    top.set_ylabel("INL (LSB)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(nominal["codes"][:-1], nominal["dnl"], color="0.7", linewidth=0.6)
    bottom.plot(calibrated["codes"][:-1], calibrated["dnl"], color="C0", linewidth=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model at {corner}, code density of a coherent sine {model_bench.HISTOGRAM_DBFS} dB over full scale",
                  fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def spectrum(run, corner, out):
    recorded = codes(run, "sndr")
    values = recorded.astype(float)
    record = len(values)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    full_scale = (512.0 * record / 2) ** 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-30))
    frequency = np.arange(len(level)) / record
    result = linearity.sndr(recorded, model_bench.SHORT_CYCLES)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], level[1:], color="C0", linewidth=0.3)
    axis.set_xlim(0, 0.5)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (fs)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model at {corner}, -0.5 dBFS near fs/64, {record} points, "
                   f"SNDR {result['sndr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def convergence(run, corner, params, out):
    conversions, weights, offsets = model_run.read_history(run / "runs" / "random" / "history.txt")
    reference = model_run.reference_weights(params)
    figure, axis = plt.subplots(figsize=SIZE)
    for index, name in enumerate("ab"):
        error = np.abs(weights[:, index, :] - reference[name]).max(axis=1)
        axis.semilogy(conversions, np.maximum(error, 1e-3), linewidth=0.8, label=f"half {name.upper()}, worst weight")
    axis.semilogy(conversions, np.maximum(np.abs(offsets - reference["offset"]), 1e-3), linewidth=0.8,
                  label="offset estimate")
    axis.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("conversions")
    axis.set_ylabel("error (Cu)")
    axis.set_title(f"Model at {corner}, random input, error against K C / C_sampled", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the model bench's run folder")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = Path(args.out)
    try:
        params = model_run.load_params(json.loads((run / "model_params.json").read_text()))
        corner = params["corner"]
        inl_dnl(run, corner, out / "model_inl_dnl.png")
        spectrum(run, corner, out / "model_spectrum.png")
        convergence(run, corner, params, out / "model_convergence.png")
    except (OSError, ValueError, model_run.ModelError, linearity.LinearityError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
