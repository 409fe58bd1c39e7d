import math
import pathlib
import re

import numpy as np

from . import iq

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
SOURCE_OHMS = 50.0
CLOCK_PERIOD = 62.5e-9     # 16 MHz
SYNC_EDGES = 2             # bias_en leaves the synchroniser on the second edge
ONE_DB = 1 - 10 ** (-1 / 20)
TAPS = 8
CHANNEL_IF = 2e6


class ModelError(ValueError):
    """A block figure or netlist that the model can't use."""


# BLOCK FIGURES
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, block):
    """{name: float} for every name, from the "name = value" lines that a block's run printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{block}: {match.group(1)} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{block}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    if missing := [name for name in names if name not in found]:
        raise ModelError(f"{block}: the run printed no {', '.join(missing)}")
    return found


def complex_figure(figures, stem):
    return complex(figures[f"{stem}_re"], figures[f"{stem}_im"])


# FILTER NETLIST
LEVELS = ((re.compile(r"^lo[pn]$"), 0), (re.compile(r"^quad\d$"), 1), (re.compile(r"^split\d$"), 2), (re.compile(r"^ph\d$"), 3))
GROUND = "vss"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def node_level(node):
    for pattern, level in LEVELS:
        if pattern.match(node):
            return level
    raise ModelError(f"filter: node {node} belongs to no stage")


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", word.lower())
    if not match:
        raise ModelError(f"filter: {word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_filter(text, name="ppf"):
    """Resistor units, capacitor units and wiring capacitors of the filter subcircuit."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside:
            lines.append(words)
    if not inside or not lines:
        raise ModelError(f"filter: no subcircuit {name} in the netlist")

    resistors, capacitors, wires = [], [], []
    units = {"r": set(), "c": set()}
    for words in lines:
        words = [word.lower() if "=" not in word else word for word in words]
        kind = words[0][0].lower()
        if kind == "x":
            model_at = next((i for i, word in enumerate(words) if "sky130_fd_pr__" in word), None)
            if model_at is None:
                raise ModelError(f"filter: {' '.join(words)} names no kit device")
            model, nodes, params = words[model_at], words[1:model_at], " ".join(words[model_at + 1:])
            if "res_" in model:
                if len(nodes) != 3 or nodes[2] != GROUND:
                    raise ModelError(f"filter: resistor {words[0]} needs two ends and its body on VSS")
                if nodes[0] == GROUND and nodes[1] == GROUND:
                    continue
                units["r"].add((model, params))
                resistors.append((nodes[0], nodes[1]))
            elif "cap_mim" in model:
                if len(nodes) != 2:
                    raise ModelError(f"filter: capacitor {words[0]} needs two plates")
                if nodes[0] == GROUND and nodes[1] == GROUND:
                    continue
                units["c"].add((model, params))
                capacitors.append((nodes[0], nodes[1]))
            else:
                raise ModelError(f"filter: device {model} is neither a resistor nor a MIM capacitor")
        elif kind == "c":
            if len(words) < 4:
                raise ModelError(f"filter: {' '.join(words)} is not a capacitor line")
            wires.append((words[1], words[2], spice_number(words[3])))
        else:
            raise ModelError(f"filter: can't read {' '.join(words)}")

    for kind, found in units.items():
        if len(found) != 1:
            raise ModelError(f"filter: expected one {kind} unit, found {sorted(found) or 'none'}")
    return {"resistors": resistors, "capacitors": capacitors, "wires": wires,
            "unit_r": units["r"].pop(), "unit_c": units["c"].pop()}


def filter_elements(netlist, omega, unit_r, unit_c):
    """(a, b, admittance) of every element at the LO.

    unit_r is (series, shunt at its first pin, shunt at its second pin), the pi of one resistor
    unit, and unit_c the admittance of one capacitor unit.
    """
    series, shunt_a, shunt_b = unit_r
    elements = []
    for a, b in netlist["resistors"]:
        elements += [(a, b, series), (a, GROUND, shunt_a), (b, GROUND, shunt_b)]
    elements += [(a, b, unit_c) for a, b in netlist["capacitors"]]
    elements += [(a, b, 1j * omega * farads) for a, b, farads in netlist["wires"]]
    return [(a, b, y) for a, b, y in elements if a != b and (a, b) != (GROUND, GROUND)]


def filter_levels(elements):
    nodes = {node for a, b, _ in elements for node in (a, b) if node != GROUND}
    levels = [[] for _ in range(4)]
    for node in nodes:
        levels[node_level(node)].append(node)
    for level in levels:
        level.sort(key=lambda node: (len(node), node))
    if [len(level) for level in levels] != [2, 4, 8, 8]:
        raise ModelError(f"filter: stages hold {[len(level) for level in levels]} nodes, not 2, 4, 8 and 8")
    return levels


# POLYPHASE RECURSION
def solve_ladder(elements, levels, loads, drive=None, fixed=None, iterations=100):
    """Node phasors of a filter solved stage by stage.

    Stage n's outputs follow

        x_n = -(Y_nn + L_n)^-1 Y_n,n-1 x_{n-1}

    where Y_nn holds every admittance at stage n's nodes (units, wiring, shunts), Y_n,n-1 the
    units from stage n-1, and L_n the input admittance of stage n+1 loaded by its own next stage
    (the last by loads). For a node with R from x_{n-1}(k) and C from x_{n-1}(k-1), unloaded, this
    is equation (11) of Syu, Meng and Wang, "A 2.4-GHz Low-Flicker-Noise CMOS Sub-Harmonic
    Receiver", Section II-C.

    Level 0 is either fixed ({node: phasor}) or driven by drive = (source ohms, {node: EMF}).
    A capacitor between stages that are not neighbours acts on node k as y (1 - x_m / x_k),
    taken from the previous pass until the phasors stop moving.
    """
    where = {node: (level, index) for level, names in enumerate(levels) for index, node in enumerate(names)}
    count = len(levels)
    blocks = {}
    skipped = []

    def block(row, column):
        return blocks.setdefault((row, column), np.zeros((len(levels[row]), len(levels[column])), complex))

    for a, b, y in elements:
        if a == GROUND:
            a, b = b, a
        if a not in where or (b != GROUND and b not in where):
            raise ModelError(f"filter: element between {a} and {b} reaches a node outside the stages")
        la, ia = where[a]
        if b == GROUND:
            block(la, la)[ia, ia] += y
            continue
        lb, ib = where[b]
        if abs(la - lb) > 1:
            skipped.append((a, b, y))
            continue
        block(la, la)[ia, ia] += y
        block(lb, lb)[ib, ib] += y
        block(la, lb)[ia, ib] -= y
        block(lb, la)[ib, ia] -= y
    for node, y in loads.items():
        level, index = where[node]
        block(level, level)[index, index] += y

    if (drive is None) == (fixed is None):
        raise ModelError("filter: level 0 needs either a drive or fixed phasors")
    if drive is not None:
        source_ohms, emf = drive
        for node in levels[0]:
            block(0, 0)[where[node][1], where[node][1]] += 1 / source_ohms

    fold = {node: 0j for node in where}
    phasors = None
    for _ in range(iterations):
        stage = {}
        load = np.zeros((len(levels[-1]), len(levels[-1])), complex)
        for level in range(count - 1, 0, -1):
            own = block(level, level) + np.diag([fold[node] for node in levels[level]]) + load
            stage[level] = own
            load = -block(level - 1, level) @ np.linalg.solve(own, block(level, level - 1))

        if fixed is not None:
            x = np.array([fixed[node] for node in levels[0]], complex)
        else:
            own = block(0, 0) + np.diag([fold[node] for node in levels[0]]) + load
            x = np.linalg.solve(own, np.array([emf[node] / source_ohms for node in levels[0]], complex))
        found = dict(zip(levels[0], x))
        for level in range(1, count):
            x = -np.linalg.solve(stage[level], block(level, level - 1) @ x)
            found.update(zip(levels[level], x))

        if not skipped:
            return found
        if phasors is not None:
            scale = max(abs(value) for value in found.values())
            if max(abs(found[node] - phasors[node]) for node in found) <= 1e-12 * scale:
                return found
        phasors = found
        fold = {node: 0j for node in where}
        for a, b, y in skipped:
            fold[a] += y * (1 - found[b] / found[a])
            fold[b] += y * (1 - found[a] / found[b])
    raise ModelError(f"filter: the folded wiring did not settle in {iterations} passes")


def neighbour_errors(taps):
    """(amplitude difference in dB, phase error in degrees) from each tap to the next, equations (9) and (10)."""
    found = []
    for k in range(len(taps)):
        ratio = taps[(k + 1) % len(taps)] / taps[k]
        found.append((20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio)) - 360 / len(taps)))
    return found


def tap_errors(taps):
    """Mean gate amplitudes of the I and Q taps and the I-to-Q phase error at 2LO, in degrees.

    PH(k+1) leads PHk by 45 degrees. Each mixer's 2LO phase is twice the mean phase of its four
    taps, so the error is twice the difference of the groups' mean phases less 45 degrees, with
    the sign of the IF phase error that the receiver's measurement reports.
    """
    if len(taps) != TAPS:
        raise ModelError(f"filter: {len(taps)} taps, not {TAPS}")
    taps = np.asarray(taps, complex)
    if not np.all(np.abs(taps) > 0):
        raise ModelError("filter: a tap carries no LO")
    nominal = np.exp(-1j * np.pi / 4 * np.arange(TAPS))
    relative = np.angle(taps * nominal * np.conj(taps[0]))
    phase_i, phase_q = relative[0::2].mean(), relative[1::2].mean()
    return {"amplitude_i": float(np.abs(taps[0::2]).mean()), "amplitude_q": float(np.abs(taps[1::2]).mean()),
            "phase_error_deg": -2 * math.degrees(phase_q - phase_i)}


# MIXER
def mixer_gain_at(points, amplitude):
    """Mixer gain at a gate amplitude, interpolated through the simulated (amplitude, gain) points."""
    points = sorted(points)
    amplitudes = np.array([point[0] for point in points])
    gains = np.array([point[1] for point in points])
    if len(points) < 2 or np.any(np.diff(amplitudes) <= 0):
        raise ModelError(f"mixer: needs two or more distinct gate amplitudes, got {amplitudes.tolist()}")
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise ModelError(f"mixer: gate amplitude {amplitude:.4f} V lies outside the simulated "
                         f"{amplitudes[0]:.4f} to {amplitudes[-1]:.4f} V")
    return float(np.polyval(np.polyfit(amplitudes, gains, len(points) - 1), amplitude))


# IF AMPLIFIER
def fit_if_response(frequencies, response):
    """Coefficients (p1, p2, q1, q2) of 1/H = p1 + p2 f^2 + j (q1 f - q2 / f).

    That is H = K (j f / fc) / (1 + j f / fc) over a second-order closed-loop response, so the
    coupling pole and the closed-loop poles are both in it. Each point is weighted by |H|, so the
    fit is made on relative error, and frequencies are scaled to MHz to keep the columns alike.
    """
    f = np.asarray(frequencies, float)
    response = np.asarray(response, complex)
    if len(f) < 4 or not np.all(np.isfinite(response)) or not np.all(np.abs(response) > 0):
        raise ModelError("ifamp: the response needs four or more finite, non-zero points")
    x = f / 1e6
    inverse = 1 / response
    weight = np.abs(response)
    (p1, p2), *_ = np.linalg.lstsq(np.column_stack([weight, weight * x**2]), weight * inverse.real, rcond=None)
    (q1, q2), *_ = np.linalg.lstsq(np.column_stack([weight * x, -weight / x]), weight * inverse.imag, rcond=None)
    return p1, p2 / 1e12, q1 / 1e6, q2 * 1e6


def if_response(coefficients, frequency):
    p1, p2, q1, q2 = coefficients
    return 1 / (p1 + p2 * frequency**2 + 1j * (q1 * frequency - q2 / frequency))


def coupling_pole(coefficients):
    """(midband gain K, coupling pole fc in Hz) of a fitted response."""
    p1, p2, q1, q2 = coefficients
    roots = np.roots([q2**2 * p2, q2 * q1, -p1, 1])
    real = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root)]
    if not real:
        raise ModelError("ifamp: the fitted response has no real midband gain")
    gain = min(real, key=lambda root: abs(root - 1 / p1))
    pole = q2 * gain
    if pole <= 0:
        raise ModelError(f"ifamp: the fitted coupling pole is {pole:g} Hz")
    return gain, pole


def check_fit(coefficients, frequencies, response, band, tolerance=0.01):
    for f, h in zip(frequencies, response):
        if band[0] <= f <= band[1] and abs(if_response(coefficients, f) / h - 1) > tolerance:
            raise ModelError(f"ifamp: one coupling pole and a closed-loop pair miss the response by "
                             f"{100 * abs(if_response(coefficients, f) / h - 1):.1f} % at {f:.3g} Hz")


# NOISE
def held_noise(text, chopped):
    """Output noise density of the held-LO .noise run, less the flicker part of the chopped devices.

    text is ngspice's listing of the noise plot (name = value lines, one per device and kind).
    With the LO running, the gm pair's flicker noise is moved to 2LO by the switches and leaves
    the IF band, while its white noise near 2LO lands at the IF with about the same density.
    """
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            try:
                values[name.strip().lower()] = float(value.split(",")[0])
            except ValueError:
                raise ModelError(f"mixer noise: can't read {line.strip()!r}") from None
    if "onoise_spectrum" not in values:
        raise ModelError("mixer noise: the listing holds no onoise_spectrum")
    power = values["onoise_spectrum"] ** 2
    for device in chopped:
        flicker = [value for name, value in values.items()
                   if name.startswith(f"onoise.m.{device}.") and name.endswith(".1overf")]
        if len(flicker) != 1:
            raise ModelError(f"mixer noise: expected one flicker part of {device}, found {len(flicker)}")
        power -= flicker[0] ** 2
    if power <= 0:
        raise ModelError("mixer noise: the flicker parts exceed the total")
    return math.sqrt(power)


def noise_figure_db(lna_nf_db, lna_gain, mixer_noise, conversion):
    """Friis cascade, with the mixer and IF amplifier's output noise referred to the secondary.

    lna_gain is the secondary's differential voltage over the available voltage, so half of it
    reaches the secondary from the source EMF. mixer_noise is the output noise density in V/rtHz
    and conversion the gain from the secondary to the IF output.
    """
    if lna_gain <= 0 or conversion <= 0 or mixer_noise < 0:
        raise ModelError("noise: gains must be positive and the noise density not negative")
    source = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHMS
    referred = (mixer_noise / conversion) ** 2 / (lna_gain / 2) ** 2
    return 10 * math.log10(10 ** (lna_nf_db / 10) + referred / source)


# WAKE-UP
def read_timeline(text):
    """Clock edges after EN of the sequencer's parameters."""
    found = {}
    for name in ("RF_AT", "SETTLE_ON", "SETTLE_OFF", "READY_AT"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ModelError(f"seq: no parameter {name} in the sequencer")
        found[name] = int(match.group(1))
    return found


def edge_time(edge):
    """Latest time of a clock edge after EN: EN just missed an edge, so edge n falls n periods later."""
    return edge * CLOCK_PERIOD


def coupling_release(cap_closed, cap_open, omega, tau):
    """Worst IF error just after SETTLE opens, over the final tone amplitude.

    SETTLE leaves the coupling capacitors at cap_closed per unit signal, and their steady state
    with SETTLE open is cap_open. The difference decays with the coupling time constant tau, and
    reaches the output as |difference| / (omega tau |cap_open|) of the tone at the worst phase.
    """
    if abs(cap_open) == 0 or tau <= 0:
        raise ModelError("wake: the coupling capacitor carries no signal or the time constant is not positive")
    return abs(cap_closed - cap_open) / (omega * tau * abs(cap_open))


def wake_time(timeline, bias_settled, release_error, tau):
    """Time from EN until the gain stays within 1 dB of its final value.

    The gain is taken as final once every bias is within 1 % (bias_settled, from EN) and the
    transient that SETTLE's release leaves has decayed below 1 dB of the tone.
    """
    released = edge_time(timeline["SETTLE_OFF"])
    decay = tau * math.log(release_error / ONE_DB) if release_error > ONE_DB else 0.0
    return max(bias_settled, released + decay)


# CONVERSION GAIN AND IMAGE REJECTION
def iq_figures(gain_i, gain_q, phase_error_deg):
    """gain_db (the lower of I and Q), irr_db and iq_gain_db from the two chains' gains and the phase error."""
    if gain_i <= 0 or gain_q <= 0:
        raise ModelError("gain: the I and Q gains must be positive")
    phasor_i = complex(gain_i)
    phasor_q = -1j * gain_q * np.exp(1j * math.radians(phase_error_deg))
    return {"gain_i_db": 20 * math.log10(gain_i), "gain_q_db": 20 * math.log10(gain_q),
            "gain_db": 20 * math.log10(min(gain_i, gain_q)),
            "irr_db": iq.image_rejection_db(phasor_i, phasor_q),
            "iq_phase_deg": phase_error_deg, "iq_gain_db": 20 * math.log10(gain_q / gain_i)}


def conversion_at(if_trans, frequency, reference, conversion):
    """Conversion gain at another IF, from the one taken at reference.

    The mixer's IF current reaches the output through the transimpedance, so the gain
    scales with it, the mixer's own output pole and the coupling pole included.
    """
    return conversion * abs(if_response(if_trans, frequency) / if_response(if_trans, reference))


def evaluate(blocks):
    """Every figure of the model from its block figures.

    blocks holds: lna_gain, lna_nf_db, lna_gain_low and lna_nf_low_db (at frf, the last two
    with LG high); taps (the filter's eight tap phasors at 1 V of LO EMF) and lo_emf;
    buffer_gain (tap to switch gate); mixer_points ((gate amplitude, gain) pairs, RF at the gm
    gates to the mixer's own output node, loaded by the IF amplifier); if_node_i and if_node_q
    (coefficients of each chain's IF amplifier response from the mixer's output node) and fif;
    mixer_noise and mixer_noise_ch (held-LO output noise at fif and at CHANNEL_IF); and for the
    wake-up, timeline, bias_settled, cap_closed, cap_open and if_trans (coefficients of the
    transimpedance from the mixer's own current).

    LG switches the LNA alone, so the mixer and IF figures serve both modes.
    """
    taps = tap_errors([tap * blocks["lo_emf"] for tap in blocks["taps"]])
    gate_i = taps["amplitude_i"] * abs(blocks["buffer_gain"])
    gate_q = taps["amplitude_q"] * abs(blocks["buffer_gain"])
    mixer_i = mixer_gain_at(blocks["mixer_points"], gate_i)
    mixer_q = mixer_gain_at(blocks["mixer_points"], gate_q)
    if_i = abs(if_response(blocks["if_node_i"], blocks["fif"]))
    if_q = abs(if_response(blocks["if_node_q"], blocks["fif"]))

    found = iq_figures(blocks["lna_gain"] * mixer_i * if_i, blocks["lna_gain"] * mixer_q * if_q,
                       taps["phase_error_deg"])
    low = iq_figures(blocks["lna_gain_low"] * mixer_i * if_i, blocks["lna_gain_low"] * mixer_q * if_q,
                     taps["phase_error_deg"])
    found.update({"tap_i_v": taps["amplitude_i"], "tap_q_v": taps["amplitude_q"],
                  "gate_i_v": gate_i, "gate_q_v": gate_q,
                  "lna_gain_db": 20 * math.log10(blocks["lna_gain"]),
                  "lna_low_gain_db": 20 * math.log10(blocks["lna_gain_low"]),
                  "mixer_gain_db": 20 * math.log10(min(mixer_i, mixer_q)),
                  "if_gain_db": 20 * math.log10(min(if_i, if_q)),
                  "low_gain_db": low["gain_db"]})

    # Held-switch .noise estimate, because ngspice has no periodic noise analysis.
    conversion = mixer_i * if_i
    conversion_ch = conversion_at(blocks["if_trans"], CHANNEL_IF, blocks["fif"], conversion)
    found["nf_db"] = noise_figure_db(blocks["lna_nf_db"], blocks["lna_gain"], blocks["mixer_noise"], conversion)
    found["nf_2mhz_db"] = noise_figure_db(blocks["lna_nf_db"], blocks["lna_gain"], blocks["mixer_noise_ch"],
                                          conversion_ch)
    found["low_gain_nf_db"] = noise_figure_db(blocks["lna_nf_low_db"], blocks["lna_gain_low"],
                                              blocks["mixer_noise"], conversion)

    _, pole = coupling_pole(blocks["if_trans"])
    tau = 1 / (2 * math.pi * pole)
    release = coupling_release(blocks["cap_closed"], blocks["cap_open"], 2 * math.pi * blocks["fif"], tau)
    found["coupling_tau_us"] = tau * 1e6
    found["release_error"] = release
    found["bias_settled_us"] = blocks["bias_settled"] * 1e6
    found["wake_1db_us"] = wake_time(blocks["timeline"], blocks["bias_settled"], release, tau) * 1e6
    return found


def read_text(path, block):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{block}: can't read {path} ({error.strerror})") from None
