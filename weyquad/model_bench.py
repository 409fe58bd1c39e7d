import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from . import iq, model, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FRF = 2.44e9
FIF = 8e6
FLO = (FRF - FIF) / 2
LO_EMF = 1.12              # each leg, peak, through 50 ohm
RF_EMF = 2e-3              # -50 dBm available, as in the receiver testbench
GATE_SPREAD = (0.85, 1.0, 1.15)
MIXER_WINDOW = (50e-9, 175e-9)   # one IF period, whole RF and LO periods too
BIAS_TOLERANCE = 0.01
BIAS_END = 4e-6
IF_BAND = (0.1e6, 30e6)
GM_PAIR = ("xmix.xgmp", "xmix.xgmn")
COUPLING_BAND = (0.1e6, 10e6)   # the mixer's own output pole bends the transimpedance above
CHF_INSTANCE = "xchf"
CHF_CHECK = (0.5e6, 4e6, 36)     # first and last IF and points of the filter's .ac, each sign
RESPONSE_SPAN = 10e6
RESPONSE_POINTS = 401
SIMULATION_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|simulation interrupted", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation or measurement of the bench that failed."""


# DECKS
def write_deck(folder, name, params=(), instances=(), includes=()):
    """The block deck benches/model/NAME.sp behind the corner's header, cells and the bench's values."""
    body = model.read_text(DECKS / f"{name}.sp", name).splitlines()
    lines = [body[0],
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key} = {value!r}" if isinstance(value, float) else f".param {key} = {value}" for key, value in params]
    lines += [f".csparam {key} = {{{key}}}" for key, _ in params]
    lines += list(instances)
    lines += body[1:]
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("\n".join(lines) + "\n")
    return run


def start(run):
    log = open(run / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log


def finish(run, process, log):
    code = process.wait()
    log.close()
    text = (run / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if SIMULATION_ERROR.search(line)]
    if code != 0 or bad:
        raise BenchError(f"{run.name}: ngspice failed ({'exit ' + str(code) if code else bad[0]}), see {run / 'run.log'}")
    return text


def simulate(run):
    return finish(run, *start(run))


def read_columns(path, columns, block, least=iq.MIN_POINTS):
    try:
        return iq.read_record(path, columns, least)
    except iq.RecordError as error:
        raise model.ModelError(f"{block}: {error}") from None


# BLOCK SIMULATIONS
def filter_units(folder, netlist, flo=FLO):
    model_r, params_r = netlist["unit_r"]
    model_c, params_c = netlist["unit_c"]
    run = write_deck(folder, "units", [("flo", flo)],
                     [f"xunitr ra rb 0 {model_r} {params_r}", f"xunitc ca 0 {model_c} {params_c}"])
    names = [f"unit_r_{part}_{side}" for part in ("series", "shunt_a", "shunt_b") for side in ("re", "im")]
    figures = model.read_figures(simulate(run), names + ["unit_c_re", "unit_c_im"], "units")
    unit_r = tuple(model.complex_figure(figures, f"unit_r_{part}") for part in ("series", "shunt_a", "shunt_b"))
    return unit_r, model.complex_figure(figures, "unit_c")


def buffer(folder, flo=FLO):
    run = write_deck(folder, "lobuf", [("flo", flo)])
    names = [f"buffer_{part}_{side}" for part in ("gain", "input", "source", "load") for side in ("re", "im")]
    figures = model.read_figures(simulate(run), names, "lobuf")
    return {part: model.complex_figure(figures, f"buffer_{part}") for part in ("gain", "input", "source", "load")}


def lna(folder, frf=FRF):
    """LNA gain and noise figure, LG low and then high."""
    run = write_deck(folder, "lna", [("frf", frf), ("supply", "{vdd}")])
    return model.read_figures(simulate(run), ["lna_gain", "lna_nf_db", "lna_gain_low", "lna_nf_low_db"], "lna")


def gate_amplitude(differential_0, differential_90):
    """One switch gate's LO amplitude from the two antiphase pairs' phasors.

    Each pair's difference swings twice one gate's amplitude, so the mean of the two fits is halved.
    """
    return (abs(differential_0) + abs(differential_90)) / 4


def whole_periods(frequency, start, stop):
    """The window from start that holds the most whole periods of frequency up to stop."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise model.ModelError(f"mixer: {start:g} to {stop:g} s holds no whole period of {frequency:g} Hz")
    return start, start + periods / frequency


def mixer_point(data, frf=FRF, flo=FLO, fif=FIF):
    """(gate amplitude, gain) of one mixer record: time, then gate 0-180, gate 90-270, RF at
    the gm gates and the mixer's output, each differential and each after its own time column.

    Each tone is fitted over the whole periods of its own that the record window holds, because
    an LO of the channel IF need not fit the test IF's period exactly.
    """
    time = data[:, 0]
    fit = lambda column, frequency: iq.fit_tone(time, data[:, column], frequency,
                                                *whole_periods(frequency, *MIXER_WINDOW))[0]
    try:
        gate = gate_amplitude(fit(1, flo), fit(3, flo))
        rf = abs(fit(5, frf))
        output = abs(fit(7, fif))
    except iq.RecordError as error:
        raise model.ModelError(f"mixer: {error}") from None
    if rf == 0 or gate == 0:
        raise model.ModelError("mixer: no RF reached the gm gates or no LO the switch gates")
    return gate, output / rf


def mixer(folder, buffer_figures, gate_expected, rf_amplitude, code, frf=FRF, flo=FLO, fif=FIF):
    """Mixer gain at three gate amplitudes about the expected one, the IF response and the held-LO noise.

    For the IF response and the noise, the IF amplifiers are loaded by the channel filter at
    CHF_TUNE code, whose own output noise at the channel IF comes from the same deck.
    """
    omega = 2 * math.pi * flo
    source = buffer_figures["source"]
    if source.imag >= 0:
        raise model.ModelError(f"lobuf: output impedance {source:.1f} ohm is not capacitive, so no series R and C stands for it")
    series_c = -1 / (omega * source.imag)
    emf_per_gate = abs(1 + source * buffer_figures["load"])
    emfs = [gate_expected * spread * emf_per_gate for spread in GATE_SPREAD]
    params = [("frf", frf), ("fif", fif), ("fch", model.CHANNEL_IF), ("flo", flo), ("rf_amp", rf_amplitude),
              ("lo_r", source.real), ("lo_c", series_c), ("lo_hold", gate_expected), ("lo_hold_neg", -gate_expected),
              ("supply", "{vdd}"), ("t_save", MIXER_WINDOW[0] - 1e-9), ("t_stop", MIXER_WINDOW[1])]
    params += [(f"lo_emf{level}", emf) for level, emf in enumerate(emfs, 1)]
    params += [("chf_code", code)]
    # The conversion transients run without the filter, in a deck of their own.
    run = write_deck(folder, "mixer", params)
    figures = model.read_figures(simulate(run), ["cap_open_re", "cap_open_im", "cap_closed_re", "cap_closed_im"],
                                 "mixer")
    conversion = write_deck(folder, "conversion", params)
    simulate(conversion)

    points = []
    for level in range(1, len(emfs) + 1):
        record = conversion / f"mixer{level}.txt"
        try:
            points.append(mixer_point(read_columns(record, 8, "mixer"), frf, flo, fif))
        except model.ModelError as error:
            raise model.ModelError(f"{record}: {error}") from None

    data = read_columns(run / "ifac.txt", 6, "mixer")
    frequency = data[:, 0]
    node = data[:, 1] + 1j * data[:, 2]
    trans = data[:, 4] + 1j * data[:, 5]
    band = (frequency >= IF_BAND[0]) & (frequency <= IF_BAND[1])
    if_node = model.fit_if_response(frequency[band], node[band])
    model.check_fit(if_node, frequency, node, IF_BAND)
    band = (frequency >= COUPLING_BAND[0]) & (frequency <= COUPLING_BAND[1])
    if_trans = model.fit_if_response(frequency[band], trans[band])
    model.check_fit(if_trans, frequency, trans, COUPLING_BAND)
    return {"mixer_points": points, "if_node": if_node, "if_trans": if_trans,
            "cap_open": model.complex_figure(figures, "cap_open"),
            "cap_closed": model.complex_figure(figures, "cap_closed"),
            "mixer_noise": model.held_noise(model.read_text(run / "noise.txt", "mixer"), GM_PAIR),
            "mixer_noise_ch": model.held_noise(model.read_text(run / "noise_ch.txt", "mixer"), GM_PAIR),
            "chf_noise": model.own_noise(model.read_text(run / "noise_chf.txt", "mixer"), CHF_INSTANCE, "chf noise")}


# CHANNEL FILTER
def chf_units(folder, cell):
    """R and C of every geometry of the filter, at the corner and at 27 C.

    Returns {"corner": values, "trim": values}, each as model.chf_values gives them. A
    geometry's R is the real part of its series impedance and its C the imaginary part of
    its admittance, both at the channel IF.
    """
    resistors, capacitors = model.chf_geometries(cell)
    instances = []
    for number, (device, params) in enumerate(resistors):
        instances += [f"xgr{number} drive gr{number} 0 {device} {params}", f"vgr{number} gr{number} 0 dc 0"]
    for number, (device, params) in enumerate(capacitors):
        instances += [f"xgc{number} drive gc{number} {device} {params}", f"vgc{number} gc{number} 0 dc 0"]
    run = write_deck(folder, "chf_units", [("fch", model.CHANNEL_IF)], instances)
    simulate(run)

    found = {}
    for name in ("corner", "trim"):
        path = run / f"{name}.txt"
        listing = model.read_listing(model.read_text(path, "chf_units"), "chf_units")
        found[name] = model.chf_values(cell, *geometry_values(listing, resistors, capacitors, path))
    return found


def geometry_values(listing, resistors, capacitors, path):
    """({geometry: ohm}, {geometry: F}) from the currents of the units deck's zero-volt sources."""
    def current(name):
        key = f"{name}#branch"
        if key not in listing:
            raise model.ModelError(f"chf_units: {path} holds no {key}")
        return complex(listing[key])

    resistance = {key: (1 / current(f"vgr{number}")).real for number, key in enumerate(resistors)}
    capacitance = {key: current(f"vgc{number}").imag / (2 * math.pi * model.CHANNEL_IF)
                   for number, key in enumerate(capacitors)}
    return resistance, capacitance


def chf_ac(run):
    """(frequencies, H at +f, H at -f) of the filter's own .ac, from the deck's two records."""
    found = []
    for name in ("positive", "negative"):
        data = read_columns(pathlib.Path(run) / f"{name}.txt", 6, "chf", least=2)
        if not np.array_equal(data[:, 0], data[:, 3]):
            raise model.ModelError(f"chf: the I and Q columns of {run / name}.txt are not on one frequency axis")
        found.append((data[:, 0], model.response_from_ac(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5],
                                                         positive=name == "positive")))
    (frequencies, positive), (again, negative) = found
    if not np.array_equal(frequencies, again):
        raise model.ModelError("chf: the two signs of frequency were not run on one axis")
    return frequencies, positive, negative


def model_error_db(values, code, frequencies, positive, negative):
    """Largest |model - .ac| in dB over the frequencies, at both signs."""
    frequencies = np.asarray(frequencies, float)
    measured = np.concatenate([positive, negative])
    if not np.all(np.abs(measured) > 0):
        raise model.ModelError("chf: the filter's .ac holds a zero response")
    modelled = model.chf_response(values, code, np.concatenate([frequencies, -frequencies]))
    return float(np.max(np.abs(20 * np.log10(np.abs(modelled) / np.abs(measured)))))


def chf_check(folder, values, code):
    """The model's filter against the filter's own .ac at the corner and code."""
    start, stop, points = CHF_CHECK
    run = write_deck(folder, "chf", [("chf_code", code), ("fstart", start), ("fstop", stop), ("points", points)])
    simulate(run)
    frequencies, positive, negative = chf_ac(run)
    return model_error_db(values, code, frequencies, positive, negative)


# CHAIN
def chain_blocks(folder, ppf, frf, flo, fif, code):
    """Block figures of one RF and LO, the mixer taken with its RF tone at 2 LO + fif."""
    unit_r, unit_c = filter_units(folder, ppf, flo)
    buffer_figures = buffer(folder, flo)
    lna_figures = lna(folder, frf)

    elements = model.filter_elements(ppf, 2 * math.pi * flo, unit_r, unit_c)
    levels = model.filter_levels(elements)
    loads = {node: buffer_figures["input"] for node in levels[-1]}
    nodes = model.solve_ladder(elements, levels, loads, drive=(model.SOURCE_OHMS, {"lop": 1.0, "lon": -1.0}))
    taps = [nodes[f"ph{k}"] for k in range(model.TAPS)]
    expected = model.tap_errors(taps)
    gate_expected = LO_EMF * abs(buffer_figures["gain"]) * (expected["amplitude_i"] + expected["amplitude_q"]) / 2
    rf_amplitude = lna_figures["lna_gain"] * RF_EMF / 2

    # Both chains are instances of the one mixer and IF amplifier, so one deck serves I and Q.
    blocks = mixer(folder, buffer_figures, gate_expected, rf_amplitude, code, 2 * flo + fif, flo, fif)
    blocks["if_node_i"] = blocks["if_node_q"] = blocks.pop("if_node")
    blocks.update(lna_figures)
    blocks.update({"taps": taps, "lo_emf": LO_EMF, "buffer_gain": buffer_figures["gain"], "fif": fif})
    return blocks


def netlist_cells():
    text = model.read_text(os.environ["SIGNOFF_NETLIST"], "netlist")
    return model.read_filter(text), model.read_chf(text)


def filtered_chain(folder, frf, code):
    """The model's gain from RFIN to the CH outputs at +2 MHz IF, with the LO at (frf - 2 MHz)/2.

    Runs the blocks at the current corner under $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
    subfolders of folder. The mixer is taken at the 8 MHz test IF with this LO, and its
    conversion is carried to 2 MHz through the IF amplifier's transimpedance, as for the noise
    figure. The filter is the model's, with R and C of the corner and the given CHF_TUNE code.
    """
    folder = pathlib.Path(folder)
    ppf, cell = netlist_cells()
    flo = (frf - model.CHANNEL_IF) / 2
    blocks = chain_blocks(folder, ppf, frf, flo, FIF, code)
    blocks.update({"chf_values": chf_units(folder, cell)["corner"], "chf_code": code})
    found = model.chain_figures(blocks)
    return {"gain_db": found["filtered_gain_db"], "if_gain_db": found["if_2mhz_gain_db"],
            "chf_gain_db": found["chf_gain_db"], "irr_db": found["filtered_irr_db"], "flo": flo, "code": code}


def bias_settling(folder, timeline, code):
    """Time from EN after which every block current and bias voltage stays within 1 % of its final value."""
    edges = {"t_bias": model.edge_time(model.SYNC_EDGES), "t_rf": model.edge_time(timeline["RF_AT"]),
             "t_settle_on": model.edge_time(timeline["SETTLE_ON"]),
             "t_settle_off": model.edge_time(timeline["SETTLE_OFF"]), "t_end": BIAS_END}
    run = write_deck(folder, "wake", [*edges.items(), ("chf_code", code)], includes=[ROOT / "cells" / "rxcore.spice"])
    simulate(run)
    return settling_time(read_columns(run / "bias.txt", 24, "wake"))


def settling_time(data, tolerance=BIAS_TOLERANCE):
    """Latest time after which every quantity stays within tolerance of its last value.

    data holds pairs of columns, time and value, as wrdata writes them. A quantity still moving
    at the end reads as settled against its own last value, so the last quarter of the record
    must stay inside.
    """
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise model.ModelError(f"wake: {data.shape[1]} columns are not time and value pairs")
    time = data[:, 0]
    latest = time[0] + 0.75 * (time[-1] - time[0])
    settled = 0.0
    for column in range(1, data.shape[1], 2):
        value = data[:, column]
        final = value[-1]
        if final == 0:
            raise model.ModelError(f"wake: quantity {column // 2 + 1} ends at zero")
        outside = np.nonzero(np.abs(value / final - 1) > tolerance)[0]
        if len(outside) and time[outside[-1] + 1] > latest:
            raise model.ModelError(f"wake: quantity {column // 2 + 1} has not settled {time[-1] - latest:g} s "
                                   f"before the end of the record")
        if len(outside):
            settled = max(settled, time[outside[-1] + 1])
    return settled


# TRANSISTOR RECEIVER
LG_LINE = re.compile(r"^\.param\s+lg\s*=", re.IGNORECASE)


def receiver_text(text, benches, header, netlist, low_gain):
    """benches/rx.sp behind the corner's header and cells, its includes made absolute and LG set."""
    lines = text.splitlines()
    include = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
    body = []
    modes = 0
    for line in lines[1:]:
        match = include.match(line)
        if match and not pathlib.Path(match.group(1)).is_absolute():
            line = f".include {(pathlib.Path(benches) / match.group(1)).resolve()}"
        if LG_LINE.match(line):
            line = f".param lg = {int(low_gain)}"
            modes += 1
        body.append(line)
    if modes != 1:
        raise model.ModelError(f"rx: the deck sets lg {modes} times, not once")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def receiver_deck(folder, low_gain):
    """benches/rx.sp at its default frf, in high or low gain."""
    run = folder / ("rx_low_gain" if low_gain else "rx")
    run.mkdir(parents=True, exist_ok=True)
    text = receiver_text(model.read_text(ROOT / "benches" / "rx.sp", "rx"), ROOT / "benches",
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], low_gain)
    (run / "run.sp").write_text(text)
    return run


def receiver_gain(run, process, log):
    finish(run, process, log)
    try:
        return post.figures(run / "if.txt", post.read_meta(run / "if.meta"))["gain_db"]
    except iq.RecordError as error:
        raise model.ModelError(f"{run.name}: {error}") from None


def agreement(found, rx_gain, rx_low_gain):
    """The model's gain in each mode against the transistor receiver's, in dB."""
    for name, value in (("rx_gain_db", rx_gain), ("rx_low_gain_db", rx_low_gain),
                        ("gain_db", found.get("gain_db")), ("low_gain_db", found.get("low_gain_db"))):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise model.ModelError(f"agreement: {name} is {value!r}, not a gain in dB")
    return {"rx_gain_db": rx_gain, "cg_error_db": abs(found["gain_db"] - rx_gain),
            "rx_low_gain_db": rx_low_gain, "low_gain_error_db": abs(found["low_gain_db"] - rx_low_gain)}


# MODEL
def receiver_check(value):
    """Whether the bench runs its two transistor receivers, from the rx_check parameter (1 or 0)."""
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"rx_check = {value!r} is not 0 or 1") from None
    if number not in (0.0, 1.0):
        raise ValueError(f"rx_check = {value!r} is not 0 or 1")
    return number == 1.0


def environment(bench):
    """The run folder, or None after saying which of signoff's variables is missing."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"{bench}: {name} is not set; run this bench through signoff", file=sys.stderr)
            return None
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def code_main():
    """The die's CHF_TUNE code by the factory rule, and the model's filter response at the corner with it.

    The response goes to response.txt in the run folder: the IF in Hz, positive where IFI leads
    IFQ, and the response in dB.
    """
    folder = environment("chf_code")
    if folder is None:
        return 1
    try:
        cell = model.read_chf(model.read_text(os.environ["SIGNOFF_NETLIST"], "netlist"))
        chf = chf_units(folder, cell)
        code = model.factory_code(chf["trim"])
        frequencies = np.linspace(-RESPONSE_SPAN, RESPONSE_SPAN, RESPONSE_POINTS)
        response = model.chf_response(chf["corner"], code, frequencies)
        upper, lower = np.abs(model.chf_response(chf["corner"], code, [model.CHANNEL_IF, -model.CHANNEL_IF]))
        passband = 20 * np.log10(np.abs(model.chf_response(chf["corner"], code, np.linspace(1e6, 3e6, 41))) / upper)
    except (model.ModelError, BenchError, OSError) as error:
        print(f"chf_code: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "response.txt", np.column_stack([frequencies, 20 * np.log10(np.abs(response))]))
    return post.print_figures("chf_code", {"code": code, "trim_deviation_db": model.rule_deviation_db(chf["trim"], code),
                                           "gain_db": 20 * math.log10(upper), "image_db": 20 * math.log10(upper / lower),
                                           "passband_db": float(np.max(np.abs(passband)))})


def main(argv=None):
    if (argv if argv is not None else sys.argv[1:]) == ["code"]:
        return code_main()
    folder = environment("model")
    if folder is None:
        return 1

    # Both receiver runs go side by side first, and the block simulations follow in the slot
    # that the first one frees, so one corner of the bench never holds more than two ngspice runs.
    # A row that reads only the model's own figures sets rx_check = 0 and skips them.
    try:
        checked = receiver_check(os.environ.get("SIGNOFF_RX_CHECK", "1"))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    started = []
    try:
        for low_gain in ((False, True) if checked else ()):
            run = receiver_deck(folder, low_gain)
            started.append((run, *start(run)))
        rx_gain = receiver_gain(*started[0]) if checked else None

        ppf, cell = netlist_cells()
        timeline = model.read_timeline(model.read_text(ROOT / "rtl" / "seq.sv", "seq"))

        # The die's code comes from R and C at 27 C, and the filter then runs at the corner.
        chf = chf_units(folder, cell)
        code = model.factory_code(chf["trim"])
        chf_error = chf_check(folder, chf["corner"], code)

        blocks = chain_blocks(folder, ppf, FRF, FLO, FIF, code)
        blocks.update({"timeline": timeline, "bias_settled": bias_settling(folder, timeline, code),
                       "chf_values": chf["corner"], "chf_code": code})
        found = model.evaluate(blocks)
        found.update({"chf_code": code, "chf_trim_deviation_db": model.rule_deviation_db(chf["trim"], code),
                      "chf_model_error_db": chf_error})
        if checked:
            found.update(agreement(found, rx_gain, receiver_gain(*started[1])))
    except (model.ModelError, BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        for _, process, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    return post.print_figures("model", found)


if __name__ == "__main__":
    sys.exit(main())
