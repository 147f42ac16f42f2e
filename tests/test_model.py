import math
import re

import numpy as np
import pytest

from errtank import measure, model
from errtank.model import ModelError

BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi


def write_record(path, scale, names, rows):
    lines = [" ".join([scale, *names])]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def drive_rows(count=1200, step=1e-12):
    return [[f"{n * step:.9e}", f"{1e-3 * math.sin(TWO_PI * 2.44e9 * n * step):.9e}"] for n in range(count)]


# WORST BAND

@pytest.mark.parametrize("figures, expected", [({0: -112.5, 1: -104.0}, (1, -104.0)),
                                               ({0: -104.0, 1: -112.5}, (0, -104.0))])
def test_worst_band_is_the_noisier_in_either_order(figures, expected):
    assert model.worst_band(figures) == expected


# RECORDS

def test_good_drive_record_reads(tmp_path):
    path = tmp_path / "drive0.txt"
    rows = drive_rows()
    write_record(path, "time", ["d"], rows)
    time, columns = model.read_columns(path, ["d"], least=1000)
    assert len(time) == 1200 and time[1] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert columns["d"] == pytest.approx([float(row[1]) for row in rows], rel=1e-9, abs=0)


def test_missing_record_fails_naming_it(tmp_path):
    path = tmp_path / "drive0.txt"
    with pytest.raises(ModelError, match=re.escape(str(path)) + ": no such record"):
        model.read_columns(path, ["d"], least=1000)


def garble_header(rows):
    return "time", ["v(d)"], rows


def garble_word(rows):
    rows[600][1] = "1.2e-3x"
    return "time", ["d"], rows


def garble_nan(rows):
    rows[600][1] = "nan"
    return "time", ["d"], rows


def garble_infinity(rows):
    rows[600][1] = "inf"
    return "time", ["d"], rows


def garble_length(rows):
    return "time", ["d"], rows[:999]


def garble_ragged(rows):
    rows[600] = rows[600][:1]
    return "time", ["d"], rows


def garble_empty(rows):
    return "time", ["d"], []


@pytest.mark.parametrize("garble, why", [
    (garble_header, "columns are"),
    (garble_word, "unreadable number"),
    (garble_nan, "not finite"),
    (garble_infinity, "not finite"),
    (garble_length, "999 rows"),
    (garble_ragged, "unreadable number|unequal"),
    (garble_empty, "0 rows"),
])
def test_garbled_drive_record_fails_naming_it(tmp_path, garble, why):
    path = tmp_path / "drive0.txt"
    scale, names, rows = garble(drive_rows())
    write_record(path, scale, names, rows)
    with pytest.raises(ModelError, match=re.escape(str(path))) as raised:
        model.read_columns(path, ["d"], least=1000)
    assert re.search(why, str(raised.value))


def test_blank_record_fails_naming_it(tmp_path):
    path = tmp_path / "tail.txt"
    path.write_text("\n")
    with pytest.raises(ModelError, match=re.escape(str(path)) + ": columns are none"):
        model.read_columns(path, ["onoise_spectrum"])


def test_single_point_noise_record_fails(tmp_path):
    path = tmp_path / "tail.txt"
    write_record(path, "frequency", ["onoise_spectrum"], [[1e6, 3e-12]])
    with pytest.raises(ModelError, match=re.escape(str(path)) + ": 1 rows"):
        model.read_columns(path, ["onoise_spectrum"])


def write_quasi_static(folder, frequencies=model.NOISE_FREQUENCIES):
    """One .noise record a differential voltage, its two densities set by the index."""
    for index in range(len(model.QUASI_STATIC)):
        rows = [[f"{frequency:.6e}", f"{(index + 1) * (column + 1) * 1e-12:.6e}"]
                for column, frequency in enumerate(frequencies)]
        write_record(folder / f"qs{index}.txt", "frequency", ["onoise_spectrum"], rows)


def test_quasi_static_densities_are_squared(tmp_path):
    write_quasi_static(tmp_path)
    table = model._read_quasi_static(tmp_path)
    assert table.shape == (len(model.QUASI_STATIC), 2)
    index = np.arange(1, len(model.QUASI_STATIC) + 1)
    assert table[:, 0] == pytest.approx((index * 1e-12) ** 2, rel=1e-6, abs=0)
    assert table[:, 1] == pytest.approx((2 * index * 1e-12) ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("frequencies", [(1e6, 2.4e9), (1e5, 2.44e9), (1e6, 1.22e9, 2.44e9)])
def test_quasi_static_record_at_other_frequencies_fails(tmp_path, frequencies):
    write_quasi_static(tmp_path)
    bad = tmp_path / "qs13.txt"
    rows = [[f"{frequency:.6e}", "1e-12"] for frequency in frequencies]
    write_record(bad, "frequency", ["onoise_spectrum"], rows)
    with pytest.raises(ModelError, match=re.escape(f"{tmp_path}/qs13.txt: frequencies")):
        model._read_quasi_static(tmp_path)


def test_missing_quasi_static_record_fails(tmp_path):
    write_quasi_static(tmp_path)
    (tmp_path / "qs26.txt").unlink()
    with pytest.raises(ModelError, match=re.escape(str(tmp_path / "qs26.txt")) + ": no such record"):
        model._read_quasi_static(tmp_path)


@pytest.mark.parametrize("printed", ["", "tail_dc_a 2.1e-03\ntail_dc_a 2.2e-03\n"])
def test_tail_current_must_be_printed_once(tmp_path, printed):
    log = tmp_path / "noise_active.log"
    log.write_text(f"Circuit: noise\n{printed}Done\n")
    with pytest.raises(ModelError, match=re.escape(str(log))):
        model._tail_current(log)


def test_bias_voltages_are_read_by_node(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("Circuit: noise\nbias_dc_VB 1.68e-01\nbias_dc_VX -2.0e-03\n")
    assert model._bias_voltages(log, ["VX", "VB"]) == {"VX": -2.0e-3, "VB": 0.168}


@pytest.mark.parametrize("printed", ["", "bias_dc_VB 0.1\nbias_dc_VB 0.2\n", "bias_dc_VBX 0.1\n"])
def test_bias_voltage_must_be_printed_once(tmp_path, printed):
    log = tmp_path / "noise.log"
    log.write_text(printed)
    with pytest.raises(model.ModelError, match="VB"):
        model._bias_voltages(log, ["VB"])


def test_tail_current_is_read_as_a_magnitude(tmp_path):
    log = tmp_path / "noise_active.log"
    log.write_text("Circuit: noise\ntail_dc_a -2.15e-03\nDone\n")
    assert model._tail_current(log) == pytest.approx(2.15e-3, rel=1e-9, abs=0)


# RESONANCE

INDUCTANCE, SERIES_R, CAPACITANCE = 5e-9, 4.0, 0.85e-12


def lc_tank(g_small, g_slope, c_slope=0.0):
    """L with series R against C(a) = C (1 + c_slope a), and a core of conductance -(g_small - g_slope a)."""
    def admittance(freq, amplitude):
        omega = TWO_PI * freq
        c = CAPACITANCE * (1 + c_slope * amplitude)
        return 1 / (SERIES_R + 1j * omega * INDUCTANCE) + 1j * omega * c - (g_small - g_slope * amplitude)
    return admittance


@pytest.mark.parametrize("c_slope", [0.0, 0.1])
def test_oscillation_of_a_known_lc(c_slope):
    g_small, g_slope = 1.7e-3, 1e-3
    freq, amplitude = model.oscillation(lc_tank(g_small, g_slope, c_slope))

    # At resonance R^2 + w^2 L^2 = L / C, so the tank's loss is R C / L, which the core's conductance meets.
    loss = SERIES_R * CAPACITANCE / INDUCTANCE
    expected_amplitude = (g_small - loss) / (g_slope + c_slope * loss)
    c = CAPACITANCE * (1 + c_slope * expected_amplitude)
    expected_freq = math.sqrt(1 / (INDUCTANCE * c) - SERIES_R ** 2 / INDUCTANCE ** 2) / TWO_PI
    assert amplitude == pytest.approx(expected_amplitude, rel=1e-4, abs=0)
    assert freq == pytest.approx(expected_freq, rel=1e-4, abs=0)
    assert abs(freq * math.sqrt(INDUCTANCE * c) * TWO_PI - 1) > 1e-3    # the series R is seen


def test_oscillation_fails_when_the_core_does_not_cover_the_loss():
    with pytest.raises(ModelError, match="no oscillation"):
        model.oscillation(lc_tank(5e-4, 0.0))


def test_oscillation_fails_when_the_swing_exceeds_the_table():
    with pytest.raises(ModelError, match="exceeds"):
        model.oscillation(lc_tank(2e-3, 0.0))


def test_oscillation_fails_without_a_resonance_in_the_sweep():
    def small_c(freq, amplitude):
        return lc_tank(1.7e-3, 1e-3)(freq, amplitude) - 1j * TWO_PI * freq * 0.6e-12
    with pytest.raises(ModelError, match="no resonance"):
        model.oscillation(small_c)


# PHASE-NOISE TERMS

PHASES = np.linspace(0, TWO_PI, 360, endpoint=False)


@pytest.mark.parametrize("temp_c, kelvin", [(-40, 233.15), (27, 300.15), (125, 398.15)])
def test_tank_density(temp_c, kelvin):
    assert model.tank_density(2e-3, temp_c) == pytest.approx(4 * BOLTZMANN * kelvin * 2e-3, rel=1e-6, abs=0)


def test_white_term_of_a_sine_isf():
    q, density, offset = 1.2e-12, 3e-23, 1e6
    expected = density / (4 * q ** 2 * (TWO_PI * offset) ** 2)
    h = np.sin(PHASES) / q
    assert model.white_term(h, density, offset) == pytest.approx(expected, rel=1e-6, abs=0)
    assert model.white_term(h, np.full_like(PHASES, density), offset) == pytest.approx(expected, rel=1e-6, abs=0)


def test_white_term_averages_a_cyclostationary_density():
    # <sin^2 (1 + cos 2 theta)> = 1/2 - 1/4
    q, density, offset = 1.2e-12, 3e-23, 1e6
    h = np.sin(PHASES) / q
    value = model.white_term(h, density * (1 + np.cos(2 * PHASES)), offset)
    assert value == pytest.approx(density / (8 * q ** 2 * (TWO_PI * offset) ** 2), rel=1e-6, abs=0)


def test_upconverted_term_of_a_constant_isf():
    h, density, offset = 3e11, 2e-22, 1e5
    expected = h ** 2 * density / (2 * (TWO_PI * offset) ** 2)
    assert model.upconverted_term(np.full_like(PHASES, h), density, offset) == pytest.approx(expected, rel=1e-6, abs=0)


def test_upconverted_term_keeps_only_the_isf_average():
    h, density, offset = 3e11, 2e-22, 1e5
    isf = h + 4 * h * np.sin(PHASES) + 2 * h * np.cos(3 * PHASES)
    expected = h ** 2 * density / (2 * (TWO_PI * offset) ** 2)
    assert model.upconverted_term(isf, density, offset) == pytest.approx(expected, rel=1e-6, abs=0)


def test_fm_term():
    # (200 MHz/V)^2 x 1e-16 V^2/Hz / (2 x (1 MHz)^2)
    assert model.fm_term(200e6, 1e-16, 1e6) == pytest.approx(2e-12, rel=1e-6, abs=0)
    offsets = np.array([1e4, 1e5, 1e6])
    assert model.fm_term(200e6, 1e-16, offsets) == pytest.approx([2e-8, 2e-10, 2e-12], rel=1e-6, abs=0)


def test_fm_term_of_the_core_gates_worked_by_hand():
    # 200 MHz/V on 20 nV/rtHz at 1 MHz: 4e16 x 4e-16 / 2e12 = 8e-12, -110.97 dBc/Hz
    value = model.dbc(model.fm_term(-200e6, (20e-9) ** 2, 1e6))
    assert value == pytest.approx(-110.969, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_slope_at_a_point_of_a_parabola(order):
    # f = 2.5e9 - 2e8 (v - 0.017) + 3e8 (v - 0.017)^2 through unequal steps either side
    volts = np.array([-0.082, 0.017, 0.138])
    freqs = 2.5e9 - 2e8 * (volts - 0.017) + 3e8 * (volts - 0.017) ** 2
    pick = list(order)
    assert model.slope_at(volts[pick], freqs[pick], 0.017) == pytest.approx(-2e8, rel=1e-6, abs=0)
    assert model.slope_at(volts[pick], freqs[pick], 0.138) == pytest.approx(-2e8 + 6e8 * 0.121, rel=1e-6, abs=0)


def test_slope_fails_when_the_node_did_not_move():
    with pytest.raises(model.ModelError, match="less than 1 uV"):
        model.slope_at([0.017, 0.017, 0.1], [2.50e9, 2.51e9, 2.52e9], 0.017)


def test_leeson_form_of_a_parallel_rlc():
    conductance, capacitance, amplitude, temp_c, offset = 2.1e-3, 1.1e-12, 0.55, 27, 1e6
    h = -np.sin(PHASES) / (capacitance * amplitude)
    value = model.white_term(h, model.tank_density(conductance, temp_c), offset)
    kelvin = temp_c + 273.15
    expected = BOLTZMANN * kelvin * conductance / (capacitance ** 2 * amplitude ** 2 * (TWO_PI * offset) ** 2)
    assert value == pytest.approx(expected, rel=1e-6, abs=0)


# DESCRIBING FUNCTION

F_DRIVE = 2.44e9


def drive_time(periods=model.DRIVE_PERIODS, step=0.5e-12):
    return np.arange(0, periods / F_DRIVE + step / 2, step)


@pytest.mark.parametrize("phase", [0.0, 0.7, -2.3])
def test_phasor_of_a_known_sine(phase):
    time = drive_time()
    value = 0.65 * np.cos(TWO_PI * F_DRIVE * time + phase)
    assert model.phasor(time, value, F_DRIVE) == pytest.approx(0.65 * np.exp(1j * phase), rel=1e-4, abs=0)
    value = 0.65 * np.sin(TWO_PI * F_DRIVE * time + phase)
    assert model.phasor(time, value, F_DRIVE) == pytest.approx(-0.65j * np.exp(1j * phase), rel=1e-4, abs=0)


def test_phasor_needs_whole_periods():
    time = drive_time(periods=3)
    with pytest.raises(ModelError, match="shorter than 4 periods"):
        model.phasor(time, np.sin(TWO_PI * F_DRIVE * time), F_DRIVE)


def test_drive_admittance_of_a_capacitor():
    capacitance, amplitude = 0.4e-12, 0.9
    time = drive_time()
    omega = TWO_PI * F_DRIVE
    current = capacitance * amplitude * omega * np.cos(omega * time)
    y = model.drive_admittance(time, current, amplitude)
    assert y.imag == pytest.approx(omega * capacitance, rel=1e-4, abs=0)
    assert abs(y.real) < 1e-4 * omega * capacitance


def test_drive_admittance_of_a_series_rc_gives_back_r_and_c():
    r, c, amplitude = 35.0, 0.3e-12, 0.7
    time = drive_time()
    y = model.series_admittance(r, c, F_DRIVE)
    current = np.real(y * -1j * amplitude * np.exp(1j * TWO_PI * F_DRIVE * time))
    found_r, found_c = model.series_form(model.drive_admittance(time, current, amplitude))
    assert found_r == pytest.approx(r, rel=1e-4, abs=0)
    assert found_c == pytest.approx(c, rel=1e-4, abs=0)


def test_series_form_of_a_known_rc():
    r, c = 12.0, 0.45e-12
    y = 1 / (r + 1 / (1j * TWO_PI * F_DRIVE * c))
    found_r, found_c = model.series_form(y, F_DRIVE)
    assert found_r == pytest.approx(r, rel=1e-9, abs=0)
    assert found_c == pytest.approx(c, rel=1e-9, abs=0)


def test_parallel_form_of_a_known_gc():
    g, c = -1.8e-3, 0.2e-12
    found_g, found_c = model.parallel_form(g + 1j * TWO_PI * F_DRIVE * c, F_DRIVE)
    assert found_g == pytest.approx(g, rel=1e-9, abs=0)
    assert found_c == pytest.approx(c, rel=1e-9, abs=0)


# IMPULSE SENSITIVITY

F_RECORD, AMPLITUDE, START_PHASE = 2.43e9, 0.6, 0.4
STEPS = 0.01 * np.array([0.3, 0.8, 1.0, 0.7, 0.1, -0.5, -0.9, -1.0, -0.6, -0.2, 0.2, 0.5])


def isf_records(steps, offset=0.0, step=1e-12):
    """A reference a cos(w t + phase) and a copy whose phase steps after each injection time."""
    time = np.arange(0, model.ISF_START + (model.ISF_PHASES + 1) * model.ISF_SPACING, step)
    edges = measure.rising_crossings(time, AMPLITUDE * np.cos(TWO_PI * F_RECORD * time + START_PHASE))
    times = model.isf_times(edges, F_RECORD)
    shift = offset + sum(np.where(time > t, size, 0.0) for t, size in zip(times, steps))
    reference = AMPLITUDE * np.cos(TWO_PI * F_RECORD * time + START_PHASE)
    kicked = AMPLITUDE * np.cos(TWO_PI * F_RECORD * time + START_PHASE + shift)
    return time, reference, kicked, times


def test_isf_samples_recover_the_phase_steps():
    # The kicked record starts 0.05 rad ahead, so only the steps after each injection may count
    time, reference, kicked, times = isf_records(STEPS, offset=0.05)
    thetas, h = model.isf_samples((time, time), reference, kicked, times)
    assert np.allclose(h * model.ISF_CHARGE, STEPS, rtol=0, atol=1e-6)

    # theta is the phase of the kicked record, which each earlier injection has moved
    expected = TWO_PI * F_RECORD * np.array(times) + START_PHASE + 0.05 + np.concatenate([[0], np.cumsum(STEPS)[:-1]])
    assert np.all((thetas >= 0) & (thetas < TWO_PI))
    assert np.allclose(np.angle(np.exp(1j * (thetas - expected))), 0, atol=1e-5)


def test_phase_lead_is_positive():
    steps = np.zeros(len(STEPS))
    steps[4] = 0.02
    time, reference, kicked, times = isf_records(steps)
    late = time > times[4] + 1e-9
    lead = measure.rising_crossings(time[late], reference[late]) - measure.rising_crossings(time[late], kicked[late])
    assert np.all(lead > 0)                          # earlier crossings
    _, h = model.isf_samples((time, time), reference, kicked, times)
    assert h[4] * model.ISF_CHARGE == pytest.approx(0.02, rel=1e-4, abs=0)
    assert np.allclose(np.delete(h, 4) * model.ISF_CHARGE, 0, atol=1e-6)


# TOP LEVEL AS BRANCHES

TANK_CELLS = {"spiral": "errtank_spiral", "varactor": "errtank_var", "bank": "errtank_bank"}
RAILS = {"VDD", "VSS", "TP", "TN"}


def top_level_elements(text):
    inside, elements = False, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "errtank":
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            elements.append(words[0])
    return elements


def instance_nodes(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words and words[0] == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def test_every_top_level_element_lands_in_one_part():
    text = model.TOP_LEVEL.read_text()
    parts = model.split_top_level(text)
    placed = [words[0] for lines in parts.values() for words in lines]
    assert sorted(placed) == sorted(top_level_elements(text))


@pytest.mark.parametrize("part", TANK_CELLS)
def test_tank_branch_holds_its_block_and_wiring(part):
    lines = model.split_top_level(model.TOP_LEVEL.read_text())[part]
    blocks = [words for words in lines if words[0][0].upper() == "X"]
    assert [words[-1] for words in blocks] == [TANK_CELLS[part]]

    # Each other element is an R or C on a node of the block that is not a rail
    own = set(instance_nodes(blocks[0])) - RAILS
    wiring = [words for words in lines if words is not blocks[0]]
    assert wiring and all(words[0][0].upper() in "RC" for words in wiring)
    assert all(own & set(words[1:3]) for words in wiring)
    assert {"TP", "TN"} <= {node for words in wiring for node in words[1:3]}


def test_active_part_holds_the_tail_core_and_buffers():
    text = model.TOP_LEVEL.read_text()
    lines = model.split_top_level(text)["active"]
    cells = sorted(words[-1] for words in lines if words[0][0].upper() == "X")
    assert cells == ["errtank_buf", "errtank_buf", "errtank_core", "errtank_tail"]

    tail = next(words for words in lines if words[-1] == "errtank_tail")
    core = next(words for words in lines if words[-1] == "errtank_core")
    original = next(line.split() for line in text.splitlines() if line.split()[-1:] == ["errtank_tail"])
    assert "TOP" in original
    assert "TAIL" in tail and "TOP" not in tail
    assert tail == ["TAIL" if word == "TOP" else word for word in original]
    assert "TOP" in core


def test_core_subcircuit_has_no_tail():
    library = subcircuits(model.branch_library(model.TOP_LEVEL.read_text()))
    assert set(library) == {"model_spiral", "model_varactor", "model_bank", "model_active", "model_core"}
    active, core = library["model_active"], library["model_core"]
    assert core["ports"] == active["ports"] == list(model.PORTS["active"])
    assert not any(words[-1] == "errtank_tail" for words in core["lines"])
    held = [words for words in core["lines"] if words[0].startswith("VIDEAL")]
    assert [words for words in core["lines"] if words not in held] == [
        words for words in active["lines"] if words[-1] != "errtank_tail"]

    # The tail's bias outputs are held at a parameter each
    outputs = model.tail_outputs(model.split_top_level(model.TOP_LEVEL.read_text()))
    assert outputs and "TAIL" not in outputs
    assert held == [[f"VIDEAL{node}", node, "VSS", f"{{bias_{node.lower()}}}"] for node in outputs]
    for part in TANK_CELLS:
        assert library[f"model_{part}"]["ports"] == list(model.PORTS[part])


JOINED = """* two tank branches joined
.subckt errtank VDD VSS EN BAND VTUNE IBIAS OUTP OUTN
xtail VDD IBIAS EN TOP VSS errtank_tail
xcore VDD TOP TP TN VSS errtank_core
xind TPL TNL VSS errtank_spiral
xvar VDD TPV TNV VTUNE VSS errtank_var
xbank VDD BAND TPB TNB VSS errtank_bank
RWTPL TP TPL 1
RWTNL TN TNL 1
RWTPV TPL TPV 1
RWTNV TN TNV 1
RWTPB TP TPB 1
RWTNB TN TNB 1
.ends errtank
"""


def test_element_joining_two_branches_fails():
    with pytest.raises(ModelError, match="RWTPV joins two tank branches"):
        model.split_top_level(JOINED)


def test_branch_reaching_a_foreign_port_fails():
    text = JOINED.replace("RWTPV TPL TPV 1", "RWTPV TP TPV 1").replace(".ends", "CWTPL TPL VDD 5f\n.ends")
    with pytest.raises(ModelError, match="CWTPL of the spiral part reaches VDD"):
        model.split_top_level(text)


# FOURIER SERIES

def test_fourier_fit_recovers_three_harmonics():
    coefficients = np.array([0.12, 0.8, -0.35, 0.06, 0.21, -0.07, 0.015])
    thetas = (TWO_PI * np.arange(12) / 12 + 0.2 * np.sin(np.arange(12))) % TWO_PI

    def series(theta):
        return (coefficients[0] + sum(coefficients[2 * n - 1] * np.cos(n * theta)
                                      + coefficients[2 * n] * np.sin(n * theta) for n in (1, 2, 3)))

    found = model.fourier_fit(thetas, series(thetas))
    assert found == pytest.approx(coefficients, abs=1e-10)
    assert model.fourier_eval(found, PHASES) == pytest.approx(series(PHASES), abs=1e-10)


def test_isf_times_spread_over_the_cycle():
    time, reference, _, times = isf_records(np.zeros(len(STEPS)))
    phases = (TWO_PI * F_RECORD * np.array(times) + START_PHASE) % TWO_PI
    assert np.allclose(np.diff(np.unwrap(phases)), TWO_PI / model.ISF_PHASES, rtol=0, atol=1e-3)


def test_isf_samples_refuse_injections_that_miss_part_of_the_cycle():
    # Injections a whole number of periods apart all fall at one phase
    time = np.arange(0, 100e-9, 1e-12)
    record = AMPLITUDE * np.cos(TWO_PI * F_RECORD * time)
    times = [model.ISF_START + 12 * k / F_RECORD for k in range(model.ISF_PHASES)]
    with pytest.raises(model.ModelError, match="gap"):
        model.isf_samples((time, time), record, record, times)
