#!/usr/bin/env python3
"""INL and DNL by code density of a coherent sine, SNDR from a coherent FFT, and convergence of the weights."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 10
SMALLEST_RECORD = 1024


class LinearityError(ValueError):
    pass


def read_codes(path):
    """Codes from a file of one integer a line."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"no code file at {path}")
    words = path.read_text().split()
    if not words:
        raise LinearityError(f"{path} holds no codes")
    try:
        codes = [int(word) for word in words]
    except ValueError as error:
        raise LinearityError(f"{path} is garbled: {error}") from error
    return check_codes(codes)


def check_codes(codes, bits=BITS):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < SMALLEST_RECORD:
        raise LinearityError(f"a record needs at least {SMALLEST_RECORD} codes, not {codes.size}")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise LinearityError("codes must be whole numbers")
        codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise LinearityError(f"codes leave 0 to {2 ** bits - 1}: {codes.min()} to {codes.max()}")
    return codes


def code_density(codes, bits=BITS):
    """INL and DNL in LSB from the histogram of a coherent sine.

    Transition k lies at -cos(pi C_k / N) of the amplitude, where C_k counts the codes
    below k. That holds inside the sine's range however the ends clip. INL is read
    against the line through the first and last transition that the sine crosses.
    """
    codes = check_codes(codes, bits)
    count = np.bincount(codes, minlength=2 ** bits)
    present = np.nonzero(count)[0]
    lowest, highest = present[0], present[-1]
    if highest - lowest < 3:
        raise LinearityError(f"the sine covers only codes {lowest} to {highest}")

    below = np.cumsum(count)[:-1]
    inner = np.arange(lowest + 1, highest + 1)
    transition = -np.cos(math.pi * below[inner - 1] / codes.size)

    lsb = (transition[-1] - transition[0]) / (inner[-1] - inner[0])
    if not lsb > 0:
        raise LinearityError("the transitions do not rise with the code")
    inl = (transition - transition[0]) / lsb - (inner - inner[0])
    dnl = np.diff(transition) / lsb - 1

    peak = int(np.argmax(np.abs(inl)))
    return {"codes": inner, "inl": inl, "dnl": dnl, "inl_lsb": float(abs(inl[peak])),
            "inl_signed_lsb": float(inl[peak]), "inl_code": int(inner[peak]),
            "dnl_lsb": float(np.max(np.abs(dnl))), "first": int(lowest), "last": int(highest)}


def sndr(codes, cycles, bits=BITS):
    """SNDR in dB of a coherent record.

    The signal is bin cycles alone, DC (bin 0) is left out, and every other bin up to
    the Nyquist bin is noise and distortion. No window is needed, because the record
    holds a whole number of cycles.
    """
    codes = check_codes(codes, bits).astype(float)
    size = codes.size
    if not 0 < cycles < size / 2 or math.gcd(int(cycles), size) != 1:
        raise LinearityError(f"{cycles} cycles in {size} codes is not a coherent record")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:(size + 1) // 2] *= 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if noise <= 0:
        raise LinearityError("the record has no noise at all")
    return {"sndr_db": float(10 * math.log10(signal / noise)), "signal_bin": int(cycles),
            "signal_dbfs": float(10 * math.log10(signal / size ** 2 * 2 / (2 ** (bits - 1)) ** 2))}


def convergence(conversions, weights, offsets, reference, reference_offset, tolerance=0.5):
    """First conversion of the history from which every weight and xOS stay within tolerance.

    weights has one row a history entry with both halves' tables, shape (n, 2, 23);
    reference is the pair of true tables. None means the last entry is still outside.
    """
    conversions = np.asarray(conversions)
    weights = np.asarray(weights, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if conversions.size == 0:
        raise LinearityError("the history is empty")
    if weights.shape != (conversions.size,) + reference.shape or offsets.shape != conversions.shape:
        raise LinearityError("the history's weights, offsets and conversions do not line up")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(offsets))):
        raise LinearityError("the history holds a value that is not finite")
    if np.any(np.diff(conversions) <= 0):
        raise LinearityError("the history's conversions must rise")

    error = np.abs(weights - reference).reshape(conversions.size, -1).max(axis=1)
    error = np.maximum(error, np.abs(offsets - reference_offset))
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return int(conversions[0])
    if outside[-1] == conversions.size - 1:
        return None
    return int(conversions[outside[-1] + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of codes, one a line, from a coherent sine")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes)
        density = code_density(codes)
        spectrum = sndr(codes, args.cycles)
    except LinearityError as error:
        sys.exit(f"linearity: {error}")
    print(f"inl_lsb = {density['inl_lsb']:.4f}")
    print(f"dnl_lsb = {density['dnl_lsb']:.4f}")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")


if __name__ == "__main__":
    main()
