import math
import pathlib

import numpy as np
import pytest

from weyquad import iq, post

CASES = pathlib.Path(__file__).parent / "cases"
FIF = 8e6
START, STOP = 0.25e-6, 0.5e-6


def tone(time, amplitude, phase_deg, frequency=FIF, offset=0.0, drift=0.0):
    return offset + drift * (time - time[0]) + amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def uneven_time(stop=STOP, points=4000, seed=7):
    """An adaptive-step time axis like ngspice's, from 0 to stop."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def expected_irr(gain_ratio, phase_error_deg):
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * gain_ratio * cosine + gain_ratio**2) / (1 - 2 * gain_ratio * cosine + gain_ratio**2))


def write_record(path, time, in_phase, quadrature):
    with open(path, "w") as handle:
        for row in zip(time, in_phase, time, quadrature):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# TONE FIT
def test_fit_recovers_amplitude_and_phase():
    time = uneven_time()
    phasor, offset, _ = iq.fit_tone(time, tone(time, 0.08, 30), FIF, START, STOP)
    assert abs(phasor) == pytest.approx(0.08, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.05)
    assert offset == pytest.approx(0, abs=1e-5)


def test_two_mhz_tone_with_offset_and_drift():
    time = uneven_time(stop=0.85e-6)
    record = tone(time, 0.05, -70, frequency=2e6, offset=0.010, drift=0.02 / 0.5e-6)
    phasor, offset, drift = iq.fit_tone(time, record, 2e6, 0.35e-6, 0.85e-6)
    assert abs(20 * math.log10(abs(phasor) / 0.05)) < 0.1
    assert drift == pytest.approx(0.02 / 0.5e-6, rel=0.02)
    assert offset == pytest.approx(0.010 + 0.02 / 0.5e-6 * 0.6e-6, abs=5e-4)


def test_window_must_hold_whole_periods():
    time = uneven_time()
    with pytest.raises(iq.RecordError, match="whole number"):
        iq.fit_tone(time, tone(time, 0.08, 0), FIF, START, STOP - 0.02e-6)


def test_window_outside_record_fails():
    time = uneven_time(stop=0.4e-6)
    with pytest.raises(iq.RecordError, match="not inside the record"):
        iq.fit_tone(time, tone(time, 0.08, 0), FIF, START, STOP)


# GAIN
def test_gain_against_reference():
    assert iq.gain_db(2e-3, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    assert iq.gain_db(0.5e-3 + 0j, 1e-3) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.08, 0.06), (0.06, 0.08)])
def test_gain_is_the_lower_of_i_and_q(tmp_path, i_amplitude, q_amplitude):
    time = uneven_time()
    write_record(tmp_path / "if.txt", time, tone(time, i_amplitude, 0), tone(time, q_amplitude, -90))
    found = post.figures(tmp_path / "if.txt", {"fif": FIF, "emf": 2e-3, "start": START, "stop": STOP})
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.06 / 1e-3), abs=0.01)
    assert found["gain_db"] == pytest.approx(min(found["gain_i_db"], found["gain_q_db"]))


def test_gain_uses_half_the_emf(tmp_path):
    time = uneven_time()
    amplitude = 1e-3 * 10 ** (38 / 20)
    write_record(tmp_path / "if.txt", time, tone(time, amplitude, 10), tone(time, amplitude, -80))
    found = post.figures(tmp_path / "if.txt", {"fif": FIF, "emf": 2e-3, "start": START, "stop": STOP})
    assert found["gain_db"] == pytest.approx(38, abs=0.01)


# IMAGE REJECTION
@pytest.mark.parametrize("phase_error", [3.0, -3.0, 0.5, -7.0])
@pytest.mark.parametrize("gain_error_db", [0.3, -0.3])
def test_image_rejection_of_known_errors(phase_error, gain_error_db):
    time = uneven_time()
    ratio = 10 ** (gain_error_db / 20)
    phasor_i, _, _ = iq.fit_tone(time, tone(time, 0.05, 20), FIF, START, STOP)
    phasor_q, _, _ = iq.fit_tone(time, tone(time, 0.05 * ratio, 20 - 90 + phase_error), FIF, START, STOP)
    assert iq.image_rejection_db(phasor_i, phasor_q) == pytest.approx(expected_irr(ratio, phase_error), abs=0.02)
    phase, gain = iq.quadrature_errors(phasor_i, phasor_q)
    assert phase == pytest.approx(phase_error, abs=0.02)
    assert gain == pytest.approx(gain_error_db, abs=0.005)


def test_reversed_order_reads_negative():
    time = uneven_time()
    phasor_i, _, _ = iq.fit_tone(time, tone(time, 0.05, 0), FIF, START, STOP)
    phasor_q, _, _ = iq.fit_tone(time, tone(time, 0.05 * 10 ** (0.3 / 20), 90 + 3), FIF, START, STOP)
    assert iq.image_rejection_db(phasor_i, phasor_q) == pytest.approx(-expected_irr(10 ** (0.3 / 20), 3), abs=0.02)


def test_image_rejection_of_ideal_pair_is_unbounded():
    assert iq.image_rejection_db(1 + 0j, -1j) == math.inf
    assert iq.image_rejection_db(1 + 0j, 1j) == -math.inf


# BAD RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(iq.RecordError, match="can't read"):
        iq.read_record(tmp_path / "if.txt", 4)


def test_short_record_fails():
    with pytest.raises(iq.RecordError, match="fewer than"):
        iq.read_record(CASES / "short_if.txt", 4)


def test_garbled_record_fails():
    with pytest.raises(iq.RecordError, match="line 118"):
        iq.read_record(CASES / "garbled_if.txt", 4)


def test_cut_record_fails():
    with pytest.raises(iq.RecordError, match="line 200 has 3 columns"):
        iq.read_record(CASES / "cut_if.txt", 4)


def test_meta_without_emf_fails():
    with pytest.raises(iq.RecordError, match="no emf"):
        post.read_meta(CASES / "no_emf.meta")


def test_command_fails_with_a_message(tmp_path, capsys):
    (tmp_path / "if.meta").write_text((CASES / "rx.meta").read_text())
    (tmp_path / "if.txt").write_text((CASES / "garbled_if.txt").read_text())
    assert post.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    time = uneven_time()
    write_record(tmp_path / "if.txt", time, tone(time, 0.07, 0), tone(time, 0.07, -90))
    (tmp_path / "if.meta").write_text((CASES / "rx.meta").read_text())
    assert post.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(70), abs=0.01)
    assert float(printed["irr_db"]) > 60
