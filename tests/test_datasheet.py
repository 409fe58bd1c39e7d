import pathlib

import pytest

from weyquad import datasheet, sweeps

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent
CONFIG = "tests/cases/datasheet.toml"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, ROOT)


@pytest.fixture
def summaries(config):
    found = datasheet.read(config, CASES / "datasheet_values" / "sheet" / "spec" / "values.csv")
    return {summary.row.name: summary for summary in found}


def value(row, where, number, unit="dB"):
    return sweeps.Value(row, where, number, unit, "schematic")


# CONFIGURATION
def test_rows_and_limits_come_from_the_configuration(config):
    rows = {row.name: row for row in config.rows}
    assert config.name == "sheet"
    assert config.corners == ["tt", "slow_cold", "fast_hot"]
    assert [row.name for row in config.rows][:2] == ["conversion_gain", "image_rejection_mismatch"]
    assert rows["conversion_gain"].limit == "at least 30"
    assert rows["s11"].limit == "at most -8"
    assert rows["lo2_leakage"].limit == "at most -70, stretch"
    assert rows["gain_fast_cold"].about == "Conversion gain, fast and cold"


def test_missing_configuration_fails():
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.load_config("tests/cases/no_such.toml", ROOT)


def test_views_follow_the_bench(config):
    views = {row.name: datasheet.view(row, config) for row in config.rows}
    assert views["conversion_gain"] == "filter extracted, other blocks schematic"
    assert views["s11"] == "schematic"
    assert views["model_agreement"] == "model"
    assert views["sequencer_slack"] == "OpenROAD flow"


def test_receiver_is_schematic_until_the_filter_is_drawn(config):
    config.drawn = []
    assert datasheet.view(config.rows[0], config) == "schematic"


def test_analog_configuration_is_extracted(config):
    config.kind = "analog"
    assert datasheet.view(config.rows[2], config) == "extracted"


@pytest.mark.parametrize("figure, expected", [
    ("chf.passband_db", "schematic"),
    ("chf.chain_gain_db", "filter extracted, other blocks schematic"),
    ("chf.model_error_db", "model"),
])
def test_channel_filter_bench_views(config, figure, expected):
    assert datasheet.view(datasheet.Row("filter", figure, max=1), config) == expected


def test_unknown_bench_fails(config):
    row = datasheet.Row("trim", "trim.code", max=15)
    with pytest.raises(datasheet.DatasheetError, match="bench trim"):
        datasheet.view(row, config)


# KNOWN ANSWERS
def test_min_typical_max_of_the_case(summaries):
    gain = summaries["conversion_gain"]
    assert (gain.least, gain.greatest) == (35.59, 41.99)
    assert gain.typical == "39.6 to 39.8 (2.40 to 2.48 GHz)"
    assert summaries["s11"].typical == "-24.4"
    assert (summaries["s11"].least, summaries["s11"].greatest) == (-24.39, -16.24)
    assert summaries["image_rejection_mismatch"].typical == "34.0 to 45.4 (3 mismatch samples)"
    assert summaries["active_power"].typical == "14.7"


def test_row_away_from_tt_has_no_typical(summaries):
    assert summaries["gain_fast_cold"].typical == "none at tt"
    assert summaries["gain_fast_cold"].least == pytest.approx(40.9353)


def test_row_without_values_is_not_measured(config, summaries):
    assert not summaries["model_agreement"].measured
    line = datasheet.lines(config, [summaries["model_agreement"]])[0]
    assert line[2:5] == ["", "not measured", ""]


def test_filter_frequencies_name_the_lo(config):
    places = ["tt flo=1196000000.0", "tt flo=1236000000.0"]
    assert datasheet.varied(places) == "LO 1.196 to 1.236 GHz"


@pytest.mark.parametrize("numbers", [[41.99, 35.59, 39.78], [35.59, 39.78, 41.99], [39.78, 41.99, 35.59]])
def test_min_and_max_in_any_order(config, numbers):
    values = [value("conversion_gain", corner, number) for corner, number in zip(["tt", "slow_cold", "fast_hot"], numbers)]
    summary = datasheet.summarise(config, values, "case")[0]
    assert (summary.least, summary.greatest) == (35.59, 41.99)
    assert summary.typical == datasheet.figure(numbers[0])


@pytest.mark.parametrize("numbers", [[-24.39, -16.24], [-16.24, -24.39]])
def test_negative_figures_in_both_orders(config, numbers):
    values = [value("s11", corner, number) for corner, number in zip(["tt", "fast_hot"], numbers)]
    summary = datasheet.summarise(config, values, "case")[2]
    assert (summary.least, summary.greatest) == (-24.39, -16.24)


def test_figures_keep_three_digits():
    assert [datasheet.figure(number) for number in (39.776, -139.471, 1.7941, 0.16106, 0.041445)] == \
        ["39.8", "-139.5", "1.79", "0.161", "0.0414"]


def test_active_power_says_what_it_holds(config, summaries):
    abouts = [line[0] for line in datasheet.lines(config, list(summaries.values()))]
    assert [about for about in abouts if "LO drive" in about] == ["Active power; DC power from VDD, LO drive not included"]


def test_generated_file_says_so_and_holds_every_row(config):
    text = datasheet.generate([CONFIG], CASES / "datasheet_values", ROOT)
    assert text.startswith(".. Generated by python3 -m weyquad.datasheet (make datasheet)")
    assert text.count("``signoff run tests/cases/datasheet.toml``, bench ``") == len(config.rows)
    assert "6 of 8 rows measured" in text


# BAD INPUTS
def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read the values"):
        datasheet.generate([CONFIG], tmp_path, ROOT)


@pytest.mark.parametrize("name, message", [
    ("datasheet_garbled.csv", "line 5 has 4 fields, not 5"),
    ("datasheet_not_a_number.csv", "'-17.5x' is not a number"),
    ("datasheet_unknown_row.csv", "row lna_gain is not a row of tests/cases/datasheet.toml"),
    ("datasheet_wrong_unit.csv", "active_power is in W, tests/cases/datasheet.toml gives mW"),
    ("datasheet_unknown_corner.csv", "has no corner typical"),
])
def test_bad_values_fail_clearly(config, name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read(config, CASES / name)
