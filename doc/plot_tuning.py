"""Writes doc/tuning.png from the tuning curves (curve_b0.csv, curve_b1.csv) of a sign-off run.

    python3 doc/plot_tuning.py [build/signoff/errtank]
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green", "ff_hot_low": "tab:purple",
           "ff_hot": "tab:orange"}


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "errtank"
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axhspan(2.400, 2.4835, color="0.9", label="2.400 to 2.4835 GHz")
    for corner, colour in CORNERS.items():
        for band in (0, 1):
            found = sorted(run.glob(f"spec/tuning/{corner}/curve_b{band}.csv"))
            if len(found) != 1:
                raise SystemExit(f"{run}: expected one tuning curve for {corner}, band {band}, found {len(found)}")
            tunes, frequencies = np.loadtxt(found[0], delimiter=",", skiprows=1, unpack=True)
            axes.plot(tunes, frequencies / 1e9, color=colour, linestyle="-" if band == 0 else "--",
                      label=f"{corner}, band {band}")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Errtank tuning")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning.png")


if __name__ == "__main__":
    main()
