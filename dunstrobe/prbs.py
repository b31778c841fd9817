from dataclasses import dataclass

import numpy as np

PERIOD = 127
DEFAULT_SEED = 0x7F
MINIMUM_BITS = 16


class AlignmentError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    shift: int
    errors: int
    bits: int


def prbs7(count, seed=DEFAULT_SEED):
    """PRBS7 of x^7 + x^6 + 1, so b[n] = b[n-6] ^ b[n-7].

    The seed is the 7-bit state before the first bit, with the newest bit in
    bit 0; each output bit is the bit shifted in."""
    seed = int(seed)
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} must be 1 to 127")
    if count < 0:
        raise ValueError("negative bit count")
    state = seed
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def _received(received):
    bits = np.asarray(received)
    if bits.ndim != 1:
        raise AlignmentError("received bits must be a flat sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise AlignmentError("received sequence holds values other than 0 and 1")
    if bits.size < MINIMUM_BITS:
        raise AlignmentError(f"{bits.size} bits received, at least {MINIMUM_BITS} needed to align")
    return bits.astype(np.uint8)


def _errors_at(bits, period, shift):
    index = (shift + np.arange(bits.size)) % PERIOD
    return int(np.count_nonzero(bits != period[index]))


def compare(received, shift=0, seed=DEFAULT_SEED):
    """Errors of the received bits against the PRBS with received[0] at bit `shift` of the sequence."""
    bits = _received(received)
    period = prbs7(PERIOD, seed)
    return Comparison(int(shift) % PERIOD, _errors_at(bits, period, int(shift)), int(bits.size))


def align(received, seed=DEFAULT_SEED):
    """The shift with fewest errors; a tie between two shifts raises."""
    bits = _received(received)
    period = prbs7(PERIOD, seed)
    errors = np.array([_errors_at(bits, period, shift) for shift in range(PERIOD)])
    best = int(np.argmin(errors))
    if np.count_nonzero(errors == errors[best]) > 1:
        raise AlignmentError(f"no unique alignment, {errors[best]} errors at several shifts")
    return Comparison(best, int(errors[best]), int(bits.size))
