# ==============================================================================
# modulator.py  reference arithmetic of the fraction and DTC code
# ==============================================================================
import numpy as np

# ------------------------------------------------------------------------------
# Word widths
# ------------------------------------------------------------------------------
ACC_BITS      = 16
GAIN_BITS     = 13
GAIN_FRACTION = 6
ERROR_BITS    = ACC_BITS + GAIN_FRACTION
CODE_MAX      = 127
GAIN_MAX      = 126


def gain_word(gain):
    """K_q, the DTC gain T_ckp / t_lsb with six fractional bits."""
    if not 0 <= gain <= GAIN_MAX:
        raise ValueError(f"DTC gain {gain} outside 0 to {GAIN_MAX}")
    return int(round(gain * 2**GAIN_FRACTION))


def fraction_word(fraction):
    """F in units of 2^-16, from a fraction in [0, 1)."""
    word = int(round(fraction * 2**ACC_BITS))
    if not 0 <= word < 2**ACC_BITS:
        raise ValueError(f"fraction {fraction} outside [0, 1)")
    return word


def modulate(n_int, frac, gain_q, counts):
    """Division n_j, accumulator acc_j and DTC code_j for counts j = 1 .. counts.

    The accumulator, the carried error and the code start from zero, as
    after reset. Count j lasts n_j ckp periods and its closing edge is
    delayed by code_j LSB.
    """
    if not 0 <= n_int < 16:
        raise ValueError(f"N_int {n_int} outside 4 bits")
    if not 0 <= frac < 2**ACC_BITS:
        raise ValueError(f"F {frac} outside 16 bits")
    if not 0 <= gain_q < 2**GAIN_BITS:
        raise ValueError(f"K_q {gain_q} outside 13 bits")
    if counts < 1:
        raise ValueError("at least one count is needed")

    n = np.zeros(counts, dtype=np.int64)
    acc = np.zeros(counts, dtype=np.int64)
    code = np.zeros(counts, dtype=np.int64)

    acc_previous = 0
    error = 0
    for j in range(counts):

        # acc_j = (acc_{j-1} + F) mod 2^16, carry c_j
        total = acc_previous + frac
        carry = total >> ACC_BITS
        acc[j] = total % 2**ACC_BITS
        n[j] = n_int + carry

        # s_j = K_q acc_j + e_{j-1}, code_j = s_j >> 22, e_j = s_j mod 2^22
        s = gain_q * int(acc[j]) + error
        code[j] = min(s >> ERROR_BITS, CODE_MAX)
        error = s % 2**ERROR_BITS

        acc_previous = int(acc[j])

    return n, acc, code


def register_trace(n_int, frac, gain_q, edges):
    """n and code held by the logic after each of the first ckdiv falling edges.

    The code register lags the accumulator by one edge, because it is
    loaded from the residue before the step. After edge k the logic
    holds n_k and code_{k-1}, with code_0 = 0 from reset.
    """
    n, _, code = modulate(n_int, frac, gain_q, edges)
    return n, np.concatenate(([0], code[:-1]))


def edge_times(n_int, frac, gain_q, lsb, counts):
    """Counter edge plus DTC delay for each count, in ckp periods.

    lsb is the DTC step in ckp periods. The first count starts at 0.
    """
    n, _, code = modulate(n_int, frac, gain_q, counts)
    return np.cumsum(n) + code * lsb
