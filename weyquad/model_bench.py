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


def read_columns(path, columns, block):
    try:
        return iq.read_record(path, columns)
    except iq.RecordError as error:
        raise model.ModelError(f"{block}: {error}") from None


# BLOCK SIMULATIONS
def filter_units(folder, netlist):
    model_r, params_r = netlist["unit_r"]
    model_c, params_c = netlist["unit_c"]
    run = write_deck(folder, "units", [("flo", FLO)],
                     [f"xunitr ra rb 0 {model_r} {params_r}", f"xunitc ca 0 {model_c} {params_c}"])
    names = [f"unit_r_{part}_{side}" for part in ("series", "shunt_a", "shunt_b") for side in ("re", "im")]
    figures = model.read_figures(simulate(run), names + ["unit_c_re", "unit_c_im"], "units")
    unit_r = tuple(model.complex_figure(figures, f"unit_r_{part}") for part in ("series", "shunt_a", "shunt_b"))
    return unit_r, model.complex_figure(figures, "unit_c")


def buffer(folder):
    run = write_deck(folder, "lobuf", [("flo", FLO)])
    names = [f"buffer_{part}_{side}" for part in ("gain", "input", "source", "load") for side in ("re", "im")]
    figures = model.read_figures(simulate(run), names, "lobuf")
    return {part: model.complex_figure(figures, f"buffer_{part}") for part in ("gain", "input", "source", "load")}


def lna(folder):
    """LNA gain and noise figure, LG low and then high."""
    run = write_deck(folder, "lna", [("frf", FRF), ("supply", "{vdd}")])
    return model.read_figures(simulate(run), ["lna_gain", "lna_nf_db", "lna_gain_low", "lna_nf_low_db"], "lna")


def gate_amplitude(differential_0, differential_90):
    """One switch gate's LO amplitude from the two antiphase pairs' phasors.

    Each pair's difference swings twice one gate's amplitude, so the mean of the two fits is halved.
    """
    return (abs(differential_0) + abs(differential_90)) / 4


def mixer_point(data):
    """(gate amplitude, gain) of one mixer record: time, then gate 0-180, gate 90-270, RF at
    the gm gates and the mixer's output, each differential and each after its own time column."""
    time = data[:, 0]
    fit = lambda column, frequency: iq.fit_tone(time, data[:, column], frequency, *MIXER_WINDOW)[0]
    try:
        gate = gate_amplitude(fit(1, FLO), fit(3, FLO))
        rf = abs(fit(5, FRF))
        output = abs(fit(7, FIF))
    except iq.RecordError as error:
        raise model.ModelError(f"mixer: {error}") from None
    if rf == 0 or gate == 0:
        raise model.ModelError("mixer: no RF reached the gm gates or no LO the switch gates")
    return gate, output / rf


def mixer(folder, buffer_figures, gate_expected, rf_amplitude):
    """Mixer gain at three gate amplitudes about the expected one, the IF response and the held-LO noise."""
    omega = 2 * math.pi * FLO
    source = buffer_figures["source"]
    if source.imag >= 0:
        raise model.ModelError(f"lobuf: output impedance {source:.1f} ohm is not capacitive, so no series R and C stands for it")
    series_c = -1 / (omega * source.imag)
    emf_per_gate = abs(1 + source * buffer_figures["load"])
    emfs = [gate_expected * spread * emf_per_gate for spread in GATE_SPREAD]
    params = [("frf", FRF), ("fif", FIF), ("fch", model.CHANNEL_IF), ("flo", FLO), ("rf_amp", rf_amplitude),
              ("lo_r", source.real), ("lo_c", series_c), ("lo_hold", gate_expected), ("lo_hold_neg", -gate_expected),
              ("supply", "{vdd}"), ("t_save", MIXER_WINDOW[0] - 1e-9), ("t_stop", MIXER_WINDOW[1])]
    params += [(f"lo_emf{level}", emf) for level, emf in enumerate(emfs, 1)]
    run = write_deck(folder, "mixer", params)
    figures = model.read_figures(simulate(run), ["cap_open_re", "cap_open_im", "cap_closed_re", "cap_closed_im"],
                                 "mixer")

    points = []
    for level in range(1, len(emfs) + 1):
        record = run / f"mixer{level}.txt"
        try:
            points.append(mixer_point(read_columns(record, 8, "mixer")))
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
            "mixer_noise_ch": model.held_noise(model.read_text(run / "noise_ch.txt", "mixer"), GM_PAIR)}


def bias_settling(folder, timeline):
    """Time from EN after which every block current and bias voltage stays within 1 % of its final value."""
    edges = {"t_bias": model.edge_time(model.SYNC_EDGES), "t_rf": model.edge_time(timeline["RF_AT"]),
             "t_settle_on": model.edge_time(timeline["SETTLE_ON"]),
             "t_settle_off": model.edge_time(timeline["SETTLE_OFF"]), "t_end": BIAS_END}
    run = write_deck(folder, "wake", list(edges.items()), includes=[ROOT / "cells" / "rxcore.spice"])
    simulate(run)
    return settling_time(read_columns(run / "bias.txt", 22, "wake"))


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
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set; run this bench through signoff", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Both receiver runs go side by side first, and the block simulations follow in the slot
    # that the first one frees, so one corner of the bench never holds more than two ngspice runs.
    started = []
    try:
        for low_gain in (False, True):
            run = receiver_deck(folder, low_gain)
            started.append((run, *start(run)))
        rx_gain = receiver_gain(*started[0])

        netlist = model.read_filter(model.read_text(os.environ["SIGNOFF_NETLIST"], "netlist"))
        timeline = model.read_timeline(model.read_text(ROOT / "rtl" / "seq.sv", "seq"))

        unit_r, unit_c = filter_units(folder, netlist)
        buffer_figures = buffer(folder)
        lna_figures = lna(folder)

        elements = model.filter_elements(netlist, 2 * math.pi * FLO, unit_r, unit_c)
        levels = model.filter_levels(elements)
        loads = {node: buffer_figures["input"] for node in levels[-1]}
        nodes = model.solve_ladder(elements, levels, loads, drive=(model.SOURCE_OHMS, {"lop": 1.0, "lon": -1.0}))
        taps = [nodes[f"ph{k}"] for k in range(model.TAPS)]
        expected = model.tap_errors(taps)
        gate_expected = LO_EMF * abs(buffer_figures["gain"]) * (expected["amplitude_i"] + expected["amplitude_q"]) / 2
        rf_amplitude = lna_figures["lna_gain"] * RF_EMF / 2

        # Both chains are instances of the one mixer and IF amplifier, so one deck serves I and Q.
        blocks = mixer(folder, buffer_figures, gate_expected, rf_amplitude)
        blocks["if_node_i"] = blocks["if_node_q"] = blocks.pop("if_node")
        blocks.update(lna_figures)
        blocks.update({"taps": taps, "lo_emf": LO_EMF, "buffer_gain": buffer_figures["gain"], "fif": FIF,
                       "timeline": timeline, "bias_settled": bias_settling(folder, timeline)})
        found = model.evaluate(blocks)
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
