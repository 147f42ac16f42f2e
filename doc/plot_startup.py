"""Writes doc/startup.png from one run of the start-up bench.

    python3 doc/plot_startup.py build/signoff/errtank.sim.startup/spec/startup/ss_cold_band_1_vtune_1.6
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from errtank.measure import rising_crossings  # noqa: E402

COLUMNS = ("time", "vd", "outp", "outn", "en", "vdd")
BEFORE_NS, AFTER_NS = 5, 30
FIGURE = re.compile(r"^(tank_ns|out_ns) = (\S+)$")


def read_record(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such record")
    with path.open() as record:
        header = record.readline().split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)} in {header}")
    try:
        table = np.loadtxt(path, skiprows=1, usecols=[header.index(name) for name in COLUMNS], ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable ({error})") from None
    if len(table) < 100 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise SystemExit(f"{path}: {len(table)} rows, or a value that is not finite, or time that does not rise")
    return dict(zip(COLUMNS, table.T))


def read_times(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such log; the bench's measurement did not run")
    times = {m[1]: float(m[2]) for line in path.read_text().split("\n") if (m := FIGURE.match(line.strip()))}
    if set(times) != {"tank_ns", "out_ns"}:
        raise SystemExit(f"{path}: no tank_ns and out_ns; the start-up was not measured")
    return times


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    wave = read_record(run / "startup.txt")
    times = read_times(run / "post.log")

    # EN edge at half the settled supply
    supply = float(np.median(wave["vdd"][-100:]))
    edges = rising_crossings(wave["time"], wave["en"], supply / 2)
    if len(edges) != 1:
        raise SystemExit(f"{run / 'startup.txt'}: EN rises {len(edges)} times, expected once")
    since = (wave["time"] - edges[0]) * 1e9
    shown = (since >= -BEFORE_NS) & (since <= AFTER_NS)

    figure, (tank, outputs) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    tank.plot(since[shown], wave["vd"][shown], color="black", linewidth=0.4)
    tank.set_ylabel("TP - TN (V)")
    outputs.plot(since[shown], wave["outp"][shown], color="tab:red", linewidth=0.4, label="OUTP")
    outputs.plot(since[shown], wave["outn"][shown], color="tab:blue", linewidth=0.4, label="OUTN")
    outputs.set_ylabel("output (V)")
    outputs.set_xlabel("time from the EN edge (ns)")
    for axes, name, words in ((tank, "tank_ns", "90% of final swing"), (outputs, "out_ns", "1.2 Vpp")):
        axes.axvline(times[name], color="tab:green", linestyle="--", linewidth=1,
                     label=f"{words}, {times[name]:.1f} ns")
        axes.legend(fontsize=7, loc="center left", framealpha=1)
        axes.grid(True, color="0.85")
    tank.set_title(f"Errtank start-up, {run.name.replace('_band_', ', band ').replace('_vtune_', ', VTUNE ')} V",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png")


if __name__ == "__main__":
    main()
