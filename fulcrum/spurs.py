# ==============================================================================
# spurs.py  reference and fractional spurs of the loop
# ==============================================================================

"""Reference and fractional spurs, in dBc at the oscillator (ckvco).

Both are small periodic modulations, so each sideband is beta / 2 of the
carrier, with beta the peak phase deviation in radians.

Reference spur. At lock the pump puts its switch charge q into vctrl once a
reference period. The loop settles where the PFD skews UP against DN by the
lock point t_lp, so a current pulse of I_cp t_lp returns the same charge:

    q = I_cp(code) * |t_lp(code)|      (the pump bench measures t_lp at every code)

The two packets are added in magnitude, which bounds the first harmonic
whatever their timing inside the cycle. An impulse train of charge q at f_ref
has a first harmonic of 2 q f_ref, so

    I_1 = 2 * (2 q f_ref),   V_1 = I_1 |Z(j 2 pi f_ref)|,   delta_f = K_vco V_1

    spur = 20 log10(beta / 2),   beta = delta_f / f_ref

The largest such charge over vctrl and every icp code is combined with the
largest K_vco over every channel and band in use (the slope of the band's
tuning segment at the channel). The loop gain at f_ref is far below one, so
the feedback does not suppress the ripple.

Fractional spur near an integer channel. With F near 0 or 1 the residue r
ramps once every 1 / F reference periods, and the code K r sweeps every code
from 0 to K. After LMS the DTC leaves a periodic timing error at the PFD,

    e(r) = t_lsb (dK r + INL(K r)),   dK = K - T_ckp / t_lsb

with INL the DTC bench's deviation per code, linear between the measured
codes. The INL over the codes in use is split into its best straight line,
s r + b, and the deviation about that line, so

    e(r) = t_lsb ((dK + s) r + INL_dev(r))

The offset b only moves the phase. A sawtooth r has a first harmonic of
1 / pi, and the first harmonic E_1 of e is taken over one ramp of r. The error
is an input to the loop, so the oscillator follows it through H(j 2 pi F f_ref)
and

    beta = 2 pi f_vco |H| E_1

dK is taken from the time loop's cold-start cases, each case's K - T_ckp / t_lsb
with its sign, because LMS settles where the gain error takes up part of the
INL's slope. Without those results dK is +-1 LSB, the bound within which a
cold start counts as converged. The worst case is taken over a grid of
fractions up to 1/8 from an integer, every integer N_int from 6 to 8 whose
channel lies in 6.4 to 8.0, and every band in use.

Deterministic jitter. The same error e(r) repeats with the residue at every
channel, not only near an integer. With the fraction as the logic holds it
(16 bits), the residue repeats after q reference cycles, and the rms time
error at the output is

    sigma^2 = sum over the lines j f_ref / q inside 10 kHz to 25 MHz of
              c_j |X_j|^2 |H(j 2 pi j f_ref / q)|^2

with X_j the discrete Fourier transform of e over one period divided by q, and
c_j = 2 except at 25 MHz (c_j = 1). The worst is taken over the channel grid
of fulcrum.loopmodel, the channels of the fractional spur, every band in use
and every dK.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from fulcrum import loopmodel
from fulcrum import params as params_module

LMS_HELD_BELOW = 1.0 / 64
NEAR_INTEGER = 1.0 / 8
CODE_MAX = 127
RAMP_POINTS = 1024

# Without the cold-start results the gain error is taken as the cold start's
# convergence bound, with either sign.
CONVERGED_K_ERRORS_LSB = (-1.0, 1.0)

FRAC_BITS = 16
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6


class SpurError(Exception):
    pass


def dbc(beta):
    if not beta > 0:
        raise SpurError(f"modulation index {beta!r} has no spur level")
    return 20 * math.log10(beta / 2)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def reference_beta(charge, kvco, r1, c1, c2, f_ref):
    """Peak phase deviation from a charge packet and its returning pulse each period."""
    current = 2 * (2 * abs(charge) * f_ref)
    ripple = current * abs(loopmodel.filter_impedance(2j * math.pi * f_ref, r1, c1, c2))
    return kvco * ripple / f_ref


def reference_spur(params, channel_grid=None):
    f_ref = params["f_ref_hz"]
    charge = max(abs(point[1]) * params["icp_up_a"][int(code)]
                 for code, points in params["lock_point_code_s"].items() for point in points)
    if charge == 0:
        raise SpurError("every lock point is exactly zero, which no pump bench gives")
    grid = loopmodel.channels() if channel_grid is None else channel_grid
    kvco = 0.0
    for channel in grid:
        frequency = 2 * channel * f_ref
        for name in loopmodel.bands_in_use(params["bands"], frequency):
            kvco = max(kvco, loopmodel.local_kvco(params["bands"][name], frequency))
    if kvco == 0:
        raise SpurError("no band in use, so no oscillator gain for the spur")
    beta = reference_beta(charge, kvco, params["r1_ohm"], params["c1_f"], params["c2_f"], f_ref)
    return {"ref_spur_dbc": dbc(beta), "ref_charge_fc": charge * 1e15, "ref_kvco_mhz_per_v": kvco / 1e6}


# ------------------------------------------------------------------------------
# Fractional spur
# ------------------------------------------------------------------------------

def fractional_beta(f_vco, timing, response):
    """Peak phase deviation from a timing error whose first harmonic is timing (s), seen through |H|."""
    return 2 * math.pi * f_vco * abs(response) * timing


def first_harmonic(r, error):
    """Peak of the first harmonic of an error sampled evenly over one period of r."""
    return float(2 * abs(np.mean(error * np.exp(-2j * math.pi * r))))


def inl_at(inl_table, codes):
    """INL in LSB at (fractional) codes, linear between the measured ones."""
    measured, values = zip(*inl_table)
    return np.interp(np.minimum(codes, CODE_MAX), measured, values)


def inl_about_line(inl_table, gain):
    """r over one ramp, INL_dev(r) and the slope s of the INL's best line over the codes 0 to K, in LSB."""
    r = (np.arange(RAMP_POINTS) + 0.5) / RAMP_POINTS
    inl = inl_at(inl_table, gain * r)
    slope, offset = np.polyfit(r, inl, 1)
    return r, inl - (slope * r + offset), slope


def ramp_error(inl_table, gain, k_error, r):
    """e(r) / t_lsb = dK r + INL((T_ckp / t_lsb + dK) r)."""
    return k_error * r + inl_at(inl_table, (gain + k_error) * r)


def ramp_harmonic(inl_table, gain, k_errors):
    """E_1 / t_lsb over one ramp of r, worst over the gain errors dK."""
    r = (np.arange(RAMP_POINTS) + 0.5) / RAMP_POINTS
    return max(first_harmonic(r, ramp_error(inl_table, gain, k_error, r)) for k_error in k_errors)


def coldstart_k_errors(folder):
    """K - T_ckp / t_lsb of every cold-start case that the time loop wrote into folder, by case name."""
    paths = sorted(Path(folder).glob("part_*/cases.json"))
    if not paths:
        raise SpurError(f"no cold-start results (part_*/cases.json) in {folder}")
    errors = {}
    for path in paths:
        try:
            written = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise SpurError(f"cannot read {path}: {error}") from None
        if not isinstance(written, dict) or not written.get("done") or not written.get("cases"):
            raise SpurError(f"{path} holds no finished cold start")
        for case in written["cases"]:
            k, target = case.get("k"), case.get("target")
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) for value in (k, target)):
                raise SpurError(f"{path}: case {case.get('name')!r} has no K or no target")
            errors[str(case.get("name"))] = k - target
    return errors


def fractions(count=64):
    """Distances from an integer channel, 1/65536 to 1/8, log spaced, 1/64 on both sides."""
    grid = np.geomspace(1.0 / 65536, NEAR_INTEGER, count)
    return np.unique(np.concatenate([grid, [LMS_HELD_BELOW * (1 - 1e-9), LMS_HELD_BELOW]]))


def band_loops(params, frequency):
    """(band, icp, K_vco) of every band in use at a frequency, with the sequencer's icp."""
    loops = []
    for name in loopmodel.bands_in_use(params["bands"], frequency):
        points = params["bands"][name]
        code = loopmodel.icp_choice(loopmodel.counted_kvco(points, params["vdd"], params["f_ref_hz"]))
        icp = 0.5 * (params["icp_up_a"][code] + params["icp_dn_a"][code])
        loops.append((int(name), icp, loopmodel.local_kvco(points, frequency)))
    return loops


def need_dtc_error(params, k_errors):
    if "dtc_inl_code_lsb" not in params:
        raise SpurError("the parameters hold no per-code DTC INL (dtc_inl_code_lsb)")
    if not len(k_errors):
        raise SpurError("no gain error to take")


def fractional_spur(params, k_errors=CONVERGED_K_ERRORS_LSB):
    need_dtc_error(params, k_errors)
    f_ref = params["f_ref_hz"]
    t_lsb = params["dtc_lsb_s"]
    worst = None
    for n_int in (6, 7, 8):
        for distance in fractions():
            for channel in (n_int + distance, n_int + 1 - distance):
                if not loopmodel.CHANNEL_LOW <= channel <= loopmodel.CHANNEL_HIGH:
                    continue
                frequency = 2 * channel * f_ref
                gain = 1 / (f_ref * channel * t_lsb)
                harmonic = ramp_harmonic(params["dtc_inl_code_lsb"], gain, k_errors)
                for band, icp, kvco in band_loops(params, frequency):
                    response = loopmodel.closed_loop(distance * f_ref, icp, kvco, channel, params["r1_ohm"],
                                                     params["c1_f"], params["c2_f"], f_ref)
                    beta = fractional_beta(frequency, harmonic * t_lsb, response)
                    if worst is None or beta > worst[0]:
                        worst = (beta, channel, band, harmonic)
    if worst is None:
        raise SpurError("no channel near an integer lies in a band in use")
    beta, channel, band, harmonic = worst
    return {"frac_spur_dbc": dbc(beta), "frac_spur_channel": channel, "frac_spur_band": band,
            "frac_spur_harmonic_lsb": harmonic}


# ------------------------------------------------------------------------------
# Deterministic jitter
# ------------------------------------------------------------------------------

def fraction_word(channel):
    """Integer part and 16-bit fraction of a channel, as the register holds it."""
    whole = math.floor(channel)
    word = int(round((channel - whole) * 2**FRAC_BITS))
    if word == 2**FRAC_BITS:
        whole, word = whole + 1, 0
    return whole, word


def residues(word):
    """Residue of every reference cycle over one period of the first-order modulator."""
    period = 2**FRAC_BITS // math.gcd(word, 2**FRAC_BITS) if word else 1
    return (np.arange(period, dtype=np.int64) * word % 2**FRAC_BITS) / 2**FRAC_BITS


def error_lines(error, f_ref):
    """Frequencies, weights c_j and |X_j|^2 of a periodic error sequence inside the jitter band."""
    period = error.size
    spectrum = np.fft.rfft(error - np.mean(error)) / period
    index = np.arange(spectrum.size)
    frequency = index * f_ref / period
    weight = np.where(2 * index == period, 1.0, 2.0)
    inside = (frequency >= JITTER_LOW_HZ * (1 - 1e-12)) & (frequency <= JITTER_HIGH_HZ * (1 + 1e-12))
    return frequency[inside], weight[inside] * np.abs(spectrum[inside])**2


def deterministic_channels(params):
    """The loop model's channel grid and the fractional spur's channels, as 16-bit words."""
    grid = list(loopmodel.channels())
    for n_int in (6, 7, 8):
        for distance in fractions():
            grid += [n_int + distance, n_int + 1 - distance]
    words = {fraction_word(channel) for channel in grid
             if loopmodel.CHANNEL_LOW <= channel <= loopmodel.CHANNEL_HIGH}
    return sorted(whole + word / 2**FRAC_BITS for whole, word in words)


def deterministic_jitter(params, k_errors=CONVERGED_K_ERRORS_LSB, channel_grid=None):
    """Worst rms time error at the output from the DTC's gain error and INL, periodic with the residue."""
    need_dtc_error(params, k_errors)
    f_ref = params["f_ref_hz"]
    t_lsb = params["dtc_lsb_s"]
    grid = deterministic_channels(params) if channel_grid is None else channel_grid
    worst = None
    for channel in grid:
        whole, word = fraction_word(channel)
        channel = whole + word / 2**FRAC_BITS
        if word == 0:
            continue
        r = residues(word)
        gain = 1 / (f_ref * channel * t_lsb)
        powers = []
        for k_error in k_errors:
            frequency, power = error_lines(t_lsb * ramp_error(params["dtc_inl_code_lsb"], gain, k_error, r), f_ref)
            powers.append(power)
        if frequency.size == 0:
            continue

        # The lines fall at the same frequencies for every dK.
        powers = np.array(powers)
        for band, icp, kvco in band_loops(params, 2 * channel * f_ref):
            response = loopmodel.closed_loop(frequency, icp, kvco, channel, params["r1_ohm"],
                                             params["c1_f"], params["c2_f"], f_ref)
            rms = np.sqrt(powers @ np.abs(response)**2)
            pick = int(np.argmax(rms))
            if worst is None or rms[pick] > worst[0]:
                worst = (float(rms[pick]), channel, band, k_errors[pick])
    if worst is None:
        raise SpurError("no fractional channel lies in a band in use")
    rms, channel, band, k_error = worst
    return {"deterministic_jitter_s": rms, "deterministic_channel": channel,
            "deterministic_band": band, "deterministic_k_error_lsb": k_error}


def k_errors_of(folder):
    """Gain errors from the cold-start folder, or the convergence bound without one."""
    if folder is None:
        return CONVERGED_K_ERRORS_LSB, "convergence bound"
    errors = coldstart_k_errors(folder)
    return tuple(errors.values()), "cold-start cases"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.spurs",
                                     description="Reference and fractional spurs from the block parameters.")
    parser.add_argument("params", help="parameter JSON of one corner")
    parser.add_argument("--coldstart", help="the time loop's cold-start folder, for the residual K error")
    args = parser.parse_args(argv)
    try:
        data = params_module.load(args.params)
        k_errors, source = k_errors_of(args.coldstart)
        reference = reference_spur(data)
        fractional = fractional_spur(data, k_errors)
    except (params_module.ParamsError, loopmodel.ModelError, SpurError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# reference: charge {reference['ref_charge_fc']:.4f} fC, "
          f"K_vco {reference['ref_kvco_mhz_per_v']:.1f} MHz/V")
    print(f"# fractional: worst at channel {fractional['frac_spur_channel']:.6f}, "
          f"band {fractional['frac_spur_band']}, first harmonic {fractional['frac_spur_harmonic_lsb']:.3f} LSB "
          f"with K error {min(k_errors):+.2f} to {max(k_errors):+.2f} LSB ({source})")
    gain = 1 / (data["f_ref_hz"] * fractional["frac_spur_channel"] * data["dtc_lsb_s"])
    _, _, slope = inl_about_line(data["dtc_inl_code_lsb"], gain)
    print(f"# fractional: INL best-line slope over the ramp {slope:+.3f} LSB at that channel")
    print(f"ref_spur_dbc = {reference['ref_spur_dbc']:.2f}")
    print(f"frac_spur_dbc = {fractional['frac_spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
