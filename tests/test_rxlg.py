import math
import pathlib
import shutil

import numpy as np
import pytest

from weyquad import iq, rxlg

CASES = pathlib.Path(__file__).parent / "cases"
FIF = 8e6
START, STOP = 0.25e-6, 0.5e-6
WEAK_EMF, STRONG_EMF = 2e-3, 63.2e-3


def write_run(folder, stem, emf, gain_db, phase_error_deg=0.0, gain_error_db=0.0):
    """A record whose I has gain_db over half the EMF and whose Q lags I by 90 degrees plus the errors."""
    steps = np.random.default_rng(3).uniform(0.5, 1.5, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * STOP])
    amplitude = emf / 2 * 10 ** (gain_db / 20)
    omega = 2 * math.pi * FIF
    in_phase = 0.002 + amplitude * np.cos(omega * time + 0.4)
    quadrature = -0.001 + amplitude * 10 ** (gain_error_db / 20) * np.cos(omega * time + 0.4 - math.radians(90 - phase_error_deg))
    with open(folder / f"{stem}.txt", "w") as handle:
        for row in zip(time, in_phase, time, quadrature):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / f"{stem}.meta").write_text(f"fif {FIF:g} emf {emf:g} start {START:g} stop {STOP:g}\n")


def expected_irr(gain_error_db, phase_error_deg):
    ratio = 10 ** (gain_error_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio**2) / (1 - 2 * ratio * cosine + ratio**2))


# KNOWN ANSWERS
def test_one_db_down_at_the_strong_level(tmp_path):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0)
    write_run(tmp_path, "strong", STRONG_EMF, 17.0)
    found = rxlg.figures(tmp_path)
    assert found["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert found["gain_strong_db"] == pytest.approx(17.0, abs=0.01)
    assert found["compression_db"] == pytest.approx(1.0, abs=0.01)


def test_image_rejection_of_each_record(tmp_path):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0, phase_error_deg=1.0, gain_error_db=0.1)
    write_run(tmp_path, "strong", STRONG_EMF, 17.5, phase_error_deg=-4.0, gain_error_db=0.4)
    found = rxlg.figures(tmp_path)
    assert found["irr_db"] == pytest.approx(expected_irr(0.4, -4.0), abs=0.02)
    assert found["irr_weak_db"] == pytest.approx(expected_irr(0.1, 1.0), abs=0.02)


def test_gain_is_the_lower_of_i_and_q(tmp_path):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0, gain_error_db=-0.5)
    write_run(tmp_path, "strong", STRONG_EMF, 18.0, gain_error_db=0.5)
    found = rxlg.figures(tmp_path)
    assert found["gain_db"] == pytest.approx(17.5, abs=0.01)
    assert found["gain_strong_db"] == pytest.approx(18.0, abs=0.01)
    assert found["compression_db"] == pytest.approx(-0.5, abs=0.01)


# ORDER OF THE RECORDS
@pytest.mark.parametrize("weak_gain, strong_gain", [(20.0, 18.0), (18.0, 20.0)])
def test_compression_is_weak_less_strong(tmp_path, weak_gain, strong_gain):
    write_run(tmp_path, "weak", WEAK_EMF, weak_gain)
    write_run(tmp_path, "strong", STRONG_EMF, strong_gain)
    assert rxlg.figures(tmp_path)["compression_db"] == pytest.approx(weak_gain - strong_gain, abs=0.01)


def test_records_swapped_fail(tmp_path):
    write_run(tmp_path, "weak", STRONG_EMF, 17.0)
    write_run(tmp_path, "strong", WEAK_EMF, 18.0)
    with pytest.raises(iq.RecordError, match="not above"):
        rxlg.figures(tmp_path)


# BAD RECORDS
@pytest.mark.parametrize("missing", ["strong.txt", "weak.meta"])
def test_a_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0)
    write_run(tmp_path, "strong", STRONG_EMF, 17.0)
    (tmp_path / missing).unlink()
    with pytest.raises(iq.RecordError, match="can't read"):
        rxlg.figures(tmp_path)


def test_garbled_record_fails_the_command(tmp_path, capsys):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0)
    write_run(tmp_path, "strong", STRONG_EMF, 17.0)
    shutil.copy(CASES / "garbled_if.txt", tmp_path / "weak.txt")
    assert rxlg.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, "weak", WEAK_EMF, 18.0)
    write_run(tmp_path, "strong", STRONG_EMF, 17.2)
    assert rxlg.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_db", "gain_strong_db", "compression_db", "irr_db", "irr_weak_db"}
    assert float(printed["compression_db"]) == pytest.approx(0.8, abs=0.01)
