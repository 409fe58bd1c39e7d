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

    lines = [[name, MODES[mode], f"{dbm:g}", sweeps.number(gain), sweeps.number(irr)]
             for name in args.corners for mode in MODES for dbm, gain, irr in tables[name].get(mode, [])]
    try:
        up, down = switch_points(high_points)
        rule = (f"The lowest high-gain compression point is {min(high_points):.1f} dBm. "
                f"The gain control steps to low gain when the input rises above {up} dBm, "
                f"{SWITCH_BACKOFF_DB} dB under the floor of that figure, and back to high gain when it falls under {down} dBm, "
                f"which leaves {HYSTERESIS_DB} dB of hysteresis.\n\n")
    except sweeps.SweepError as error:
        faults.append(str(error))
        rule = f"No switch point follows from these runs: {error}.\n\n"
    text = (sweeps.title("Gain against input level in both gain modes") + "\n"
            + ".. Generated by python3 -m weyquad.compression (make compression). A new run overwrites this file.\n\n"
            + f"``make compression`` runs the receiver testbench (rx) at {float(args.frf) / 1e9:g} GHz in high gain (LG low) "
            + f"and low gain (LG high) with the RF source from {min(args.dbm):g} to {max(args.dbm):g} dBm available, "
            + f"at {sweeps.listing(args.corners)}, each corner at its own temperature and without mismatch. "
            + "The filter is simulated from its extracted layout and the other blocks from their schematics. "
            + f"The input {COMPRESSION_DB:g} dB compression point is interpolated between the two levels around the point "
            + f"where the gain falls {COMPRESSION_DB:g} dB under its value at {min(args.dbm):g} dBm.\n\n"
            + f"At {args.strong:g} dBm, the standard's largest input, the low-gain figures are judged by "
            + f"{judged[0].name} ({judged[0].limit}) and {judged[1].name} ({judged[1].limit}).\n\n"
            + sweeps.title("Compression points", "-") + "\n"
            + sweeps.table(["Corner", "Mode", f"Gain at {min(args.dbm):g} dBm (dB)", "Input 1 dB compression (dBm)",
                          f"Compression at {args.strong:g} dBm (dB)", f"Image rejection at {args.strong:g} dBm (dB)", "Result"],
                         summary) + "\n"
            + rule
            + sweeps.title("Every level", "-") + "\n"
            + sweeps.table(["Corner", "Mode", "Input (dBm)", "Gain (dB)", "Image rejection (dB)"], lines) + "\n"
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
