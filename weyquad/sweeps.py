import argparse
import csv
import dataclasses
import datetime
import math
import pathlib
import re
import resource
import shlex
import statistics
import subprocess
import sys
import time
import tomllib

RX_DECK = "benches/rx.sp"
WAKE_DECK = "benches/wake.sp"
NOMINAL_LO_DBM = 8.0    # available in total from the two legs at the deck's own lo_emf
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CODE_ROW = "chf_code_model"
STATUS_LINE = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)\b[^:]*: (.*)")


class SweepError(Exception):
    """A result that can't be read or judged."""


# SPECIFICATION ROWS
@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False

    @property
    def bounded(self):
        return self.min is not None or self.max is not None

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            text = f"from {self.min:g} to {self.max:g}"
        elif self.bounded:
            text = f"at least {self.min:g}" if self.min is not None else f"at most {self.max:g}"
        else:
            return "no limit"
        return f"{text} {self.unit}".strip()

    def margin(self, value):
        if not self.bounded:
            raise SweepError(f"row {self.name} has no limit to judge {value:g} against")
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)


@dataclasses.dataclass
class Config:
    rows: dict
    corners: dict


def load_config(path, root="."):
    """Rows and corners of a configuration and every file it includes."""
    root = pathlib.Path(root)
    rows, corners = {}, {}

    def visit(name, seen):
        if name in seen:
            raise SweepError(f"{name} includes itself")
        try:
            text = (root / name).read_text()
        except OSError as error:
            raise SweepError(f"{name}: can't read the configuration ({error.strerror})") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SweepError(f"{name}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other, seen | {name})
        for entry in data.get("corner", []):
            corners.setdefault(entry["name"], entry)
        for entry in data.get("spec", []):
            row = Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"),
                      entry.get("unit", ""), entry.get("about", ""), entry.get("stretch", False))
            if row.name in rows:
                raise SweepError(f"{name}: row {row.name} is given twice")
            rows[row.name] = row

    visit(str(path), frozenset())
    return Config(rows, corners)


# VALUES
@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Every line of a values.csv that signoff sim wrote."""
    path = pathlib.Path(path)
    try:
        stream = path.open(newline="")
    except OSError as error:
        raise SweepError(f"{path}: can't read the values ({error.strerror})") from None
    with stream:
        lines = list(csv.reader(stream))
    if not lines:
        raise SweepError(f"{path}: empty, not even a header")
    header = [word.strip().lower() for word in lines[0]]
    if missing := [column for column in VALUE_COLUMNS if column not in header]:
        raise SweepError(f"{path}: no column {', '.join(missing)} in the header {','.join(lines[0])!r}")
    index = {column: header.index(column) for column in VALUE_COLUMNS}
    found = []
    for number, words in enumerate(lines[1:], 2):
        if not any(word.strip() for word in words):
            continue
        if len(words) != len(header):
            raise SweepError(f"{path}: line {number} has {len(words)} fields, not {len(header)}")
        fields = {column: words[index[column]].strip() for column in VALUE_COLUMNS}
        try:
            value = float(fields["value"])
        except ValueError:
            raise SweepError(f"{path}: line {number}: {fields['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: line {number}: the value of {fields['row']} is {value}")
        if not fields["row"] or not fields["where"] or not fields["netlist"]:
            raise SweepError(f"{path}: line {number} lacks a row, a place or a netlist")
        found.append(Value(fields["row"], fields["where"], value, fields["unit"], fields["netlist"]))
    return found


def conditions(where):
    """{name: value} of the NAME=VALUE words in a values.csv place."""
    found = {}
    for word in where.split()[1:]:
        if "=" in word:
            name, text = word.split("=", 1)
            try:
                found[name] = float(text)
            except ValueError:
                raise SweepError(f"{where!r}: {name} = {text!r} is not a number") from None
    return found


def printed(text, bench, where):
    """{name: value} that signoff sim printed for one plain run."""
    prefix = f"{bench} {where}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SweepError(f"signoff sim printed {len(lines)} lines for {bench} at {where}, not one")
    found = {}
    for word in lines[0].split(", "):
        name, _, number = word.partition("=")
        try:
            found[name] = float(number)
        except ValueError:
            raise SweepError(f"{bench} at {where}: {word!r} is not NAME=number") from None
    return found


def read_statuses(text):
    """{row: (status, text)} from the 'row NAME, STATUS: ...' lines of signoff sim."""
    return {found[1]: (found[2], found[3]) for found in map(STATUS_LINE.match, text.splitlines()) if found}


# STATISTICS
def worst(values, row):
    """The value with the least margin to the row's limit."""
    if not values:
        raise SweepError(f"row {row.name} has no values")
    return min(values, key=lambda value: row.margin(value.value))


def spread(numbers):
    """Mean and sample standard deviation."""
    numbers = list(numbers)
    if len(numbers) < 2:
        raise SweepError(f"a spread needs two values or more, not {len(numbers)}")
    return statistics.fmean(numbers), statistics.stdev(numbers)


def lo_emf(dbm, nominal_emf):
    return nominal_emf * 10 ** ((dbm - NOMINAL_LO_DBM) / 20)


def deck_parameter(path, name):
    text = pathlib.Path(path).read_text()
    found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SweepError(f"{path}: no .param {name} = number")
    return float(found[1])


# JUDGEMENT
@dataclasses.dataclass
class Verdict:
    figure: str
    where: str
    value: float     # nan where nothing was measured
    rows: list       # (Row, met) pairs
    netlist: str = ""
    fault: str = ""

    @property
    def status(self):
        if self.fault:
            return "NOT MEASURED"
        binding = [met for row, met in self.rows if not row.stretch]
        stretch = [met for row, met in self.rows if row.stretch]
        if not all(binding):
            return "MISSED"
        return "met" if all(stretch) else "met, stretch MISSED"


def judge(values, statuses, config, judged_by=None):
    """One verdict for each figure at each place, with every row that holds it."""
    judged_by = judged_by or {}
    verdicts = {}
    for value in values:
        row = config.rows.get(value.row)
        if row is None:
            raise SweepError(f"values.csv holds row {value.row}, which no configuration gives")
        judge_row = config.rows[judged_by[row.name]] if row.name in judged_by else row
        if not judge_row.bounded:
            raise SweepError(f"row {row.name} has no limit, and no other row is named to judge it")
        key = (row.figure, value.where)
        verdict = verdicts.setdefault(key, Verdict(row.figure, value.where, value.value, [], value.netlist))
        if verdict.value != value.value:
            raise SweepError(f"{row.figure} at {value.where} is {verdict.value:g} in one row and {value.value:g} in {row.name}")
        if judge_row not in [one for one, _ in verdict.rows]:
            verdict.rows.append((judge_row, judge_row.margin(value.value) >= 0))

    # Cross-check with signoff's own verdict on each row
    for name, (status, text) in statuses.items():
        mine = [value for value in values if value.row == name]
        if status == "not measured":
            if mine:
                raise SweepError(f"signoff measured nothing for row {name}, yet values.csv holds it")
            row = config.rows.get(name)
            figure = row.figure if row else name
            verdicts[(figure, f"row {name}")] = Verdict(figure, f"row {name}", math.nan, [(row, False)] if row else [], fault=text)
            continue
        if not mine:
            raise SweepError(f"signoff judged row {name} {status}, yet values.csv holds no value of it")
        row = config.rows[name]
        if row.bounded and (status == "met") != all(row.margin(value.value) >= 0 for value in mine):
            raise SweepError(f"signoff judged row {name} {status}, which its values and limit do not give")
    if unjudged := sorted({value.row for value in values} - set(statuses)):
        raise SweepError(f"signoff printed no verdict for rows {', '.join(unjudged)}")
    return list(verdicts.values())


# RUNS
@dataclasses.dataclass
class Run:
    command: list
    out: pathlib.Path
    started: datetime.datetime
    wall: float
    cpu: float
    returncode: int
    output: str

    @property
    def simulations(self):
        return sum(1 for _ in (self.out / "spec").glob("*/*/run.sp"))

    def values(self):
        return read_values(self.out / "spec" / "values.csv")

    def statuses(self):
        return read_statuses(self.output)

    def views(self):
        """signoff sim's own words on what it simulated; values.csv says schematic if any cell is."""
        found = re.search(r"\b(Schematic of [^;\n]+);", self.output)
        return f"{found[1].lower()}, every other cell from its layout" if found else None


def simulate(command, out):
    """Run one signoff sim into its own folder, with its CPU and wall time."""
    out = pathlib.Path(out)
    command = [str(word) for word in command] + ["--out", str(out)]
    print("$", shlex.join(command), flush=True)

    # signoff empties the folder only once it has read the configuration
    (out / "spec" / "values.csv").unlink(missing_ok=True)
    started = datetime.datetime.now().astimezone()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    wall = time.monotonic() - clock
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = done.stdout + done.stderr
    print(output, end="", flush=True)

    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(f"$ {shlex.join(command)}\n{output}")
    run = Run(command, out, started, wall, cpu, done.returncode, output)
    if not (out / "spec" / "values.csv").exists():
        raise SweepError(f"{shlex.join(command)} wrote no values (exit {done.returncode}); see {out / 'sim.log'}")
    return run


def receiver_command(args, config, name, *more):
    """signoff sim of rx at one corner, held at that corner's own temperature."""
    corner = config.corners.get(name)
    if corner is None:
        raise SweepError(f"there is no corner {name}; there are {', '.join(config.corners)}")
    return [args.signoff, "sim", args.config, "rx", "--corner", name, "--at", f"temp={corner['temp']:g}",
            "--at", f"frf={args.frf}", *more, "-j", args.jobs]


def temperature_groups(names, corners):
    """Corner names grouped by temperature, in the order given."""
    groups = {}
    for name in names:
        if name not in corners:
            raise SweepError(f"there is no corner {name}; there are {', '.join(corners)}")
        groups.setdefault(corners[name]["temp"], []).append(name)
    return groups


# CHF_TUNE CODES
def read_codes(values, corners):
    """{corner: CHF_TUNE code} from the chf_code runs' values."""
    found = {}
    for value in values:
        if value.row != CODE_ROW:
            continue
        corner = value.where.split()[0]
        if corner in found:
            raise SweepError(f"two CHF_TUNE codes at {corner}")
        if value.value != int(value.value) or not 0 <= value.value <= 15:
            raise SweepError(f"{value.value:g} at {corner} is not a CHF_TUNE code")
        found[corner] = int(value.value)
    if missing := [corner for corner in corners if corner not in found]:
        raise SweepError(f"no CHF_TUNE code at {', '.join(missing)}")
    return found


def model_codes(args, corners):
    """One chf_code run at every corner: (the run, {corner: code})."""
    command = [args.signoff, "sim", args.config, "chf_code", "--corner", ",".join(corners), "--samples", "0", "-j", args.jobs]
    run = simulate(command, pathlib.Path(args.out) / "codes")
    return run, read_codes(run.values(), corners)


# DOCUMENTS
def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        text += [f"   {'*' if number == 0 else ' '} - {cell}" for number, cell in enumerate(cells)]
    return "\n".join(text) + "\n"


def title(text, mark="="):
    return f"{text}\n{mark * len(text)}\n"


def number(value, digits=4):
    return "" if math.isnan(value) else f"{value:.{digits}g}"


def place(where, corners):
    """A run's place without conditions that only restate its corner."""
    words = where.split()
    corner = corners.get(words[0], {})
    kept = [words[0]]
    for word in words[1:]:
        name, _, text = word.partition("=")
        try:
            value = float(text)
        except ValueError:
            kept.append(word)
            continue
        if name in ("temp", "vdd") and corner.get(name) == value:
            continue
        kept.append(f"{name}={value / 1e9:g} GHz" if name in ("frf", "flo") else f"{name}={value:g}")
    return " ".join(kept)


def verdict_lines(verdicts, corners):
    lines = []
    for verdict in verdicts:
        rows = ", ".join(f"{row.name} ({row.limit}{', stretch' * row.stretch})" for row, _ in verdict.rows if row)
        where = verdict.fault if verdict.fault else place(verdict.where, corners)
        lines.append([f"``{verdict.figure}``", where, number(verdict.value), rows or "none", verdict.status])
    return lines


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 600 else f"{seconds / 60:.1f} min"


def runs_section(runs, target, module="weyquad.sweeps"):
    lines = []
    for run in runs:
        netlists = [run.views()] if run.views() else sorted({value.netlist for value in run.values()}) or ["none recorded"]
        each = duration(run.cpu / run.simulations) if run.simulations else ""
        lines.append([f"``{shlex.join(run.command)}``", ", ".join(netlists), run.started.strftime("%Y-%m-%d %H:%M %Z"),
                      duration(run.cpu), duration(run.wall), str(run.simulations), each, str(run.returncode)])
    return (title("Runs", "-") + "\n"
            + f"``make {target}`` ran ``{generator_command(module)}``, which made these runs of signoff sim. "
            + "CPU time is that of signoff and every simulation it ran, and a non-zero exit means that a figure was missed or not measured.\n\n"
            + table(["Command", "Netlist", "Started", "CPU time", "Wall time", "Simulations", "CPU per simulation", "Exit"], lines))


def listing(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def names(benches):
    return listing(f"``{name}``" for name in benches) or "not run"


def generator_command(module="weyquad.sweeps"):
    return shlex.join(["python3", "-m", module, *sys.argv[1:]])


def tally(verdicts):
    counts = {}
    for verdict in verdicts:
        counts[verdict.status] = counts.get(verdict.status, 0) + 1
    return ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))


# OPENINGS
def crossings_opening():
    return ("The locked corners pair slow transistors with high R and C and fast transistors with low R and C, "
            "each at one end of the supply and temperature ranges. "
            "``make crossings`` runs each block's shortest testbench, and the receiver at the RF frequencies below, "
            "where the ranges cross in other ways. "
            "Every figure is judged against the limit of each specification row that holds it, "
            "although the locked rows bind only at the locked corners.\n\n")


def lo_sweep_opening(nominal, dbm, frf, corners):
    return (f"The LO is nominally {NOMINAL_LO_DBM:g} dBm available in total from the two 50 ohm legs "
            f"(``lo_emf`` = {nominal:g} V in the receiver testbench). "
            f"``make lo-sweep`` sweeps it from {min(dbm):g} to {max(dbm):g} dBm and runs the receiver at "
            f"{float(frf) / 1e9:g} GHz at {listing(corners)}, to see how much drive margin the LO buffers leave. "
            f"The EMF of each leg is {nominal:g} V x 10^((P - {NOMINAL_LO_DBM:g}) / 20) for P dBm.\n\n")


def mismatch_opening(frf, samples, seed, corners, locked):
    return (f"``make mismatch`` runs the receiver at {float(frf) / 1e9:g} GHz on {samples} mismatch samples with "
            f"fixed seeds (``--seed {seed}``) at {listing(corners)}. "
            "Each sample must hold its row, as in the sign-off, so the worst sample is judged. "
            f"The locked row {locked.name} ({locked.limit}) applies at tt only, and at other corners "
            "its limit is used for comparison. Gain has no mismatch row, so it is judged by conversion_gain. "
            "Sigma is the sample standard deviation, and the nominal value is from the same corner without mismatch.\n\n")


# CROSSINGS
def crossings(args):
    config = load_config(args.config)
    groups = temperature_groups(args.corners, config.corners)
    runs, verdicts, faults = [], [], []

    # Blocks first, every crossing at once
    if args.blocks:
        command = [args.signoff, "sim", args.config, *args.blocks, "--corner", ",".join(args.corners), "--samples", "0", "-j", args.jobs]
        runs.append(simulate(command, pathlib.Path(args.out) / "blocks"))
        verdicts += judge(runs[-1].values(), runs[-1].statuses(), config)

    # The fast-cold project rows carry temp = -40 in their conditions. Setting each group's own
    # temperature with --at keeps them on the group's runs, instead of adding runs at -40 C.
    for temperature, group in groups.items() if args.receiver else ():
        command = [args.signoff, "sim", args.config, *args.receiver, "--corner", ",".join(group),
                   "--at", f"temp={temperature:g}", "--at", f"frf={args.frf}", "--samples", "0", "-j", args.jobs]
        runs.append(simulate(command, pathlib.Path(args.out) / f"receiver_{temperature:g}C".replace("-", "m")))
        verdicts += judge(runs[-1].values(), runs[-1].statuses(), config)

    filter_verdicts = []
    if args.filter:
        command = [args.signoff, "sim", args.filter_config, *args.filter, "--corner", ",".join(args.corners),
                   "--samples", "0", "-j", args.jobs]
        try:
            runs.append(simulate(command, pathlib.Path(args.out) / "filter"))
            filter_verdicts = judge(runs[-1].values(), runs[-1].statuses(), load_config(args.filter_config))
        except SweepError as error:
            faults.append(str(error))

    corner_lines = [[name, entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}",
                     entry.get("res", "typ") if entry.get("res", "typ") == entry.get("cap", "typ") else f"{entry.get('res', 'typ')}, {entry.get('cap', 'typ')}"]
                    for name in args.corners for entry in [config.corners[name]]]
    header = ["Figure", "Corner and conditions", "Value", "Rows and limits", "Result"]
    text = (title("Crossings of the specified ranges") + "\n"
            + ".. Generated by python3 -m weyquad.sweeps (make crossings). A new run overwrites this file.\n\n"
            + crossings_opening()
            + f"- Blocks: {names(args.blocks)}\n"
            + f"- Receiver: {names(args.receiver)}" + f" at {args.frf.replace(',', ', ')} Hz" * bool(args.receiver) + "\n"
            + f"- Polyphase filter: {names(args.filter)}" + f" ({args.filter_config})" * bool(args.filter) + "\n\n"
            + title("Corners", "-") + "\n"
            + table(["Corner", "Process", "VDD (V)", "Temperature (C)", "R and C"], corner_lines) + "\n"
            + title("Results", "-") + "\n"
            + f"Blocks and receiver: {tally(verdicts)}.\n\n"
            + table(header, verdict_lines(verdicts, config.corners)) + "\n")
    if args.filter:
        text += title("Polyphase filter", "-") + "\n"
        if filter_verdicts:
            text += f"Filter: {tally(filter_verdicts)}.\n\n" + table(header, verdict_lines(filter_verdicts, config.corners)) + "\n"
        for fault in faults:
            text += f"The filter could not be run: {fault}\n\n"
    text += runs_section(runs, "crossings")
    return finish(args.doc, text, verdicts + filter_verdicts, faults)


# LO SWEEP
def lo_sweep(args):
    config = load_config(args.config)
    nominal = deck_parameter(RX_DECK, "lo_emf")
    levels = {f"{lo_emf(dbm, nominal):.6g}": dbm for dbm in args.dbm}
    runs, verdicts = [], []
    for name in args.corners:
        command = receiver_command(args, config, name, "--at", f"lo_emf={','.join(levels)}", "--samples", "0")
        runs.append(simulate(command, pathlib.Path(args.out) / name))
        verdicts += judge(runs[-1].values(), runs[-1].statuses(), config)

    # One line for each corner and LO level
    lines, shown = [], {"rx.gain_db": "conversion_gain", "rx.irr_db": "image_rejection"}
    for name, run in zip(args.corners, runs):
        for text, dbm in levels.items():
            cells = [name, f"{dbm:g}", text]
            for figure, row_name in shown.items():
                row = config.rows[row_name]
                found = [verdict for verdict in verdicts if verdict.figure == figure and verdict.where.split()[0] == name
                         and conditions(verdict.where).get("lo_emf") == float(text) and row in [one for one, _ in verdict.rows]]
                unmeasured = [verdict for verdict in verdicts if verdict.fault and row in [one for one, _ in verdict.rows]]
                if len(found) == 1:
                    cells += [number(found[0].value), found[0].status]
                elif not found and unmeasured:
                    cells += ["", "NOT MEASURED"]
                else:
                    raise SweepError(f"{len(found)} values of {figure} at {name}, lo_emf {text}, not one")
            where = next((verdict.where for verdict in verdicts if verdict.where.split()[0] == name
                          and conditions(verdict.where).get("lo_emf") == float(text)), None)
            extra = printed(run.output, "rx", where) if where else {}
            cells += [number(extra[key]) if key in extra else "" for key in ("gate_amp_min_v", "power_mw")]
            lines.append(cells)
    limits = {figure: config.rows[row].limit for figure, row in shown.items()}
    gate = config.rows["lo_gate_amplitude"]
    text = (title("LO drive sweep") + "\n"
            + ".. Generated by python3 -m weyquad.sweeps (make lo-sweep). A new run overwrites this file.\n\n"
            + lo_sweep_opening(nominal, args.dbm, args.frf, args.corners)
            + title("Results", "-") + "\n"
            + f"Gain is judged {limits['rx.gain_db']} and image rejection {limits['rx.irr_db']}. "
            + f"Over every row that holds these runs: {tally(verdicts)}.\n\n"
            + f"The smallest switch-gate LO amplitude and the supply power are as the receiver testbench prints them, "
            + f"and no row judges them there. The LO buffers' own row, {gate.name}, asks for {gate.limit} on ``{gate.figure}``.\n\n"
            + table(["Corner", "LO (dBm)", "lo_emf (V)", "Gain (dB)", "Gain result", "IRR (dB)", "IRR result",
                     "Gate amplitude (V)", "Power (mW)"], lines) + "\n"
            + title("Every row", "-") + "\n"
            + "The project rows of the fast and cold crossing carry a temperature of their own, so every run here "
            + "is set to its corner's temperature, and those rows then hold the same runs.\n\n"
            + table(["Figure", "Corner and conditions", "Value", "Rows and limits", "Result"], verdict_lines(verdicts, config.corners)) + "\n"
            + runs_section(runs, "lo-sweep"))
    return finish(args.doc, text, verdicts, [])


# MISMATCH
def mismatch(args):
    config = load_config(args.config)
    judged_by = {args.gain_row: "conversion_gain"}
    figures = {"rx.irr_db": "Image rejection", "rx.gain_db": "Gain"}
    runs, verdicts, summary, faults = [], [], [], []
    for name in args.corners:
        command = receiver_command(args, config, name, "--samples", args.samples, "--seed", args.seed)
        runs.append(simulate(command, pathlib.Path(args.out) / name))
        found = judge(runs[-1].values(), runs[-1].statuses(), config, judged_by)
        verdicts += found

        # Statistics over the samples, judged by the row that bounds each figure
        for figure, label in figures.items():
            samples = [verdict for verdict in found if verdict.figure == figure and not verdict.fault and " sample " in verdict.where]
            if len(samples) != args.samples:
                faults.append(f"{name}: {len(samples)} of {args.samples} samples gave {figure}")
                summary.append([name, label, "", "", "", "", "", "", f"NOT MEASURED ({len(samples)} of {args.samples} samples)"])
                continue
            rows = {row for verdict in samples for row, _ in verdict.rows}
            binding = sorted((row for row in rows if not row.stretch), key=lambda row: row.name)
            if not binding:
                raise SweepError(f"no binding row judges {figure}")
            worst_sample = worst(samples, binding[0])
            mean, sigma = spread(verdict.value for verdict in samples)
            plain = [verdict.value for verdict in found if verdict.figure == figure and not verdict.fault and " sample " not in verdict.where]
            summary.append([name, label, number(plain[0]) if len(plain) == 1 else "", number(worst_sample.value),
                            f"sample {worst_sample.where.rsplit(' ', 1)[1]}", number(mean), f"{sigma:.3g}",
                            binding[0].limit, worst_sample.status])
            print(f"{name} {label}: worst {worst_sample.value:.4g} ({worst_sample.where}), mean {mean:.4g}, "
                  f"sigma {sigma:.3g} over {len(samples)} samples; {binding[0].name} {binding[0].limit}: {worst_sample.status}")

    locked = config.rows["image_rejection_mismatch"]
    text = (title("Image rejection and gain under mismatch") + "\n"
            + ".. Generated by python3 -m weyquad.sweeps (make mismatch). A new run overwrites this file.\n\n"
            + mismatch_opening(args.frf, args.samples, args.seed, args.corners, locked)
            + title("Summary", "-") + "\n"
            + table(["Corner", "Figure", "Nominal (dB)", "Worst (dB)", "Worst at", "Mean (dB)", "Sigma (dB)", "Limit", "Result"], summary) + "\n"
            + title("Every sample", "-") + "\n"
            + f"Over every row that holds these runs: {tally(verdicts)}.\n\n"
            + table(["Figure", "Corner and conditions", "Value", "Rows and limits", "Result"], verdict_lines(verdicts, config.corners)) + "\n"
            + runs_section(runs, "mismatch"))
    return finish(args.doc, text, verdicts, faults)


# WAKE-UP WITH THE LO RUNNING
def wake_lo(args):
    config = load_config(args.config)
    judged_by = {args.bias_row: "wake_bias"}
    emf = deck_parameter(RX_DECK, "lo_emf")
    flo = deck_parameter(WAKE_DECK, "flo")
    t_check = 1.5e-6
    command = [args.signoff, "sim", args.config, "wake", "--corner", args.corner, "--samples", str(args.samples),
               "--seed", str(args.seed), "--at", f"lo_emf={emf:g}", "--at", f"t_en={args.asleep:g}", "--at", f"t_end={args.asleep + args.record:g}",
               "--at", f"final_window={args.final:g}", "-j", args.jobs]
    run = simulate(command, pathlib.Path(args.out) / args.corner)
    verdicts = judge(run.values(), run.statuses(), config, judged_by)

    # One line for the nominal run and one for each sample
    figures = {"wake.if_error_mv": "IF DC error (mV)", "wake.bias_error_pct": "Bias error (%)"}
    places = sorted({verdict.where for verdict in verdicts if not verdict.fault},
                    key=lambda where: (" sample " in where, int(where.rsplit(" ", 1)[1]) if " sample " in where else 0))
    lines, faults = [], []
    for where in places:
        cells = ["nominal" if " sample " not in where else f"sample {where.rsplit(' ', 1)[1]}"]
        for figure in figures:
            found = [verdict for verdict in verdicts if verdict.figure == figure and verdict.where == where]
            if len(found) != 1:
                raise SweepError(f"{len(found)} values of {figure} at {where}, not one")
            cells += [number(found[0].value), found[0].status]
        lines.append(cells)
    samples = sum(1 for where in places if " sample " in where)
    if samples != args.samples or len(places) != args.samples + 1:
        faults.append(f"{len(places)} runs gave figures, not the nominal run and {args.samples} samples")
    unmeasured = [verdict for verdict in verdicts if verdict.fault]
    if_rows = [verdict for verdict in verdicts if verdict.figure == "wake.if_error_mv" and not verdict.fault]
    held = bool(if_rows) and not unmeasured and not faults and all(verdict.status.startswith("met") for verdict in if_rows)
    worst_if = max(if_rows, key=lambda verdict: verdict.value) if if_rows else None

    if_row = config.rows["wake_if"]
    text = (title("Wake-up with the LO running") + "\n"
            + ".. Generated by python3 -m weyquad.sweeps (make wake-lo). A new run overwrites this file.\n\n"
            + "The wake testbench holds the LO static, as the specification states the wake-up rows. "
            + "An SoC's LO will more often start with EN, and the mixer's DC moves when it starts, "
            + "because its gm current rises with the LO. Under mismatch that step reaches the IF outputs "
            + "through the mixer's offset and the coupling capacitors.\n\n"
            + f"``make wake-lo`` runs the wake testbench at {args.corner} and on {args.samples} mismatch samples "
            + f"(``--seed {args.seed}``) with both LO legs started at EN's rise, {emf:g} V peak EMF each through 50 ohm, "
            + f"in antiphase at {flo / 1e9:g} GHz (8 dBm available in total). "
            + f"Each run starts asleep, EN rises after {args.asleep * 1e6:g} us, and the run records {args.record * 1e6:g} us after EN. "
            + "Steps of 25 ps keep the LO resolved, so the time asleep is cut from the wake testbench's 2 us. "
            + f"The IF outputs' DC at {t_check * 1e6:g} us after EN, "
            + "averaged over the clock period that ends there, is compared with their mean over the last "
            + f"{args.final * 1e6:g} us of the record, each side and each pair, and the worst is judged against "
            + f"{if_row.name} ({if_row.limit}). The bias error is taken the same way. The comparison of the end with the "
            + "enabled operating point is left out, because that operating point holds the LO static.\n\n"
            + title("Results", "-") + "\n"
            + f"Over every row that holds these runs: {tally(verdicts)}.\n\n"
            + table(["Run", *[label for figure in figures for label in (figures[figure], "Result")]], lines) + "\n")
    for verdict in unmeasured:
        text += f"Not measured: ``{verdict.figure}``, {verdict.fault}\n\n"
    for fault in faults:
        text += f"{fault}.\n\n"
    text += title("Rule for the LO", "-") + "\n"
    if held:
        text += (f"With the LO at its final level from EN's rise, the IF outputs are within {if_row.max:g} {if_row.unit} of their final DC "
                 f"{t_check * 1e6:g} us after EN on the nominal run and on every sample (worst {worst_if.value:.3g} mV, "
                 f"{place(worst_if.where, config.corners)}). The mixer's DC step then lands while SETTLE holds the coupling "
                 "capacitors, from its rise 8 clock cycles after EN to its fall 12 cycles after EN. "
                 "The rule that this supports: the LO must run at its final level by EN's rise. "
                 "A later start, up to SETTLE's rise, was not run.\n\n")
    else:
        text += ("These runs do not show that an LO started at EN's rise leaves the IF outputs within "
                 f"{if_row.max:g} {if_row.unit} of their final DC {t_check * 1e6:g} us after EN, so they support no rule on the LO's start.\n\n")
    text += runs_section([run], "wake-lo")
    return finish(args.doc, text, verdicts, faults)


def finish(doc, text, verdicts, faults):
    pathlib.Path(doc).write_text(text)
    unmeasured = [verdict for verdict in verdicts if verdict.fault]
    missed = [verdict for verdict in verdicts if verdict.status != "met" and not verdict.fault]
    print(f"{doc}: {tally(verdicts)}")
    for verdict in missed:
        print(f"  {verdict.status}: {verdict.figure} = {verdict.value:.4g} at {verdict.where}")
    for verdict in unmeasured:
        print(f"  NOT MEASURED: {verdict.figure}: {verdict.fault}", file=sys.stderr)
    for fault in faults:
        print(f"  {fault}", file=sys.stderr)

    # Missed figures are results, but a figure that no run gave means the sweep did not run
    return 1 if unmeasured or faults else 0


def sweep_parser(module):
    """Arguments that every sweep command takes."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="jobs", default="3")
    parser.add_argument("--out", required=True, help="folder for the runs; each signoff sim gets one below it")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--config", default="sweeps/weyquad.toml")
    return parser


def parse(argv=None):
    parser = sweep_parser("weyquad.sweeps")
    targets = parser.add_subparsers(dest="target", required=True)

    crossing = targets.add_parser("crossings")
    crossing.add_argument("--corners", nargs="+", required=True)
    crossing.add_argument("--blocks", nargs="*", default=[])
    crossing.add_argument("--receiver", nargs="*", default=[], help="benches run at each RF frequency")
    crossing.add_argument("--frf", default="2.40e9,2.48e9")
    crossing.add_argument("--filter", nargs="*", default=[], help="benches of the filter's own configuration")
    crossing.add_argument("--filter-config", default="sweeps/ppf.toml")

    sweep = targets.add_parser("lo-sweep")
    sweep.add_argument("--corners", nargs="+", required=True)
    sweep.add_argument("--dbm", nargs="+", type=float, required=True)
    sweep.add_argument("--frf", default="2.44e9")

    samples = targets.add_parser("mismatch")
    samples.add_argument("--corners", nargs="+", required=True)
    samples.add_argument("--samples", type=int, required=True)
    samples.add_argument("--seed", type=int, default=0)
    samples.add_argument("--frf", default="2.44e9")
    samples.add_argument("--gain-row", default="conversion_gain_samples")

    waking = targets.add_parser("wake-lo")
    waking.add_argument("--corner", default="tt")
    waking.add_argument("--samples", type=int, default=8)
    waking.add_argument("--seed", type=int, default=0)
    waking.add_argument("--asleep", type=float, default=0.5e-6, help="seconds asleep before EN rises")
    waking.add_argument("--record", type=float, default=4e-6, help="seconds recorded after EN")
    waking.add_argument("--final", type=float, default=0.5e-6, help="seconds at the end of the record that give the final DC")
    waking.add_argument("--bias-row", default="wake_bias_samples")

    args = parser.parse_args(argv)
    if hasattr(args, "corners"):
        args.corners = list(dict.fromkeys(args.corners))
    if args.target == "mismatch" and args.samples < 2:
        parser.error("--samples takes 2 or more")
    return args


def main(argv=None):
    args = parse(argv)
    try:
        return {"crossings": crossings, "lo-sweep": lo_sweep, "mismatch": mismatch, "wake-lo": wake_lo}[args.target](args)
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
