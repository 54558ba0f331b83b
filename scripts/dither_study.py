#!/usr/bin/env python3
"""Model study of the termination dither: the logic as built against copies without it and with opposite senses."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402

DITHER_LINE = "  assign dither   = {lfsr_b[5], lfsr_a[5]};"

# each variant is the product's logic with its dither line replaced in a copy
VARIANTS = {
    "independent": ("each half from its own LFSR bit (as built)", DITHER_LINE),
    "none": ("no dither", "  assign dither   = 2'b00;"),
    "opposite": ("half B the inverse of half A", "  assign dither   = {~lfsr_a[5], lfsr_a[5]};"),
}


def variant_logic(name, folder):
    text = model_run.LOGIC.read_text()
    if text.count(DITHER_LINE) != 1:
        raise model_run.ModelError("the logic's dither line is not where the study expects it")
    path = Path(folder) / name / "sar_logic.sv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(DITHER_LINE, VARIANTS[name][1]))
    return path


def study(params, folder, jobs):
    histogram = model_run.sine(model_bench.HISTOGRAM_DBFS, model_bench.CYCLES, model_bench.RECORD)
    sine = model_run.sine(model_bench.DBFS, model_bench.SHORT_CYCLES, model_bench.SHORT_RECORD)
    cases = {}
    for name in VARIANTS:
        binary = model_run.build(Path(folder) / name / "model", variant_logic(name, folder))
        for record, waveform in (("histogram", histogram), ("sine", sine)):
            cases[(name, "nominal", record)] = (binary, dict(conversions=waveform["record"], waveform=waveform,
                                                             cal_schedule=[(0, 0)]))
            cases[(name, "calibrated", record)] = (binary, dict(
                conversions=model_bench.TRAIN + waveform["record"], waveform=waveform, training=sine,
                record_from=model_bench.TRAIN, cal_off=model_bench.TRAIN))

    def one(key):
        binary, arguments = cases[key]
        result = model_run.run(binary, params, Path(folder) / "_".join(key), **arguments)
        if key[2] == "histogram":
            return key, linearity.code_density(result.codes)["inl_lsb"]
        return key, linearity.sndr(result.codes, model_bench.SHORT_CYCLES)["sndr_db"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = dict(pool.map(one, cases))
    return {(name, weights): (values[(name, weights, "histogram")], values[(name, weights, "sine")])
            for name in VARIANTS for weights in ("nominal", "calibrated")}


def table(results, params, source):
    lines = ["Termination dither study", "========================", "",
             f"Real-number model at {params['corner']}, with the parameters that {source} made. "
             "Each variant is a copy of the logic with only its dither changed. INL comes from the code "
             f"density of a coherent sine of {model_bench.RECORD:,} conversions that overdrives the range by "
             f"{model_bench.HISTOGRAM_DBFS} dB, and SNDR from the FFT of {model_bench.SHORT_RECORD:,} conversions "
             "of a -0.5 dBFS sine near fs/64. Calibrated weights were trained on that sine for "
             f"{model_bench.TRAIN:,} conversions and then frozen. Made by ``make model-study``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Dither", "     - Weights", "     - INL (LSB)", "     - SNDR (dB)"]
    for name, (label, _) in VARIANTS.items():
        for weights in ("nominal", "calibrated"):
            inl, sndr = results[(name, weights)]
            lines += [f"   * - {label}", f"     - {weights}", f"     - {inl:.3f}", f"     - {sndr:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_params.json of a model bench run")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--out", required=True, help="reST table to write")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        params = model_run.load_params(args.params)
        results = study(params, args.folder, args.jobs)
    except (model_run.ModelError, linearity.LinearityError) as error:
        sys.exit(f"dither_study: {error}")
    Path(args.out).write_text(table(results, params, "the block simulations of a model bench run at that corner"))
    for (name, weights), (inl, sndr) in results.items():
        print(f"{name} {weights}: INL {inl:.3f} LSB, SNDR {sndr:.2f} dB")


if __name__ == "__main__":
    main()
