#!/usr/bin/env python3
"""Wake-up figures of the start-up bench from the measures that its deck printed."""

import sys

from convert_figures import MeasureError, logic_level, read_measures, run_log, word

CONVERSIONS = 2
SAMPLES = 3
CLOCKS = 16
VCM_BAND = 0.040
GATE_SETTLED = 0.02
ERROR_LIMIT = 3

NEEDED = (["supply", "reference", "input_fs", "conv1_start", "period_s"]
          + [f"vcm{k}" for k in range(1, SAMPLES + 1)]
          + [f"gate{k}" for k in range(1, SAMPLES + 1)]
          + [f"valid{k}" for k in range(1, CONVERSIONS + 1)]
          + [f"c{k}bit{b}" for k in range(1, CONVERSIONS + 1) for b in range(10)])


def figures(values):
    supply = values["supply"]
    reference = values["reference"]
    period = values["period_s"]
    if supply <= 0 or reference <= 0 or period <= 0:
        raise MeasureError("supply, reference or period is not positive")

    # conversion k samples at 4 clocks and shows its word from 17 clocks after its start
    start = [values["conv1_start"] + k * CLOCKS * period for k in range(SAMPLES)]
    sampled = [t + 4 * period for t in start]
    shown = [t + 17 * period for t in start]

    final_gate = values[f"gate{SAMPLES}"]
    in_band = [abs(values[f"vcm{k + 1}"] - reference / 2) <= VCM_BAND for k in range(SAMPLES)]
    settled = [abs(values[f"gate{k + 1}"] - final_gate) <= GATE_SETTLED * abs(final_gate) for k in range(SAMPLES)]

    ideal = 512 * (1 + values["input_fs"])
    codes, right = [], []
    for k in range(1, CONVERSIONS + 1):
        if logic_level(values[f"valid{k}"], supply, "dout_valid") != 1:
            raise MeasureError(f"dout_valid is low where word {k} is read")
        codes.append(word(values, f"c{k}bit", supply))
        right.append(abs(codes[-1] - ideal) <= ERROR_LIMIT)

    def first(flags, times, what):
        for flag, time in zip(flags, times):
            if flag:
                return time
        raise MeasureError(f"{what} within the run")

    valid = [in_band[k] and settled[k] and right[k] for k in range(CONVERSIONS)]
    return {
        "vcm_in_band_us": first(in_band, sampled, "vcm never in its band at a sampling instant") * 1e6,
        "gate_settled_us": first(settled, sampled, "tie gate never settled at a sampling instant") * 1e6,
        "first_right_us": first(right, shown, "no right code") * 1e6,
        "wakeup_us": first(valid, shown, "no conversion sampled in band with the gate settled and a right code") * 1e6,
        **{f"code{k + 1}": code for k, code in enumerate(codes)},
    }


def main(argv):
    text = run_log(argv, "startup_figures")
    try:
        result = figures(read_measures(text, NEEDED))
    except MeasureError as error:
        sys.exit(f"startup_figures: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
