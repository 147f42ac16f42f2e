"""Writes doc/phase_noise.png from the model bench's phase-noise tables (phase_noise_b0.csv, phase_noise_b1.csv).

    python3 doc/plot_phase_noise.py [build/signoff/errtank] [--corner CORNER] [--out PNG]
    (default: the corner whose total at 1 MHz is highest in either band)
"""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BANDS = (0, 1)
OFFSET_HZ = 1e6
LIMIT_DBC_HZ = -108
SPAN_HZ = (1e4, 1e7)
COLOURS = {0: "tab:red", 1: "tab:blue"}
TERM_COLOURS = ("tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:pink", "tab:gray", "tab:olive", "tab:cyan")


def read_table(path):
    """(offsets in Hz, {column: dBc/Hz}) with the total first."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise SystemExit(f"{path}: empty")
    header = lines[0].split(",")
    if header[:2] != ["offset_hz", "total_dbc_hz"] or not all(name.endswith("_dbc_hz") for name in header[1:]):
        raise SystemExit(f"{path}: header {header}, expected offset_hz,total_dbc_hz,TERM_dbc_hz,...")
    if len(set(header)) != len(header):
        raise SystemExit(f"{path}: a column is named twice in {header}")
    rows = [line.split(",") for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise SystemExit(f"{path}: {len(rows)} rows, or a row whose length is not the header's")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable number ({error})") from None
    offsets = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise SystemExit(f"{path}: a value that is not finite, or offsets that are not positive and rising")
    if offsets[0] > OFFSET_HZ or offsets[-1] < OFFSET_HZ:
        raise SystemExit(f"{path}: offsets {offsets[0]:g} to {offsets[-1]:g} Hz leave out {OFFSET_HZ:g} Hz")
    return offsets, {name.removesuffix("_dbc_hz"): table[:, index] for index, name in enumerate(header) if index}


def at_offset(offsets, values):
    return float(np.interp(np.log10(OFFSET_HZ), np.log10(offsets), values))


def read_corner(folder):
    return {band: read_table(folder / f"phase_noise_b{band}.csv") for band in BANDS}


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n")[0])
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "errtank")
    parser.add_argument("--corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "phase_noise.png")
    arguments = parser.parse_args()

    # FIND THE CORNERS
    folders = sorted(path.parent for path in arguments.run.glob("spec/model/*/phase_noise_b*.csv"))
    folders = {folder.name: folder for folder in folders}
    if arguments.corner:
        if arguments.corner not in folders:
            raise SystemExit(f"{arguments.run}: no phase-noise table for corner {arguments.corner} "
                             f"(found {', '.join(folders) or 'none'})")
        folders = {arguments.corner: folders[arguments.corner]}
    if not folders:
        raise SystemExit(f"{arguments.run}: no spec/model/*/phase_noise_b*.csv")

    # Every corner found is read whole, so a missing band fails even where it is not the worst.
    tables = {corner: read_corner(folder) for corner, folder in folders.items()}
    at_1mhz = {(corner, band): at_offset(offsets, columns["total"])
               for corner, bands in tables.items() for band, (offsets, columns) in bands.items()}
    corner, worst_band = max(at_1mhz, key=at_1mhz.get)
    print(f"{corner}, band {worst_band}: {at_1mhz[corner, worst_band]:.1f} dBc/Hz at 1 MHz "
          f"(band {1 - worst_band}: {at_1mhz[corner, 1 - worst_band]:.1f})")

    # PLOT
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in BANDS:
        offsets, columns = tables[corner][band]
        axes.semilogx(offsets, columns["total"], color=COLOURS[band], linewidth=2,
                      label=f"band {band}, total ({at_1mhz[corner, band]:.1f} at 1 MHz)")
    offsets, columns = tables[corner][worst_band]
    terms = [term for term in columns if term != "total"]
    for term, colour in zip(terms, TERM_COLOURS * len(terms)):
        axes.semilogx(offsets, columns[term], color=colour, linewidth=0.8, label=f"band {worst_band}, {term}")
    axes.plot([OFFSET_HZ], [LIMIT_DBC_HZ], marker="o", markersize=8, markerfacecolor="none",
              markeredgewidth=1.5, color="black", linestyle="none",
              label=f"specification, {LIMIT_DBC_HZ} dBc/Hz at 1 MHz")
    axes.set_xlim(*SPAN_HZ)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Errtank phase noise at {corner}, model estimate from .noise", fontsize=10)
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
