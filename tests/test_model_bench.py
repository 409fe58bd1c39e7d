import math
import pathlib

import numpy as np
import pytest

from weyquad import model, model_bench

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


# MIXER RECORDS
def mixer_record(gate, rf, output, points=80000, offset=0.6):
    """Columns as the mixer deck writes them: time before each of gate 0-180, gate 90-270, RF and output."""
    time = np.linspace(0, model_bench.MIXER_WINDOW[1], points)
    lo = 2 * math.pi * model_bench.FLO * time
    columns = [2 * gate * np.cos(lo), 2 * gate * np.sin(lo),
               rf * np.cos(2 * math.pi * model_bench.FRF * time + 0.4),
               offset + output * np.cos(2 * math.pi * model_bench.FIF * time - 1.1) + 0.01 * np.cos(2 * lo)]
    return np.column_stack([value for column in columns for value in (time, column)])


def test_gate_amplitude_is_half_of_each_pair():
    assert model_bench.gate_amplitude(0.8, 0.8j) == pytest.approx(0.4)
    assert model_bench.gate_amplitude(0.8, 0.6) == pytest.approx(0.35)
    assert model_bench.gate_amplitude(0.6, 0.8) == pytest.approx(0.35)


def test_mixer_point_of_a_known_record():
    gate, gain = model_bench.mixer_point(mixer_record(0.45, 0.02, 0.1))
    assert gate == pytest.approx(0.45, rel=1e-3)
    assert gain == pytest.approx(5.0, rel=2e-3)


def test_mixer_gain_is_output_over_rf():
    _, gain = model_bench.mixer_point(mixer_record(0.45, 0.1, 0.02))
    assert gain == pytest.approx(0.2, rel=2e-3)


def test_mixer_record_without_rf_fails():
    with pytest.raises(model.ModelError, match="no RF"):
        model_bench.mixer_point(mixer_record(0.45, 0.0, 0.1))


def test_short_mixer_record_fails():
    data = mixer_record(0.45, 0.02, 0.1)
    with pytest.raises(model.ModelError, match="not inside the record"):
        model_bench.mixer_point(data[: len(data) // 2])


@pytest.mark.parametrize("name, message", [
    ("model_mixer_garbled.txt", "not a number"),
    ("model_mixer_columns.txt", "columns, not 8"),
    ("no_such_mixer.txt", "can't read"),
])
def test_broken_mixer_record_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model_bench.read_columns(CASES / name, 8, "mixer")


# BIAS SETTLING
def settling_record(delays, tau=100e-9, start=0.5e-6, stop=4e-6, points=3501):
    """Quantities that rise from 0.2 to 1 after start with time constant tau times each delay."""
    time = np.linspace(0, stop, points)
    columns = []
    for delay in delays:
        rising = 1 - 0.8 * np.exp(-np.clip(time - start, 0, None) / (tau * delay))
        columns += [time, rising]
    return np.column_stack(columns)


@pytest.mark.parametrize("delays", [(1.0, 0.5), (0.5, 1.0)])
def test_settling_time_is_the_slowest(delays):
    # 0.8 exp(-t / tau) = 0.01 at t = tau ln 80, on a 1 ns grid.
    settled = model_bench.settling_time(settling_record(delays))
    assert settled == pytest.approx(0.5e-6 + 100e-9 * math.log(80), abs=1.5e-9)


def test_settling_tolerance_is_one_percent():
    settled = model_bench.settling_time(settling_record((1.0,)), tolerance=0.02)
    assert settled == pytest.approx(0.5e-6 + 100e-9 * math.log(40), abs=1.5e-9)


def test_quantity_ending_at_zero_fails():
    data = settling_record((1.0,))
    data[:, 1] = 0
    with pytest.raises(model.ModelError, match="ends at zero"):
        model_bench.settling_time(data)


def test_unsettled_quantity_fails():
    with pytest.raises(model.ModelError, match="has not settled"):
        model_bench.settling_time(settling_record((1.0, 20.0)))


def test_unpaired_columns_fail():
    with pytest.raises(model.ModelError, match="not time and value pairs"):
        model_bench.settling_time(settling_record((1.0,))[:, :1])


# AGREEMENT
@pytest.mark.parametrize("model_gains, rx_gains", [((40.1, 20.3), (39.8, 21.0)), ((39.8, 21.0), (40.1, 20.3))])
def test_errors_are_magnitudes_of_each_mode(model_gains, rx_gains):
    found = {"gain_db": model_gains[0], "low_gain_db": model_gains[1]}
    errors = model_bench.agreement(found, *rx_gains)
    assert errors["cg_error_db"] == pytest.approx(0.3)
    assert errors["low_gain_error_db"] == pytest.approx(0.7)
    assert errors["rx_gain_db"] == rx_gains[0]
    assert errors["rx_low_gain_db"] == rx_gains[1]


@pytest.mark.parametrize("found, rx_gains", [
    ({"gain_db": 40.1}, (39.8, 21.0)),
    ({"gain_db": 40.1, "low_gain_db": 20.3}, (39.8, math.nan)),
    ({"gain_db": "40.1", "low_gain_db": 20.3}, (39.8, 21.0)),
])
def test_missing_or_garbled_gain_fails(found, rx_gains):
    with pytest.raises(model.ModelError, match="not a gain in dB"):
        model_bench.agreement(found, *rx_gains)


# RECEIVER DECKS
def test_receiver_deck_in_each_mode():
    text = (ROOT / "benches" / "rx.sp").read_text()
    for low_gain, level in ((False, "0"), (True, "1")):
        deck = model_bench.receiver_text(text, ROOT / "benches", "/corner/header.spice", "/corner/cells.spice",
                                         low_gain).splitlines()
        assert deck[0] == text.splitlines()[0]
        assert deck[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
        assert [line for line in deck if line.startswith(".param lg")] == [f".param lg = {level}"]
        assert f".include {(ROOT / 'benches' / 'receiver.spice').resolve()}" in deck


@pytest.mark.parametrize("lines", [[], [".param lg = 0", ".param lg = 1"]])
def test_receiver_deck_without_one_mode_fails(lines):
    text = "\n".join(["Weyquad receiver", ".param frf = 2.44e9"] + lines + [".end"])
    with pytest.raises(model.ModelError, match="sets lg"):
        model_bench.receiver_text(text, ROOT / "benches", "header", "cells", True)


@pytest.mark.parametrize("value, expected", [("1", True), ("0", False), ("1.0", True), ("0.0", False)])
def test_receiver_check_reads_both_levels(value, expected):
    assert model_bench.receiver_check(value) is expected


@pytest.mark.parametrize("value", ["", "2", "yes", "-1"])
def test_receiver_check_refuses_other_values(value):
    with pytest.raises(ValueError):
        model_bench.receiver_check(value)
