# ==============================================================================
# spurs.py  reference and fractional spurs of the loop
# ==============================================================================

"""Reference and fractional spurs, in dBc at the oscillator (ckvco).

Both are small periodic modulations, so each sideband is beta / 2 of the
carrier, with beta the peak phase deviation in radians.

Reference spur. At lock the pump puts its switch charge q into vctrl once a
reference period. The loop settles where the PFD skews UP against DN by the
lock point t_lp, so a current pulse of I_cp t_lp returns the same charge:

    q = I_cp(code 4) * |t_lp|      (the pump bench measures t_lp at code 4)

The two packets are added in magnitude, which bounds the first harmonic
whatever their timing inside the cycle. An impulse train of charge q at f_ref
has a first harmonic of 2 q f_ref, so

    I_1 = 2 * (2 q f_ref),   V_1 = I_1 |Z(j 2 pi f_ref)|,   delta_f = K_vco V_1

    spur = 20 log10(beta / 2),   beta = delta_f / f_ref

The largest lock point over vctrl is combined with the largest K_vco over every
channel and band in use (the slope of the band's tuning segment at the
channel). The loop gain at f_ref is far below one, so the feedback does not
suppress the ripple.

Fractional spur near an integer channel. With F near 0 or 1 the residue r
ramps once every 1 / F reference periods, and after LMS the DTC leaves two
periodic errors at the PFD:

    gain:  r * dK * t_lsb, a sawtooth of dK t_lsb peak to peak, first harmonic
           dK t_lsb / pi
    INL:   INL(K r) * t_lsb, bounded by the largest |INL| A, whose first
           harmonic is at most 4 A t_lsb / pi (a square wave)

The two are added in magnitude. The error is an input to the loop, so the
oscillator follows it through H(j 2 pi F f_ref) and

    beta = 2 pi f_vco |H| (dK + 4 A) t_lsb / pi

dK is the residual K error after LMS. Where LMS runs on the channel
(min(F, 1 - F) >= 1/64) it is the final LMS step of 1/16 LSB. Where LMS is
held and K comes scaled from a training channel, it is the 1 LSB that the
training is checked to. The worst is taken over a grid of fractions up to
1/8 from an integer, every integer N_int from 6 to 8 whose channel lies in
6.4 to 8.0, and every band in use.
"""

import argparse
import math
import sys

import numpy as np

from fulcrum import loopmodel
from fulcrum import params as params_module

LOCK_POINT_CODE = 4
LMS_STEP_LSB = 1.0 / 16
TRAINED_K_ERROR_LSB = 1.0
LMS_HELD_BELOW = 1.0 / 64
NEAR_INTEGER = 1.0 / 8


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
    current = params["icp_up_a"][LOCK_POINT_CODE]
    charge = max(abs(point[1]) for point in params["lock_point_s"]) * current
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

def fractional_beta(f_vco, t_lsb, k_error_lsb, inl_lsb, response):
    """Peak phase deviation from the DTC's gain and INL errors seen through |H|."""
    timing = (k_error_lsb + 4 * inl_lsb) * t_lsb / math.pi
    return 2 * math.pi * f_vco * abs(response) * timing


def fractions(count=64):
    """Distances from an integer channel, 1/65536 to 1/8, log spaced, 1/64 on both sides."""
    grid = np.geomspace(1.0 / 65536, NEAR_INTEGER, count)
    return np.unique(np.concatenate([grid, [LMS_HELD_BELOW * (1 - 1e-9), LMS_HELD_BELOW]]))


def fractional_spur(params):
    f_ref = params["f_ref_hz"]
    worst = None
    for n_int in (6, 7, 8):
        for distance in fractions():
            for channel in (n_int + distance, n_int + 1 - distance):
                if not loopmodel.CHANNEL_LOW <= channel <= loopmodel.CHANNEL_HIGH:
                    continue
                frequency = 2 * channel * f_ref
                k_error = TRAINED_K_ERROR_LSB if distance < LMS_HELD_BELOW else LMS_STEP_LSB
                for name in loopmodel.bands_in_use(params["bands"], frequency):
                    points = params["bands"][name]
                    code = loopmodel.icp_choice(loopmodel.counted_kvco(points, params["vdd"], f_ref))
                    icp = 0.5 * (params["icp_up_a"][code] + params["icp_dn_a"][code])
                    kvco = loopmodel.local_kvco(points, frequency)
                    response = loopmodel.closed_loop(distance * f_ref, icp, kvco, channel, params["r1_ohm"],
                                                     params["c1_f"], params["c2_f"], f_ref)
                    beta = fractional_beta(frequency, params["dtc_lsb_s"], k_error,
                                           params["dtc_inl_lsb"], response)
                    if worst is None or beta > worst[0]:
                        worst = (beta, channel, int(name))
    if worst is None:
        raise SpurError("no channel near an integer lies in a band in use")
    beta, channel, band = worst
    return {"frac_spur_dbc": dbc(beta), "frac_spur_channel": channel, "frac_spur_band": band}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.spurs",
                                     description="Reference and fractional spurs from the block parameters.")
    parser.add_argument("params", help="parameter JSON of one corner")
    args = parser.parse_args(argv)
    try:
        data = params_module.load(args.params)
        reference = reference_spur(data)
        fractional = fractional_spur(data)
    except (params_module.ParamsError, loopmodel.ModelError, SpurError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# reference: charge {reference['ref_charge_fc']:.4f} fC, "
          f"K_vco {reference['ref_kvco_mhz_per_v']:.1f} MHz/V")
    print(f"# fractional: worst at channel {fractional['frac_spur_channel']:.6f}, "
          f"band {fractional['frac_spur_band']}")
    print(f"ref_spur_dbc = {reference['ref_spur_dbc']:.2f}")
    print(f"frac_spur_dbc = {fractional['frac_spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
