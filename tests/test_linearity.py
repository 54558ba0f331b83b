import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402

RECORD = 2 ** 21
CYCLES = RECORD // 64 + 1
AMPLITUDE = 512 * 10 ** (-0.5 / 20)


def sine(record=RECORD, cycles=CYCLES, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(record) / record + phase)


def quantise(v, step=1):
    # transition k at k - 0.5 LSB, offset binary around 512
    return np.clip(step * np.floor((512 + v) / step + 0.5), 0, 1023).astype(int)


def quantise_shifted(v, shift):
    # every transition moved up by shift(v) LSB, so that the codes fall below the ideal there
    return np.clip(np.floor(512 + v + 0.5 - shift(v)), 0, 1023).astype(int)


def test_ideal_quantiser_inl():
    result = linearity.code_density(quantise(sine()))
    assert result["inl_lsb"] < 0.05
    assert result["dnl_lsb"] < 0.05
    assert result["first"] == 512 - math.ceil(AMPLITUDE - 0.5)


@pytest.mark.parametrize("peak", [1.5, -1.5, 0.75])
def test_quadratic_bow(peak):
    v = sine()
    result = linearity.code_density(quantise_shifted(v, lambda x: peak * (1 - (x / AMPLITUDE) ** 2)))
    assert result["inl_signed_lsb"] == pytest.approx(peak, abs=0.03)
    assert abs(result["inl_code"] - 512) < 20


@pytest.mark.parametrize("peak", [1.0, -1.0])
def test_cubic_bow_sign_and_place(peak):
    v = sine()
    shape = 3 * math.sqrt(3) / 2
    result = linearity.code_density(quantise_shifted(
        v, lambda x: peak * shape * (x / AMPLITUDE) * ((x / AMPLITUDE) ** 2 - 1)))
    inl = dict(zip(result["codes"], result["inl"]))
    low = 512 - round(AMPLITUDE / math.sqrt(3))
    high = 512 + round(AMPLITUDE / math.sqrt(3))
    assert inl[low] == pytest.approx(peak, abs=0.03)
    assert inl[high] == pytest.approx(-peak, abs=0.03)
    assert result["inl_lsb"] == pytest.approx(abs(peak), abs=0.03)


def test_inl_doubles_with_the_bow():
    v = sine()
    one = linearity.code_density(quantise_shifted(v, lambda x: 0.5 * (1 - (x / AMPLITUDE) ** 2)))
    two = linearity.code_density(quantise_shifted(v, lambda x: 1.0 * (1 - (x / AMPLITUDE) ** 2)))
    assert two["inl_lsb"] / one["inl_lsb"] == pytest.approx(2, rel=0.05)


def test_missing_code_reads_in_dnl():
    codes = quantise(sine())
    codes[codes == 600] = 601
    result = linearity.code_density(codes)
    dnl = dict(zip(result["codes"][:-1], result["dnl"]))
    assert dnl[600] == pytest.approx(-1, abs=0.02)
    assert dnl[601] == pytest.approx(1, abs=0.02)


def test_ideal_sndr():
    expected = 6.0206 * 10 + 1.7609 - 0.5
    result = linearity.sndr(quantise(sine()), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.05)
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)


def test_sndr_of_a_coarser_quantiser():
    # 8-bit steps, so the noise power is 16 times larger
    expected = 6.0206 * 8 + 1.7609 - 0.5
    result = linearity.sndr(quantise(sine(), step=4), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.1)


def test_sndr_with_known_noise():
    rng = np.random.default_rng(3)
    v = sine(record=2 ** 16, cycles=1025)
    for rms in (1.0, 2.0):
        noisy = quantise(v + rms * rng.standard_normal(v.size))
        expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (rms ** 2 + 1 / 12))
        assert linearity.sndr(noisy, 1025)["sndr_db"] == pytest.approx(expected, abs=0.15)


def test_sndr_signal_bin_must_be_the_tone():
    codes = quantise(sine(record=2 ** 16, cycles=1025))
    assert linearity.sndr(codes, 1025)["sndr_db"] > 60
    assert linearity.sndr(codes, 1027)["sndr_db"] < -50


@pytest.mark.parametrize("cycles", [1024, 0, 2 ** 15, -3])
def test_sndr_refuses_incoherent_records(cycles):
    with pytest.raises(linearity.LinearityError):
        linearity.sndr(quantise(sine(record=2 ** 16, cycles=1025)), cycles)


def test_bad_records_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density([])
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(np.full(4096, 512))
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(np.arange(4096) % 1025)
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(np.full(4096, np.nan))
    with pytest.raises(linearity.LinearityError):
        linearity.sndr(np.full(4096, 512.5), 3)


def test_code_files(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.read_codes(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(linearity.LinearityError):
        linearity.read_codes(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("512\n" * 2000 + "51x\n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_codes(garbled)
    good = tmp_path / "good.txt"
    codes = quantise(sine(record=2 ** 16, cycles=1025))
    good.write_text("".join(f"{code}\n" for code in codes))
    assert np.array_equal(linearity.read_codes(good), codes)


def history(settle_a, settle_b, settle_offset, entries=40, every=1000):
    conversions = np.arange(entries) * every
    reference = np.stack([np.linspace(1, 64, 23), np.linspace(2, 60, 23)])
    weights = np.repeat(reference[None], entries, axis=0).copy()
    offsets = np.full(entries, 3.0)
    weights[conversions < settle_a, 0, 5] += 0.8
    weights[conversions < settle_b, 1, 20] -= 0.6
    offsets[conversions < settle_offset] += 2.0
    return conversions, weights, offsets, reference, 3.0


def test_convergence_takes_the_latest_in_both_orders():
    assert linearity.convergence(*history(7000, 21000, 3000)) == 21000
    assert linearity.convergence(*history(21000, 7000, 3000)) == 21000
    assert linearity.convergence(*history(3000, 7000, 30000)) == 30000


def test_convergence_needs_it_to_stay():
    conversions, weights, offsets, reference, offset = history(5000, 5000, 5000)
    weights[12, 1, 3] += 0.51
    assert linearity.convergence(conversions, weights, offsets, reference, offset) == 13000
    weights[-1, 0, 0] -= 0.6
    assert linearity.convergence(conversions, weights, offsets, reference, offset) is None


def test_convergence_from_the_start_and_bad_histories():
    assert linearity.convergence(*history(0, 0, 0)) == 0
    conversions, weights, offsets, reference, offset = history(0, 0, 0)
    with pytest.raises(linearity.LinearityError):
        linearity.convergence([], weights[:0], offsets[:0], reference, offset)
    with pytest.raises(linearity.LinearityError):
        linearity.convergence(conversions, weights[:-1], offsets, reference, offset)
    weights[4, 0, 0] = np.nan
    with pytest.raises(linearity.LinearityError):
        linearity.convergence(conversions, weights, offsets, reference, offset)
