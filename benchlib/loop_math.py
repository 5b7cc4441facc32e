"""Loop arithmetic"""

import math

import numpy as np

from benchlib.bench import BenchError
from benchlib.design import BETA_I, BETA_P, HOLD, II_BITS, IP_BITS, RANGE_HIGH, T_NS, T_REF


# Pump codes
def choose_codes(ring, pumps, caps, n):
    """Pump codes that set beta_P and beta_I from the loop equations."""
    t2 = T_REF ** 2
    # The proportional charge spreads over the held C2 and everything else on vcp,
    # and the vcp node carries C_vcp / C2 of each step into the following cycles
    carry = caps["vcp_parasitic"] / caps["c2"]
    i_p = BETA_P * n * (caps["c2"] + caps["vcp_parasitic"]) / ((HOLD + carry) * ring["k_p"] * t2)
    i_i = BETA_I * n * caps["c1"] / (ring["k_i"] * t2)
    ip = int(round(i_p / pumps["i_p_per_code"]))
    ii = int(round(i_i / pumps["i_i_per_code"]))
    if not (1 <= ip < 2 ** IP_BITS and 1 <= ii < 2 ** II_BITS):
        raise BenchError(f"pump codes out of range: ip {ip}, ii {ii}")
    return ip, ii


# Loop constants
def hold_fraction(timing):
    """Share of the period that the held C2 keeps a step landing from a late fb."""
    landing = timing["pfd_delay_ns"] + timing["cp_delay_ns"]
    return (T_NS + timing["phases_select_off_ns"] - landing) / T_NS


def betas(n, i_p, i_i, k_p, k_i, caps, hold):
    """beta_P and beta_I of the loop equations, with the vcp node beside the held C2."""
    t2 = T_REF ** 2
    beta_p = hold * k_p * i_p * t2 / (n * (caps["c2"] + caps["vcp_parasitic"]))
    beta_i = k_i * i_i * t2 / (n * caps["c1"])
    return beta_p, beta_i


def zero_hz(beta_p, beta_i):
    return beta_i / (2 * math.pi * beta_p * T_REF)


# Closed-loop response
def closed_loop(baseline, errors, step):
    """Closed-loop transfer on a frequency grid, from the error after a reference step.

    errors[0] is the first compare after ref moves step ns earlier; the fb
    shift that follows, over the step, is the loop's step response.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 20:
        raise BenchError(f"step response: only {errors.size} cycles")
    if abs(errors[0] - baseline - step) > 0.2 * abs(step):
        raise BenchError(f"step response: first error {errors[0]:.4f} ns, expected "
                         f"{baseline + step:.4f} ns")
    response = 1 - (errors - baseline) / step
    if abs(response[-10:].mean() - 1) > 0.02:
        raise BenchError(f"step response has not settled: {response[-10:].mean():.3f}")
    impulse = np.diff(np.concatenate([[0.0], response]))
    frequencies = np.logspace(4, math.log10(0.5 / T_REF), 3000)
    phasor = np.exp(-2j * np.pi * np.outer(frequencies, np.arange(impulse.size)) * T_REF)
    return frequencies, phasor @ impulse


def bandwidth_hz(frequencies, transfer):
    """Lowest frequency where the magnitude falls through -3 dB, interpolated in log f."""
    db = 20 * np.log10(np.abs(transfer))
    below = np.nonzero(db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("no -3 dB point in the closed-loop response")
    k = below[0]
    w = (db[k - 1] + 3.0103) / (db[k - 1] - db[k])
    low, high = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    return float(10 ** (low + w * (high - low)))


def peaking_db(transfer):
    return max(0.0, float(20 * np.log10(np.max(np.abs(transfer)))))


def tie_pp_ps(edges_ns, period_ns):
    """Peak-to-peak time interval error of edges against an ideal clock of the given period."""
    edges = np.asarray(edges_ns, dtype=float)
    if edges.size < 20:
        raise BenchError(f"TIE: only {edges.size} output edges")
    if np.abs(np.diff(edges) / period_ns - 1).max() > 0.5:
        raise BenchError("TIE: an output edge is missing or extra")
    error = edges - period_ns * np.arange(edges.size)
    return float(error.max() - error.min()) * 1e3


def agreement_pct(model_errors, transistor_errors):
    """Largest cycle-by-cycle gap of two error sequences over the start error, in percent."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    count = min(model_errors.size, transistor_errors.size)
    if count < 10:
        raise BenchError(f"agreement: only {count} common cycles")
    if transistor_errors[0] == 0:
        raise BenchError("agreement: the transistor run starts with no error")
    gap = np.abs(model_errors[:count] - transistor_errors[:count])
    return float(100 * gap.max() / abs(transistor_errors[0]))


# Ring table
def range_of(code):
    """First code of the code's current range, the key of its K_P table."""
    return code // RANGE_HIGH * RANGE_HIGH


def table_frequency(table, code, vci, vcp, vdd_nominal):
    """The model ring's own interpolation, in Hz."""
    grid = table["grid"]
    k = 0
    while k < len(grid) - 2 and vci > grid[k + 1]:
        k += 1
    w = (vci - grid[k]) / (grid[k + 1] - grid[k])

    def along(values):
        return values[k] * (1 - w) + values[k + 1] * w

    dv = vcp - vdd_nominal / 2
    kp, kp2 = table["kp"][range_of(code)], table["kp2"][range_of(code)]
    return along(table["f"][code]) * (1 - along(kp) * dv + along(kp2) * dv * dv)


def ring_gains(table, band, vci, vdd_nominal):
    """Frequency, K_I and K_P in Hz and Hz/V at a control point, from the table."""
    half, step = vdd_nominal / 2, 1e-3
    f = table_frequency(table, band, vci, half, vdd_nominal)
    k_i = (table_frequency(table, band, vci - step, half, vdd_nominal)
           - table_frequency(table, band, vci + step, half, vdd_nominal)) / (2 * step)
    k_p = (table_frequency(table, band, vci, half - step, vdd_nominal)
           - table_frequency(table, band, vci, half + step, vdd_nominal)) / (2 * step)
    return f, k_i, k_p


# Noise transfers
def transfers(frequencies, beta_p, beta_i, hold, landing, carry):
    """Transfers from each entry point to the fb timing, on the reference clock's z.

    beta_P takes effect for the hold fraction of the cycle after a compare, and the
    vcp node carries the fraction carry of the held level into every later cycle. The
    integral step lands a fraction landing into the cycle. A reset or VDD/2 error on
    the newly held C2 acts for the whole cycle and then carries as well.
    """
    if not (0 < hold <= 1 and 0 <= landing < 1 and 0 <= carry < 1 and beta_p > 0 and beta_i > 0):
        raise BenchError(f"loop constants out of range: beta_P {beta_p}, beta_I {beta_i}, "
                         f"hold {hold}, landing {landing}, carry {carry}")
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * T_REF)
    held = beta_p / hold
    proportional = beta_p + held * carry / (z - carry)
    integral = beta_i * (1 - landing) + beta_i / (z - 1)
    reset = held * z / (z - carry)
    loop_sum = proportional + integral
    denominator = z - 1 + loop_sum
    return {"input": loop_sum / denominator, "proportional": proportional / denominator,
            "integral": integral / denominator, "reset": reset / denominator,
            "oscillator": (z - 1) / denominator}
