import argparse
import dataclasses
import math
import pathlib
import sys
import tomllib

from . import sweeps

TYPICAL = "tt"
RECEIVER_BENCHES = ("rx", "rxlg", "chain", "leak", "sleep", "wake", "gainstep", "lolevel")
SCHEMATIC_BENCHES = ("lna", "mixer", "ifamp", "loops", "chf", "chfswing")
# The channel filter bench also runs the whole receiver to the CH outputs, and the model beside it.
RECEIVER_FIGURES = ("chf.chain_gain_db",)
MODEL_FIGURES = ("chf.model_error_db",)
LOGIC_BENCHES = {"seq_bench": "RTL simulation (Icarus)", "seq_reset": "RTL simulation (Icarus)", "seq_flow": "OpenROAD flow"}
CONDITION_NAMES = {"frf": ("", 1e9, "GHz"), "flo": ("LO ", 1e9, "GHz"), "temp": ("", 1, "C"), "vdd": ("", 1, "V")}
# What a locked row's name leaves out, added after it in the parameter column.
QUALIFIERS = {"active_power": "DC power from VDD, LO drive not included"}
COLUMNS = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Run", "View"]


class DatasheetError(Exception):
    """A configuration or a values.csv that can't give the datasheet's table."""


# CONFIGURATION
class Row(sweeps.Row):
    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}"
        elif self.min is not None:
            text = f"at least {self.min:g}"
        elif self.max is not None:
            text = f"at most {self.max:g}"
        else:
            text = "none"
        return f"{text}, stretch" if self.stretch else text


@dataclasses.dataclass
class Config:
    path: str
    name: str
    kind: str
    rows: list
    corners: list
    drawn: list      # cells simulated from their layout


def load_config(path, root="."):
    """Rows, corners and drawn cells of a configuration and every file it includes."""
    root = pathlib.Path(root)
    found = {"kind": None, "name": None, "rows": [], "corners": [], "drawn": []}

    def visit(name, seen, top):
        if name in seen:
            raise DatasheetError(f"{name} includes itself")
        try:
            data = tomllib.loads((root / name).read_text())
        except OSError as error:
            raise DatasheetError(f"{name}: can't read the configuration ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other, seen | {name}, False)
        if top and "name" in data:
            found["name"] = data["name"]
        found["kind"] = data.get("kind", found["kind"])
        found["corners"] += [entry["name"] for entry in data.get("corner", []) if entry["name"] not in found["corners"]]
        library = data.get("library", {})
        for cell in data.get("cell", []):
            if "layout" in cell or "layout" in library:
                found["drawn"].append(cell["name"])
        for entry in data.get("spec", []):
            if any(row.name == entry["name"] for row in found["rows"]):
                raise DatasheetError(f"{name}: row {entry['name']} is given twice")
            if "." not in entry.get("figure", ""):
                raise DatasheetError(f"{name}: row {entry['name']} has no figure BENCH.NAME")
            found["rows"].append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                     entry.get("unit", ""), entry.get("about", entry["name"]), entry.get("stretch", False)))

    visit(str(path), frozenset(), True)
    if found["kind"] is None:
        raise DatasheetError(f"{path}: no kind in the configuration or its includes")
    name = found["name"] or pathlib.Path(path).stem
    return Config(str(path), name, found["kind"], found["rows"], found["corners"], found["drawn"])


def view(row, config):
    """Which netlist a row's figure comes from."""
    if row.figure.startswith("model.") or row.figure in MODEL_FIGURES:
        return "model"
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench]
    if config.kind == "analog":
        return "extracted"
    if row.bench in RECEIVER_BENCHES or row.figure in RECEIVER_FIGURES:
        if "ppf" in config.drawn:
            return "filter extracted, other blocks schematic"
        return "schematic"
    if row.bench in SCHEMATIC_BENCHES:
        return "schematic"
    raise DatasheetError(f"{config.path}: row {row.name} is on bench {row.bench}, whose view the datasheet does not know")


# SUMMARY OF A ROW
@dataclasses.dataclass
class Summary:
    row: Row
    values: list

    @property
    def measured(self):
        return bool(self.values)

    @property
    def least(self):
        return min(value.value for value in self.values)

    @property
    def greatest(self):
        return max(value.value for value in self.values)

    @property
    def typical(self):
        """The tt value, or the range of the tt values and what varies among them."""
        if not self.values:
            return "not measured"
        found = [value for value in self.values if value.where.split()[0] == TYPICAL]
        if not found:
            return "none at tt"
        numbers = [value.value for value in found]
        if len(found) == 1:
            return figure(numbers[0])
        return f"{figure(min(numbers))} to {figure(max(numbers))} ({varied([value.where for value in found])})"


def varied(places):
    """Words for what differs among the places of several tt values."""
    samples = [place for place in places if " sample " in f"{place} "]
    if samples:
        return f"{len(samples)} mismatch samples"
    found = [sweeps.conditions(place) for place in places]
    words = []
    for name in sorted({key for conditions in found for key in conditions}):
        numbers = sorted({conditions[name] for conditions in found if name in conditions})
        if len(numbers) < 2:
            continue
        prefix, scale, unit = CONDITION_NAMES.get(name, (f"{name} ", 1, ""))
        low, high = (condition(number / scale, scale) for number in (numbers[0], numbers[-1]))
        words.append(f"{prefix}{low} to {high} {unit}".strip())
    if not words:
        raise DatasheetError(f"{len(places)} values at tt with nothing to tell them apart: {', '.join(places)}")
    return ", ".join(words)


def condition(value, scale):
    """A frequency in GHz to 1 MHz, with at least two decimals; anything else as it is."""
    if scale != 1e9:
        return f"{value:g}"
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def figure(value):
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def summarise(config, values, source):
    """One summary for each row of the configuration, in its order."""
    names = {row.name: row for row in config.rows}
    by_row = {row.name: [] for row in config.rows}
    for value in values:
        row = names.get(value.row)
        if row is None:
            raise DatasheetError(f"{source}: row {value.row} is not a row of {config.path}")
        corner = value.where.split()[0]
        if corner not in config.corners:
            raise DatasheetError(f"{source}: row {value.row} at {value.where!r}, and {config.path} has no corner {corner}")
        if value.unit != row.unit:
            raise DatasheetError(f"{source}: row {value.row} is in {value.unit or 'no unit'}, {config.path} gives {row.unit or 'no unit'}")
        if not math.isfinite(value.value):
            raise DatasheetError(f"{source}: row {value.row} at {value.where} is {value.value}")
        by_row[row.name].append(value)
    return [Summary(row, by_row[row.name]) for row in config.rows]


def read(config, source):
    """Summaries of the rows of a configuration, from the values.csv that its run wrote."""
    try:
        values = sweeps.read_values(source)
    except sweeps.SweepError as error:
        raise DatasheetError(str(error)) from None
    return summarise(config, values, source)


# TABLE
def lines(config, summaries):
    found = []
    for summary in summaries:
        row = summary.row
        measured = summary.measured
        about = f"{row.about}; {QUALIFIERS[row.name]}" if row.name in QUALIFIERS else row.about
        found.append([about, row.limit,
                      figure(summary.least) if measured else "",
                      summary.typical,
                      figure(summary.greatest) if measured else "",
                      row.unit,
                      f"``signoff run {config.path}``, bench ``{row.bench}``",
                      view(row, config)])
    return found


def section(config, summaries):
    measured = sum(summary.measured for summary in summaries)
    text = (sweeps.title(f"Rows of {config.path}", "~") + "\n"
            + f"From ``signoff run {config.path}``: {measured} of {len(summaries)} rows measured. "
            + "Min and max are taken over every corner, condition and mismatch sample of the row.\n\n"
            + sweeps.table(COLUMNS, lines(config, summaries)))
    return text


def generate(configs, values_dir, root="."):
    """The text of the generated table, one section for each configuration."""
    parts = [".. Generated by python3 -m weyquad.datasheet (make datasheet) from the spec/values.csv "
             "of each configuration's signoff run. A new run overwrites this file.\n\n"]
    for path in configs:
        config = load_config(path, root)
        source = pathlib.Path(values_dir) / config.name / "spec" / "values.csv"
        parts.append(section(config, read(config, source)) + "\n")
    return "".join(parts).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weyquad.datasheet")
    parser.add_argument("configs", nargs="+", help="signoff configurations, in the datasheet's order")
    parser.add_argument("--values", required=True, help="folder holding NAME/spec/values.csv for each configuration")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = generate(args.configs, args.values)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    print(f"{args.out}: {sum(text.count(f'``signoff run {path}``, bench') for path in args.configs)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
