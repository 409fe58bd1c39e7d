import math
import pathlib

import numpy as np
import pytest

from weyquad import iq, leak

CASES = pathlib.Path(__file__).parent / "cases"
FLO = 1.216e9
META = {"flo": FLO, "start": 0.25e-6, "stop": 0.5e-6}


def write(path, time, volts):
    with open(path, "w") as handle:
        for row in zip(time, volts):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def record(lo_volts, lo2_volts, points=60000):
    time = np.linspace(0, 0.5e-6, points)
    return time, lo_volts * np.cos(2 * math.pi * FLO * time + 0.3) + lo2_volts * np.sin(2 * math.pi * 2 * FLO * time)


def test_dbm_of_a_known_sine():
    assert leak.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0, abs=1e-9)
    assert leak.dbm(100e-6) == pytest.approx(-70, abs=0.01)


@pytest.mark.parametrize("lo, lo2", [(1e-3, 10e-6), (10e-6, 1e-3)])
def test_lo_and_2lo_are_told_apart(tmp_path, lo, lo2):
    write(tmp_path / "rfin.txt", *record(lo, lo2))
    found = leak.figures(tmp_path / "rfin.txt", META)
    assert found["lo_rf_dbm"] == pytest.approx(leak.dbm(lo), abs=0.05)
    assert found["lo2_rf_dbm"] == pytest.approx(leak.dbm(lo2), abs=0.05)


def test_no_tone_fails():
    with pytest.raises(iq.RecordError):
        leak.dbm(0.0)


def test_missing_record_fails(tmp_path, capsys):
    (tmp_path / "rfin.meta").write_text("flo 1.216e9 start 2.5e-07 stop 5e-07\n")
    assert leak.main([str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "rfin.txt").write_text((CASES / "leak_garbled.txt").read_text())
    (tmp_path / "rfin.meta").write_text("flo 1.216e9 start 2.5e-07 stop 5e-07\n")
    assert leak.main([str(tmp_path)]) == 1
    assert "line 251 holds something that is not a number" in capsys.readouterr().err
