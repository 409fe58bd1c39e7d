import argparse
import math
import pathlib
import re
import shlex
import sys
import types

import numpy as np

from . import iq, sweeps

LOCKED_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
WAKE_COLUMNS = ("time", "if_i", "if_q", "if_cm", "supply", "settle", "ready")


class CurveError(Exception):
    """A run or a record that can't give a curve or a figure."""


# RECORDS
def run_folder(out, bench, where):
    """The folder of one run of signoff sim, named after its place."""
    folder = pathlib.Path(out) / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise CurveError(f"no run folder {folder} for {bench} at {where}")
    return folder


def read_record(path, columns, least=16):
    """Rows of numbers from an ngspice wrdata file, with one rising scale column first."""
    try:
        return iq.read_record(path, columns, least)
    except iq.RecordError as error:
        raise CurveError(str(error)) from None


def read_meta(path):
    """{name: value} of a one-line record of name and value pairs."""
    try:
        words = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise CurveError(f"{path}: can't read the run's parameters ({error.strerror})") from None
    if not words or len(words) % 2:
        raise CurveError(f"{path}: expected name and value pairs, got {' '.join(words)!r}")
    found = {}
    for name, text in zip(words[::2], words[1::2]):
        try:
            found[name] = float(text)
        except ValueError:
            raise CurveError(f"{path}: {name} = {text!r} is not a number") from None
    return found


def logged_figures(path, names):
    """{name: value} of each name that a deck printed as "name = number"; the last print counts."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: can't read the log ({error.strerror})") from None
    found = {}
    for name in names:
        prints = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not prints:
            raise CurveError(f"{path}: {name} is never printed")
        try:
            found[name] = float(prints[-1])
        except ValueError:
            raise CurveError(f"{path}: {name} = {prints[-1]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise CurveError(f"{path}: {name} is {found[name]}")
    return found


def read_values(path):
    try:
        return sweeps.read_values(path)
    except sweeps.SweepError as error:
        raise CurveError(str(error)) from None


def by_corner(values, row, condition):
    """{corner: [(condition value, figure)]} of one row, each list sorted by the condition."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        conditions = sweeps.conditions(value.where)
        if condition not in conditions:
            raise CurveError(f"row {row} at {value.where!r} has no {condition}")
        found.setdefault(value.where.split()[0], []).append((conditions[condition], value.value))
    if not found:
        raise CurveError(f"no value of row {row}")
    for corner, points in found.items():
        settings = [setting for setting, _ in points]
        if len(set(settings)) != len(settings):
            raise CurveError(f"row {row} at {corner} has two values at one {condition}")
        points.sort()
    return found


def lo_dbm(emf, nominal):
    """LO level available in total from the two legs, for a leg EMF against the deck's nominal."""
    if emf <= 0 or nominal <= 0:
        raise CurveError(f"an LO EMF of {emf:g} V against {nominal:g} V has no level in dBm")
    return sweeps.NOMINAL_LO_DBM + 20 * math.log10(emf / nominal)


# PAD CAPACITANCE
def largest_passing(worst, row, corners):
    """The largest added capacitance at which every corner meets the row, and every smaller one too.

    worst maps each capacitance to {corner: figure}. None where the smallest one already fails.
    """
    passing = None
    for capacitance in sorted(worst):
        missing = [corner for corner in corners if corner not in worst[capacitance]]
        if missing:
            raise CurveError(f"no {row.figure} at {capacitance * 1e15:g} fF for {', '.join(missing)}")
        if all(row.margin(worst[capacitance][corner]) >= 0 for corner in corners):
            passing = capacitance
        else:
            break
    return passing


# WAKE-UP
def edges(time, signal, level):
    """(first rising, first falling after it) crossing times of level, interpolated; None where absent."""
    above = signal >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not len(rises):
        return None, None
    rise = crossing(time, signal, level, rises[0])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[falls > rises[0]]
    fall = crossing(time, signal, level, falls[0]) if len(falls) else None
    return rise, fall


def crossing(time, signal, level, index):
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_timing(record, enable, supply):
    """Times after EN of SETTLE's pulse and READY's rise, each at half the supply."""
    time = record[:, 0] - enable
    settle_on, settle_off = edges(time, record[:, WAKE_COLUMNS.index("settle")], supply / 2)
    ready, _ = edges(time, record[:, WAKE_COLUMNS.index("ready")], supply / 2)
    if settle_on is None or settle_off is None or ready is None:
        raise CurveError("the record holds no whole SETTLE pulse or no READY rise")
    return {"settle_on": settle_on, "settle_off": settle_off, "ready": ready}


# RUNS
def simulate(command, out):
    try:
        return sweeps.simulate(command, out)
    except sweeps.SweepError as error:
        raise CurveError(str(error)) from None


def runs_section(runs, target):
    return sweeps.runs_section(runs, target, "weyquad.curves")


def header(text, target):
    return f".. Generated by python3 -m weyquad.curves (make {target}). A new run overwrites this file.\n\n" + sweeps.title(text) + "\n"


def verdict(row, value):
    if value is None:
        return "NOT MEASURED"
    return "met" if row.margin(value) >= 0 else "MISSED"


def ghz(value):
    return f"{value / 1e9:.2f}"


# OPENINGS
def gain_irr_opening(frequencies, corners, gain, irr):
    return (f"``make gain-irr`` runs the receiver testbench (rx) at "
            f"{', '.join(ghz(float(text)) for text in frequencies.split(','))} GHz "
            f"at {sweeps.listing(corners)}, each corner at its own temperature, without mismatch. "
            "The filter is simulated from its extracted layout and the other blocks from their schematics. "
            f"Gain is judged by conversion_gain ({gain.limit}) and image rejection by image_rejection ({irr.limit}), "
            "which bind at 2.40, 2.44 and 2.48 GHz and are used for comparison in between.\n\n")


def lna_curves_opening(corners, s11, noise):
    return ("``make lna-curves`` runs ``sweeps/lna.sp``, the LNA testbench's circuit on its schematic with both "
            f"mixers' gm stages as load, at {sweeps.listing(corners)}, and writes S11 and the noise figure from "
            "2.30 to 2.60 GHz in 5 MHz steps. "
            "The noise figure is a .noise estimate. The worst value from 2.40 to 2.48 GHz is judged by "
            f"s11 ({s11.limit}) and lna_noise_figure ({noise.limit}).\n\n")


def pad_s11_opening(corners, s11):
    return ("The LNA schematic holds 20 fF of wire and the DC block's 40 fF bottom plate at RFIN, but no pad or ESD device. "
            "``make pad-s11`` adds a capacitor from RFIN to VSS in ``sweeps/lna.sp`` and gives the worst S11 "
            f"from 2.40 to 2.48 GHz at {sweeps.listing(corners)}, judged by s11 ({s11.limit}).\n\n")


def wake_trace_opening():
    return ("``make wake-trace`` runs the wake testbench at tt without mismatch. The deck writes the differential "
            "IF outputs, their common mode, the supply current (IREF excluded) and the sequencer's SETTLE and READY "
            "from 0.25 us before EN rises to 5 us after it. The filter is simulated from its extracted layout, "
            "the other blocks from their schematics and the sequencer from the kit's cell netlists. "
            "The two figures are read from the testbench's own log, because signoff sim at tt "
            "alone declines to judge if_error_mv (its unit check) and leaves it out of values.csv.\n\n")


# GAIN AND IMAGE REJECTION AGAINST FREQUENCY
def gain_irr(args):
    config = sweeps.load_config(args.config)
    options = types.SimpleNamespace(signoff=args.signoff, config=args.config, frf=args.frf, jobs=args.jobs)
    runs, found, faults = [], {}, []
    for name in args.corners:
        try:
            command = sweeps.receiver_command(options, config, name, "--samples", "0")
            runs.append(simulate(command, pathlib.Path(args.out) / name))
            values = runs[-1].values()
            for row in ("conversion_gain", "image_rejection"):
                found[(name, row)] = dict(by_corner(values, row, "frf").get(name, []))
        except (CurveError, sweeps.SweepError) as error:
            faults.append(f"{name}: {error}")

    gain, irr = config.rows["conversion_gain"], config.rows["image_rejection"]
    lines, results = [], []
    for name in args.corners:
        for frequency in (float(text) for text in args.frf.split(",")):
            cells = [name, ghz(frequency)]
            for row in (gain, irr):
                value = found.get((name, row.name), {}).get(frequency)
                cells += [sweeps.number(value) if value is not None else "", verdict(row, value)]
                results.append(cells[-1])
            lines.append(cells)
    text = (header("Gain and image rejection against RF frequency", "gain-irr")
            + gain_irr_opening(args.frf, args.corners, gain, irr)
            + sweeps.title("Results", "-") + "\n"
            + f"{tally(results)}.\n\n"
            + sweeps.table(["Corner", "RF (GHz)", "Gain (dB)", "Gain result", "IRR (dB)", "IRR result"], lines) + "\n"
            + failures(faults) + runs_section(runs, "gain-irr"))
    return finish(args.doc, text, results, faults)


# LNA CURVES AND PAD CAPACITANCE
def lna_runs(args, extra):
    command = [args.signoff, "sim", args.config, "lna_curves", "--corner", ",".join(args.corners), *extra, "--samples", "0", "-j", args.jobs]
    run = simulate(command, pathlib.Path(args.out))
    values = run.values()
    return run, values


def lna_curves(args):
    config = sweeps.load_config(args.config)
    s11, noise = config.rows["s11"], config.rows["lna_noise_figure"]
    runs, faults, lines, results = [], [], [], []
    try:
        run, values = lna_runs(args, [])
        runs.append(run)
    except CurveError as error:
        faults.append(str(error))
        values = []
    for name in args.corners:
        cells = [name]
        for row, curve in ((s11, "s11_curve"), (noise, "noise_figure_curve")):
            found = [value.value for value in values if value.row == curve and value.where.split()[0] == name]
            value = found[0] if len(found) == 1 else None
            cells += [sweeps.number(value) if value is not None else "", verdict(row, value)]
            results.append(cells[-1])
        for record in ("lna_ac.txt", "lna_noise.txt"):
            try:
                read_record(run_folder(args.out, "lna_curves", name) / record, 3 if record == "lna_ac.txt" else 2)
            except CurveError as error:
                faults.append(str(error))
        lines.append(cells)
    text = (header("LNA input match and noise figure against frequency", "lna-curves")
            + lna_curves_opening(args.corners, s11, noise)
            + sweeps.title("Results", "-") + "\n" + f"{tally(results)}.\n\n"
            + sweeps.table(["Corner", "Worst S11 (dB)", "S11 result", "Worst NF (dB)", "NF result"], lines) + "\n"
            + failures(faults) + runs_section(runs, "lna-curves"))
    return finish(args.doc, text, results, faults)


def pad_s11(args):
    config = sweeps.load_config(args.config)
    s11 = config.rows["s11"]
    capacitances = [float(text) for text in args.cpad]
    runs, faults = [], []
    worst = {capacitance: {} for capacitance in capacitances}
    try:
        run, values = lna_runs(args, ["--at", "cpad=" + ",".join(f"{capacitance:g}" for capacitance in capacitances)])
        runs.append(run)
        for corner, points in by_corner(values, "s11_curve", "cpad").items():
            for capacitance, value in points:
                matched = [one for one in capacitances if math.isclose(one, capacitance, rel_tol=1e-9, abs_tol=1e-18)]
                if len(matched) != 1:
                    raise CurveError(f"s11_curve at {corner} has a capacitance of {capacitance:g} F, which was not asked for")
                worst[matched[0]][corner] = value
    except CurveError as error:
        faults.append(str(error))

    lines, results = [], []
    for capacitance in capacitances:
        cells = [f"{capacitance * 1e15:.0f}"]
        for name in args.corners:
            value = worst[capacitance].get(name)
            cells.append(sweeps.number(value) if value is not None else "not measured")
            results.append(verdict(s11, value))
        cells.append("met" if all(verdict(s11, worst[capacitance].get(name)) == "met" for name in args.corners) else "MISSED")
        lines.append(cells)
    try:
        largest = largest_passing(worst, s11, args.corners)
        top = max(capacitances)
        corner, value = max(worst[top].items(), key=lambda item: item[1])
        if largest is None:
            finding = f"S11 misses s11 ({s11.limit}) with no capacitance added."
        elif largest == top:
            finding = (f"S11 meets s11 ({s11.limit}) at every corner up to {largest * 1e15:.0f} fF, "
                       f"the largest capacitance of the sweep, where it is {value:.1f} dB at {corner}.")
        else:
            finding = (f"S11 meets s11 ({s11.limit}) at every corner up to {largest * 1e15:.0f} fF. "
                       "A larger capacitance takes it over the limit at one corner or more.")
    except CurveError as error:
        faults.append(str(error))
        finding = "The sweep is incomplete, so no largest capacitance is given."
    text = (header("S11 against pad capacitance at RFIN", "pad-s11")
            + pad_s11_opening(args.corners, s11)
            + sweeps.title("Results", "-") + "\n" + finding + "\n\n"
            + sweeps.table(["Added (fF)", *[f"{name} (dB)" for name in args.corners], "Result"], lines) + "\n"
            + failures(faults) + runs_section(runs, "pad-s11"))
    return finish(args.doc, text, results, faults)


# WAKE-UP TRANSIENT
def wake_trace(args):
    config = sweeps.load_config(args.config)
    command = [args.signoff, "sim", args.config, "wake", "--corner", "tt", "--samples", "0", "-j", "1"]
    runs, faults, lines, results, timing = [], [], [], [], {}
    printed = {}
    try:
        runs.append(simulate(command, pathlib.Path(args.out)))
        folder = run_folder(args.out, "wake", "tt")
        printed = logged_figures(folder / "run.log", [config.rows[name].figure.split(".", 1)[1] for name in ("wake_bias", "wake_if")])
        meta = read_meta(folder / "wake.meta")
        record = read_record(folder / "wake.txt", len(WAKE_COLUMNS))
        timing = wake_timing(record, meta["en"], meta["vdd"])
    except (CurveError, KeyError) as error:
        faults.append(f"no wake-up record: {error}")
    for name in ("wake_bias", "wake_if"):
        row = config.rows[name]
        value = printed.get(row.figure.split(".", 1)[1])
        results.append(verdict(row, value))
        lines.append([row.about, sweeps.number(value) if value is not None else "", f"{row.limit}", results[-1]])
    events = [[label, f"{timing[key] * 1e9:.1f}" if key in timing else "not measured"]
              for key, label in (("settle_on", "SETTLE rises"), ("settle_off", "SETTLE falls"), ("ready", "READY rises"))]
    text = (header("Wake-up transient", "wake-trace")
            + wake_trace_opening()
            + sweeps.title("Results", "-") + "\n"
            + sweeps.table(["Row", "Value", "Limit", "Result"], lines) + "\n"
            + "Sequencer events, read at half the supply in the record:\n\n"
            + sweeps.table(["Event", "Time after EN (ns)"], events) + "\n"
            + failures(faults) + runs_section(runs, "wake-trace"))
    return finish(args.doc, text, results, faults)


# NOTES
def tally(results):
    counts = {}
    for result in results:
        counts[result] = counts.get(result, 0) + 1
    return ", ".join(f"{count} {result}" for result, count in sorted(counts.items())) or "nothing measured"


def failures(faults):
    if not faults:
        return ""
    return sweeps.title("Failures", "-") + "\n" + "".join(f"- {fault}\n" for fault in faults) + "\n"


def finish(doc, text, results, faults):
    pathlib.Path(doc).write_text(text)
    print(f"{doc}: {tally(results)}")
    for fault in faults:
        print(f"  {fault}", file=sys.stderr)

    # Missed figures are results; a figure that no run gave means the target did not run
    return 1 if faults or "NOT MEASURED" in results else 0


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weyquad.curves")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="jobs", default="2")
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--config", default="sweeps/datasheet.toml")
    targets = parser.add_subparsers(dest="target", required=True)

    band = targets.add_parser("gain-irr")
    band.add_argument("--corners", nargs="+", default=list(LOCKED_CORNERS))
    band.add_argument("--frf", default="2.40e9,2.42e9,2.44e9,2.46e9,2.48e9")

    curves = targets.add_parser("lna-curves")
    curves.add_argument("--corners", nargs="+", default=list(LOCKED_CORNERS))

    pad = targets.add_parser("pad-s11")
    pad.add_argument("--corners", nargs="+", default=list(LOCKED_CORNERS))
    pad.add_argument("--cpad", nargs="+", required=True, help="capacitances added at RFIN, in farads")

    targets.add_parser("wake-trace")

    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        return {"gain-irr": gain_irr, "lna-curves": lna_curves, "pad-s11": pad_s11, "wake-trace": wake_trace}[args.target](args)
    except (CurveError, sweeps.SweepError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
