import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from errtank import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def sine(frequency, amplitude, cycles=80, step=2e-12, phase=0.7, growth=0.0):
    time = np.arange(0, cycles / frequency, step)
    envelope = amplitude * (1 - np.exp(-growth * time)) if growth else amplitude
    return time, envelope * np.sin(2 * math.pi * frequency * time + phase)


def write_wave(path, time, **columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


# ZERO CROSSINGS

@pytest.mark.parametrize("frequency", [2.25e9, 2.44e9, 2.65e9])
def test_frequency_of_a_known_sine(frequency):
    time, value = sine(frequency, 0.6)
    assert measure.frequency(time, value) == pytest.approx(frequency, rel=1e-4)


def test_frequency_does_not_count_falling_edges_twice():
    time, value = sine(2.44e9, 0.6)
    assert measure.frequency(time, -value) == pytest.approx(2.44e9, rel=1e-4)
    assert len(measure.rising_crossings(time, value)) == pytest.approx(80, abs=1)


def test_swing_of_a_known_sine():
    time, value = sine(2.44e9, 0.45)
    assert measure.swing(time, value) == pytest.approx(0.9, rel=0.01)


def test_small_oscillation_is_not_measured():
    time, value = sine(2.44e9, 0.1)
    with pytest.raises(measure.NotOscillating):
        measure.frequency(time, value)


def test_growing_oscillation_is_not_measured():
    time, value = sine(2.44e9, 0.6, growth=2e8)
    with pytest.raises(measure.NotOscillating):
        measure.swing(time, value)


def test_too_few_cycles_are_not_measured():
    time, value = sine(2.44e9, 0.6, cycles=30)
    with pytest.raises(measure.NotOscillating):
        measure.frequency(time, value)


def test_settle_time_of_a_growing_sine():
    rate = 1 / 5e-9
    time, value = sine(2.44e9, 0.6, cycles=400, growth=rate)
    # 90% of the final swing is reached at ln(10) time constants.
    assert measure.settle_time(time, value, 0.0, 0.9 * 1.2) == pytest.approx(math.log(10) / rate, abs=0.5e-9)


def test_cycle_average_over_whole_cycles():
    time, value = sine(2.44e9, 0.6)
    edges = measure.rising_crossings(time, value)
    assert measure.cycle_average(time, 1.0 + value, edges[2], edges[42]) == pytest.approx(1.0, abs=1e-3)


# RECORDS

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "absent.txt", ["vd"])


@pytest.mark.parametrize("case", ["wave_text_in_column.txt", "wave_short.txt", "wave_wrong_header.txt",
                                  "wave_ragged.txt", "wave_time_backwards.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(CASES / case, ["vd"])


def test_good_record_reads(tmp_path):
    time, value = sine(2.44e9, 0.6)
    write_wave(tmp_path / "wave.txt", time, vd=value)
    wave = measure.read_wave(tmp_path / "wave.txt", ["vd"])
    assert np.allclose(wave["vd"], value, atol=1e-8)


# TUNING CURVE

TUNES = (0.2, 0.55, 0.9, 1.25, 1.6)
NODES = measure.NOISE_NODES


def ramp(time):
    return np.interp(time, [0, 50e-9, 190e-9, 215e-9], [0.2, 0.2, 1.6, 1.6])


def write_tuning(folder, curves, amplitude=0.6, density=5e-9, step=4e-12):
    """Ramp records whose frequency follows each band's curve through the five tune points."""
    time = np.arange(0, 215e-9, step)
    for band, curve in curves.items():
        frequency = np.interp(ramp(time), TUNES, curve)
        phase = 2 * math.pi * np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
        write_wave(folder / f"tuning_b{band}.txt", time, vd=amplitude * np.sin(phase + 0.7), vtune=ramp(time))
        for tune in TUNES:
            for node in NODES:
                (folder / f"noise_b{band}_v{tune:.2f}_{node}.txt").write_text(
                    f"frequency onoise_spectrum\n1.0e+06 {density:.6e}\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n") if " = " in line}


HIGH = [2.70e9, 2.66e9, 2.58e9, 2.50e9, 2.46e9]
LOW = [2.56e9, 2.52e9, 2.45e9, 2.37e9, 2.33e9]


@pytest.mark.parametrize("curves", [{0: HIGH, 1: LOW}, {0: LOW, 1: HIGH}])
def test_band_edges_and_overlap_in_either_order(tmp_path, capsys, curves):
    write_tuning(tmp_path, curves)
    measure.tuning(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["f_min_ghz"] == pytest.approx(2.33, rel=1e-4)
    assert found["f_max_ghz"] == pytest.approx(2.70, rel=1e-4)
    assert found["overlap_mhz"] == pytest.approx(100, abs=0.5)
    # read from 50 mV bins, which average the curve across its bend at 0.9 V
    assert found["band_step_pct"] == pytest.approx(100 * (2.58 / 2.45 - 1), rel=5e-3)


def test_steepest_step_and_its_fm_noise(tmp_path, capsys):
    # The steepest piece of both curves is 0.55 to 0.9 V: 80 MHz in 0.35 V.
    write_tuning(tmp_path, {0: HIGH, 1: LOW}, density=5e-9)
    measure.tuning(tmp_path)
    found = figures(capsys.readouterr().out)
    slope = 80e6 / 0.35
    assert found["slope_peak_mhz_v"] == pytest.approx(slope / 1e6, rel=0.03)
    assert 0.55 <= found["slope_b0_at_v"] <= 0.9
    assert found["slope_b0_reversal_mhz_v"] == 0
    expected = 10 * math.log10(slope ** 2 * 25e-18 / 2e12)
    assert found["fm_vtune_dbc_hz"] == pytest.approx(expected, abs=0.3)
    # segment C's gate and its bias node at the same density: (S + S) / 2 at the whole slope
    assert found["fm_gates_dbc_hz"] == pytest.approx(expected, abs=0.3)


def test_rising_step_is_a_reversal(tmp_path, capsys):
    bent = [2.70e9, 2.66e9, 2.68e9, 2.50e9, 2.46e9]
    write_tuning(tmp_path, {0: bent, 1: LOW})
    measure.tuning(tmp_path)
    assert figures(capsys.readouterr().out)["slope_b0_reversal_mhz_v"] > 40


def test_gap_between_bands_is_a_negative_overlap(tmp_path, capsys):
    write_tuning(tmp_path, {0: [f + 0.2e9 for f in HIGH], 1: LOW})
    measure.tuning(tmp_path)
    assert figures(capsys.readouterr().out)["overlap_mhz"] == pytest.approx(-100, abs=0.5)


def test_dead_band_prints_no_band_edge(tmp_path, capsys):
    write_tuning(tmp_path, {0: HIGH, 1: LOW})
    time = np.arange(0, 215e-9, 4e-12)
    write_wave(tmp_path / "tuning_b1.txt", time, vd=0.05 * np.sin(2 * math.pi * 2.44e9 * time), vtune=ramp(time))
    measure.tuning(tmp_path)
    found = figures(capsys.readouterr().out)
    assert "f_min_ghz" not in found and "overlap_mhz" not in found
    assert "f_b1_v160_ghz" not in found


def test_missing_tuning_record_fails(tmp_path):
    write_tuning(tmp_path, {0: HIGH, 1: LOW})
    (tmp_path / "tuning_b0.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.tuning(tmp_path)


def test_missing_noise_record_fails(tmp_path, capsys):
    write_tuning(tmp_path, {0: HIGH, 1: LOW})
    (tmp_path / "noise_b1_v0.90_xvco.xvar.gc2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.tuning(tmp_path)
    assert "fm_gates_dbc_hz" not in capsys.readouterr().out


# A DEAD OSCILLATOR ON THE REAL DECK

def test_osc_deck_prints_no_swing_without_bias(tmp_path):
    done = subprocess.run(["signoff", "sim", "signoff/errtank.toml", "osc", "--corner", "tt", "--at", "ibias=0",
                           "--at", "band=0", "--at", "vtune=0.9", "--samples", "0", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=3600)
    printed = done.stdout + done.stderr
    logs = list(tmp_path.glob("spec/osc/*/post.log"))
    assert len(logs) == 1, printed
    assert "no swing" in logs[0].read_text(), logs[0].read_text()
    bench_lines = [line for line in printed.split("\n") if line.startswith("osc ")]
    assert len(bench_lines) == 1, printed
    assert not re.search(r"\b(f_ghz|tank_vpp|out_vpp)=", bench_lines[0]), printed


# OSCILLATION AND START-UP BENCHES

def test_osc_figures_of_a_known_record(tmp_path, capsys):
    time, value = sine(2.44e9, 0.9)
    side = value / 2
    flat = np.ones_like(time)
    # the toggle flip-flops' outputs at half the rate, rising a quarter period after the clock
    halved = 0.9 + 0.9 * np.sign(np.sin(math.pi * 2.44e9 * time - math.pi / 4))
    write_wave(tmp_path / "osc.txt", time, vd=value, outp=0.9 + 0.8 * np.sign(value), outn=0.9 - 0.8 * np.sign(value),
               idd=2.5e-3 * flat, icore=2.0e-3 * flat, top=1.2 * flat, td=1.25 * flat, sw1=0.9 + 0.4 * side,
               sw2=0.9 - 0.4 * side, vdd=1.8 * flat, ibias=0.6 * flat, vtune=1.6 * flat, tp=0.7 + side, tn=0.7 - side,
               ga1=-0.6 * side, gc1=0.54 - 0.6 * side, ga2=0.6 * side, gc2=0.54 + 0.6 * side,
               gp1=0.1 - 0.8 * side, gp2=0.1 + 0.8 * side, qp=halved, qn=1.8 - halved)
    measure.osc(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["divides"] == 1
    assert found["f_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert found["tank_vpp"] == pytest.approx(1.8, rel=0.01)
    assert found["out_vpp"] == pytest.approx(1.6, rel=0.01)
    assert found["idd_ma"] == pytest.approx(2.5, rel=1e-3)
    assert found["icore_ma"] == pytest.approx(2.0, rel=1e-3)
    assert found["tail_vsd_v"] == pytest.approx(0.55, abs=1e-3)
    assert found["switch_vsd_v"] == pytest.approx(0.05, abs=1e-3)
    assert found["bank_node_min_v"] == pytest.approx(0.9 - 0.18, abs=0.01)
    assert found["bank_node_max_v"] == pytest.approx(0.9 + 0.18, abs=0.01)
    # Segment A's gate swings 0.27 V about 0 V, 1.6 V under VTUNE.
    assert found["varactor_oxide_max_v"] == pytest.approx(1.6 + 0.27, abs=0.01)
    assert found["varactor_oxide_pct"] == pytest.approx(100 * 1.87 / 1.95, abs=0.5)


def test_osc_reads_a_flip_flop_that_does_not_toggle(tmp_path, capsys):
    time, value = sine(2.44e9, 0.9)
    flat = np.ones_like(time)
    halved = 0.9 + 0.9 * np.sign(np.sin(math.pi * 2.44e9 * time - math.pi / 4))
    columns = dict(vd=value, outp=0.9 + 0.8 * np.sign(value), outn=0.9 - 0.8 * np.sign(value), idd=flat, icore=flat,
                   top=flat, td=flat, sw1=flat, sw2=flat, vdd=1.8 * flat, ibias=flat, vtune=flat, tp=flat, tn=flat,
                   ga1=flat, gc1=flat, ga2=flat, gc2=flat, gp1=flat, gp2=flat, qp=halved, qn=0 * flat)
    write_wave(tmp_path / "osc.txt", time, **columns)
    measure.osc(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["ratio_qp"] == pytest.approx(0.5, abs=0.02)
    assert found["ratio_qn"] == 0
    assert found["divides"] == 0


def test_osc_keeps_its_figures_when_the_outputs_clock_too_seldom(tmp_path, capsys):
    time, value = sine(2.44e9, 0.9)
    flat = np.ones_like(time)
    slow = 0.9 + 0.8 * np.sign(np.sin(2 * math.pi * 0.3e9 * time))      # 9 clocks in the last 30 ns
    columns = dict(vd=value, outp=slow, outn=1.8 - slow, idd=flat, icore=flat, top=flat, td=flat, sw1=flat,
                   sw2=flat, vdd=1.8 * flat, ibias=flat, vtune=flat, tp=flat, tn=flat, ga1=flat, gc1=flat, ga2=flat,
                   gc2=flat, gp1=flat, gp2=flat, qp=flat, qn=flat)
    write_wave(tmp_path / "osc.txt", time, **columns)
    measure.osc(tmp_path)
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert "divides" not in found and "tank_vpp" in found and "pair_oxide_pct" in found
    assert "no division" in captured.err


def test_osc_prints_nothing_for_a_dead_tank(tmp_path, capsys):
    time, value = sine(2.44e9, 0.01)
    flat = np.ones_like(time)
    columns = dict(vd=value, outp=flat, outn=flat, idd=flat, icore=flat, top=flat, td=flat, sw1=flat, sw2=flat,
                   vdd=1.8 * flat, ibias=flat, vtune=flat, tp=flat, tn=flat, ga1=flat, gc1=flat, ga2=flat, gc2=flat,
                   gp1=flat, gp2=flat, qp=flat, qn=flat)
    write_wave(tmp_path / "osc.txt", time, **columns)
    measure.osc(tmp_path)
    assert figures(capsys.readouterr().out) == {}


def test_startup_time_from_the_enable_edge(tmp_path, capsys):
    rate, edge = 1 / 4e-9, 20e-9
    time = np.arange(0, 320e-9, 2e-12)
    grown = np.where(time > edge, 1 - np.exp(-rate * (time - edge)), 0.0)
    value = 1.2 * grown * np.sin(2 * math.pi * 2.44e9 * time)
    outputs = 0.9 + 0.9 * np.clip(3 * value, -1, 1)
    flat = np.ones_like(time)
    ripple = 0.4 * np.sin(2 * math.pi * 2.5e9 * time)     # 50 whole cycles in the last 20 ns
    write_wave(tmp_path / "startup.txt", time, vd=value, outp=outputs, outn=1.8 - outputs,
               en=np.where(time > edge, 1.8, 0.0), vdd=1.8 * flat, tg=0.6 * flat, icore=2e-3 * flat,
               gatep=0.9 + 0.5 * value, headp=1.8 * flat, middlep=0.9 * flat, footp=0 * flat,
               gaten=0.9 - 0.5 * value, headn=1.8 * flat, middlen=0.9 * flat, footn=0 * flat,
               vtune=0.9 * flat, ga1=0.3 * value, gc1=0.54 + 0.3 * value, ga2=-0.3 * value,
               gc2=0.54 - 0.3 * value, gp1=0.15 - ripple, gp2=0.145 + ripple, vr=0.148 * flat)
    measure.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["tank_ns"] == pytest.approx(1e9 * math.log(10) / rate, abs=0.5)
    assert 0 < found["out_ns"] < found["tank_ns"]
    assert found["tail_gate_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["icore_end_ma"] == pytest.approx(2.0, rel=1e-3)
    # the gates' mean over the last 20 ns: GP2 sits 3 mV under VR, GP1 2 mV over
    assert found["gate_offset_mv"] == pytest.approx(-3.0, abs=0.1)
    # the buffer gate reaches 0.9 + 0.6 V, 0.3 V from its head at 1.8 V and 1.5 V above VSS
    assert found["buffer_gate_max_v"] == pytest.approx(1.5, abs=0.01)
    # segment C's gate, 0.54 - 0.36 V at its trough, against its well on VDD
    assert found["varactor_oxide_pct"] == pytest.approx(100 * (1.8 - 0.18) / 1.95, abs=0.5)

    # a record that ends 95 ns after EN, as the mismatch runs' do, has no bias figures
    short = time < 115e-9
    write_wave(tmp_path / "startup.txt", time[short], vd=value[short], outp=outputs[short], outn=1.8 - outputs[short],
               en=np.where(time[short] > edge, 1.8, 0.0), vdd=1.8 * flat[short], tg=0.6 * flat[short],
               icore=2e-3 * flat[short], gatep=0.9 * flat[short], headp=1.8 * flat[short], middlep=0.9 * flat[short],
               footp=0 * flat[short], gaten=0.9 * flat[short], headn=1.8 * flat[short], middlen=0.9 * flat[short],
               footn=0 * flat[short], vtune=0.9 * flat[short], ga1=0 * flat[short], gc1=0.54 * flat[short],
               ga2=0 * flat[short], gc2=0.54 * flat[short], gp1=0.15 * flat[short], gp2=0.15 * flat[short],
               vr=0.15 * flat[short])
    measure.startup(tmp_path)
    short_found = figures(capsys.readouterr().out)
    assert short_found["tank_ns"] == pytest.approx(found["tank_ns"], abs=0.01)
    assert "tail_gate_shift_mv" not in short_found and "gate_offset_mv" not in short_found


def test_entoggle_reads_each_return_before_the_next_fall(tmp_path, capsys):
    time = np.arange(0, 1000e-9, 0.5e-9)
    pulses = ((time > 100e-9) & (time < 130e-9)) | ((time > 560e-9) & (time < 680e-9))
    high = (time > 5e-9) & ~pulses
    flat = np.ones_like(time)
    # the filter node sags during each EN-low pulse and is back before each read
    tg = 0.6 - 0.02 * pulses
    icore = 2.4e-3 * high
    value = 0.5 * np.sin(2 * math.pi * 2.44e9 * time) * high
    columns = dict(vd=value, en=1.8 * high, vdd=1.8 * flat, tg=tg, icore=icore)
    for side in "pn":
        columns.update({f"gate{side}": 0.9 * flat, f"head{side}": 1.8 * flat, f"middle{side}": 0.9 * flat,
                        f"foot{side}": 0 * flat})
    columns.update(vtune=1.6 * flat, ga1=-0.3 * flat, gc1=0.5 * flat, ga2=-0.3 * flat, gc2=0.5 * flat)
    write_wave(tmp_path / "entoggle.txt", time, **columns)
    measure.entoggle(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["tail_gate_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["icore_min_ma"] == pytest.approx(2.4, rel=1e-6)
    assert found["varactor_oxide_pct"] == pytest.approx(100 * 1.9 / 1.95, abs=0.1)
