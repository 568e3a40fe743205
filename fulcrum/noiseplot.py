# ==============================================================================
# noiseplot.py  phase noise of the forwarded clock by source
# ==============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fulcrum import noise
from fulcrum.plots import save

LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "vcobias": "vcobias into vring",
    "r1": "loop filter",
    "pump": "pump",
    "dtc_quant": "DTC quantization",
    "dtc_ramp": "DTC ramp",
    "ref": "reference (assumed)",
    "output": "output path",
}


def phase_noise_plot(params, sources, output, title=None):
    total, shares, loop = noise.jitter(params, sources)
    f = noise.frequency_grid(400)
    spectra = noise.source_spectra(f, params, sources, loop)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    summed = np.zeros_like(f)
    for name, label in LABELS.items():
        spectrum = spectra.get(name)
        if spectrum is None:
            continue
        if name in noise.SOURCES:
            summed += spectrum
        axes.semilogx(f, noise.phase_noise_dbc(loop["f_vco_hz"], spectrum), linewidth=0.9,
                      label=f"{label}  {shares[name] * 1e12:.2f} ps")
    axes.semilogx(f, noise.phase_noise_dbc(loop["f_vco_hz"], summed), color="black", linewidth=1.6,
                  label=f"sum  {total * 1e12:.2f} ps rms")
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-180, -70)
    axes.set_xlabel("offset from the forwarded clock (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure, axes, title, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.noiseplot")
    parser.add_argument("--params", help="model parameter JSON (typical values if left out)")
    parser.add_argument("--noise", required=True, help="noise.json")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title")
    options = parser.parse_args(argv)
    try:
        params, _ = noise.load_params(options.params)
        phase_noise_plot(params, noise.load_noise(options.noise), options.out, options.title)
    except (noise.NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
