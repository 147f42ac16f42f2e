"""Writes doc/varactor_cv.png from varcv bench runs, one folder per corner.

    python3 doc/plot_cv.py RUN_FOLDER ...   (each as left by signoff sim ... varcv --out RUN_FOLDER)
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^c_v(\d{3})_ff = (\S+)$")


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for run in map(Path, sys.argv[1:]):
        logs = sorted(run.glob("spec/varcv/*/post.log"))
        if len(logs) != 1:
            raise SystemExit(f"{run}: expected one varcv run, found {len(logs)}")
        points = [(int(m[1]) / 100, float(m[2])) for line in logs[0].read_text().split("\n")
                  if (m := FIGURE.match(line.strip()))]
        if len(points) != 29:
            raise SystemExit(f"{logs[0]}: expected 29 tune points, found {len(points)}")
        tunes, values = zip(*points)
        axes.plot(tunes, values, marker="o", markersize=2, label=logs[0].parent.name.replace("_amp_", ", a = ") + " V")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("capacitance a side (fF)")
    axes.set_title("Errtank varactor block, large-signal C at 2.44 GHz")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "varactor_cv.png")


if __name__ == "__main__":
    main()
