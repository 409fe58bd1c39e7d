import math
import pathlib

import numpy as np
import pytest

from weyquad import chf

CASES = pathlib.Path(__file__).parent / "cases"
CENTRE = 2e6
HALF_BANDWIDTH = 1.4e6
GRID = np.linspace(1e6, 12e6, 1101)


def butterworth(frequency, centre=CENTRE, order=3):
    """A third-order Butterworth low-pass shifted to centre, with a phase that turns across the band."""
    offset = (frequency - centre) / HALF_BANDWIDTH
    return np.exp(-1j * offset) / np.sqrt(1 + offset ** (2 * order))


def rejection(offset_hz):
    return 10 * math.log10(1 + (offset_hz / HALF_BANDWIDTH) ** 6)


def record(frequency, sign, response, mismatch=0.0):
    """(frequency, I, Q) as the deck writes them, for a drive at sign * f through `response`.

    The filter's output is B_I = H and B_Q = -sign j H (1 + mismatch), so that the part at the
    drive's own frequency is |H| (1 + mismatch / 2) and the mirrored part |H| mismatch / 2.
    """
    through = response(sign * frequency)
    return frequency, through, -sign * 1j * through * (1 + mismatch)


def write_response(path, frequency, phasor_i, phasor_q):
    with open(path, "w") as handle:
        for row in zip(frequency, phasor_i.real, phasor_i.imag, frequency, phasor_q.real, phasor_q.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def scaled(response, positive=1.0, negative=1.0):
    return lambda frequency: response(frequency) * np.where(frequency > 0, positive, negative)


# RESPONSE FIGURES
def test_figures_of_a_shifted_butterworth():
    found = chf.response_figures(record(GRID, +1, butterworth), record(GRID, -1, butterworth))
    assert found["passband_db"] == pytest.approx(rejection(1e6), abs=1e-6)
    assert found["adjacent_db"] == pytest.approx(rejection(5e6), abs=1e-6)
    assert found["alternate_db"] == pytest.approx(rejection(10e6), abs=1e-6)
    assert found["image_db"] == pytest.approx(rejection(4e6), abs=1e-6)


@pytest.mark.parametrize("negative", [2.0, 0.5])
def test_adjacent_and_alternate_take_the_worse_side(negative):
    # Scaling the negative side moves -3 and -8 MHz by 20 log10(negative) against +7 and +12 MHz.
    response = scaled(butterworth, negative=negative)
    found = chf.response_figures(record(GRID, +1, response), record(GRID, -1, response))
    shift = 20 * math.log10(negative)
    assert found["adjacent_db"] == pytest.approx(min(rejection(5e6), rejection(5e6) - shift), abs=1e-6)
    assert found["alternate_db"] == pytest.approx(min(rejection(10e6), rejection(10e6) - shift), abs=1e-6)
    assert found["image_db"] == pytest.approx(rejection(4e6) - shift, abs=1e-6)


def test_passband_takes_the_larger_deviation_above_or_below():
    low = chf.response_figures(record(GRID, +1, lambda f: butterworth(f, 2.1e6)), record(GRID, -1, butterworth))
    high = chf.response_figures(record(GRID, +1, lambda f: butterworth(f, 1.9e6)), record(GRID, -1, butterworth))
    # The 1.0 MHz point sits 1.1 MHz from a 2.1 MHz centre and 0.9 MHz from a 1.9 MHz one.
    expected = rejection(1.1e6) - rejection(0.1e6)
    assert low["passband_db"] == pytest.approx(expected, abs=1e-6)
    assert high["passband_db"] == pytest.approx(expected, abs=1e-6)


def test_a_filter_mirrored_to_negative_frequency_reads_negative_image_rejection():
    mirrored = lambda frequency: butterworth(-frequency)
    found = chf.response_figures(record(GRID, +1, mirrored), record(GRID, -1, mirrored))
    assert found["image_db"] == pytest.approx(-rejection(4e6), abs=1e-6)


def test_mismatch_mirrors_part_of_the_image_into_the_channel():
    found = chf.response_figures(record(GRID, +1, butterworth), record(GRID, -1, butterworth, mismatch=0.2))
    # Through 1.1 |H| and mirrored 0.1 |H| at -2 MHz.
    assert found["image_db"] == pytest.approx(rejection(4e6) - 20 * math.log10(math.hypot(1.1, 0.1)), abs=1e-6)


def test_sidebands_of_a_positive_and_a_negative_tone():
    assert chf.sidebands(1.0, -1j, +1) == pytest.approx((1.0, 0.0))
    assert chf.sidebands(1.0, 1j, -1) == pytest.approx((1.0, 0.0))
    assert chf.sidebands(1.0, 1j, +1) == pytest.approx((0.0, 1.0))


def test_record_without_the_alternate_channel_fails():
    cut = GRID[GRID < 11e6]
    with pytest.raises(chf.ChannelError, match="no point at 12 MHz"):
        chf.response_figures(record(cut, +1, butterworth), record(GRID, -1, butterworth))


def test_record_with_no_wanted_response_fails():
    silent = lambda frequency: 0 * frequency
    with pytest.raises(chf.ChannelError, match="no response at \\+2 MHz"):
        chf.response_figures(record(GRID, +1, silent), record(GRID, -1, butterworth))


# CODE SEARCH
def test_code_error_of_a_known_response():
    frequency = np.array([1e6, 2e6, 3e6])
    error = chf.code_error_db(*record(frequency, +1, lambda f: butterworth(f, 2.1e6)))
    assert error == pytest.approx(rejection(1.1e6) - rejection(0.9e6), abs=1e-9)


@pytest.mark.parametrize("errors, code", [({3: 0.2, 9: 0.1}, 9), ({3: 0.1, 9: 0.2}, 3)])
def test_pick_code_takes_the_smallest_error(errors, code):
    table = {level: 5.0 for level in chf.CODES}
    table.update(errors)
    assert chf.pick_code(table) == code


def test_pick_code_takes_the_lower_code_on_a_tie():
    table = {level: 5.0 for level in chf.CODES}
    table.update({11: 0.1, 4: 0.1})
    assert chf.pick_code(table) == 4


def test_pick_code_without_every_code_fails():
    table = {level: 1.0 for level in chf.CODES if level != 15}
    with pytest.raises(chf.ChannelError, match="code 15"):
        chf.pick_code(table)


def test_pick_code_with_nan_fails():
    table = {level: 1.0 for level in chf.CODES}
    table[7] = math.nan
    with pytest.raises(chf.ChannelError, match="code 7"):
        chf.pick_code(table)


def test_search_finds_the_centred_code(tmp_path):
    # Each code moves the centre by 50 kHz, and code 6 centres the filter on 2 MHz.
    frequency = np.array([1e6, 2e6, 3e6])
    for code in chf.CODES:
        centre = CENTRE + (code - 6) * 50e3
        write_response(tmp_path / f"search{code}.txt", *record(frequency, +1, lambda f: butterworth(f, centre)))
    assert chf.search(tmp_path) == 6


def test_search_with_a_missing_record_fails(tmp_path):
    frequency = np.array([1e6, 2e6, 3e6])
    for code in chf.CODES[:-1]:
        write_response(tmp_path / f"search{code}.txt", *record(frequency, +1, butterworth))
    with pytest.raises(chf.ChannelError, match="search15.txt"):
        chf.search(tmp_path)


# RECORDS
@pytest.mark.parametrize("name, message", [
    ("chf_garbled.txt", "not a number"),
    ("chf_axes.txt", "not on one frequency axis"),
    ("no_such_response.txt", "can't read"),
])
def test_broken_response_record_fails(name, message):
    with pytest.raises(chf.ChannelError, match=message):
        chf.read_response(CASES / name, 3)


def test_response_record_round_trip(tmp_path):
    frequency, phasor_i, phasor_q = record(GRID, -1, butterworth)
    write_response(tmp_path / "negative.txt", frequency, phasor_i, phasor_q)
    read = chf.read_response(tmp_path / "negative.txt")
    assert read[0] == pytest.approx(frequency)
    assert read[1] == pytest.approx(phasor_i)
    assert read[2] == pytest.approx(phasor_q)


# HEADER AND DECKS
def test_trim_header_sets_27_c_and_1_8_v_and_keeps_the_models():
    text = chf.trim_header((CASES / "chf_header.spice").read_text())
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 85" not in text and "vdd=1.62" not in text
    assert "res_high__cap_high.spice" in text and "corners/ss.spice" in text


def test_trim_header_without_a_temperature_fails():
    with pytest.raises(chf.ChannelError, match="0 lines set temp"):
        chf.trim_header((CASES / "chf_header_no_temp.spice").read_text())


def test_trim_header_with_two_supplies_fails():
    text = (CASES / "chf_header.spice").read_text() + ".param vdd=1.98\n"
    with pytest.raises(chf.ChannelError, match="2 lines set vdd"):
        chf.trim_header(text)


def test_deck_text_puts_header_cells_and_parameters_ahead_of_the_body(tmp_path):
    text = "Title line\n.include filter.spice\n.include /abs/other.spice\nr1 a 0 1k\n"
    deck = chf.deck_text(text, tmp_path, "/run/header.spice", "/run/cells.spice", [("chf_code", 9), ("t_stop", 3e-6)])
    assert deck.splitlines() == ["Title line", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".param chf_code = 9", ".param t_stop = 3e-06",
                                 f".include {(tmp_path / 'filter.spice').resolve()}", ".include /abs/other.spice",
                                 "r1 a 0 1k"]


# POWER AND MODEL
@pytest.mark.parametrize("first, second", [(2.0, 2.05), (2.05, 2.0)])
def test_power_that_moves_over_the_window_fails(first, second):
    with pytest.raises(chf.ChannelError, match="has not settled"):
        chf.settled_power(first, second)


def test_settled_power_is_the_second_half():
    assert chf.settled_power(2.0, 2.01) == 2.01


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_power_without_a_supply_current_fails(value):
    with pytest.raises(chf.ChannelError, match="supply reads"):
        chf.settled_power(value, 2.0)


@pytest.mark.parametrize("model_gain, error", [(41.0, 1.0), (39.0, -1.0)])
def test_model_error_is_model_less_transistors(model_gain, error):
    found = chf.model_error({"gain_db": model_gain}, 40.0)
    assert found == {"model_chain_gain_db": model_gain, "model_error_db": pytest.approx(error)}


@pytest.mark.parametrize("found", [{}, {"gain_db": math.inf}, {"gain_db": "40"}, None])
def test_model_without_a_gain_fails(found):
    with pytest.raises(chf.ChannelError, match="model"):
        chf.model_error(found, 40.0)


# FILTERED CHAIN
def write_chain(folder, amplitude_i, amplitude_q, emf=2e-3):
    time = np.linspace(0, chf.T_STOP, 4001)
    omega = 2 * math.pi * chf.CHANNEL_IF
    with open(folder / "ch.txt", "w") as handle:
        for t in time:
            handle.write(f"{t:.12e} {amplitude_i * math.cos(omega * t):.12e} "
                         f"{t:.12e} {amplitude_q * math.sin(omega * t):.12e}\n")
    (folder / "ch.meta").write_text(f"fif 2e6 emf {emf} start {chf.T_START} stop {chf.T_STOP}\n")


@pytest.mark.parametrize("amplitude_i, amplitude_q", [(0.2, 0.1), (0.1, 0.2)])
def test_chain_gain_is_the_lower_of_i_and_q(tmp_path, amplitude_i, amplitude_q):
    write_chain(tmp_path, amplitude_i, amplitude_q)
    # 0.1 V against half of 2 mV of EMF
    assert chf.chain_figures(tmp_path) == pytest.approx(40.0, abs=0.01)


def test_chain_without_its_record_fails(tmp_path):
    (tmp_path / "ch.meta").write_text(f"fif 2e6 emf 2e-3 start {chf.T_START} stop {chf.T_STOP}\n")
    with pytest.raises(chf.ChannelError, match="can't read"):
        chf.chain_figures(tmp_path)
