import os
import sys
from pathlib import Path

import numpy as np

CYCLES = 50          # cycles in a frequency or swing window
FLOOR_VPP = 0.3      # least differential envelope that counts as oscillation
FLATNESS = 0.02      # largest spread of the envelope over the window
MIN_ROWS = 100
OXIDE_RATING_V = 1.95  # thin oxide; a node inside the rails at a higher supply is no overstress


class MeasureError(Exception):
    """The record is missing, garbled or too short to measure."""


class NotOscillating(Exception):
    """The record is good, but the circuit did not settle into oscillation."""


# READING

def read_wave(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    wanted = ["time", *names]
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise MeasureError(f"{path}: columns are {header}, expected {wanted}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(wanted):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: table[:, column] for column, name in enumerate(wanted)}


# CROSSINGS AND CYCLES

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, by linear interpolation."""
    below, above = value[:-1] < level, value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_swings(time, value, level=0.0):
    """(crossing times, peak-to-peak of each cycle between successive rising crossings)."""
    edges = rising_crossings(time, value, level)
    starts = np.searchsorted(time, edges)
    swings = np.array([np.ptp(value[a:b + 1]) for a, b in zip(starts[:-1], starts[1:])])
    return edges, swings


def settled_window(time, value, level=0.0, cycles=CYCLES, floor=FLOOR_VPP, flatness=FLATNESS):
    """(first edge, last edge, swings) of the last `cycles` cycles, if the envelope there is settled."""
    edges, swings = cycle_swings(time, value, level)
    if len(swings) < cycles:
        raise NotOscillating(f"{len(swings)} cycles, fewer than {cycles}")
    window = swings[-cycles:]
    if window.min() < floor:
        raise NotOscillating(f"envelope {window.min():.3g} V below {floor} V")
    spread = (window.max() - window.min()) / window.mean()
    if spread > flatness:
        raise NotOscillating(f"envelope moves {100 * spread:.2g}% over the window")
    return edges[-cycles - 1], edges[-1], window


def frequency(time, value, cycles=CYCLES):
    """Frequency over the last `cycles` whole cycles of a settled oscillation."""
    first, last, _ = settled_window(time, value, cycles=cycles)
    return cycles / (last - first)


def swing(time, value, cycles=CYCLES):
    """Mean peak-to-peak over the last `cycles` cycles of a settled oscillation."""
    return float(settled_window(time, value, cycles=cycles)[2].mean())


def output_swing(time, value, threshold, cycles=CYCLES):
    """Smallest cycle peak-to-peak of a buffered output over the last `cycles` cycles."""
    edges, swings = cycle_swings(time, value, threshold)
    if len(swings) < cycles:
        raise NotOscillating(f"output toggles {len(swings)} times, fewer than {cycles}")
    return float(swings[-cycles:].min())


def cycle_average(time, value, first, last):
    """Average of value between two crossing times (whole cycles)."""
    inside = (time > first) & (time < last)
    grid = np.concatenate([[first], time[inside], [last]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (last - first))


def settle_time(time, value, start, target, level=0.0):
    """Time from start until every later cycle swings at least target peak to peak."""
    edges, swings = cycle_swings(time, value, level)
    after = edges[1:] > start
    short = np.nonzero(after & (swings < target))[0]
    if len(short) == 0:
        index = np.nonzero(after)[0]
        if len(index) == 0:
            raise NotOscillating("no cycle after the start")
        return float(edges[index[0] + 1] - start)
    if short[-1] + 1 >= len(swings):
        raise NotOscillating(f"the swing is still under {target:.3g} V at the end")
    return float(edges[short[-1] + 2] - start)


# OXIDE

BUFFER_NODES = ("gate", "head", "middle", "foot")
VARACTOR_NODES = ("vtune", "ga1", "gc1", "ga2", "gc2")


def buffer_gate_stress(wave, inside):
    """Largest voltage from either buffer's first-stage gate to a terminal or bulk of its devices."""
    worst = 0.0
    for side in "pn":
        gate = wave["gate" + side][inside]
        for terminal in (wave["head" + side], wave["middle" + side], wave["foot" + side], wave["vdd"]):
            worst = max(worst, float(np.max(np.abs(gate - terminal[inside]))))
        worst = max(worst, float(np.max(np.abs(gate))))
    return worst


def varactor_stress(wave, inside):
    """Largest gate-to-terminal voltage of the varactors: source, drain and well."""
    worst = 0.0
    for side in "12":
        for gate, terminals in (("ga", ["vtune"]), ("gc", ["vtune", "vdd"])):
            for terminal in terminals:
                worst = max(worst, float(np.max(np.abs(wave[gate + side][inside] - wave[terminal][inside]))))
    return worst


def say_enable_stress(wave, after, supply):
    """Buffer gate and varactor stress over a window, as shares of max(1.95 V, VDD)."""
    rating = max(OXIDE_RATING_V, supply)
    _say("buffer_gate_max_v", buffer_gate_stress(wave, after))
    _say("buffer_gate_pct", 100 * buffer_gate_stress(wave, after) / rating)
    _say("varactor_oxide_pct", 100 * varactor_stress(wave, after) / rating)


# BENCHES

def _say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


RAMP = (50e-9, 190e-9)         # VTUNE ramp of the tuning bench, 0.2 to 1.6 V
HOLD_LOW = (38e-9, 50e-9)      # windows at the held ends
HOLD_HIGH = (200e-9, 215e-9)
TUNE_LOW, TUNE_HIGH, TUNE_STEP = 0.2, 1.6, 0.05
TUNE_GRID = np.round(np.arange(TUNE_LOW, TUNE_HIGH + TUNE_STEP / 2, TUNE_STEP), 3)  # ramp bins and C-V points
NOISE_TUNES = (0.2, 0.55, 0.9, 1.25, 1.6)
OFFSET_HZ = 1e6
SEGMENT_GATES = {"A": ("xvco.xvar.ga1", "xvco.xvar.ga2"), "C": ("xvco.xvar.gc1", "xvco.xvar.gc2")}
SEGMENT_BIAS = {"A": None, "C": "xvco.xvar.bc"}
NOISE_NODES = ("vtune", *[node for pair in SEGMENT_GATES.values() for node in pair], "xvco.xvar.bc")


def window_frequency(edges, start, stop, least=10):
    """Mean frequency of the whole cycles between two times."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise NotOscillating(f"{len(inside)} crossings between {1e9 * start:.0f} and {1e9 * stop:.0f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def ramp_curve(time, vd, vtune):
    """(tune voltages, frequencies): both held ends and every 50 mV bin of the ramp."""
    edges = rising_crossings(time, vd)
    held = (time >= HOLD_LOW[0]) & (time <= HOLD_LOW[1])
    if held.sum() < MIN_ROWS or np.ptp(vd[held]) < FLOOR_VPP:
        raise NotOscillating("no settled swing before the ramp")
    bounds = TUNE_GRID
    ramp = (time >= RAMP[0]) & (time <= RAMP[1])
    times = np.interp(bounds, vtune[ramp], time[ramp])
    tunes = [TUNE_LOW] + list((bounds[:-1] + bounds[1:]) / 2) + [TUNE_HIGH]
    freqs = [window_frequency(edges, *HOLD_LOW)]
    freqs += [window_frequency(edges, a, b) for a, b in zip(times[:-1], times[1:])]
    freqs.append(window_frequency(edges, *HOLD_HIGH))
    return np.array(tunes), np.array(freqs)


def read_noise(path):
    """Output noise density (V/rtHz) at the single frequency of an ngspice noise record."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n")[1:] if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise MeasureError(f"{path}: expected one frequency and one density")
    frequency_hz, density = (float(word) for word in lines[0])
    if abs(frequency_hz - OFFSET_HZ) > 1 or not np.isfinite(density) or density <= 0:
        raise MeasureError(f"{path}: density {density} at {frequency_hz} Hz")
    return density


def fm_dbc(slope_hz_per_v, density):
    """Phase noise at the offset from a white control-voltage noise: K^2 S / (2 fm^2)."""
    return 10 * np.log10(slope_hz_per_v ** 2 * density ** 2 / (2 * OFFSET_HZ ** 2))


def gate_density(densities):
    """Control density (V^2/Hz) of the varactor gate networks from the densities at their nodes. A
    segment carrying a share s of the slope adds s^2 K^2 (S_gate / 2 + S_bias): each half's gate moves
    half of it on its own resistor's noise, and the bias node moves both halves at once. The density
    at a gate holds its bias node's too. The shares are not measured, and as they sum to one, the
    largest segment term bounds the sum."""
    terms = []
    for segment, gates in SEGMENT_GATES.items():
        gate = np.max([densities[node] for node in gates], axis=0)
        bias = densities[SEGMENT_BIAS[segment]] if SEGMENT_BIAS[segment] else 0.0
        terms.append((gate + bias) / 2)
    return np.max(terms, axis=0)


def tuning(folder, bands=(0, 1)):
    """Both bands on the VTUNE ramp: edges, overlap, spans, the steepest 50 mV and its FM noise."""
    curves, missing = {}, []
    for band in bands:
        wave = read_wave(folder / f"tuning_b{band}.txt", ["vd", "vtune"])
        try:
            curves[band] = ramp_curve(wave["time"], wave["vd"], wave["vtune"])
        except NotOscillating as reason:
            missing.append(f"band {band}: {reason}")
    for line in missing:
        print(f"no tuning curve for {line}", file=sys.stderr)
    if missing:
        return
    for band, (tunes, freqs) in curves.items():
        rows = "\n".join(f"{tune:.3f},{freq:.6e}" for tune, freq in zip(tunes, freqs))
        (folder / f"curve_b{band}.csv").write_text(f"vtune_v,frequency_hz\n{rows}\n")
    points = (0.2, 0.55, 0.9, 1.25, 1.6)
    table = {(band, tune): float(np.interp(tune, *curves[band])) for band in bands for tune in points}
    for band, tune in table:
        _say(f"f_b{band}_v{round(100 * tune):03d}_ghz", table[band, tune] / 1e9)
    edges = {band: (curves[band][1].min(), curves[band][1].max()) for band in bands}
    _say("f_min_ghz", min(low for low, _ in edges.values()) / 1e9)
    _say("f_max_ghz", max(high for _, high in edges.values()) / 1e9)
    low_band, high_band = sorted(bands, key=lambda band: edges[band][0])
    _say("overlap_mhz", (edges[low_band][1] - edges[high_band][0]) / 1e6)
    _say("band_step_pct", 100 * (table[high_band, 0.9] / table[low_band, 0.9] - 1))

    steepest = {}
    for band in bands:
        tunes, freqs = curves[band]
        low, high = edges[band]
        _say(f"span_b{band}_mhz", (high - low) / 1e6)
        _say(f"span_b{band}_pct", 100 * (high / low - 1))
        steps = [abs(table[band, a] - table[band, b]) for a, b in zip(points[:-1], points[1:])]
        _say(f"least_step_b{band}_pct", 100 * min(steps) / (high - low))
        inner = slice(1, -1)
        slopes = np.diff(freqs[inner]) / TUNE_STEP
        index = int(np.argmax(np.abs(slopes)))
        steepest[band] = (float(np.mean(tunes[inner][index:index + 2])), float(abs(slopes[index])))
        _say(f"slope_b{band}_peak_mhz_v", steepest[band][1] / 1e6)
        _say(f"slope_b{band}_at_v", steepest[band][0])
        _say(f"slope_b{band}_average_to_peak", (high - low) / (TUNE_HIGH - TUNE_LOW) / steepest[band][1])
        direction = np.sign(freqs[-1] - freqs[0])
        reverse = max(0.0, float(np.max(-direction * slopes)))
        _say(f"slope_b{band}_reversal_mhz_v", reverse / 1e6)
    _say("slope_peak_mhz_v", max(slope for _, slope in steepest.values()) / 1e6)

    # FM noise at each band's steepest point, from the densities at the five noise points
    worst_tune, worst_gate = -np.inf, -np.inf
    for band in bands:
        at, slope = steepest[band]

        def density(node):
            values = [read_noise(folder / f"noise_b{band}_v{tune:.2f}_{node}.txt") for tune in NOISE_TUNES]
            return float(np.exp(np.interp(at, NOISE_TUNES, np.log(values))))

        tune_term = fm_dbc(slope, density("vtune"))
        gate_term = fm_dbc(slope, np.sqrt(gate_density({node: density(node) ** 2 for node in NOISE_NODES[1:]})))
        _say(f"fm_vtune_b{band}_dbc_hz", tune_term)
        _say(f"fm_gates_b{band}_dbc_hz", gate_term)
        worst_tune, worst_gate = max(worst_tune, tune_term), max(worst_gate, gate_term)
    _say("fm_vtune_dbc_hz", worst_tune)
    _say("fm_gates_dbc_hz", worst_gate)
    _say("fm_total_dbc_hz", 10 * np.log10(10 ** (worst_tune / 10) + 10 ** (worst_gate / 10)))


def osc(folder):
    """Steady-state swings, supply and core current, the bias points of the tail and bank, and whether the
    toggle flip-flops on the outputs divide by two."""
    wave = read_wave(folder / "osc.txt", ["vd", "outp", "outn", "idd", "icore", "top", "td", "sw1", "sw2", "vdd", "ibias",
                                          "vtune", "tp", "tn", "ga1", "gc1", "ga2", "gc2", "gp1", "gp2", "qp", "qn"])
    time = wave["time"]
    try:
        first, last, window = settled_window(time, wave["vd"])
    except NotOscillating as reason:
        print(f"no swing: {reason}", file=sys.stderr)
        return
    supply = float(np.median(wave["vdd"]))
    _say("f_ghz", CYCLES / (last - first) / 1e9)
    _say("tank_vpp", window.mean())
    outputs = []
    for name in ("outp", "outn"):
        try:
            outputs.append(output_swing(time, wave[name], supply / 2))
        except NotOscillating as reason:
            print(f"no swing on {name}: {reason}", file=sys.stderr)
    if len(outputs) == 2:
        _say("out_vpp", min(outputs))
    _say("idd_ma", 1e3 * cycle_average(time, wave["idd"], first, last))
    _say("icore_ma", 1e3 * cycle_average(time, wave["icore"], first, last))
    top = cycle_average(time, wave["top"], first, last)
    _say("top_v", top)
    _say("tail_vsd_v", supply - cycle_average(time, wave["td"], first, last))
    _say("switch_vsd_v", cycle_average(time, wave["td"], first, last) - top)
    _say("ibias_pin_v", cycle_average(time, wave["ibias"], first, last))
    inside = (time >= first) & (time <= last)
    switch_nodes = np.concatenate([wave["sw1"][inside], wave["sw2"][inside]])
    _say("bank_node_min_v", switch_nodes.min())
    _say("bank_node_max_v", switch_nodes.max())

    # Oxide stress, the largest gate-to-terminal voltage over the window
    def held(name):
        return wave[name][inside]

    pair = [np.abs(held(gate) - held(terminal)) for gate, drain in (("gp1", "tp"), ("gp2", "tn"))
            for terminal in (drain, "top")]
    pair += [np.abs(held("tn")), np.abs(held("tp")), np.abs(held("tp") - held("tn"))]
    rating = max(OXIDE_RATING_V, supply)
    _say("varactor_oxide_max_v", varactor_stress(wave, inside))
    _say("pair_oxide_max_v", max(trace.max() for trace in pair))
    _say("varactor_oxide_pct", 100 * varactor_stress(wave, inside) / rating)
    _say("pair_oxide_pct", 100 * max(trace.max() for trace in pair) / rating)
    _say("bank_node_max_pct", 100 * switch_nodes.max() / rating)

    # The toggle flip-flops on the outputs: a record they cannot be read from leaves the division out,
    # not the figures above
    try:
        say_division(wave)
    except MeasureError as reason:
        print(f"no division: {reason}", file=sys.stderr)


LATE_AFTER_EN = 290e-9    # least record past the EN edge for the start-up bench's bias figures


def startup(folder):
    """Time from the EN edge to 90% of the final tank swing and to 1.2 Vpp on both outputs."""
    wave = read_wave(folder / "startup.txt", ["vd", "outp", "outn", "en", "vdd", "tg", "icore",
                                              *[node + side for side in "pn" for node in BUFFER_NODES],
                                              *VARACTOR_NODES, "gp1", "gp2", "vr"])
    time = wave["time"]
    supply = float(np.median(wave["vdd"][-100:]))
    edges = rising_crossings(time, wave["en"], supply / 2)
    if len(edges) != 1:
        raise MeasureError(f"EN rises {len(edges)} times, expected once")
    try:
        final = swing(time, wave["vd"], cycles=20)
        _say("tank_ns", 1e9 * settle_time(time, wave["vd"], edges[0], 0.9 * final))
    except NotOscillating as reason:
        print(f"no start-up time: {reason}", file=sys.stderr)
        return
    try:
        out = [settle_time(time, wave[name], edges[0], 1.2, supply / 2) for name in ("outp", "outn")]
    except NotOscillating as reason:
        print(f"no output start-up time: {reason}", file=sys.stderr)
        return
    _say("out_ns", 1e9 * max(out))

    # Oxide from the EN edge on
    say_enable_stress(wave, time >= edges[0], supply)

    # The biases over the last 20 ns, once the bypass hold (about 200 ns) has ended. The mismatch runs
    # stop at 100 ns, since their row reads the start-up time alone, and print no bias figures.
    if time[-1] - edges[0] < LATE_AFTER_EN:
        print(f"the record ends {1e9 * (time[-1] - edges[0]):.0f} ns after EN: no bias figures", file=sys.stderr)
        return
    before = time < edges[0]
    end = time > time[-1] - 20e-9

    # Tail bias against its level just before EN
    _say("tail_gate_shift_mv", 1e3 * (wave["tg"][end].mean() - wave["tg"][before][-1]))
    _say("icore_end_ma", 1e3 * wave["icore"][end].mean())

    # Core pfet gates against the bias VR that their filtered VB settles to
    offsets = [wave[gate][end].mean() - wave["vr"][end].mean() for gate in ("gp1", "gp2")]
    _say("gate_offset_mv", 1e3 * offsets[int(np.argmax(np.abs(offsets)))])


def entoggle(folder):
    """Tail bias and core current after short EN-low pulses, against the level before the first EN."""
    wave = read_wave(folder / "entoggle.txt", ["vd", "en", "vdd", "tg", "icore",
                                               *[node + side for side in "pn" for node in BUFFER_NODES],
                                               *VARACTOR_NODES])
    time = wave["time"]
    supply = float(np.median(wave["vdd"]))
    rises = rising_crossings(time, wave["en"], supply / 2)
    if len(rises) != 3:
        raise MeasureError(f"EN rises {len(rises)} times, expected three")
    falls = rising_crossings(time, -wave["en"], -supply / 2)
    before = wave["tg"][time < rises[0]][-1]
    shifts, currents = [], []
    # each return to EN high is read over the 20 ns before the next fall, or the record's end
    for rise in rises[1:]:
        later = falls[falls > rise]
        stop = (later[0] - 20e-9) if len(later) else time[-1]
        window = (time > stop - 20e-9) & (time <= stop)
        shifts.append(1e3 * (wave["tg"][window].mean() - before))
        currents.append(1e3 * wave["icore"][window].mean())
    for index, (shift, current) in enumerate(zip(shifts, currents)):
        label = ("after_30ns", "after_120ns")[index]
        _say(f"tail_gate_shift_{label}_mv", shift)
        _say(f"icore_{label}_ma", current)
    _say("tail_gate_shift_mv", max(shifts, key=abs))
    _say("icore_min_ma", min(currents))
    _say("icore_max_ma", max(currents))
    say_enable_stress(wave, time >= rises[0], supply)


BAND_FALL = 40e-9           # the band-change bench's first BAND edge


def bandswitch(folder):
    """Lowest and highest bank switch node while BAND changes under oscillation."""
    wave = read_wave(folder / "bandswitch.txt", ["vd", "sw1", "sw2", "band"])
    time = wave["time"]
    edges, swings = cycle_swings(time, wave["vd"])
    running = edges[1:][swings > FLOOR_VPP]
    if len(running) == 0 or running[0] > BAND_FALL - 10e-9:
        raise MeasureError("the tank does not swing before BAND changes")
    after = time >= BAND_FALL - 10e-9
    nodes = np.concatenate([wave["sw1"][after], wave["sw2"][after]])
    _say("bank_node_min_v", nodes.min())
    _say("bank_node_max_v", nodes.max())
    late = edges[1:] > time[-1] - 30e-9
    if not np.any(late) or swings[late].min() < FLOOR_VPP:
        raise MeasureError("the tank stops after the band changes")
    _say("tank_vpp_end", float(swings[late].mean()))


def say_division(wave):
    """Whether each output, clocking its toggle flip-flop, is divided by exactly two over the last 30 ns."""
    time = wave["time"]
    supply = float(np.median(wave["vdd"]))
    late = time[-1] - 30e-9
    verdicts = []
    for out, q in (("outp", "qp"), ("outn", "qn")):
        clocks = rising_crossings(time, wave[out], supply / 2)
        toggles = rising_crossings(time, wave[q], supply / 2)
        clocks, toggles = clocks[clocks > late], toggles[toggles > late]
        if len(clocks) < 20:
            raise MeasureError(f"{out} clocks {len(clocks)} times in the last 30 ns")
        ratio = len(toggles) / len(clocks)
        _say(f"ratio_{q}", ratio)
        # the window's ends may cut one toggle more or less than half the clocks
        verdicts.append(abs(len(toggles) - len(clocks) / 2) <= 1)
    _say("divides", int(all(verdicts)))


def varcv(folder, carrier=2.44e9):
    """Large-signal capacitance a side of the varactor block at each tune point, from the
    fundamental of the current that a sine drive pushes into TP."""
    names = [f"i(vsense{index})" for index in range(len(TUNE_GRID))]
    wave = read_wave(folder / "varcv.txt", ["drivep", *names])
    time = wave["time"]
    grid = np.linspace(time[0], time[0] + 5 / carrier, 5 * 64, endpoint=False)
    if time[-1] < grid[-1]:
        raise MeasureError("the record is shorter than five periods")
    drive = np.interp(grid, time, wave["drivep"])
    amplitude = (drive.max() - drive.min()) / 2
    omega = 2 * np.pi * carrier
    capacitance = []
    for tune, name in zip(TUNE_GRID, names):
        current = np.interp(grid, time, wave[name])
        charging = 2 * np.mean(current * np.cos(omega * grid))
        capacitance.append(charging / (omega * amplitude))
        _say(f"c_v{round(100 * tune):03d}_ff", 1e15 * capacitance[-1])
    steps = np.diff(capacitance) / TUNE_STEP
    _say("c_ratio", capacitance[-1] / capacitance[0])
    _say("dc_dv_peak_ff_v", 1e15 * float(np.max(np.abs(steps))))
    _say("dc_dv_average_to_peak", abs(capacitance[-1] - capacitance[0]) / (TUNE_HIGH - TUNE_LOW)
         / float(np.max(np.abs(steps))))


BENCHES = {"varcv": varcv, "tuning": tuning, "osc": osc, "startup": startup, "entoggle": entoggle,
           "bandswitch": bandswitch}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m errtank.measure {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](_folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
