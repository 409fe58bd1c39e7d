import math
import pathlib

import numpy as np
import pytest

from weyquad import curves, sweeps

CASES = pathlib.Path(__file__).parent / "cases"
S11 = sweeps.Row("s11", "lna.s11_db", max=-8, unit="dB")
CORNERS = ["tt", "fast_hot"]


# PAD CAPACITANCE
def test_largest_passing_known_answer():
    worst = {0.0: {"tt": -24.4, "fast_hot": -16.2}, 100e-15: {"tt": -20.5, "fast_hot": -9.0},
             200e-15: {"tt": -17.0, "fast_hot": -7.5}}
    assert curves.largest_passing(worst, S11, CORNERS) == 100e-15


def test_largest_passing_in_any_order():
    worst = {200e-15: {"fast_hot": -7.5, "tt": -17.0}, 0.0: {"fast_hot": -16.2, "tt": -24.4},
             100e-15: {"fast_hot": -9.0, "tt": -20.5}}
    assert curves.largest_passing(worst, S11, CORNERS) == 100e-15


def test_one_corner_over_the_limit_fails_the_capacitance():
    worst = {0.0: {"tt": -24.4, "fast_hot": -16.2}, 100e-15: {"tt": -7.9, "fast_hot": -12.0}}
    assert curves.largest_passing(worst, S11, CORNERS) == 0.0


def test_a_pass_above_a_failure_does_not_count():
    worst = {0.0: {"tt": -24.4, "fast_hot": -16.2}, 50e-15: {"tt": -20.0, "fast_hot": -7.0},
             100e-15: {"tt": -19.0, "fast_hot": -9.0}}
    assert curves.largest_passing(worst, S11, CORNERS) == 0.0


def test_failure_without_capacitance_gives_none():
    worst = {0.0: {"tt": -6.0, "fast_hot": -16.2}}
    assert curves.largest_passing(worst, S11, CORNERS) is None


def test_missing_corner_fails():
    worst = {0.0: {"tt": -24.4}}
    with pytest.raises(curves.CurveError, match="no lna.s11_db at 0 fF for fast_hot"):
        curves.largest_passing(worst, S11, CORNERS)


# WAKE-UP TIMING
def wake_record(ready_at=1.5e-6, supply=1.8):
    time = np.arange(-0.25e-6, 5e-6, 1e-9)
    settle = np.where((time >= 0.5e-6) & (time < 0.75e-6), supply, 0.0)
    ready = np.where(time >= ready_at, supply, 0.0)
    zeros = np.zeros_like(time)
    return np.column_stack([time + 2e-6, zeros, zeros, zeros, zeros, settle, ready])


def test_wake_timing_known_answer():
    timing = curves.wake_timing(wake_record(), 2e-6, 1.8)
    assert timing["settle_on"] == pytest.approx(0.4995e-6, abs=1e-9)
    assert timing["settle_off"] == pytest.approx(0.7495e-6, abs=1e-9)
    assert timing["ready"] == pytest.approx(1.4995e-6, abs=1e-9)


def test_edges_interpolate_and_keep_their_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert curves.edges(time, np.array([0.0, 0.0, 1.0, 1.0, 0.0]), 0.25) == (pytest.approx(1.25), pytest.approx(3.75))
    assert curves.edges(time, np.array([1.0, 1.0, 0.0, 0.0, 1.0]), 0.25) == (pytest.approx(3.25), None)


def test_record_without_ready_fails():
    with pytest.raises(curves.CurveError, match="no READY rise"):
        curves.wake_timing(wake_record(ready_at=1.0), 2e-6, 1.8)


# VALUES AND RECORDS
def test_values_by_corner_are_sorted_by_frequency():
    values = curves.read_values(CASES / "curves_values.csv")
    found = curves.by_corner(values, "conversion_gain", "frf")
    assert found["tt"] == [(2.40e9, 39.78), (2.44e9, 39.77), (2.48e9, 39.62)]
    assert found["fast_hot"] == [(2.40e9, 35.59)]
    assert curves.by_corner(values, "s11_curve", "cpad")["tt"] == [(0.0, -24.3861), (1e-13, -20.5236)]


def test_value_without_the_condition_fails():
    values = [sweeps.Value("s11_curve", "tt", -24.4, "dB", "schematic")]
    with pytest.raises(curves.CurveError, match="has no cpad"):
        curves.by_corner(values, "s11_curve", "cpad")


def test_two_values_at_one_condition_fail():
    values = [sweeps.Value("s11_curve", "tt cpad=0.0", number, "dB", "schematic") for number in (-24.4, -20.0)]
    with pytest.raises(curves.CurveError, match="two values"):
        curves.by_corner(values, "s11_curve", "cpad")


def test_row_without_values_fails():
    values = curves.read_values(CASES / "curves_values.csv")
    with pytest.raises(curves.CurveError, match="no value of row image_rejection_mismatch"):
        curves.by_corner(values, "image_rejection_mismatch", "frf")


def test_record_is_read():
    data = curves.read_record(CASES / "curves_lna_ac.txt", 3)
    assert data.shape == (20, 3)
    assert data[4, 0] == 2.32e9 and data[4, 1] == pytest.approx(-14.4)


@pytest.mark.parametrize("name, message", [
    ("no_such_record.txt", "can't read the record"),
    ("curves_lna_ac_cut.txt", "line 7 has 2 columns, not 3"),
    ("curves_lna_ac_garbled.txt", "line 10 holds something that is not a number"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(curves.CurveError, match=message):
        curves.read_record(CASES / name, 3)


def test_short_record_fails():
    with pytest.raises(curves.CurveError, match="fewer than 64"):
        curves.read_record(CASES / "curves_lna_ac.txt", 3, least=64)


def test_garbled_meta_fails():
    with pytest.raises(curves.CurveError, match="name and value pairs"):
        curves.read_meta(CASES / "curves_wake_garbled.meta")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no run folder"):
        curves.run_folder(tmp_path, "wake", "tt")


def test_run_folder_follows_the_place(tmp_path):
    folder = tmp_path / "spec" / "lna_curves" / "slow_cold_cpad_5e-14"
    folder.mkdir(parents=True)
    assert curves.run_folder(tmp_path, "lna_curves", "slow_cold cpad=5e-14") == folder


# LO LEVEL
def test_lo_level_known_answer():
    assert curves.lo_dbm(1.12, 1.12) == pytest.approx(8.0)
    assert curves.lo_dbm(0.56, 1.12) == pytest.approx(8.0 - 20 * math.log10(2))
    assert curves.lo_dbm(sweeps.lo_emf(11, 1.12), 1.12) == pytest.approx(11.0)


def test_lo_level_of_no_drive_fails():
    with pytest.raises(curves.CurveError, match="no level"):
        curves.lo_dbm(0.0, 1.12)


# LOGGED FIGURES
def test_logged_figures_take_the_last_print():
    found = curves.logged_figures(CASES / "curves_wake_run.txt", ["bias_error_pct", "if_error_mv"])
    assert found == {"bias_error_pct": pytest.approx(0.090885600398), "if_error_mv": pytest.approx(0.157)}


def test_figure_never_printed_fails():
    with pytest.raises(curves.CurveError, match="settle_ns is never printed"):
        curves.logged_figures(CASES / "curves_wake_run.txt", ["settle_ns"])


def test_garbled_figure_fails():
    with pytest.raises(curves.CurveError, match="'0.4x' is not a number"):
        curves.logged_figures(CASES / "curves_wake_run.txt", ["garbled_mv"])
