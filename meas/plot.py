"""Plots of the tuning curve and the BP response"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

from meas import acfit
from meas.errors import MeasError
from meas.spicedata import read_ac

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 32
F0_TICKS = (2, 3, 4, 5, 6, 8, 10, 12, 15)


def tuning_axis(axis):
    """Label a log f0 axis over the codes and shade 3 and 10 MHz within 4.5 %."""
    for centre in (3.0, 10.0):
        axis.axhspan(centre * 0.955, centre * 1.045, color="tab:green", alpha=0.15)
    axis.set_yticks(F0_TICKS)
    axis.set_yticklabels([str(tick) for tick in F0_TICKS])
    axis.minorticks_off()
    axis.set_xlabel("tune code")
    axis.set_ylabel("BP centre frequency (MHz)")
    axis.grid(True, which="both", alpha=0.3)


def response_axis(axis, title):
    """Label a BP gain axis over frequency in MHz."""
    axis.set_ylim(-30, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("BP gain (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.plot TUNE_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        curves = [read_ac(source / f"tune_{code}.dat") for code in range(CODES)]
        f0 = np.array([acfit.peak(freq, response)[0] for freq, response in curves])
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.mkdir(parents=True, exist_ok=True)

    # draw the tuning curve against the two windows
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    axis.semilogy(range(CODES), f0 / 1e6, "o-", markersize=3)
    tuning_axis(axis)
    axis.set_title("Tuning curve, extracted core, tt")
    figure.tight_layout()
    figure.savefig(target / "tune_tt.png")
    print(f"wrote {target / 'tune_tt.png'}")

    # draw the BP response of every eighth code
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for code in (0, 8, 16, 24, 31):
        freq, response = curves[code]
        axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(response)), label=f"code {code}")
    response_axis(axis, "BP response at the BP pin, extracted core, tt")
    figure.tight_layout()
    figure.savefig(target / "response_tt.png")
    print(f"wrote {target / 'response_tt.png'}")
    for code in range(CODES):
        print(f"code {code:2d}: f0 {f0[code] / 1e6:7.3f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
