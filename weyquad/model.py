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


# CHANNEL FILTER NETLIST
CHF_ROLES = ("rin", "rd1", "r21", "rx1", "r12", "r32", "rx2", "r23", "rd3", "rx3")
# Each integrating capacitor sits behind a small series resistor, a phase lead against the OTA's delay.
CHF_LEADS = ("lead1", "lead2", "lead3")
CHF_INTEGRATORS = (1, 2, 3)
CHF_BITS = 4
CHF_CODES = range(2 ** CHF_BITS)
CHF_RULE_IF = (1e6, 3e6)
BANK_UNIT = re.compile(r"^xcb(\d)ip(\d)u(\d+)$")


def subcircuit_lines(text, name, block):
    """Word lists of a subcircuit's lines, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:]
            continue
        joined.append(line)

    lines, inside = [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(words)
    raise ModelError(f"{block}: no subcircuit {name} in the netlist" if not inside else f"{block}: subcircuit {name} has no .ends")


def device_geometry(words, block):
    """(kit device, its parameters) of an instance line: the key of one simulated geometry."""
    at = next((i for i, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
    if at is None:
        raise ModelError(f"{block}: {' '.join(words)} names no kit device")
    params = sorted(word.lower() for word in words[at + 1:])
    if any("=" not in word for word in params):
        raise ModelError(f"{block}: can't read the parameters of {' '.join(words)}")
    return words[at].lower(), " ".join(params)


def read_chf(text, name="chf"):
    """Geometry of every resistor and integrating capacitor of the filter's I channel, p side.

    The instances are read by name: x{role}ip for the resistors, xcf{k}ip for the fixed part of
    integrator k's capacitor, and xcb{k}ip{b}u{u} for the units of CHF_TUNE bit b, which must
    number exactly 2^b.
    """
    devices = {}
    for words in subcircuit_lines(text, name, "chf"):
        devices[words[0].lower()] = words

    def geometry(instance, kind):
        if instance not in devices:
            raise ModelError(f"chf: no instance {instance}")
        found = device_geometry(devices[instance], "chf")
        if kind not in found[0]:
            raise ModelError(f"chf: {instance} is a {found[0]}, not a {kind}")
        return found

    resistors = {role: geometry(f"x{role}ip", "res_") for role in CHF_ROLES + CHF_LEADS}
    fixed = {k: geometry(f"xcf{k}ip", "cap_mim") for k in CHF_INTEGRATORS}
    units = {}
    for instance in devices:
        if match := BANK_UNIT.match(instance):
            k, bit, unit = (int(group) for group in match.groups())
            if k not in CHF_INTEGRATORS or bit >= CHF_BITS:
                raise ModelError(f"chf: {instance} belongs to no integrator and bit of CHF_TUNE")
            units.setdefault((k, bit), set()).add(unit)
    bank = {}
    for k in CHF_INTEGRATORS:
        bank[k] = []
        for bit in range(CHF_BITS):
            if units.get((k, bit), set()) != set(range(2 ** bit)):
                raise ModelError(f"chf: bit {bit} of integrator {k} holds units {sorted(units.get((k, bit), []))}, "
                                 f"not 0 to {2 ** bit - 1}")
            bank[k].append([geometry(f"xcb{k}ip{bit}u{unit}", "cap_mim") for unit in range(2 ** bit)])
    return {"resistors": resistors, "fixed": fixed, "bank": bank}


def chf_geometries(cell):
    """Distinct resistor and capacitor geometries of the filter, each in a fixed order."""
    resistors = sorted(set(cell["resistors"].values()))
    capacitors = set(cell["fixed"].values())
    capacitors.update(unit for bits in cell["bank"].values() for units in bits for unit in units)
    return resistors, sorted(capacitors)


def chf_values(cell, resistance, capacitance):
    """R of each role and C of each integrator's fixed part and CHF_TUNE bits, from the simulated geometries."""
    def value(table, key, unit):
        if key not in table:
            raise ModelError(f"chf: no simulated value for {key[0]} {key[1]}")
        if not table[key] > 0:
            raise ModelError(f"chf: {key[0]} {key[1]} simulated as {table[key]:g} {unit}")
        return table[key]

    return {"r": {role: value(resistance, key, "ohm") for role, key in cell["resistors"].items()},
            "fixed": {k: value(capacitance, key, "F") for k, key in cell["fixed"].items()},
            "bits": {k: [sum(value(capacitance, unit, "F") for unit in units) for units in bits]
                     for k, bits in cell["bank"].items()}}


# CHANNEL FILTER RESPONSE
def chf_capacitance(values, integrator, code):
    if code not in CHF_CODES:
        raise ModelError(f"chf: CHF_TUNE code {code!r} is not 0 to {CHF_CODES[-1]}")
    return values["fixed"][integrator] + sum(c for bit, c in enumerate(values["bits"][integrator]) if code >> bit & 1)


def capacitor_admittance(s, capacitance, lead):
    """An integrating capacitor behind its series phase-lead resistor."""
    return s * capacitance / (1 + s * capacitance * lead)


def chf_response(values, code, frequencies):
    """x3 / vin of the I + jQ filter at each signed IF, positive where IFI leads IFQ.

    Each integrator's cross-coupling resistor adds -j x_k / R_xk to its own input current, so

        (Y1 - j/Rx1 + 1/Rd1) x1 + x2/R21                  =  vin/Rin
        -x1/R12 + (Y2 - j/Rx2) x2 + x3/R32                =  0
        -x2/R23 + (Y3 - j/Rx3 + 1/Rd3) x3                 =  0

    with Y_k = s C_k / (1 + s C_k R_lead,k), which is the low-pass prototype at s - j omega_0
    when no phase-lead resistor is present and every R_xk C_k is 1/omega_0.
    """
    r = values["r"]
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, float))
    y1, y2, y3 = (capacitor_admittance(s, chf_capacitance(values, k, code), r.get(f"lead{k}", 0.0))
                  for k in CHF_INTEGRATORS)
    matrix = np.zeros((len(s), 3, 3), complex)
    matrix[:, 0, 0] = y1 - 1j / r["rx1"] + 1 / r["rd1"]
    matrix[:, 0, 1] = 1 / r["r21"]
    matrix[:, 1, 0] = -1 / r["r12"]
    matrix[:, 1, 1] = y2 - 1j / r["rx2"]
    matrix[:, 1, 2] = 1 / r["r32"]
    matrix[:, 2, 1] = -1 / r["r23"]
    matrix[:, 2, 2] = y3 - 1j / r["rx3"] + 1 / r["rd3"]
    drive = np.zeros((len(s), 3, 1), complex)
    drive[:, 0, 0] = 1 / r["rin"]
    return np.linalg.solve(matrix, drive)[:, 2, 0]


def rule_deviation_db(values, code):
    """|H(1 MHz)| against |H(3 MHz)| in dB, which the factory rule brings closest to zero."""
    low, high = np.abs(chf_response(values, code, CHF_RULE_IF))
    return 20 * math.log10(low / high)


def factory_code(values):
    """The CHF_TUNE code whose responses at 1.0 and 3.0 MHz are closest to equal; the lower code on a tie."""
    return min(CHF_CODES, key=lambda code: (abs(rule_deviation_db(values, code)), code))


def response_from_ac(chi, chq, positive=True):
    """H at one sign of frequency from the CH phasors of a unit quadrature drive.

    The drive is II = 1 with IQ = -j for positive frequency, or IQ = +j for negative.
    """
    chi, chq = np.asarray(chi, complex), np.asarray(chq, complex)
    return (chi + 1j * chq) / 2 if positive else np.conj((chi - 1j * chq) / 2)


def filter_iq(h_positive, h_negative, phasor_i, phasor_q):
    """CH I and Q phasors of a tone at +f whose IF phasors are phasor_i and phasor_q.

    The tone's I + jQ holds (A_I + j A_Q)/2 at +f and its mirror (A_I* + j A_Q*)/2 at -f,
    which the filter weighs by H(+f) and H(-f).
    """
    upper = h_positive * (phasor_i + 1j * phasor_q) / 2
    lower = h_negative * (np.conj(phasor_i) + 1j * np.conj(phasor_q)) / 2
    return upper + np.conj(lower), -1j * (upper - np.conj(lower))


def combined_rejection_db(mixer_irr_db, filter_rejection_db):
    """Image rejection at the CH outputs from the mixers' and the filter's own.

    The image's main part lands at -f, where the filter takes filter_rejection_db off it, and
    the mixers' I/Q error leaves a mirror at +f, in the passband. The two lie at different
    frequencies, so their powers add.
    """
    return -10 * math.log10(10 ** (-mixer_irr_db / 10) + 10 ** (-filter_rejection_db / 10))


# NOISE
def read_listing(text, block):
    """{name: complex} of the "name = real[,imaginary]" lines that ngspice's print all writes."""
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            try:
                parts = [float(part) for part in value.split(",")]
            except ValueError:
                raise ModelError(f"{block}: can't read {line.strip()!r}") from None
            if len(parts) > 2:
                raise ModelError(f"{block}: can't read {line.strip()!r}")
            values[name.strip().lower()] = complex(*parts)
    return values


def held_noise(text, chopped):
    """Output noise density of the held-LO .noise run, less the flicker part of the chopped devices.

    text is ngspice's listing of the noise plot (name = value lines, one per device and kind).
    With the LO running, the gm pair's flicker noise is moved to 2LO by the switches and leaves
    the IF band, while its white noise near 2LO lands at the IF with about the same density.
    """
    values = {name: value.real for name, value in read_listing(text, "mixer noise").items()}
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


def own_noise(text, instance, block):
    """Output noise density of one top-level instance's devices, from a .noise listing.

    ngspice lists each device's density and then its parts (a MOSFET's .id, .1overf, ...; a
    resistor's _thermal and _1overf), so a name that extends another listed name is left out.
    """
    pattern = re.compile(rf"^onoise[._][a-z]\.{re.escape(instance.lower())}\.")
    found = {name: value.real for name, value in read_listing(text, block).items() if pattern.match(name)}
    if not found:
        raise ModelError(f"{block}: the listing holds no device of {instance}")
    totals = [name for name in found if not any(name[:at] in found for at, letter in enumerate(name) if letter in "._")]
    return math.sqrt(sum(found[name] ** 2 for name in totals))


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


def chain_figures(blocks):
    """Gain, image rejection and noise figure of the model from its block figures.

    blocks holds: lna_gain, lna_nf_db, lna_gain_low and lna_nf_low_db (at frf, the last two
    with LG high); taps (the filter's eight tap phasors at 1 V of LO EMF) and lo_emf;
    buffer_gain (tap to switch gate); mixer_points ((gate amplitude, gain) pairs, RF at the gm
    gates to the mixer's own output node, loaded by the IF amplifier); if_node_i and if_node_q
    (coefficients of each chain's IF amplifier response from the mixer's output node) and fif;
    if_trans (coefficients of the transimpedance from the mixer's own current); mixer_noise and
    mixer_noise_ch (held-LO output noise at fif and at CHANNEL_IF). With chf_values, chf_code
    and chf_noise (the channel filter's own output noise at CHANNEL_IF) it also gives the
    figures at the CH outputs.

    LG switches the LNA alone, so the mixer and IF figures serve both modes.
    """
    taps = tap_errors([tap * blocks["lo_emf"] for tap in blocks["taps"]])
    gate_i = taps["amplitude_i"] * abs(blocks["buffer_gain"])
    gate_q = taps["amplitude_q"] * abs(blocks["buffer_gain"])
    mixer_i = mixer_gain_at(blocks["mixer_points"], gate_i)
    mixer_q = mixer_gain_at(blocks["mixer_points"], gate_q)
    if_i = abs(if_response(blocks["if_node_i"], blocks["fif"]))
    if_q = abs(if_response(blocks["if_node_q"], blocks["fif"]))
    gain_i = blocks["lna_gain"] * mixer_i * if_i
    gain_q = blocks["lna_gain"] * mixer_q * if_q

    found = iq_figures(gain_i, gain_q, taps["phase_error_deg"])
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

    # CH OUTPUTS AT THE CHANNEL IF
    if "chf_values" not in blocks:
        return found
    ratio = conversion_at(blocks["if_trans"], CHANNEL_IF, blocks["fif"], 1.0)
    phasor_i = gain_i * ratio
    phasor_q = -1j * gain_q * ratio * np.exp(1j * math.radians(taps["phase_error_deg"]))
    upper, lower = chf_response(blocks["chf_values"], blocks["chf_code"], [CHANNEL_IF, -CHANNEL_IF])
    channel_i, channel_q = filter_iq(upper, lower, phasor_i, phasor_q)
    rejection = 20 * math.log10(abs(upper) / abs(lower))

    # The filter's own noise is referred to the I IF pins through its gain at +2 MHz. Its
    # rejection of the chain's image-band noise is not credited.
    referred = math.hypot(blocks["mixer_noise_ch"], blocks["chf_noise"] / abs(upper))
    found.update({"if_2mhz_gain_db": 20 * math.log10(min(gain_i, gain_q) * ratio),
                  "chf_gain_db": 20 * math.log10(abs(upper)),
                  "chf_image_db": rejection,
                  "filtered_gain_db": 20 * math.log10(min(abs(channel_i), abs(channel_q))),
                  "filtered_irr_db": combined_rejection_db(found["irr_db"], rejection),
                  "chf_noise_nv": blocks["chf_noise"] * 1e9,
                  "nf_filtered_db": noise_figure_db(blocks["lna_nf_db"], blocks["lna_gain"], referred, conversion_ch)})
    found["chf_nf_added_db"] = found["nf_filtered_db"] - found["nf_2mhz_db"]
    return found


def evaluate(blocks):
    """Every figure of the model: those of chain_figures, and the wake-up from timeline,
    bias_settled, cap_closed and cap_open."""
    found = chain_figures(blocks)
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
