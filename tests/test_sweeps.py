import datetime
import math
import pathlib

import pytest

from weyquad import sweeps

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent


@pytest.fixture
def config():
    return sweeps.load_config("tests/cases/sweeps_rows.toml", ROOT)


def verdicts_of(config, values_name="sweeps_values.csv", log_name="sweeps_sim_output.txt"):
    values = sweeps.read_values(CASES / values_name)
    statuses = sweeps.read_statuses((CASES / log_name).read_text())
    return sweeps.judge(values, statuses, config)


# STATISTICS
def test_spread_known_answer():
    mean, sigma = sweeps.spread([36.0, 38.0, 40.0, 42.0])
    assert mean == pytest.approx(39.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))


def test_spread_needs_two_values():
    with pytest.raises(sweeps.SweepError, match="two values"):
        sweeps.spread([40.0])


@pytest.mark.parametrize("numbers", [[40.5, 36.4, 45.3], [45.3, 36.4, 40.5]])
def test_worst_of_a_lower_limit_is_the_smallest(config, numbers):
    values = [sweeps.Value("image_rejection", f"tt sample {number}", value, "dB", "schematic") for number, value in enumerate(numbers, 1)]
    assert sweeps.worst(values, config.rows["image_rejection"]).value == 36.4


@pytest.mark.parametrize("numbers", [[-24.4, -16.2], [-16.2, -24.4]])
def test_worst_of_an_upper_limit_is_the_largest(config, numbers):
    values = [sweeps.Value("s11", "tt", value, "dB", "schematic") for value in numbers]
    assert sweeps.worst(values, config.rows["s11"]).value == -16.2


@pytest.mark.parametrize("numbers", [[0.9, -1.1, 0.2], [0.2, -1.1, 0.9]])
def test_worst_of_a_window_is_nearest_either_bar(config, numbers):
    values = [sweeps.Value("iq_error", "tt", value, "deg", "schematic") for value in numbers]
    assert sweeps.worst(values, config.rows["iq_error"]).value == -1.1


@pytest.mark.parametrize("numbers", [[-0.3, 1.1, 0.2], [1.1, 0.2, -0.3]])
def test_worst_of_a_window_need_not_be_the_smallest(config, numbers):
    values = [sweeps.Value("iq_error", "tt", value, "deg", "schematic") for value in numbers]
    assert sweeps.worst(values, config.rows["iq_error"]).value == 1.1


def test_unbounded_row_is_not_judged(config):
    with pytest.raises(sweeps.SweepError, match="no limit"):
        config.rows["conversion_gain_samples"].margin(40.0)


# LIMITS
def test_limits_come_from_the_included_file(config):
    assert config.rows["image_rejection"].limit == "at least 28 dB"
    assert config.rows["iq_error"].limit == "from -1.2 to 1.2 deg"
    assert config.corners["tt"]["temp"] == 27


def test_missing_configuration_fails():
    with pytest.raises(sweeps.SweepError, match="can't read"):
        sweeps.load_config("tests/cases/no_such.toml", ROOT)


# VALUES.CSV
def test_values_are_read():
    values = sweeps.read_values(CASES / "sweeps_values.csv")
    assert len(values) == 5
    assert values[3] == sweeps.Value("image_rejection_mismatch", "tt frf=2440000000.0 temp=27.0 sample 2", 36.3809, "dB", "schematic")
    assert sweeps.conditions(values[3].where) == {"frf": 2.44e9, "temp": 27.0}


@pytest.mark.parametrize("name, message", [
    ("no_such_values.csv", "can't read"),
    ("sweeps_empty.csv", "empty"),
    ("sweeps_no_netlist.csv", "no column netlist"),
    ("sweeps_garbled.csv", r"line 3: '61.2 dB' is not a number"),
    ("sweeps_nan.csv", "is nan"),
    ("sweeps_short_line.csv", "line 2 has 4 fields"),
])
def test_bad_values_fail_clearly(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_values(CASES / name)


def test_garbled_condition_fails():
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.conditions("tt frf=2.44G")


# VERDICTS
def test_statuses_are_read():
    statuses = sweeps.read_statuses((CASES / "sweeps_sim_output.txt").read_text())
    assert set(statuses) == {"conversion_gain", "image_rejection", "image_rejection_mismatch"}
    assert statuses["image_rejection_mismatch"][0] == "met"


def test_every_value_is_judged(config):
    verdicts = verdicts_of(config)
    assert [verdict.status for verdict in verdicts] == ["met"] * 5
    assert sweeps.tally(verdicts) == "5 met"


def test_missed_value_is_kept(config):
    values = [sweeps.Value("image_rejection", "slow_hot", 27.5, "dB", "schematic")]
    verdicts = sweeps.judge(values, {"image_rejection": ("missed", "27.5 dB")}, config)
    assert [(verdict.value, verdict.status) for verdict in verdicts] == [(27.5, "MISSED")]


def test_unmeasured_row_is_kept(config, tmp_path):
    statuses = {"conversion_gain": ("not measured", "1 of 1 runs gave no value: ngspice stopped")}
    verdicts = sweeps.judge([], statuses, config)
    assert verdicts[0].status == "NOT MEASURED"
    assert "ngspice stopped" in verdicts[0].fault
    assert sweeps.finish(tmp_path / "note.rst", "note\n", verdicts, []) == 1


def test_value_without_a_verdict_fails(config):
    values = sweeps.read_values(CASES / "sweeps_values.csv")
    with pytest.raises(sweeps.SweepError, match="no verdict"):
        sweeps.judge(values, {}, config)


def test_verdict_without_a_value_fails(config):
    with pytest.raises(sweeps.SweepError, match="holds no value"):
        sweeps.judge([], {"image_rejection": ("met", "61 dB")}, config)


def test_verdict_against_the_limit_fails(config):
    values = [sweeps.Value("image_rejection", "tt", 27.0, "dB", "schematic")]
    with pytest.raises(sweeps.SweepError, match="which its values and limit do not give"):
        sweeps.judge(values, {"image_rejection": ("met", "27 dB")}, config)


def test_unknown_row_fails(config):
    values = [sweeps.Value("noise_floor", "tt", -90.0, "dBm", "schematic")]
    with pytest.raises(sweeps.SweepError, match="no configuration gives"):
        sweeps.judge(values, {"noise_floor": ("met", "")}, config)


def test_unbounded_row_is_judged_by_another(config):
    values = [sweeps.Value("conversion_gain_samples", "tt sample 1", 29.0, "dB", "schematic")]
    statuses = {"conversion_gain_samples": ("measured", "29 dB")}
    with pytest.raises(sweeps.SweepError, match="no other row"):
        sweeps.judge(values, statuses, config)
    verdicts = sweeps.judge(values, statuses, config, {"conversion_gain_samples": "conversion_gain"})
    assert verdicts[0].status == "MISSED"
    assert verdicts[0].rows[0][0].name == "conversion_gain"


# LO LEVELS
def test_lo_levels():
    assert sweeps.lo_emf(8, 1.12) == pytest.approx(1.12)
    assert sweeps.lo_emf(5, 1.12) == pytest.approx(0.79288, rel=1e-4)
    assert sweeps.lo_emf(-12, 1.12) == pytest.approx(0.112)


# PRINTED FIGURES
def test_printed_figures_of_one_run():
    text = (CASES / "sweeps_sim_output.txt").read_text()
    found = sweeps.printed(text, "rx", "tt frf=2440000000.0 temp=27.0")
    assert found == {"gain_db": 39.925, "irr_db": 61.227}


def test_printed_range_is_not_a_number():
    text = (CASES / "sweeps_sim_output.txt").read_text()
    with pytest.raises(sweeps.SweepError, match="not NAME=number"):
        sweeps.printed(text, "rx", "tt frf=2440000000.0 temp=27.0 mismatch")


def test_printed_line_missing():
    with pytest.raises(sweeps.SweepError, match="printed 0 lines"):
        sweeps.printed("", "rx", "tt")


# CROSSINGS
def test_crossings_grouped_by_temperature():
    corners = {"a": {"temp": -40}, "b": {"temp": 85}, "c": {"temp": -40}}
    assert sweeps.temperature_groups(["a", "b", "c"], corners) == {-40: ["a", "c"], 85: ["b"]}
    with pytest.raises(sweeps.SweepError, match="no corner d"):
        sweeps.temperature_groups(["d"], corners)


def test_missed_figure_is_a_result(config, tmp_path):
    values = [sweeps.Value("image_rejection", "slow_hot", 27.5, "dB", "schematic")]
    verdicts = sweeps.judge(values, {"image_rejection": ("missed", "27.5 dB")}, config)
    assert sweeps.finish(tmp_path / "note.rst", "note\n", verdicts, []) == 0
    assert (tmp_path / "note.rst").read_text() == "note\n"


def test_views_name_the_schematic_cells():
    text = "row gm_headroom, met on the schematic: 0.45 V\nNot a sign-off. Schematic of lna, lobuf; runs in build/x/spec\n"
    run = sweeps.Run([], pathlib.Path("."), None, 0.0, 0.0, 0, text)
    assert run.views() == "schematic of lna, lobuf, every other cell from its layout"
    assert sweeps.Run([], pathlib.Path("."), None, 0.0, 0.0, 0, "SIGNOFF PASS ppf").views() is None


# WAKE-UP WITH THE LO RUNNING
def wake_lo_note(tmp_path, monkeypatch, values, output=None, samples=2):
    """The note that wake-lo writes from a signoff sim stood in by the given values."""
    def simulate(command, out):
        spec = pathlib.Path(out) / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        (spec / "values.csv").write_text(values)
        text = output if output is not None else (CASES / "wake_lo_output.txt").read_text()
        return sweeps.Run(command, pathlib.Path(out), datetime.datetime.now().astimezone(), 1.0, 1.0, 0, text)

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sweeps, "simulate", simulate)
    doc = tmp_path / "wake_lo.rst"
    code = sweeps.main(["--out", str(tmp_path / "runs"), "--doc", str(doc), "--config", "tests/cases/wake_lo_rows.toml",
                        "wake-lo", "--samples", str(samples)])
    return code, doc.read_text() if doc.exists() else ""


def test_wake_lo_states_the_rule(tmp_path, monkeypatch):
    code, text = wake_lo_note(tmp_path, monkeypatch, (CASES / "wake_lo_values.csv").read_text())
    assert code == 0
    assert "the LO must run at its final level by EN's rise" in text
    assert "worst 6.5 mV, tt lo_emf=1.12 sample 1" in text
    assert "make wake-lo runs" in text.replace("``", "")


@pytest.mark.parametrize("first, second", [("6.5", "12.5"), ("12.5", "6.5")])
def test_wake_lo_sample_over_the_limit_gives_no_rule(tmp_path, monkeypatch, first, second):
    values = (CASES / "wake_lo_values.csv").read_text().replace("sample 1,6.5", f"sample 1,{first}").replace("sample 2,2.5", f"sample 2,{second}")
    output = (CASES / "wake_lo_output.txt").read_text().replace(
        "row wake_if_mismatch, met on the schematic: 6.5 mV", "row wake_if_mismatch, missed on the schematic: 12.5 mV")
    code, text = wake_lo_note(tmp_path, monkeypatch, values, output)
    assert code == 0
    assert "support no rule" in text
    assert "must run at its final level" not in text
    assert text.count("- MISSED") == 1


def test_wake_lo_missing_sample_fails(tmp_path, monkeypatch):
    code, text = wake_lo_note(tmp_path, monkeypatch, (CASES / "wake_lo_values.csv").read_text(), samples=3)
    assert code == 1
    assert "support no rule" in text


def test_wake_lo_garbled_values_fail(tmp_path, monkeypatch):
    code, text = wake_lo_note(tmp_path, monkeypatch, "row,where,value\nwake_if,tt,0.8\n")
    assert code == 1
    assert text == ""


# CHF_TUNE CODES
def code(where, number):
    return sweeps.Value("chf_code_model", where, number, "", "schematic")


def test_codes_by_corner():
    values = [code("tt", 5.0), code("fast_hot", 11.0), sweeps.Value("chf_other", "tt", 2.0, "", "schematic")]
    assert sweeps.read_codes(values, ["tt", "fast_hot"]) == {"tt": 5, "fast_hot": 11}


@pytest.mark.parametrize("values, corners, message", [
    ([code("tt", 5.0)], ["tt", "slow_hot"], "no CHF_TUNE code at slow_hot"),
    ([code("tt", 5.0), code("tt", 6.0)], ["tt"], "two CHF_TUNE codes at tt"),
    ([code("tt", 5.5)], ["tt"], "not a CHF_TUNE code"),
    ([code("tt", 16.0)], ["tt"], "not a CHF_TUNE code"),
])
def test_codes_missing_or_garbled_fail(values, corners, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_codes(values, corners)
