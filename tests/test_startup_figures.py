import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import startup_figures  # noqa: E402
from convert_figures import MeasureError, read_measures  # noqa: E402

PERIOD = 62.5e-9
START = 1.2175e-6


def bits(values, prefix, code, supply=1.2):
    for k in range(10):
        values[f"{prefix}{k}"] = supply if code >> k & 1 else 0.0


def measures(vcm=(0.40, 0.49, 0.50), gate=(1.10, 1.50, 1.51), codes=(765, 765)):
    values = {"supply": 1.2, "reference": 1.0, "input_fs": 0.494, "conv1_start": START, "period_s": PERIOD}
    for k in range(3):
        values[f"vcm{k + 1}"] = vcm[k]
        values[f"gate{k + 1}"] = gate[k]
    for k, code in enumerate(codes):
        values[f"valid{k + 1}"] = 1.2
        bits(values, f"c{k + 1}bit", code)
    return values


def sample(k):
    return (START + (16 * k + 4) * PERIOD) * 1e6


def shown(k):
    return (START + (16 * k + 17) * PERIOD) * 1e6


def test_second_conversion_wakes():
    result = startup_figures.figures(measures())
    assert result["vcm_in_band_us"] == pytest.approx(sample(1))
    assert result["gate_settled_us"] == pytest.approx(sample(1))
    assert result["first_right_us"] == pytest.approx(shown(0))
    assert result["wakeup_us"] == pytest.approx(shown(1))
    assert result["code1"] == 765


def test_later_condition_sets_wakeup_in_either_order():
    late_vcm = startup_figures.figures(measures(vcm=(0.40, 0.50, 0.50), gate=(1.51, 1.51, 1.51)))
    late_gate = startup_figures.figures(measures(vcm=(0.50, 0.50, 0.50), gate=(1.10, 1.51, 1.51)))
    assert late_vcm["vcm_in_band_us"] == pytest.approx(sample(1))
    assert late_vcm["gate_settled_us"] == pytest.approx(sample(0))
    assert late_gate["vcm_in_band_us"] == pytest.approx(sample(0))
    assert late_gate["gate_settled_us"] == pytest.approx(sample(1))
    assert late_vcm["wakeup_us"] == pytest.approx(shown(1))
    assert late_gate["wakeup_us"] == pytest.approx(shown(1))


def test_no_wakeup_within_the_run_fails():
    with pytest.raises(MeasureError):
        startup_figures.figures(measures(vcm=(0.40, 0.40, 0.50)))
    with pytest.raises(MeasureError):
        startup_figures.figures(measures(gate=(1.10, 1.20, 1.51)))


def test_first_conversion_can_wake():
    result = startup_figures.figures(measures(vcm=(0.49, 0.50, 0.50), gate=(1.50, 1.51, 1.51)))
    assert result["wakeup_us"] == pytest.approx(shown(0))


def test_band_edges():
    inside = startup_figures.figures(measures(vcm=(0.539, 0.50, 0.50), gate=(1.51, 1.51, 1.51)))
    assert inside["wakeup_us"] == pytest.approx(shown(0))
    low = startup_figures.figures(measures(vcm=(0.461, 0.50, 0.50), gate=(1.51, 1.51, 1.51)))
    assert low["wakeup_us"] == pytest.approx(shown(0))
    outside = startup_figures.figures(measures(vcm=(0.541, 0.50, 0.50), gate=(1.51, 1.51, 1.51)))
    assert outside["wakeup_us"] == pytest.approx(shown(1))
    low_gate = startup_figures.figures(measures(vcm=(0.50, 0.50, 0.50), gate=(1.47, 1.51, 1.51)))
    assert low_gate["wakeup_us"] == pytest.approx(shown(1))


def test_wrong_code_delays_or_fails():
    wrong_first = startup_figures.figures(measures(vcm=(0.50, 0.50, 0.50), gate=(1.51, 1.51, 1.51), codes=(760, 765)))
    assert wrong_first["first_right_us"] == pytest.approx(shown(1))
    assert wrong_first["wakeup_us"] == pytest.approx(shown(1))
    with pytest.raises(MeasureError):
        startup_figures.figures(measures(codes=(765, 769)))


def test_missing_and_garbled_inputs_fail():
    values = measures()
    del values["gate3"]
    text = "\n".join(f"{name} = {value}" for name, value in values.items())
    with pytest.raises(MeasureError):
        read_measures(text, startup_figures.NEEDED)
    garbled = measures()
    garbled["c2bit4"] = 0.6
    with pytest.raises(MeasureError):
        startup_figures.figures(garbled)
    low_valid = measures()
    low_valid["valid1"] = 0.0
    with pytest.raises(MeasureError):
        startup_figures.figures(low_valid)
