import numpy as np


def prbs7(n, state=0x7f):
    if not 0 < state <= 0x7f:
        raise ValueError(f"prbs7 seed must be 1..127, got {state}")

    bits = np.empty(n, dtype=int)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits[k] = bit
    return bits


def _check_bits(bits):
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a 1-d sequence of 0 and 1")
    return bits


def precode(bits, state=0):
    bits = _check_bits(bits)
    precoded = np.empty_like(bits)
    previous = state
    for k, bit in enumerate(bits):
        previous = bit ^ previous
        precoded[k] = previous
    return precoded


def duobinary(precoded, state=0):
    precoded = _check_bits(precoded)
    delayed = np.concatenate(([state], precoded))[:-1]
    return precoded + delayed
