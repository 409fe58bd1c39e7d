import math
import pathlib

import numpy as np
import pytest

from weyquad import filtered, iq

CASES = pathlib.Path(__file__).parent / "cases"
FCH, FIMAGE = 2e6, 2.5e6
START, STOP = 1.25e-6, 3.25e-6
EMF = 2e-3


def complex_tone(time, positive, negative, frequency):
    """I and Q of a tone holding the phasor positive at +frequency and negative at -frequency."""
    rotation = np.exp(2j * math.pi * frequency * time)
    signal = positive * rotation + negative * np.conj(rotation)
    return signal.real, signal.imag


def record(path, ch_wanted=(0.1, 0.0), ch_image=(1e-4, 1e-3), if_wanted=(0.1, 0.0), if_image=(1e-5, 0.1),
           offset=0.02, drift=5e3, swap=False):
    """A filtered deck's record: CH I and Q, then IF I and Q, each with the wanted tone at +2 MHz
    and the image tone at -2.5 MHz given as (phasor at +f, phasor at -f)."""
    steps = np.random.default_rng(3).uniform(0.5, 1.5, 30000)
    time = np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * STOP])
    columns = []
    for wanted, image in ((ch_wanted, ch_image), (if_wanted, if_image)):
        wanted_i, wanted_q = complex_tone(time, *wanted, FCH)
        image_i, image_q = complex_tone(time, *image, FIMAGE)
        pair = [wanted_i + image_i, wanted_q + image_q]
        if swap:
            pair.reverse()
        columns += [value + offset + drift * time for value in pair]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data, fmt="%.10e")
    return path


def meta(image_emf=EMF):
    return {"fch": FCH, "fimage": FIMAGE, "emf": EMF, "image_emf": image_emf, "start": START, "stop": STOP}


# KNOWN ANSWERS
def test_image_rejection_counts_both_parts_of_the_image(tmp_path):
    found = filtered.figures(record(tmp_path / "ch.txt"), meta())
    # wanted 0.1 at +2 MHz; image 1e-4 at +2.5 MHz and 1e-3 at -2.5 MHz, both tones from the same EMF
    assert found["irr_db"] == pytest.approx(10 * math.log10(0.1**2 / (1e-4**2 + 1e-3**2)), abs=0.01)
    assert found["if_irr_db"] == pytest.approx(20 * math.log10(0.1 / 1e-5), abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.1 / (EMF / 2)), abs=0.01)


@pytest.mark.parametrize("upper, lower", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_image_parts_count_alike_in_either_order(tmp_path, upper, lower):
    found = filtered.figures(record(tmp_path / "ch.txt", ch_image=(upper, lower)), meta())
    assert found["irr_db"] == pytest.approx(10 * math.log10(0.1**2 / (1e-4**2 + 1e-3**2)), abs=0.01)


def test_image_tone_is_taken_per_unit_of_its_own_emf(tmp_path):
    path = record(tmp_path / "ch.txt")
    assert (filtered.figures(path, meta(image_emf=2 * EMF))["irr_db"]
            - filtered.figures(path, meta())["irr_db"]) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_swapped_i_and_q_read_the_wanted_tone_as_rejected(tmp_path):
    found = filtered.figures(record(tmp_path / "ch.txt", swap=True), meta())
    assert found["irr_db"] < -30
    assert found["if_irr_db"] == pytest.approx(-80, abs=0.05)


def test_lower_of_ch_i_and_q_in_either_order(tmp_path):
    # A wanted mirror at -2 MHz unbalances I and Q: |I| = 0.11 and |Q| = 0.09.
    path = record(tmp_path / "ch.txt", ch_wanted=(0.1, 0.01))
    found = filtered.figures(path, meta())
    assert found["ch_gain_i_db"] == pytest.approx(20 * math.log10(0.11 / (EMF / 2)), abs=0.01)
    assert found["ch_gain_q_db"] == pytest.approx(20 * math.log10(0.09 / (EMF / 2)), abs=0.01)
    assert found["gain_db"] == pytest.approx(found["ch_gain_q_db"])
    swapped = filtered.figures(record(tmp_path / "swapped.txt", ch_wanted=(0.1, 0.01), swap=True), meta())
    assert swapped["gain_db"] == pytest.approx(found["gain_db"], abs=1e-6)


def test_chain_without_an_image_tone_gives_gain_alone(tmp_path):
    found = filtered.figures(record(tmp_path / "ch.txt", ch_image=(0, 0), if_image=(0, 0)), meta(image_emf=0))
    assert "irr_db" not in found
    assert found["if_gain_db"] == pytest.approx(20 * math.log10(0.1 / (EMF / 2)), abs=0.01)


def test_joint_fit_separates_close_tones():
    time = np.linspace(START, STOP, 20001)
    value = 0.3 * np.cos(2 * math.pi * FCH * time + 0.5) + 1e-4 * np.cos(2 * math.pi * FIMAGE * time - 1.0) + 0.01
    wanted, image = filtered.fit_tones(time, value, [FCH, FIMAGE], START, STOP)
    assert wanted == pytest.approx(0.3 * np.exp(0.5j), abs=1e-6)
    assert image == pytest.approx(1e-4 * np.exp(-1.0j), abs=1e-6)


# BROKEN INPUTS
def test_window_without_whole_periods_of_the_image_fails(tmp_path):
    with pytest.raises(iq.RecordError, match="periods of 2.5e\\+06 Hz, not a whole number"):
        filtered.figures(record(tmp_path / "ch.txt"), dict(meta(), stop=START + 1.5e-6))


@pytest.mark.parametrize("name, message", [
    ("filtered_garbled.txt", "not a number"),
    ("filtered_columns.txt", "columns, not 8"),
    ("no_such_record.txt", "can't read"),
])
def test_broken_record_fails(name, message):
    with pytest.raises(iq.RecordError, match=message):
        filtered.figures(CASES / name, meta())


def test_missing_meta_key_fails():
    with pytest.raises(iq.RecordError, match="no image_emf"):
        filtered.post.read_meta(CASES / "filtered_no_image.meta", filtered.META_KEYS)


def test_post_fails_on_a_missing_record(tmp_path, capsys):
    assert filtered.main([str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err
