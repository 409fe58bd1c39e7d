import math
import pathlib
import sys

from . import sweeps

SOURCE_OHM = 50.0
MODES = {0: "high gain", 1: "low gain"}
COMPRESSION_DB = 1.0
SWITCH_BACKOFF_DB = 5    # below the lowest high-gain compression point
HYSTERESIS_DB = 6        # more than the RSSI error and the gain step's spread across corners
STRONG_ROWS = ("low_gain_compression", "low_gain_image_rejection")
CH_ROW = "filtered_gain"
CH_START = 1.25e-6      # the filtered deck's settling, five of the filter's slowest time constants
CH_RECORD = 0.5e-6      # one whole period of the 2 MHz IF


# LEVELS
def emf_of(dbm):
    """Peak EMF of a source that makes dbm available into a matched 50 ohm load."""
    return 2 * math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def dbm_of(emf):
    if emf <= 0:
        raise sweeps.SweepError(f"an RF EMF of {emf:g} V has no level in dBm")
    return 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHM) / 1e-3)


def compression_point(points, step=COMPRESSION_DB):
    """Input level at which the gain has fallen `step` dB under its value at the lowest level.

    points are (input dBm, gain dB) pairs. The level is interpolated linearly between the two
    sweep points that straddle the drop; None where the gain never falls that far.
    """
    points = sorted(points)
    if len(points) < 2:
        raise sweeps.SweepError(f"a compression point needs two levels or more, not {len(points)}")
    if any(not math.isfinite(gain) for _, gain in points):
        raise sweeps.SweepError("a gain that is not a number")
    target = points[0][1] - step
    for (low_dbm, low_gain), (high_dbm, high_gain) in zip(points, points[1:]):
        if high_gain <= target < low_gain:
            return low_dbm + (high_dbm - low_dbm) * (low_gain - target) / (low_gain - high_gain)
    return None


def switch_points(compression_points):
    """Levels at which the SoC steps to low gain and back, from the high-gain compression points."""
    if not compression_points:
        raise sweeps.SweepError("no high-gain compression point to set the switch point from")
    if any(point is None for point in compression_points):
        raise sweeps.SweepError("a corner whose high gain does not compress within the sweep sets no switch point")
    up = math.floor(min(compression_points)) - SWITCH_BACKOFF_DB
    return up, up - HYSTERESIS_DB


# RUNS
def curves(values, corner):
    """{mode: [(dBm, gain, image rejection)]} of one corner's run."""
    found = {}
    for value in values:
        if value.row not in ("conversion_gain", "image_rejection") or value.where.split()[0] != corner:
            continue
        conditions = sweeps.conditions(value.where)
        if "lg" not in conditions or "rf_emf" not in conditions:
            raise sweeps.SweepError(f"{value.row} at {value.where!r} has no lg or rf_emf")
        if conditions["lg"] not in MODES:
            raise sweeps.SweepError(f"{value.where!r}: lg = {conditions['lg']:g} is neither 0 nor 1")
        mode = int(conditions["lg"])
        point = found.setdefault(mode, {}).setdefault(round(dbm_of(conditions["rf_emf"]), 3), {})
        if value.row in point:
            raise sweeps.SweepError(f"{value.row} at {value.where!r} is given twice")
        point[value.row] = value.value
    table = {}
    for mode, points in found.items():
        for dbm, figures in sorted(points.items()):
            if len(figures) != 2:
                raise sweeps.SweepError(f"{corner}, {MODES[mode]}, {dbm:g} dBm: only {', '.join(figures)}")
            table.setdefault(mode, []).append((dbm, figures["conversion_gain"], figures["image_rejection"]))
    return table


def ch_curves(values, corner):
    """{mode: [(dBm, gain at the CH outputs)]} of one corner's filtered run."""
    found = {}
    for value in values:
        if value.row != CH_ROW or value.where.split()[0] != corner:
            continue
        conditions = sweeps.conditions(value.where)
        if "lg" not in conditions or "rf_emf" not in conditions:
            raise sweeps.SweepError(f"{value.row} at {value.where!r} has no lg or rf_emf")
        if conditions["lg"] not in MODES:
            raise sweeps.SweepError(f"{value.where!r}: lg = {conditions['lg']:g} is neither 0 nor 1")
        points = found.setdefault(int(conditions["lg"]), {})
        dbm = round(dbm_of(conditions["rf_emf"]), 3)
        if dbm in points:
            raise sweeps.SweepError(f"{value.row} at {value.where!r} is given twice")
        points[dbm] = value.value
    return {mode: sorted(points.items()) for mode, points in found.items()}


def ch_command(args, name, code, levels):
    """signoff sim of the filtered deck: the chain to the CH outputs at the channel IF, no image tone."""
    return [args.signoff, "sim", args.config, "filtered", "--corner", name, "--at", "lg=0,1",
            "--at", f"rf_emf={','.join(levels)}", "--at", "image_emf=0", "--at", f"frf={args.ch_frf}",
            "--at", f"t_stop={CH_START + CH_RECORD:g}", "--at", f"chf_code={code}", "--samples", "0", "-j", args.jobs]


def compression(args):
    config = sweeps.load_config(args.config)
    try:
        judged = [config.rows[name] for name in STRONG_ROWS]
    except KeyError as error:
        raise sweeps.SweepError(f"{args.config} has no row {error}") from None
    levels = {f"{emf_of(dbm):.6g}": dbm for dbm in args.dbm}
    runs, tables = [], {}
    for name in args.corners:
        command = sweeps.receiver_command(args, config, name, "--at", "lg=0,1", "--at", f"rf_emf={','.join(levels)}",
                                          "--samples", "0")
        runs.append(sweeps.simulate(command, pathlib.Path(args.out) / name))
        tables[name] = curves(runs[-1].values(), name)

    # The same levels to the CH outputs, each corner with its own CHF_TUNE code
    ch_tables, codes = {}, {}
    if args.ch_frf:
        code_run, codes = sweeps.model_codes(args, args.corners)
        runs.append(code_run)
        for name in args.corners:
            runs.append(sweeps.simulate(ch_command(args, name, codes[name], levels), pathlib.Path(args.out) / f"ch_{name}"))
            ch_tables[name] = ch_curves(runs[-1].values(), name)

    # Each mode's compression point and its figures at -20 dBm
    summary, faults, high_points = [], [], []
    for name in args.corners:
        for mode, label in MODES.items():
            points = tables[name].get(mode, [])
            if len(points) != len(levels):
                faults.append(f"{name}, {label}: {len(points)} of {len(levels)} levels gave a gain and an image rejection")
                summary.append([name, label, "", "", "", "", "NOT MEASURED"])
                continue
            point = compression_point([(dbm, gain) for dbm, gain, _ in points])
            if mode == 0:
                high_points.append(point)
            strong = [(points[0][1] - gain, irr) for dbm, gain, irr in points if abs(dbm - args.strong) < 0.01]
            if len(strong) != 1:
                raise sweeps.SweepError(f"--strong {args.strong:g} dBm is not one of the levels swept")
            result = "no row in high gain"
            if mode == 1:
                met = all(row.margin(figure) >= 0 for row, figure in zip(judged, strong[0]))
                result = "met" if met else "MISSED"
            summary.append([name, label, sweeps.number(points[0][1]),
                            f"{point:.1f}" if point is not None else f"above {max(args.dbm):g}",
                            sweeps.number(strong[0][0], 3), sweeps.number(strong[0][1]), result])

    # CH outputs
    ch_summary, ch_points = [], []
    for name in args.corners if args.ch_frf else ():
        for mode, label in MODES.items():
            points = ch_tables[name].get(mode, [])
            if len(points) != len(levels):
                faults.append(f"{name}, {label}, CH outputs: {len(points)} of {len(levels)} levels gave a gain")
                ch_summary.append([name, label, str(codes[name]), "", "NOT MEASURED"])
                continue
            point = compression_point(points)
            if mode == 0:
                ch_points.append(point)
            ch_summary.append([name, label, str(codes[name]), sweeps.number(points[0][1]),
                               f"{point:.1f}" if point is not None else f"above {max(args.dbm):g}"])

    lines = [[name, MODES[mode], f"{dbm:g}", sweeps.number(gain), sweeps.number(irr)]
             for name in args.corners for mode in MODES for dbm, gain, irr in tables[name].get(mode, [])]
    ch_lines = [[name, MODES[mode], f"{dbm:g}", sweeps.number(gain)]
                for name in ch_tables for mode in MODES for dbm, gain in ch_tables[name].get(mode, [])]
    try:
        up, down = switch_points(high_points + ch_points)
        lowest = min(high_points + ch_points)
        where = "at the CH outputs" if ch_points and lowest == min(ch_points) else "at the IF pins"
        rule = (f"The lowest high-gain compression point is {lowest:.1f} dBm, {where}. "
                f"The gain control steps to low gain when the input rises above {up} dBm, "
                f"{SWITCH_BACKOFF_DB} dB under the floor of that figure, and back to high gain when it falls under {down} dBm, "
                f"which leaves {HYSTERESIS_DB} dB of hysteresis.\n\n")
    except sweeps.SweepError as error:
        faults.append(str(error))
        rule = f"No switch point follows from these runs: {error}.\n\n"
    if not args.ch_frf:
        rule = "The CH outputs were not run, so this switch point holds for the IF pins alone.\n\n" + rule

    ch_text = ""
    if args.ch_frf:
        ch_text = (sweeps.title("CH outputs", "-") + "\n"
                   + f"The filtered testbench (``sweeps/filtered.sp``) takes {float(args.ch_frf) / 1e9:g} GHz to the CH outputs "
                   + f"at the 2 MHz channel IF, in both modes and at the same levels, with no image tone. It records one "
                   + f"2 MHz period after {CH_START * 1e6:g} us of settling, and gain is the lower of CH I and CH Q. "
                   + "CHF_TUNE holds each corner's code by the factory rule, taken from the model's R and C at 27 C "
                   + "and 1.8 V with the corner's process.\n\n"
                   + sweeps.table(["Corner", "Mode", "CHF_TUNE", f"Gain at {min(args.dbm):g} dBm (dB)",
                                   "Input 1 dB compression (dBm)"], ch_summary) + "\n")
    text = (sweeps.title("Gain against input level in both gain modes") + "\n"
            + ".. Generated by python3 -m weyquad.compression (make compression). A new run overwrites this file.\n\n"
            + f"``make compression`` runs the receiver testbench (rx) at {float(args.frf) / 1e9:g} GHz in high gain (LG low) "
            + f"and low gain (LG high) with the RF source from {min(args.dbm):g} to {max(args.dbm):g} dBm available, "
            + f"at {sweeps.listing(args.corners)}, each corner at its own temperature and without mismatch. "
            + "The polyphase filter is simulated from its extracted layout and the other blocks from their schematics. "
            + f"The input {COMPRESSION_DB:g} dB compression point is interpolated between the two levels around the point "
            + f"where the gain falls {COMPRESSION_DB:g} dB under its value at {min(args.dbm):g} dBm.\n\n"
            + f"At {args.strong:g} dBm, the standard's largest input, the low-gain figures are judged by "
            + f"{judged[0].name} ({judged[0].limit}) and {judged[1].name} ({judged[1].limit}).\n\n"
            + sweeps.title("IF pins", "-") + "\n"
            + sweeps.table(["Corner", "Mode", f"Gain at {min(args.dbm):g} dBm (dB)", "Input 1 dB compression (dBm)",
                          f"Compression at {args.strong:g} dBm (dB)", f"Image rejection at {args.strong:g} dBm (dB)", "Result"],
                         summary) + "\n"
            + ch_text
            + sweeps.title("Switch point", "-") + "\n"
            + rule
            + sweeps.title("Every level", "-") + "\n"
            + sweeps.table(["Corner", "Mode", "Input (dBm)", "Gain (dB)", "Image rejection (dB)"], lines) + "\n"
            + (sweeps.table(["Corner", "Mode", "Input (dBm)", "Gain at the CH outputs (dB)"], ch_lines) + "\n"
               if ch_lines else "")
            + sweeps.runs_section(runs, "compression", "weyquad.compression"))
    pathlib.Path(args.doc).write_text(text)
    print(f"{args.doc}: written")
    for fault in faults:
        print(f"  {fault}", file=sys.stderr)
    return 1 if faults else 0


def main(argv=None):
    parser = sweeps.sweep_parser("weyquad.compression")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--dbm", nargs="+", type=float, required=True)
    parser.add_argument("--strong", type=float, default=-20.0, help="the standard's largest input, in dBm")
    parser.add_argument("--frf", default="2.44e9")
    parser.add_argument("--ch-frf", default="2.402e9", help="RF to the CH outputs at the channel IF; empty to leave them out")
    args = parser.parse_args(argv)
    args.corners = list(dict.fromkeys(args.corners))
    if len(args.dbm) < 2:
        parser.error("--dbm takes two levels or more")
    try:
        return compression(args)
    except sweeps.SweepError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
