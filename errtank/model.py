import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from errtank.measure import (NOISE_NODES, TUNE_GRID, MeasureError, NotOscillating, _say, frequency,
                             gate_density, read_wave, rising_crossings, swing)
from errtank.spiral import SweepError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "errtank.spice"
SPIRAL = ROOT / "spice" / "spiral.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

BOLTZMANN = 1.380649e-23
F_REF = 2.44e9                                   # Hz, where the blocks are driven
F_SWEEP = (1.9e9, 3.1e9)                         # resonance search
THIRD_PROBE = 0.05                               # V, third-harmonic drive that finds the core's response to it
AMPLITUDES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3)      # V, differential peak of the drive
IBIAS = 100e-6
PUSH = 0.05                                      # IBIAS step for the frequency pushing
GATE_STEP = 50e-9                                # A into each core pfet gate, either sign, for its FM sensitivity
DRIVE_PERIODS, FOURIER_PERIODS = 12, 4
DRIVE_STEP = 2e-12
DRIVE_ROWS = 800                                 # least rows of a drive record: 4.5 periods at DRIVE_STEP
CHECK_STEP, ISF_STEP = 4e-12, 2e-12              # whole-VCO time steps: frequency only, and phase steps
QUASI_STATIC = np.round(np.linspace(-1.3, 1.3, 27), 3)   # V, differential, for the core's noise
OFFSET_HZ = 1e6
OFFSETS = np.logspace(4, 7, 16)                  # 10 kHz to 10 MHz, 1 MHz among them
CONTROL_TUNES = (0.2, 0.55, 0.9, 1.25, 1.6)
CHECK_TUNES = (0.2, 0.9, 1.6)
ISF_TUNE = 0.9
ISF_PHASES = 12
ISF_CHARGE = 10e-15                              # C, about 1% of the tank's charge swing
ISF_START, ISF_SPACING, ISF_WIDTH = 30e-9, 4e-9, 10e-12
ISF_SETTLE = 1.5e-9                             # amplitude settling after an injection
CHECK_STOP = 60e-9
BANDS = (0, 1)
TANK_BLOCKS = {"errtank_spiral": "spiral", "errtank_var": "varactor", "errtank_bank": "bank"}
PORTS = {
    "spiral": ("TP", "TN", "VSS"),
    "varactor": ("TP", "TN", "VTUNE", "VDD", "VSS"),
    "bank": ("TP", "TN", "BAND", "VDD", "VSS"),
    "active": ("TP", "TN", "VDD", "VSS", "EN", "IBIAS", "OUTP", "OUTN", "TAIL", "TOP"),
}


class ModelError(Exception):
    """A record is missing or garbled, a simulation failed, or the model has no solution."""


# THE TOP LEVEL AS BRANCHES ON THE TANK
# The spiral, the varactors and the bank each hang off TP and TN through their wiring; the core, the
# tail and the buffers, with whatever else the top level holds, are the active part.

def _element_nodes(words):
    if words[0][0].upper() in "RC":
        return words[1:3]
    if words[0][0].upper() == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise ModelError(f"top level: no rule for the element {words[0]}")


def _cell(words):
    return [word for word in words if "=" not in word][-1] if words[0][0].upper() == "X" else None


def split_top_level(text):
    """{part: subcircuit lines} for the spiral, varactor, bank and active parts of the errtank subcircuit."""
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "errtank":
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if words[0].startswith("+"):
                raise ModelError("top level: continuation lines are not read")
            body.append(words)
    if not body:
        raise ModelError("top level: no .subckt errtank")

    shared = set(ports) | {"TP", "TN"}
    private, parts = {}, {part: [] for part in PORTS}
    for words in body:
        if _cell(words) in TANK_BLOCKS:
            for node in _element_nodes(words):
                if node not in shared:
                    private[node] = TANK_BLOCKS[_cell(words)]
    for words in body:
        owners = {private[node] for node in _element_nodes(words) if node in private}
        if len(owners) > 1:
            raise ModelError(f"top level: {words[0]} joins two tank branches")
        part = owners.pop() if owners else "active"
        if _cell(words) == "errtank_tail":
            words = ["TAIL" if word == "TOP" else word for word in words]
        parts[part].append(words)

    for part, lines in parts.items():
        if not lines:
            raise ModelError(f"top level: nothing in the {part} part")
        known = set(PORTS[part]) | {node for node, owner in private.items() if owner == part}
        for words in lines:
            for node in _element_nodes(words):
                if node in shared and node not in known:
                    raise ModelError(f"top level: {words[0]} of the {part} part reaches {node}")
    return parts


def tail_outputs(parts):
    """Nodes of the tail inside the active part other than TAIL: the bias it hands to the core."""
    for words in parts["active"]:
        if _cell(words) == "errtank_tail":
            return sorted(set(_element_nodes(words)) - set(PORTS["active"]))
    raise ModelError("top level: no errtank_tail in the active part")


def branch_library(text):
    """SPICE text of one subcircuit a part: model_spiral, model_varactor, model_bank, model_active, model_core."""
    parts = split_top_level(text)
    out = [f".include {SPIRAL}"]
    for part, lines in parts.items():
        out.append(f".subckt model_{part} {' '.join(PORTS[part])}")
        out += [" ".join(words) for words in lines]
        out.append(".ends")

    # The active part without its tail, for the core's own noise: an ideal source feeds TAIL, and the
    # tail's bias outputs are held at their operating point (parameters bias_NODE).
    out.append(f".subckt model_core {' '.join(PORTS['active'])}")
    out += [" ".join(words) for words in parts["active"] if _cell(words) != "errtank_tail"]
    out += [f"VIDEAL{node} {node} VSS {{bias_{node.lower()}}}" for node in tail_outputs(parts)]
    out.append(".ends")
    return "\n".join(out) + "\n"


# RUNNING NGSPICE

def run_deck(folder, name, text):
    """Writes NAME.sp in the folder and runs it as the spiral bench runs its decks."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        run_ngspice(deck, folder / f"{name}.log")
    except SweepError as error:
        raise ModelError(str(error)) from None


def read_columns(path, names, least=2):
    """Columns of an ngspice wrdata record whose first column is its scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0][1:]] != [name.lower() for name in names]:
        raise ModelError(f"{path}: columns are {lines[0] if lines else 'none'}, expected scale and {list(names)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or len(table) < least or table.shape[1] != len(names) + 1:
        raise ModelError(f"{path}: {len(table)} rows of unequal or short length")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    return table[:, 0], {name: table[:, column + 1] for column, name in enumerate(names)}


def _header(title, environment):
    return (f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n"
            f".include {environment['branches']}\n")


def _control(lines):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


# DESCRIBING FUNCTION
# A block driven by v = a sin(w t) across TP and TN passes the fundamental current I; its admittance at
# that amplitude is I / V with V = -j a.

def phasor(time, value, freq, periods=FOURIER_PERIODS):
    """Complex amplitude X of value = Re(X exp(j w t)) over the last whole periods."""
    start = time[-1] - periods / freq
    if start < time[0]:
        raise ModelError(f"record shorter than {periods} periods")
    grid = np.linspace(start, time[-1], 512 * periods, endpoint=False)
    return 2 * np.mean(np.interp(grid, time, value) * np.exp(-2j * np.pi * freq * grid))


def drive_admittance(time, current, amplitude, freq=F_REF):
    """Admittance of a block from the differential current it draws from a sine of the given peak."""
    return phasor(time, current, freq) / (-1j * amplitude)


def series_form(y, freq=F_REF):
    """(R, C) of the series RC that has admittance y at freq: a coupled varactor or a switched MIM."""
    z = 1 / y
    return z.real, -1 / (2 * np.pi * freq * z.imag)


def parallel_form(y, freq=F_REF):
    """(G, C) of the parallel GC that has admittance y at freq: the core and buffers."""
    return y.real, y.imag / (2 * np.pi * freq)


def _drive_deck(environment, title, instance, split, points, freq=F_REF, probes=""):
    """Deck driving one instance between tp and tn at each point, a dict of .param values with amp.
    probes are B-source lines of more vectors to record beside the current d."""
    if split:
        drive = (f"VP tp cm sin(0 {{amp/2}} {freq})\nVN tn cm sin(0 {{-amp/2}} {freq})\n"
                 "B1 d 0 v = (i(VN) - i(VP)) / 2\n")
    else:
        drive = (f"VD tp mid sin(0 {{amp}} {freq})\nV3 mid tn sin(0 {{third}} {3 * freq} 0 0 {{third_deg}})\n"
                 "B1 d 0 v = -i(VD)\n")
    names = sorted(points[0])
    text = _header(title, environment) + f".param {' '.join(f'{name}=0' for name in names)}\n"
    text += "VDD vdd 0 {vdd}\nVCM cm 0 {vdd/2}\n" + instance + "\n" + drive + probes
    vectors = " ".join(["d"] + [line.split()[1] for line in probes.splitlines() if line.strip()])
    period = 1 / freq
    stop, start = DRIVE_PERIODS * period, (DRIVE_PERIODS - FOURIER_PERIODS - 0.5) * period
    lines = [f"save {vectors}"]
    for index, point in enumerate(points):
        lines += [f"alterparam {name}={point[name]:.6g}" for name in names]
        lines += ["reset", f"tran {DRIVE_STEP:.3g} {stop:.6g} {start:.6g} {DRIVE_STEP:.3g}",
                  f"wrdata drive{index}.txt {vectors}", "destroy all"]
    return text + _control(lines)


def measure_drive(folder, environment, name, instance, split, points, probes=""):
    """Admittance at the fundamental of a driven instance at each point, its third-harmonic current, and
    the mean of each probe over the last periods (an empty list without probes)."""
    sub = folder / name
    sub.mkdir(exist_ok=True)
    run_deck(sub, name, _drive_deck(environment, f"Errtank model: {name} driven across the tank", instance, split,
                                    points, probes=probes))
    names = [line.split()[1] for line in probes.splitlines() if line.strip()]
    values, thirds, means = [], [], []
    for index, point in enumerate(points):
        time, columns = read_columns(sub / f"drive{index}.txt", ["d"] + names, least=DRIVE_ROWS)
        values.append(drive_admittance(time, columns["d"], point["amp"]))
        thirds.append(phasor(time, columns["d"], 3 * F_REF, 3 * FOURIER_PERIODS))
        window = time >= time[-1] - FOURIER_PERIODS / F_REF
        means.append([float(np.mean(columns[probe][window])) for probe in names])
    return np.array(values), np.array(thirds), np.array(means)


# TANK PARTS AT THE CORNER

def spiral_sweep(folder, environment):
    """(f, Y) of the spiral with its wiring, differential, from an AC sweep."""
    sub = folder / "spiral"
    sub.mkdir(exist_ok=True)
    text = _header("Errtank model: spiral and its wiring, AC", environment)
    text += "xs tp tn 0 model_spiral\nVD tp tn dc 0 ac 1\nRCM tp 0 1e9\n"
    text += _control([f"ac dec 200 {F_SWEEP[0]:.6g} {3 * F_SWEEP[1]:.6g}", "let yr = -real(i(vd))", "let yi = -imag(i(vd))",
                      "wrdata spiral.txt yr yi"])
    run_deck(sub, "spiral", text)
    freq, columns = read_columns(sub / "spiral.txt", ["yr", "yi"], least=100)
    return freq, columns["yr"] + 1j * columns["yi"]


def varactor_table(folder, environment):
    """Series (R, C) of the varactor branch, shape (tunes, amplitudes)."""
    points = [{"tune": tune, "amp": amplitude} for tune in TUNE_GRID for amplitude in AMPLITUDES]
    values, _, _ = measure_drive(folder, environment, "varactor", "xv tp tn vt vdd 0 model_varactor\nVT vt 0 {tune}",
                           True, points)
    r, c = series_form(values)
    return r.reshape(len(TUNE_GRID), len(AMPLITUDES)), c.reshape(len(TUNE_GRID), len(AMPLITUDES))


def bank_table(folder, environment):
    """Series (R, C) of the bank branch, shape (bands, amplitudes)."""
    points = [{"band": band, "amp": amplitude} for band in BANDS for amplitude in AMPLITUDES]
    values, _, _ = measure_drive(folder, environment, "bank", "xb tp tn bd vdd 0 model_bank\nVB bd 0 {band*vdd}", True,
                           points)
    r, c = series_form(values)
    return r.reshape(len(BANDS), len(AMPLITUDES)), c.reshape(len(BANDS), len(AMPLITUDES))


# The core pfet gates take a DC current of either sign for their FM sensitivity; g is their mean voltage.
ACTIVE_INSTANCE = ("xa tp tn vdd 0 vdd ib op on tl top model_active\nVTAIL tl top 0\nIB ib 0 {ibias}\n"
                   "IGP1 0 xa.xcore.gp1 {gate}\nIGP2 0 xa.xcore.gp2 {gate}\n"
                   "xfp op 0 0 0 vdd vdd qp sky130_fd_sc_hd__dfxtp_1\nxfn on 0 0 0 vdd vdd qn sky130_fd_sc_hd__dfxtp_1\n"
                   "CWP op 0 10f\nCWN on 0 10f")
GATE_PROBE = "B2 g 0 v = (v(xa.xcore.gp1) + v(xa.xcore.gp2)) / 2\n"

# Rows of the active tables: IBIAS steps for the pushing, then the gate current steps
BIAS_STEPS = (1 - PUSH, 1, 1 + PUSH)
GATE_STEPS = (-GATE_STEP, GATE_STEP)
NOMINAL = BIAS_STEPS.index(1)
GATE_ROWS = (len(BIAS_STEPS), NOMINAL, len(BIAS_STEPS) + 1)     # gate current -, 0, +


def active_table(folder, environment):
    """The core, tail and buffers with the specification's load, by bias step and amplitude: the admittance
    Y1 at the fundamental and the third-harmonic current I3 under a pure sine, with IBIAS stepped and with
    a current into the core pfet gates (rows in that order), and the gates' mean voltage; and, at the
    design bias, how Y1 and I3 move with a third-harmonic voltage V3 of THIRD_PROBE, in phase and in
    quadrature."""
    probes = ((0, 0), (THIRD_PROBE, 90), (THIRD_PROBE, 180))     # V3 = 0, THIRD_PROBE, j THIRD_PROBE
    points = [{"ibias": IBIAS * scale, "amp": amplitude, "third": 0, "third_deg": 0, "gate": 0}
              for scale in BIAS_STEPS for amplitude in AMPLITUDES]
    points += [{"ibias": IBIAS, "amp": amplitude, "third": 0, "third_deg": 0, "gate": gate}
               for gate in GATE_STEPS for amplitude in AMPLITUDES]
    points += [{"ibias": IBIAS, "amp": amplitude, "third": third, "third_deg": degrees, "gate": 0}
               for amplitude in AMPLITUDES for third, degrees in probes[1:]]
    y1, i3, means = measure_drive(folder, environment, "active", ACTIVE_INSTANCE, False, points, GATE_PROBE)
    rows = len(BIAS_STEPS) + len(GATE_STEPS)
    shape = (rows, len(AMPLITUDES))
    base = rows * len(AMPLITUDES)
    y1_probe = y1[base:].reshape(len(AMPLITUDES), 2)
    i3_probe = i3[base:].reshape(len(AMPLITUDES), 2)
    y1, i3 = y1[:base].reshape(shape), i3[:base].reshape(shape)
    return {"y1": y1, "i3": i3, "gate_v": means[:base, 0].reshape(shape),
            "dy1": (y1_probe - y1[NOMINAL][:, None]) / THIRD_PROBE,
            "di3": (i3_probe - i3[NOMINAL][:, None]) / THIRD_PROBE}


# RESONANCE
# The tank oscillates where the differential admittance of all its parts vanishes: the imaginary part
# sets the frequency, the real part (the core's negative conductance falling with swing) the amplitude.

def oscillation(admittance, f_range=F_SWEEP, a_range=(AMPLITUDES[0], AMPLITUDES[-1])):
    """(f, a) where admittance(f, a) = 0; admittance is complex, rising in f in its imaginary part."""
    def tuned(a):
        low, high = admittance(f_range[0], a).imag, admittance(f_range[1], a).imag
        if low * high > 0:
            raise ModelError(f"no resonance between {f_range[0]:.4g} and {f_range[1]:.4g} Hz at {a:.3g} V")
        return brentq(lambda f: admittance(f, a).imag, *f_range, xtol=1.0)

    def loss(a):
        return admittance(tuned(a), a).real

    low, high = loss(a_range[0]), loss(a_range[1])
    if low > 0:
        raise ModelError(f"the core's conductance does not cover the tank's loss at {a_range[0]} V: no oscillation")
    if high < 0:
        raise ModelError(f"the swing exceeds the drive table's {a_range[1]} V peak")
    amplitude = brentq(loss, *a_range, xtol=1e-5)
    return tuned(amplitude), amplitude


def series_admittance(r, c, freq):
    return 1 / (r + 1 / (2j * np.pi * freq * c))


def interpolate(table, amplitude):
    return np.interp(amplitude, AMPLITUDES, table)


class Tank:
    """The differential tank at one corner, from its parts' tables; row picks the active tables' bias step."""

    def __init__(self, spiral, varactor, bank, active):
        self.spiral_f, self.spiral_y = spiral
        self.var_r, self.var_c = varactor
        self.bank_r, self.bank_c = bank
        self.act = active

    def spiral(self, freq):
        log_f = np.log(self.spiral_f)
        return (np.interp(np.log(freq), log_f, self.spiral_y.real)
                + 1j * np.interp(np.log(freq), log_f, self.spiral_y.imag))

    def passive(self, freq, amplitude, band, tune):
        r = interpolate(self.var_r[tune], amplitude), interpolate(self.bank_r[band], amplitude)
        c = interpolate(self.var_c[tune], amplitude), interpolate(self.bank_c[band], amplitude)
        return self.spiral(freq) + series_admittance(r[0], c[0], freq) + series_admittance(r[1], c[1], freq)

    def third(self, freq, amplitude, band, tune, row=NOMINAL):
        """V3 that balances the core's third-harmonic current against the passive tank at 3 f:
        I3 + dI3/dRe(V3) x + dI3/dIm(V3) y + Y(3 f) (x + j y) = 0."""
        i3 = complex(interpolate(self.act["i3"][row], amplitude))
        d_real, d_imag = (complex(interpolate(self.act["di3"][:, k], amplitude)) for k in (0, 1))
        load = self.passive(3 * freq, amplitude, band, tune)
        a_real, a_imag = d_real + load, d_imag + 1j * load
        matrix = np.array([[a_real.real, a_imag.real], [a_real.imag, a_imag.imag]])
        x, y = np.linalg.solve(matrix, [-i3.real, -i3.imag])
        return x + 1j * y

    def active(self, freq, amplitude, band, tune, row=NOMINAL):
        """Core and buffers at the fundamental with the third harmonic that the tank lets through, as a
        conductance and a capacitance so that it scales with frequency."""
        v3 = self.third(freq, amplitude, band, tune, row)
        y1 = complex(interpolate(self.act["y1"][row], amplitude))
        for k, part in enumerate((v3.real, v3.imag)):
            y1 += part * complex(interpolate(self.act["dy1"][:, k], amplitude))
        return y1.real + 1j * y1.imag * freq / F_REF

    def admittance(self, freq, amplitude, band, tune, row=NOMINAL):
        return self.passive(freq, amplitude, band, tune) + self.active(freq, amplitude, band, tune, row)

    def solve(self, band, tune, row=NOMINAL):
        return oscillation(lambda f, a: self.admittance(f, a, band, tune, row))

    def capacitance(self, freq, amplitude, band, tune):
        """Differential capacitance across which noise charge lands: all but the spiral's susceptance."""
        rest = self.admittance(freq, amplitude, band, tune) - self.spiral(freq)
        return rest.imag / (2 * np.pi * freq)


# PHASE NOISE
# An estimate from .noise densities, single-sided in A^2/Hz (currents) or V^2/Hz (voltages), at an
# offset fm. A white differential current density S injected across the tank with impulse sensitivity
# h(theta) (rad of phase per coulomb) gives L = <h^2 S> / (2 (2 pi fm)^2); a cyclostationary one
# carries S(theta) inside the average. Noise near DC gives L = <h sqrt(S)>^2 / (2 (2 pi fm)^2). A
# control voltage of density S on a node with tuning sensitivity K (Hz/V) gives L = K^2 S / (2 fm^2).

def dbc(value):
    return 10 * np.log10(value)


def white_term(h, density, offset=OFFSET_HZ):
    """Phase-noise ratio of white current noise; h and density on the same phase grid (density may be scalar)."""
    return np.mean(np.asarray(h) ** 2 * density) / (2 * (2 * np.pi * offset) ** 2)


def upconverted_term(h, density, offset=OFFSET_HZ):
    """Phase-noise ratio of noise near DC through the average of h sqrt(S)."""
    return np.mean(np.asarray(h) * np.sqrt(density)) ** 2 / (2 * (2 * np.pi * offset) ** 2)


def fm_term(sensitivity, density, offset=OFFSET_HZ):
    """Phase-noise ratio of a control voltage or current of density S: K^2 S / (2 fm^2)."""
    return sensitivity ** 2 * density / (2 * offset ** 2)


def slope_at(values, freqs, at):
    """d freq / d value at a point, from the parabola through three (value, freq) pairs."""
    values, freqs = np.asarray(values, float), np.asarray(freqs, float)
    if len(values) != 3 or np.min(np.abs(np.diff(np.sort(values)))) < 1e-6:
        raise ModelError(f"sensitivity: the perturbation moved its node by less than 1 uV ({values})")
    return float(np.polyval(np.polyder(np.polyfit(values, freqs, 2)), at))


def tank_density(conductance, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * conductance


def worst_band(figures):
    """(band, value) with the highest phase noise among {band: dBc/Hz}."""
    band = max(figures, key=lambda key: figures[key])
    return band, figures[band]


# IMPULSE SENSITIVITY
# h(theta) from the whole VCO: a charge of ISF_CHARGE injected across TP and TN at twelve phases, 4 ns
# apart, against the same run without it; theta is the phase of the differential voltage a cos(theta)
# at each injection.

def isf_times(edges, freq):
    """Injection times ISF_SPACING apart, the k-th k/12 of a period after a rising crossing of the
    reference run, so that they fall at twelve phases of the cycle."""
    times = []
    for k in range(ISF_PHASES):
        after = edges[edges > ISF_START + k * ISF_SPACING]
        if len(after) == 0:
            raise ModelError("the reference run ends before the injections")
        times.append(float(after[0]) + k / (ISF_PHASES * freq))
    return times


def isf_source(times, scale):
    points = ["0 0"]
    peak = 2 * ISF_CHARGE / ISF_WIDTH * scale
    for t in times:
        points += [f"{t - ISF_WIDTH / 2:.6g} 0", f"{t:.6g} {peak:.6g}", f"{t + ISF_WIDTH / 2:.6g} 0"]
    return f"IISF xvco.tn xvco.tp pwl({' '.join(points)})"


def isf_samples(time, reference, kicked, times):
    """(theta, h) at each injection from the two records of the differential voltage. Between
    injections the kicked run's delay against the reference is fitted by a line from ISF_SETTLE on,
    which leaves out the amplitude's settling and a slow drift, and each injection's phase step is the
    jump between the lines either side of it."""
    ref_edges = rising_crossings(time[0], reference)
    kick_edges = rising_crossings(time[1], kicked)
    settled = ref_edges[ref_edges > times[0] - ISF_SPACING]
    if len(settled) < 10:
        raise ModelError("too few cycles around the injections")
    freq = (len(settled) - 1) / (settled[-1] - settled[0])
    thetas = []
    for t in times:
        before = kick_edges[kick_edges < t]
        if len(before) == 0:
            raise ModelError("no cycle before the first injection")
        thetas.append((1.5 * np.pi + 2 * np.pi * freq * (t - before[-1])) % (2 * np.pi))
    ring = np.sort(thetas)
    gaps = np.diff(np.append(ring, ring[0] + 2 * np.pi))
    if gaps.max() > 4 * np.pi / ISF_PHASES:
        raise ModelError(f"the injections leave a gap of {np.degrees(gaps.max()):.0f} degrees in the cycle")

    starts = [times[0] - ISF_SPACING + ISF_SETTLE] + [t + ISF_SETTLE for t in times]
    stops = list(times) + [times[-1] + ISF_SPACING]
    lines = [_delay_line(ref_edges, kick_edges, start, stop) for start, stop in zip(starts, stops)]
    steps = np.array([np.polyval(after, t) - np.polyval(before, t) for t, before, after in zip(times, lines, lines[1:])])
    return np.array(thetas), -2 * np.pi * freq * steps / ISF_CHARGE


def _delay_line(ref_edges, kick_edges, start, stop):
    """Line through the kicked record's crossing delays against the reference's between two times."""
    ref = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if len(ref) < 4:
        raise ModelError(f"fewer than 4 cycles between {1e9 * start:.1f} and {1e9 * stop:.1f} ns")
    index = np.clip(np.searchsorted(kick_edges, ref), 1, len(kick_edges) - 1)
    later, earlier = kick_edges[index], kick_edges[index - 1]
    pick = np.where(np.abs(later - ref) < np.abs(earlier - ref), later, earlier)
    return np.polyfit(ref, pick - ref, 1)


def fourier_fit(thetas, values, harmonics=3):
    """Coefficients of a Fourier series through samples, by least squares."""
    columns = [np.ones_like(thetas)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * thetas), np.sin(n * thetas)]
    return np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]


def fourier_eval(coefficients, thetas):
    harmonics = (len(coefficients) - 1) // 2
    value = np.full_like(thetas, coefficients[0])
    for n in range(1, harmonics + 1):
        value += coefficients[2 * n - 1] * np.cos(n * thetas) + coefficients[2 * n] * np.sin(n * thetas)
    return value


# NOISE DENSITIES
# The active part's short-circuit current across TP and TN, held at each differential voltage of a
# cycle in turn (quasi-static), with its tail and with an ideal tail; the tail's current into the core
# at the balanced point; the control nodes of the whole VCO at its operating point.

NOISE_FREQUENCIES = (OFFSET_HZ, F_REF)


# ngspice's KLU solver, which the transients use, has no noise analysis.
SPARSE = ".option sparse\n"


def _active_noise_deck(environment, cell, bias_line, bias_nodes=()):
    text = _header(f"Errtank model: {cell} noise across the tank, quasi-static", environment) + SPARSE
    text += (f".param vd=0\nVDD vdd 0 {{vdd}}\nxa tp tn vdd 0 vdd ib op on tl top {cell}\nVTAIL tl top 0\n{bias_line}\n"
             "xfp op 0 0 0 vdd vdd qp sky130_fd_sc_hd__dfxtp_1\n"
             "xfn on 0 0 0 vdd vdd qn sky130_fd_sc_hd__dfxtp_1\nCWP op 0 10f\nCWN on 0 10f\n"
             "VD tp tn dc {vd} ac 1\nHD isense 0 VD 1\nHT tsense 0 VTAIL 1\n")
    lines = []
    for index, vd in enumerate(QUASI_STATIC):
        lines += [f"alterparam vd={vd}", "reset",
                  f"noise v(isense) vd lin 2 {NOISE_FREQUENCIES[0]:.6g} {NOISE_FREQUENCIES[1]:.6g}",
                  "setplot previous", f"wrdata qs{index}.txt onoise_spectrum", "destroy all"]
    lines += ["alterparam vd=0", "reset", "op", "let itail = i(vtail)", "echo tail_dc_a $&itail"]
    for node in bias_nodes:
        lines += [f"let bias = v(xa.{node.lower()})", f"echo bias_dc_{node} $&bias"]
    lines += ["destroy all",
              f"noise v(tsense) vd dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g}", "setplot previous",
              "wrdata tail.txt onoise_spectrum"]
    return text + _control(lines)


def _read_quasi_static(sub):
    table = []
    for index in range(len(QUASI_STATIC)):
        freq, columns = read_columns(sub / f"qs{index}.txt", ["onoise_spectrum"])
        if len(freq) != 2 or abs(freq[0] - NOISE_FREQUENCIES[0]) > 1 or abs(freq[1] / NOISE_FREQUENCIES[1] - 1) > 1e-6:
            raise ModelError(f"{sub}/qs{index}.txt: frequencies {freq}, expected {NOISE_FREQUENCIES}")
        table.append(columns["onoise_spectrum"] ** 2)
    return np.array(table)          # (voltages, [1 MHz, F_REF]) in A^2/Hz


def _bias_voltages(log, nodes):
    """{node: V} of the tail's bias outputs, each printed once by the noise deck."""
    text, values = Path(log).read_text(errors="replace"), {}
    for node in nodes:
        found = re.findall(rf"^bias_dc_{node}\s+(\S+)", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{log}: no operating point printed for {node}")
        values[node] = float(found[0])
    return values


def _tail_current(log):
    found = re.findall(r"^tail_dc_a\s+(\S+)", Path(log).read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise ModelError(f"{log}: no tail current printed")
    return abs(float(found[0]))


def active_noise(folder, environment):
    """(densities with the real tail, with an ideal tail, tail current, (f, tail density into the core))."""
    sub = folder / "noise_active"
    sub.mkdir(exist_ok=True)
    nodes = tail_outputs(split_top_level(TOP_LEVEL.read_text()))
    run_deck(sub, "noise_active", _active_noise_deck(environment, "model_active", f"IB ib 0 {IBIAS}", nodes))
    real = _read_quasi_static(sub)
    itail = _tail_current(sub / "noise_active.log")
    bias = _bias_voltages(sub / "noise_active.log", nodes)
    freq, columns = read_columns(sub / "tail.txt", ["onoise_spectrum"])
    tail = (freq, columns["onoise_spectrum"] ** 2)

    sub = folder / "noise_core"
    sub.mkdir(exist_ok=True)
    params = "".join(f"\n.param bias_{node.lower()}={value:.6g}" for node, value in bias.items())
    run_deck(sub, "noise_core", _active_noise_deck(environment, "model_core", f"ITAIL vdd tl {itail:.6g}{params}"))
    return real, _read_quasi_static(sub), itail, tail


CORE_GATES = "core_gates"
CORE_GATES_SENSE = "ECG core_gates 0 poly(2) xvco.xcore.gp1 0 xvco.xcore.gp2 0 0 0.5 0.5\n"


def control_noise(folder, environment):
    """{(band, tune, node): (f, V^2/Hz)} at VTUNE (10 kOhm, 20 pF), the varactor control nodes and the
    core pfet gates' mean."""
    sub = folder / "noise_control"
    sub.mkdir(exist_ok=True)
    nodes = NOISE_NODES + (CORE_GATES,)
    text = _vco_header("Errtank model: noise at the tuning nodes at the operating point", environment) + SPARSE
    text += ".param band=0 vtune=0.9\n" + CORE_GATES_SENSE
    lines = []
    for band in BANDS:
        for tune in CONTROL_TUNES:
            lines += [f"alterparam band={band}", f"alterparam vtune={tune}", "reset"]
            for node in nodes:
                lines += [f"noise v({node}) vtunesrc dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g}", "setplot previous",
                          f"wrdata n_b{band}_v{tune}_{node}.txt onoise_spectrum", "destroy all"]
    run_deck(sub, "noise_control", text + _control(lines))
    table = {}
    for band in BANDS:
        for tune in CONTROL_TUNES:
            for node in nodes:
                freq, columns = read_columns(sub / f"n_b{band}_v{tune}_{node}.txt", ["onoise_spectrum"])
                table[band, tune, node] = (freq, columns["onoise_spectrum"] ** 2)
    return table


# THE WHOLE VCO
# Transients of the top level with the bench fixture: both bands at three tune voltages, and at
# ISF_TUNE once more with the charge injections.

def _vco_header(title, environment):
    return (f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n.include {TOP_LEVEL}\n"
            f".include {FIXTURE}\n.param ibias={IBIAS} tune_r=10k\nVENIN enin 0 {{vdd}}\n")


def _vco_run(sub, name, environment, band, tune, stop, injection="", step=ISF_STEP):
    """One transient of the whole VCO in its own ngspice run, so that each run draws the same start-up
    noise and a run with charge injected matches its reference up to the first injection."""
    text = _vco_header(f"Errtank model: the whole VCO, band {band}, VTUNE {tune} V", environment)
    text += f".param band={band} vtune={tune}\n{injection}\n"
    run_deck(sub, name, text + _control(["save v(xvco.tp) v(xvco.tn)", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                                         "let vd = v(xvco.tp) - v(xvco.tn)", f"wrdata {name}.txt vd"]))
    wave = read_wave(sub / f"{name}.txt", ["vd"])
    return wave["time"], wave["vd"]


def vco_transients(folder, environment):
    """{(band, tune, kicked): (time, vd)} of the whole VCO, and the injection times of each band. The
    runs at ISF_TUNE reach past the injections, which are placed on their crossings and rerun."""
    sub = folder / "vco"
    sub.mkdir(exist_ok=True)
    stop_isf = ISF_START + (ISF_PHASES + 1) * ISF_SPACING
    records, times = {}, {}
    for band in BANDS:
        for tune in CHECK_TUNES:
            stop, step = (stop_isf, ISF_STEP) if tune == ISF_TUNE else (CHECK_STOP, CHECK_STEP)
            records[band, tune, 0] = _vco_run(sub, f"vco_b{band}_v{tune}", environment, band, tune, stop, step=step)
        time, vd = records[band, ISF_TUNE, 0]
        edges = rising_crossings(time, vd)
        settled = edges[edges > ISF_START - ISF_SPACING]
        times[band] = isf_times(edges, (len(settled) - 1) / (settled[-1] - settled[0]))
        records[band, ISF_TUNE, 1] = _vco_run(sub, f"isf_b{band}", environment, band, ISF_TUNE, stop_isf,
                                              isf_source(times[band], 1))
    return records, times


# THE MODEL AT ONE CORNER

def _density_at(table, band, tune, node, offsets):
    """Control density at a tune voltage, interpolated in log between the noise points."""
    values = [np.interp(np.log(offsets), np.log(table[band, point, node][0]), np.log(table[band, point, node][1]))
              for point in CONTROL_TUNES]
    return np.exp([np.interp(tune, CONTROL_TUNES, [value[k] for value in values]) for k in range(len(offsets))])


def run(folder, environment, temp_c):
    (folder / "branches.spice").write_text(branch_library(TOP_LEVEL.read_text()))
    environment = dict(environment, branches=folder / "branches.spice")

    # Parts and resonance
    tank = Tank(spiral_sweep(folder, environment), varactor_table(folder, environment), bank_table(folder, environment),
                active_table(folder, environment))
    curves = {}
    for band in BANDS:
        curves[band] = np.array([tank.solve(band, index) for index in range(len(TUNE_GRID))])
        rows = "\n".join(f"{tune:.3f},{f:.6e},{2 * a:.4f}" for tune, (f, a) in zip(TUNE_GRID, curves[band]))
        (folder / f"model_curve_b{band}.csv").write_text(f"vtune_v,frequency_hz,tank_vpp\n{rows}\n")

    # The transistors
    records, times = vco_transients(folder, environment)
    errors = []
    for band in BANDS:
        for tune in CHECK_TUNES:
            time, vd = records[band, tune, 0]
            try:
                f_tr, vpp_tr = frequency(time, vd), swing(time, vd)
            except NotOscillating as reason:
                raise ModelError(f"whole VCO, band {band}, {tune} V: {reason}") from None
            index = int(np.argmin(np.abs(TUNE_GRID - tune)))
            f_model, a_model = curves[band][index]
            tag = f"b{band}_v{round(100 * tune):03d}"
            _say(f"f_{tag}_model_ghz", f_model / 1e9)
            _say(f"f_{tag}_transistor_ghz", f_tr / 1e9)
            _say(f"f_{tag}_err_pct", 100 * (f_model - f_tr) / f_tr)
            _say(f"vpp_{tag}_model", 2 * a_model)
            _say(f"vpp_{tag}_transistor", vpp_tr)
            errors.append(abs(f_model - f_tr) / f_tr)
    _say("f_err_pct", 100 * max(errors))

    # Impulse sensitivity, as Gamma(theta) = h(theta) q with q the charge swing of the model's tank there
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    gamma = {}
    for band in BANDS:
        ref, kicked = records[band, ISF_TUNE, 0], records[band, ISF_TUNE, 1]
        thetas, h = isf_samples((ref[0], kicked[0]), ref[1], kicked[1], times[band])
        index = int(np.argmin(np.abs(TUNE_GRID - ISF_TUNE)))
        f0, a0 = curves[band][index]
        q0 = tank.capacitance(f0, a0, band, index) * a0
        coefficients = fourier_fit(thetas, h * q0)
        gamma[band] = fourier_eval(coefficients, grid)
        rows = "\n".join(f"{theta:.6f},{value:.6e}" for theta, value in zip(thetas, h))
        (folder / f"isf_b{band}.csv").write_text(f"theta_rad,h_rad_per_c\n{rows}\n")
        _say(f"isf_gamma_rms_b{band}", float(np.sqrt(np.mean(gamma[band] ** 2))))
        _say(f"isf_gamma_dc_b{band}", float(coefficients[0]))
        _say(f"isf_fit_residual_b{band}", float(np.sqrt(np.mean((fourier_eval(coefficients, thetas) - h * q0) ** 2))))

    # Noise densities
    real, ideal, itail, (tail_f, tail_s) = active_noise(folder, environment)
    control = control_noise(folder, environment)
    _say("tail_dc_ma", 1e3 * itail)
    _say("tail_noise_pa", 1e12 * np.sqrt(np.interp(np.log(OFFSET_HZ), np.log(tail_f), tail_s)))

    def across(table, column, amplitude):
        return np.interp(amplitude * np.cos(grid), QUASI_STATIC, table[:, column])

    # Pushing: the model's frequency with the tail current 5% either side
    pushing = {}
    for band in BANDS:
        steps = np.array([[tank.solve(band, index, row)[0] for row in (0, 2)] for index in range(len(TUNE_GRID))])
        pushing[band] = np.abs(steps[:, 1] - steps[:, 0]) / (2 * PUSH * itail)
    _say("pushing_peak_mhz_ma", max(p.max() for p in pushing.values()) / 1e9)

    # The core pfet gates: the model's frequency with a current into both gates, either sign, against
    # the gates' mean voltage at each solution's swing
    gate_slope = {}
    for band in BANDS:
        slopes = []
        for index in range(len(TUNE_GRID)):
            solutions = [tank.solve(band, index, row) for row in GATE_ROWS]
            volts = [interpolate(tank.act["gate_v"][row], a) for row, (_, a) in zip(GATE_ROWS, solutions)]
            slopes.append(slope_at(volts, [f for f, _ in solutions], volts[1]))
        gate_slope[band] = np.array(slopes)
    _say("core_gate_slope_peak_mhz_v", max(np.abs(k).max() for k in gate_slope.values()) / 1e6)

    # Phase noise at every tune voltage of each band
    worst = {}
    for band in BANDS:
        slope = np.abs(np.gradient(curves[band][:, 0], TUNE_GRID))
        best = None
        for index, tune in enumerate(TUNE_GRID):
            f0, a0 = curves[band][index]
            q = tank.capacitance(f0, a0, band, index) * a0
            h = gamma[band] / q
            g_loss = tank.passive(f0, a0, band, index).real
            densities = {node: _density_at(control, band, tune, node, OFFSETS)
                         for node in {key[2] for key in control}}
            tail_density = np.exp(np.interp(np.log(OFFSETS), np.log(tail_f), np.log(tail_s)))
            core_white = across(ideal, 1, a0)
            tail_white = np.maximum(across(real, 1, a0) - core_white, 0)
            core_flicker = np.maximum(across(ideal, 0, a0) - core_white, 0)
            terms = {
                "tank": np.array([white_term(h, tank_density(g_loss, temp_c), fm) for fm in OFFSETS]),
                "core": np.array([white_term(h, core_white, fm) for fm in OFFSETS]),
                "tail_2f0": np.array([white_term(h, tail_white, fm) for fm in OFFSETS]),
                "core_flicker": np.array([upconverted_term(h, core_flicker * OFFSET_HZ / fm, fm) for fm in OFFSETS]),
                "tail_pushing": fm_term(pushing[band][index], tail_density, OFFSETS),
                "fm_vtune": fm_term(slope[index], densities["vtune"], OFFSETS),
                "fm_gates": fm_term(slope[index], gate_density(densities), OFFSETS),
                "fm_core_gates": fm_term(gate_slope[band][index], densities[CORE_GATES], OFFSETS),
            }
            total = sum(terms.values())
            at = int(np.argmin(np.abs(OFFSETS - OFFSET_HZ)))
            if best is None or total[at] > best[0][at]:
                best = (total, terms, tune, gate_slope[band][index], densities[CORE_GATES][at])
        total, terms, tune, gate_k, gate_s = best
        worst[band] = float(dbc(total[at]))
        header = "offset_hz,total_dbc_hz," + ",".join(f"{name}_dbc_hz" for name in terms)
        rows = [",".join([f"{fm:.6g}", f"{dbc(total[k]):.3f}"] + [f"{dbc(term[k]):.3f}" for term in terms.values()])
                for k, fm in enumerate(OFFSETS)]
        (folder / f"phase_noise_b{band}.csv").write_text(header + "\n" + "\n".join(rows) + "\n")
        _say(f"pn_b{band}_dbc_hz", worst[band])
        _say(f"pn_b{band}_at_v", tune)
        _say(f"pn_b{band}_core_gate_slope_mhz_v", gate_k / 1e6)
        _say(f"pn_b{band}_core_gate_noise_nv", 1e9 * np.sqrt(gate_s))
        for name, term in terms.items():
            _say(f"pn_b{band}_{name}_dbc_hz", float(dbc(term[at])))
    band, value = worst_band(worst)
    _say("pn_worst_band", band)
    _say("pn_dbc_hz", value)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        environment = {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run it as a signoff bench", file=sys.stderr)
        return 2
    try:
        run(folder, environment, temp_c)
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
