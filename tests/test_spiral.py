import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from errtank import spiral
from errtank.spiral import SweepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_spiral_cases as cases  # noqa: E402

R, L = cases.R_OHM, cases.L_H


def q_expected(f):
    return 2 * math.pi * f * L / R


def t_network(f):
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")
    return skrf.Network.from_z(cases.t_network(freq.f), frequency=freq)


# Q AND L OF A KNOWN NETWORK

@pytest.mark.parametrize("f_hz", [0.5e9, 1e9, 2.44e9, 5e9])
def test_series_rl_q_and_l_on_grid(f_hz):
    net = t_network(np.unique(np.append(np.logspace(8, np.log10(20e9), 231), f_hz)))
    q, l_h, zd = spiral.q_l_at(net, f_hz)
    assert q == pytest.approx(q_expected(f_hz), rel=1e-6)
    assert l_h == pytest.approx(L, rel=1e-6, abs=0)
    assert zd.real == pytest.approx(R, rel=1e-6)


def test_series_rl_q_between_grid_points():
    f = np.logspace(8, np.log10(20e9), 231)
    assert not np.any(np.isclose(f, 2.44e9, rtol=1e-4))
    q, l_h, _ = spiral.q_l_at(t_network(f), 2.44e9)
    assert q == pytest.approx(q_expected(2.44e9), rel=1e-3)
    assert l_h == pytest.approx(L, rel=1e-3, abs=0)


def test_series_rl_from_committed_touchstone():
    net = spiral.read_touchstone(CASES / "spiral_series_rl.s2p")
    for fk in net.f:
        q, l_h, _ = spiral.q_l_at(net, fk)
        assert q == pytest.approx(q_expected(fk), rel=1e-6)
        assert l_h == pytest.approx(L, rel=1e-6, abs=0)


def test_doubling_r_halves_q_and_keeps_l():
    f = np.array([1e9, 2.44e9, 5e9])
    z = cases.t_network(f)
    z2 = z.copy()
    for i, j in ((0, 0), (1, 1)):
        z2[:, i, j] += R / 2  # Zs gains R
    net = skrf.Network.from_z(z, frequency=skrf.Frequency.from_f(f, unit="hz"))
    net2 = skrf.Network.from_z(z2, frequency=skrf.Frequency.from_f(f, unit="hz"))
    for fk in f:
        q, l_h, _ = spiral.q_l_at(net, fk)
        q2, l2_h, _ = spiral.q_l_at(net2, fk)
        assert q2 == pytest.approx(q / 2, rel=1e-6)
        assert l2_h == pytest.approx(l_h, rel=1e-6, abs=0) and l_h == pytest.approx(L, rel=1e-6, abs=0)


def test_sweep_to_touchstone_round_trip(tmp_path):
    f, z = spiral.read_sweep(CASES / "spiral_sweep_good.dat")
    assert len(f) == 231 and f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(20e9)
    path = tmp_path / "rt.s2p"
    spiral.write_touchstone(path, f, z)
    net = spiral.read_touchstone(path)
    assert np.allclose(net.f, f, rtol=1e-12)
    assert np.allclose(net.z, z, rtol=1e-9, atol=1e-9)
    q, l_h, _ = spiral.q_l_at(net, 2.44e9)
    assert q == pytest.approx(q_expected(2.44e9), rel=1e-3)
    assert l_h == pytest.approx(L, rel=1e-3, abs=0)


def test_peak_q_and_self_resonance_of_a_parallel_rlc(tmp_path):
    f = np.logspace(8, np.log10(20e9), 231)
    w = 2 * np.pi * f
    c = 20e-15
    zs = 1 / (1 / (R + 1j * w * L) + 1j * w * c)
    z = np.empty((len(f), 2, 2), dtype=complex)
    z[:, 0, 0] = z[:, 1, 1] = zs / 2 + 1000
    z[:, 0, 1] = z[:, 1, 0] = 1000
    spiral.write_touchstone(tmp_path / "rlc.s2p", f, z)
    net = spiral.read_touchstone(tmp_path / "rlc.s2p")
    srf = spiral.self_resonance(net)
    f_exact = math.sqrt(1 / (L * c) - (R / L) ** 2) / (2 * math.pi)
    # Grid points are 2.3% apart, so the interpolated crossing is held to 1%.
    assert srf == pytest.approx(f_exact, rel=1e-2)
    qpk, fpk = spiral.peak_q(net)
    assert 0 < fpk < srf and qpk > q_expected(1e9)
    assert spiral.self_resonance(t_network(f)) is None


# SWEEPS THAT MUST FAIL

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        spiral.read_sweep(tmp_path / "nothing.dat")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        spiral.read_touchstone(tmp_path / "nothing.s2p")


@pytest.mark.parametrize("name, why", [
    ("spiral_sweep_truncated.dat", "columns"),
    ("spiral_sweep_text.dat", "could not convert"),
    ("spiral_sweep_nan.dat", "non-finite"),
    ("spiral_sweep_short.dat", "points|covers"),
    ("spiral_sweep_header.dat", "header"),
])
def test_garbled_sweep_fails(name, why):
    with pytest.raises(SweepError, match=why):
        spiral.read_sweep(CASES / name)


def test_garbled_touchstone_fails():
    with pytest.raises(SweepError):
        spiral.read_touchstone(CASES / "spiral_series_rl_text.s2p")


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(SweepError, match="outside"):
        spiral.q_l_at(t_network([1e9, 2e9]), 2.44e9)


def _same_case(made, committed):
    """Same words, numbers equal to 1e-9: Z to S goes through LAPACK, whose kernel (picked per CPU)
    moves the last digits."""
    ours, theirs = made.split(), committed.split()
    if len(ours) != len(theirs):
        return False
    for mine, other in zip(ours, theirs):
        try:
            if not math.isclose(float(mine), float(other), rel_tol=1e-9, abs_tol=1e-15):
                return False
        except ValueError:
            if mine != other:
                return False
    return True


def test_committed_cases_match_their_generator(tmp_path):
    cases.main(tmp_path)
    for made in tmp_path.iterdir():
        committed = CASES / made.name
        if made.suffix == ".s2p":
            assert _same_case(made.read_text(), committed.read_text()), made.name
        else:
            assert made.read_bytes() == committed.read_bytes(), made.name


# BENCH

def test_bench_without_a_sweep_exits_nonzero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(spiral, "run_ngspice", lambda deck, log: None)  # runs, writes nothing
    assert spiral.main() != 0
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "missing" in out.err


KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"


def need_kit():
    need_ngspice()
    assert KIT_LIBRARY.is_file(), f"{KIT_LIBRARY} is missing: this test needs the sky130 kit and fails without it"


def _run_bench(tmp_path, header):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    env.pop("SIGNOFF_HEADER", None)
    if header is not None:
        env["SIGNOFF_HEADER"] = str(header)
    return subprocess.run([sys.executable, "-m", "errtank.spiral"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def test_bench_exits_nonzero_when_ngspice_fails(tmp_path):
    need_ngspice()
    header = tmp_path / "header.spice"
    header.write_text("* broken corner\n.include /nonexistent/models.spice\n")
    proc = _run_bench(tmp_path, header)
    assert proc.returncode != 0
    assert " = " not in proc.stdout
    assert "ngspice failed" in proc.stderr


def test_bench_by_hand_at_tt(tmp_path):
    need_kit()
    proc = _run_bench(tmp_path, None)
    assert proc.returncode == 0, proc.stderr
    assert "SIGNOFF_HEADER is not set" in proc.stderr
    figs = {}
    for line in proc.stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            key, val = line.split(" = ")
            figs[key] = float(val)
    assert {"q_single", "q_stacked", "l_nh"} <= figs.keys()
    assert figs["q_single"] < figs["q_stacked"] < 1.1 * figs["q_single"]
    assert 4.5 < figs["l_nh"] < 5.7
    assert (tmp_path / "run" / "spiral_stacked.s2p").is_file()
