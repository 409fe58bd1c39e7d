import math
import pathlib

import numpy as np
import pytest

from weyquad import model, taps

CASES = pathlib.Path(__file__).parent / "cases"
FLO = 1.196e9


def tap_phasors(shift_i_deg=0.0, shift_q_deg=0.0, amplitude=0.15):
    """PH(k+1) leads PHk by 45 degrees; the even (I) and odd (Q) taps moved by their own shifts."""
    shifts = [math.radians(shift_q_deg if k % 2 else shift_i_deg) for k in range(8)]
    return [amplitude * np.exp(1j * (0.3 + k * math.pi / 4 + shifts[k])) for k in range(8)]


def write_taps(folder, phasors, frequency=FLO, meta=f"flo {FLO:.6g}\n"):
    row = [value for phasor in phasors for value in (frequency, phasor.real, phasor.imag)]
    (folder / "taps.txt").write_text(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "taps.meta").write_text(meta)


def figure(folder):
    return taps.figures(folder / "taps.txt", {"flo": FLO})["iq_error_deg"]


@pytest.mark.parametrize("shift_q, expected", [(-0.5, 1.0), (0.5, -1.0), (-1.0, 2.0)])
def test_q_group_lag_reads_positive(tmp_path, shift_q, expected):
    write_taps(tmp_path, tap_phasors(shift_q_deg=shift_q))
    assert figure(tmp_path) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("shift, expected", [(-0.5, -1.0), (0.5, 1.0)])
def test_same_shift_on_the_i_group_reads_the_opposite_sign(tmp_path, shift, expected):
    write_taps(tmp_path, tap_phasors(shift_i_deg=shift))
    assert figure(tmp_path) == pytest.approx(expected, abs=1e-6)


def test_sign_agrees_with_the_model(tmp_path):
    phasors = tap_phasors(shift_i_deg=0.2, shift_q_deg=-0.3)
    write_taps(tmp_path, phasors)
    assert figure(tmp_path) == pytest.approx(model.tap_errors(phasors)["phase_error_deg"], abs=1e-9)
    assert figure(tmp_path) == pytest.approx(1.0, abs=1e-6)


def test_post_prints_the_figure(tmp_path, capsys):
    write_taps(tmp_path, tap_phasors(shift_q_deg=-0.5))
    assert taps.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "iq_error_deg = 1\n"


@pytest.mark.parametrize("name, message", [
    ("taps_garbled.txt", "not a number"),
    ("taps_short.txt", "columns, not 24"),
    ("no_such_taps.txt", "can't read"),
])
def test_broken_record_fails(tmp_path, capsys, name, message):
    if (CASES / name).exists():
        (tmp_path / "taps.txt").write_text((CASES / name).read_text())
    (tmp_path / "taps.meta").write_text(f"flo {FLO:.6g}\n")
    assert taps.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_record_at_another_frequency_fails(tmp_path, capsys):
    write_taps(tmp_path, tap_phasors(), frequency=1.236e9)
    assert taps.main([str(tmp_path)]) == 1
    assert "not at the LO" in capsys.readouterr().err


def test_missing_meta_fails(tmp_path, capsys):
    write_taps(tmp_path, tap_phasors(), meta="")
    (tmp_path / "taps.meta").unlink()
    assert taps.main([str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err


def test_dead_tap_fails(tmp_path, capsys):
    phasors = tap_phasors()
    phasors[5] = 0j
    write_taps(tmp_path, phasors)
    assert taps.main([str(tmp_path)]) == 1
    assert "carries no LO" in capsys.readouterr().err
