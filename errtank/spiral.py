from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "spice" / "spiral.spice"

F0 = 2.44e9  # Hz
F_START = 0.1e9  # Hz
F_STOP = 20e9  # Hz
POINTS_PER_DECADE = 100
MIN_POINTS = 200  # a full sweep has 231
Z0 = 50.0  # Touchstone reference, ohm

SWEEP_VECTORS = ("v(a1)", "v(b1)", "v(a2)", "v(b2)")  # Z11, Z21, Z12, Z22

VARIANTS = (("single", 0), ("stacked", 1))

_LOG_FAILURE = re.compile(r"\berror\b|\bfatal\b|singular matrix|aborted|timestep too small", re.I)


class SweepError(Exception):
    """A sweep or a simulation that cannot give a figure."""


# READING AND WRITING SWEEPS

def read_sweep(path, f_start=F_START, f_stop=F_STOP, min_points=MIN_POINTS):
    """(f in Hz, Z of shape (n, 2, 2)) from an ngspice wrdata sweep."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} is missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise SweepError(f"sweep file {path} is empty")

    header = lines[0].split()
    expected = ["frequency"] + [v for vec in SWEEP_VECTORS for v in (vec, vec)]
    if [h.lower() for h in header] != expected:
        raise SweepError(f"sweep file {path}: header {header} is not {expected}")

    rows = []
    for k, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(expected):
            raise SweepError(f"sweep file {path}, line {k}: {len(cells)} columns, not {len(expected)}")
        try:
            rows.append([float(c) for c in cells])
        except ValueError as exc:
            raise SweepError(f"sweep file {path}, line {k}: {exc}") from None

    data = np.array(rows, dtype=float)
    if data.shape[0] < min_points:
        raise SweepError(f"sweep file {path}: {data.shape[0]} points, fewer than {min_points}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"sweep file {path}: non-finite values")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise SweepError(f"sweep file {path}: frequencies are not positive and increasing")
    tol = 1e-6
    if f[0] > f_start * (1 + tol) or f[-1] < f_stop * (1 - tol):
        raise SweepError(
            f"sweep file {path}: covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_start:.4g} to {f_stop:.4g} Hz"
        )

    c = data[:, 1::2] + 1j * data[:, 2::2]  # Z11, Z21, Z12, Z22
    z = np.empty((len(f), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1] = c[:, 0], c[:, 1], c[:, 2], c[:, 3]
    return f, z


def write_touchstone(path, f, z, z0=Z0, comment=""):
    """Two-port Z written as a Touchstone 1.0 file of S parameters in RI."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    eye = np.eye(2)

    s = np.array([(zk - z0 * eye) @ np.linalg.inv(zk + z0 * eye) for zk in z])
    out = []
    for line in comment.splitlines():
        out.append(f"! {line}")
    out.append(f"# Hz S RI R {z0:g}")
    for fk, sk in zip(f, s):
        vals = [sk[0, 0], sk[1, 0], sk[0, 1], sk[1, 1]]  # Touchstone 1.0 two-port order
        out.append(f"{fk:.15e} " + " ".join(f"{v.real:.15e} {v.imag:.15e}" for v in vals))
    Path(path).write_text("\n".join(out) + "\n")


def read_touchstone(path):
    """A two-port Touchstone file as a scikit-rf Network."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise SweepError(f"Touchstone file {path} is missing")
    try:
        net = skrf.Network(str(path))
    except Exception as exc:  # skrf raises several kinds on a bad file
        raise SweepError(f"Touchstone file {path}: {exc}") from None
    if net.nports != 2 or len(net.f) == 0:
        raise SweepError(f"Touchstone file {path}: {net.nports} ports, {len(net.f)} points")
    if not (np.all(np.isfinite(net.s)) and np.all(np.isfinite(net.f))):
        raise SweepError(f"Touchstone file {path}: non-finite values")
    return net


# MEASUREMENTS

def zdiff(net):
    """Differential impedance 2 (Z11 - Z12) of a symmetric two-port."""
    z = net.z
    return 2.0 * (z[:, 0, 0] - z[:, 0, 1])


def _interp_logf(f, y, at):
    if not (f[0] <= at <= f[-1]):
        raise SweepError(f"{at:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    lf = np.log(f)
    return np.interp(math.log(at), lf, y.real) + 1j * np.interp(math.log(at), lf, y.imag)


def q_l_at(net, f_hz=F0):
    """(Q, L_eff in H, Zdiff) at f_hz, interpolated in log frequency."""
    zd = _interp_logf(net.f, zdiff(net), f_hz)
    if zd.real <= 0:
        raise SweepError(f"Re(Zdiff) = {zd.real:.4g} ohm at {f_hz:.4g} Hz is not positive")
    return zd.imag / zd.real, zd.imag / (2 * math.pi * f_hz), zd


def q_curve(net):
    zd = zdiff(net)
    return zd.imag / zd.real


def peak_q(net):
    """(highest Q on the sweep grid, its frequency in Hz)"""
    q = q_curve(net)
    k = int(np.argmax(q))
    return float(q[k]), float(net.f[k])


def self_resonance(net):
    """First frequency where Im(Zdiff) falls through zero, or None."""
    im = zdiff(net).imag
    f = net.f
    idx = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    k = int(idx[0])
    lf0, lf1 = math.log(f[k]), math.log(f[k + 1])
    return math.exp(lf0 + (lf1 - lf0) * im[k] / (im[k] - im[k + 1]))


# SIMULATION

def write_deck(path, header, model, stacked, sweep_name):
    deck = f"""* errtank_spiral two-port Z parameters, stacked={stacked}
.include {header}
.include {model}
* 1 A drives at P1 and P2 make the node voltages Z11, Z21, Z12 and Z22
* The 1e12 ohm resistors give the floating coil a DC path for the operating point.
X1 a1 b1 0 errtank_spiral stacked={stacked}
I1 0 a1 dc 0 ac 1
Rdc1 a1 0 1e12
X2 a2 b2 0 errtank_spiral stacked={stacked}
I2 0 b2 dc 0 ac 1
Rdc2 b2 0 1e12
.control
set num_threads=1
set numdgt=12
ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}
set wr_singlescale
set wr_vecnames
wrdata {sweep_name} {' '.join(SWEEP_VECTORS)}
.endc
.end
"""
    Path(path).write_text(deck)


def run_ngspice(deck, log):
    deck = Path(deck)
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=deck.parent,
                stdout=fh,
                stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL,
            )
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None

    text = Path(log).read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if _LOG_FAILURE.search(ln)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit status {proc.returncode}"
        raise SweepError(f"ngspice failed on {deck} ({detail}); see {log}")


def measure_variant(workdir, header, name, stacked, model=MODEL):
    """Network of one underpass variant."""
    workdir = Path(workdir)
    deck = workdir / f"spiral_{name}.sp"
    sweep = workdir / f"spiral_{name}.dat"
    log = workdir / f"spiral_{name}.log"
    touch = workdir / f"spiral_{name}.s2p"

    # Remove old results so that a failed run cannot pass for a new one.
    for stale in (sweep, touch):
        if stale.exists():
            stale.unlink()

    write_deck(deck, header, model, stacked, sweep.name)
    run_ngspice(deck, log)
    f, z = read_sweep(sweep)
    write_touchstone(touch, f, z, comment=f"errtank_spiral, stacked={stacked}, from {deck.name}")
    return read_touchstone(touch)


def _fallback_header(workdir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("neither SIGNOFF_HEADER nor PDK_ROOT is set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SweepError(f"kit library {lib} not found")
    header = Path(workdir) / "hand_header.spice"
    header.write_text(f"* by hand: tt section of the kit's combined library\n.lib {lib} tt\n.temp 27\n.param vdd=1.8\n")
    print(f"spiral: SIGNOFF_HEADER is not set; using the tt section of {lib} at 27 C", file=sys.stderr)
    return header


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    try:
        if workdir:
            workdir = Path(workdir).resolve()
            workdir.mkdir(parents=True, exist_ok=True)
        else:
            workdir = Path(tempfile.mkdtemp(prefix="errtank_spiral_"))
            print(f"spiral: SIGNOFF_DIR is not set; working in {workdir}", file=sys.stderr)

        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            header = Path(header).resolve()
            if not header.is_file():
                raise SweepError(f"SIGNOFF_HEADER {header} is not a file")
        else:
            header = _fallback_header(workdir)
        if not MODEL.is_file():
            raise SweepError(f"model {MODEL} is missing")

        nets = {name: measure_variant(workdir, header, name, stacked) for name, stacked in VARIANTS}
        figures = {}
        for name, net in nets.items():
            q, l, zd = q_l_at(net, F0)
            figures[f"q_{name}"] = q
            figures[f"l_{name}_nh"] = l * 1e9
            figures[f"r_{name}_ohm"] = zd.real

        figures["l_nh"] = figures["l_stacked_nh"]
        figures["q_gain_pct"] = 100.0 * (figures["q_stacked"] / figures["q_single"] - 1.0)

        qpk, fpk = peak_q(nets["stacked"])
        figures["q_peak_stacked"] = qpk
        figures["f_qpeak_stacked_ghz"] = fpk / 1e9
        srf = self_resonance(nets["stacked"])
        if srf is not None:
            figures["f_srf_stacked_ghz"] = srf / 1e9

        for key, val in figures.items():
            if not math.isfinite(val):
                raise SweepError(f"figure {key} is not finite")
    except SweepError as exc:
        print(f"spiral: {exc}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "by hand (tt)")
    print(f"* spiral at corner {corner}, {F0 / 1e9:g} GHz; Touchstone files in {workdir}")
    order = ["q_single", "q_stacked", "l_nh", "q_gain_pct", "l_single_nh", "r_single_ohm",
             "r_stacked_ohm", "q_peak_stacked", "f_qpeak_stacked_ghz", "f_srf_stacked_ghz"]
    for key in order:
        if key in figures:
            print(f"{key} = {figures[key]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
