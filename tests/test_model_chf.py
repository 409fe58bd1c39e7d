import math
import pathlib

import numpy as np
import pytest

from weyquad import model, model_bench

CASES = pathlib.Path(__file__).parent / "cases"
CENTRE = 2e6
HALF_BANDWIDTH = 1.4e6


def db(value):
    return 20 * math.log10(abs(value))


def butterworth(ohms=10e3, scale=1.0, cross_sign=1.0, fixed_share=1.0):
    """Third-order Butterworth leapfrog at 1.4 MHz half-bandwidth, shifted to +2 MHz.

    Every R and C is as the prototype g = 1, 2, 1 asks, times scale on each R. The fixed part
    holds fixed_share of each C and bit 0 the rest, so code 1 gives the nominal filter when the
    share is below 1. cross_sign -1 reverses every cross-coupling resistor.
    """
    omega_c = 2 * math.pi * HALF_BANDWIDTH
    capacitance = {1: 1 / (omega_c * ohms), 2: 2 / (3 * omega_c * ohms), 3: 1 / (2 * omega_c * ohms)}
    r = {"rin": ohms, "rd1": ohms, "r21": ohms, "r12": 3 * ohms, "r32": 6 * ohms, "r23": ohms, "rd3": 2 * ohms}
    r.update({f"rx{k}": cross_sign / (2 * math.pi * CENTRE * c) for k, c in capacitance.items()})
    r = {role: value * scale for role, value in r.items()}
    return {"r": r, "fixed": {k: c * fixed_share for k, c in capacitance.items()},
            "bits": {k: [c * (1 - fixed_share), 0.0, 0.0, 0.0] for k, c in capacitance.items()}}


def butterworth_db(offset):
    return -10 * math.log10(1 + (offset / HALF_BANDWIDTH) ** 6)


def tuned(scale):
    """A filter whose R are off by scale, with a bank of 0.787 + 0.0364 n of the nominal C."""
    values = butterworth(scale=scale)
    for k, c in values["fixed"].items():
        values["fixed"][k] = 0.787 * c
        values["bits"][k] = [0.0364 * c * 2 ** bit for bit in range(model.CHF_BITS)]
    return values


# RESPONSE
def test_butterworth_shifted_to_plus_2_mhz():
    values = butterworth()
    response = model.chf_response(values, 0, [CENTRE, CENTRE - HALF_BANDWIDTH, CENTRE + HALF_BANDWIDTH, -CENTRE])
    assert db(response[0]) == pytest.approx(0, abs=1e-9)
    assert db(response[1]) == pytest.approx(-3.0103, abs=1e-4)
    assert db(response[2]) == pytest.approx(-3.0103, abs=1e-4)
    assert db(response[3]) == pytest.approx(butterworth_db(2 * CENTRE), abs=1e-6)
    assert db(response[3]) == pytest.approx(-27.36, abs=0.01)


@pytest.mark.parametrize("offset", [0.3e6, 1.0e6, 2.5e6, 4.0e6])
def test_both_signs_of_frequency(offset):
    values = butterworth()
    upper, lower = model.chf_response(values, 0, [CENTRE + offset, CENTRE - offset])
    assert db(upper) == pytest.approx(butterworth_db(offset), abs=1e-6)
    assert db(lower) == pytest.approx(butterworth_db(offset), abs=1e-6)


def test_reversed_cross_coupling_mirrors_the_passband():
    values = butterworth(cross_sign=-1.0)
    upper, lower = model.chf_response(values, 0, [CENTRE, -CENTRE])
    assert db(lower) == pytest.approx(0, abs=1e-9)
    assert db(upper) == pytest.approx(-27.36, abs=0.01)


def test_resistors_twice_their_value_halve_every_frequency():
    values = butterworth(scale=2.0)
    centre, upper = np.abs(model.chf_response(values, 0, [CENTRE / 2, (CENTRE + HALF_BANDWIDTH) / 2]))
    assert db(centre) == pytest.approx(0, abs=1e-9)
    assert db(upper) == pytest.approx(-3.0103, abs=1e-4)


def test_code_switches_the_bits_it_names():
    values = butterworth(fixed_share=0.5)
    values["bits"] = {k: [1e-12, 2e-12, 4e-12, 8e-12] for k in model.CHF_INTEGRATORS}
    fixed = values["fixed"][2]
    assert model.chf_capacitance(values, 2, 0) == pytest.approx(fixed)
    assert model.chf_capacitance(values, 2, 6) == pytest.approx(fixed + 6e-12)
    assert model.chf_capacitance(values, 2, 9) == pytest.approx(fixed + 9e-12)
    assert model.chf_capacitance(values, 2, 15) == pytest.approx(fixed + 15e-12)


@pytest.mark.parametrize("code", [-1, 16, 2.5, None])
def test_code_outside_chf_tune_fails(code):
    with pytest.raises(model.ModelError, match="not 0 to 15"):
        model.chf_capacitance(butterworth(), 1, code)


# FACTORY RULE
@pytest.mark.parametrize("scale, code", [(1.0, 6), (0.85, 11), (1.10, 3)])
def test_factory_code_brings_rc_home(scale, code):
    assert model.factory_code(tuned(scale)) == code
    assert abs(model.rule_deviation_db(tuned(scale), code)) < 0.2


def test_factory_code_takes_the_lower_code_on_a_tie():
    values = butterworth(fixed_share=0.5)
    values["bits"] = {k: [0.0, 0.0, 0.0, 0.0] for k in model.CHF_INTEGRATORS}
    assert model.factory_code(values) == 0


# I AND Q
def test_ac_phasors_give_each_sign():
    upper, lower = 0.9 * np.exp(0.3j), 0.05 * np.exp(-1.2j)
    channel_i, channel_q = model.filter_iq(upper, lower, 1.0, -1j)
    assert model.response_from_ac(channel_i, channel_q, positive=True) == pytest.approx(upper)
    channel_i, channel_q = model.filter_iq(upper, lower, 1.0, 1j)
    assert model.response_from_ac(channel_i, channel_q, positive=False) == pytest.approx(lower)


def test_ideal_filter_leaves_the_phasors():
    assert model.filter_iq(1.0, 1.0, 0.7 + 0.1j, -0.3j) == pytest.approx((0.7 + 0.1j, -0.3j))


def test_quadrature_tone_passes_with_the_upper_gain():
    channel_i, channel_q = model.filter_iq(0.5, 0.01, 2.0, -2j)
    assert abs(channel_i) == pytest.approx(1.0)
    assert abs(channel_q) == pytest.approx(1.0)
    assert channel_q == pytest.approx(-1j * channel_i)


@pytest.mark.parametrize("mixer, chf", [(30.0, 40.0), (40.0, 30.0)])
def test_rejections_add_as_powers_in_either_order(mixer, chf):
    assert model.combined_rejection_db(mixer, chf) == pytest.approx(-10 * math.log10(1e-3 + 1e-4))
    assert model.combined_rejection_db(30.0, 30.0) == pytest.approx(30 - 10 * math.log10(2))


# NETLIST
def test_cell_is_read_by_instance_name():
    cell = model.read_chf((CASES / "model_chf.spice").read_text())
    assert cell["resistors"]["rx2"] == ("sky130_fd_pr__res_high_po", "l=32.86 w=0.69")
    assert cell["fixed"][3] == ("sky130_fd_pr__cap_mim_m3_1", "l=38.47 w=38.47")
    assert [len(units) for units in cell["bank"][1]] == [1, 2, 4, 8]
    resistors, capacitors = model.chf_geometries(cell)
    assert len(resistors) == 10
    assert len(capacitors) == 6


def test_values_follow_the_geometries():
    cell = model.read_chf((CASES / "model_chf.spice").read_text())
    resistors, capacitors = model.chf_geometries(cell)
    resistance = {key: 1e3 * float(key[1].split("l=")[1].split()[0]) for key in resistors}
    capacitance = {key: 1e-15 * float(key[1].split("l=")[1].split()[0]) ** 2 for key in capacitors}
    values = model.chf_values(cell, resistance, capacitance)
    assert values["r"]["r32"] == pytest.approx(187.76e3)
    assert values["fixed"][1] == pytest.approx(54.46 ** 2 * 1e-15)
    assert values["bits"][2] == pytest.approx([9.44 ** 2 * 1e-15 * 2 ** bit for bit in range(4)])


@pytest.mark.parametrize("name, message", [
    ("model_chf_no_rx2.spice", "no instance xrx2ip"),
    ("model_chf_short_bank.spice", r"bit 3 of integrator 2 holds units \[0, 1, 2, 3, 4, 5, 6\], not 0 to 7"),
    ("model_chf_swapped_device.spice", "xr12ip is a sky130_fd_pr__cap_mim_m3_1, not a res_"),
])
def test_garbled_cell_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_chf((CASES / name).read_text())


def test_missing_cell_fails():
    with pytest.raises(model.ModelError, match="no subcircuit chf"):
        model.read_chf((CASES / "model_ppf_stray.spice").read_text())


def test_missing_geometry_value_fails():
    cell = model.read_chf((CASES / "model_chf.spice").read_text())
    resistors, capacitors = model.chf_geometries(cell)
    with pytest.raises(model.ModelError, match="no simulated value"):
        model.chf_values(cell, {key: 1e4 for key in resistors[1:]}, {key: 1e-12 for key in capacitors})
    with pytest.raises(model.ModelError, match="simulated as -1e-12 F"):
        model.chf_values(cell, {key: 1e4 for key in resistors}, {key: -1e-12 for key in capacitors})


# NOISE
def test_own_noise_counts_each_device_of_the_filter_once():
    text = (CASES / "model_chf_noise.txt").read_text()
    assert model.own_noise(text, "xchf", "chf noise") == pytest.approx(math.sqrt(14) * 1e-8)


def test_own_noise_of_an_absent_instance_fails():
    with pytest.raises(model.ModelError, match="no device of xlpf"):
        model.own_noise((CASES / "model_chf_noise.txt").read_text(), "xlpf", "chf noise")


def test_garbled_noise_listing_fails():
    with pytest.raises(model.ModelError, match="can't read"):
        model.own_noise("onoise_r.xchf.xr1.rbody = 1e-8,2e-9,3\n", "xchf", "chf noise")


# BENCH ARITHMETIC
def test_units_listing_gives_r_and_c():
    omega = 2 * math.pi * model.CHANNEL_IF
    listing = {"vgr0#branch": 1 / 15e3 + 0j, "vgr1#branch": 1 / 45e3 + 0j, "vgc0#branch": 1j * omega * 7.58e-12}
    resistance, capacitance = model_bench.geometry_values(listing, ["a", "b"], ["c"], "trim.txt")
    assert resistance == pytest.approx({"a": 15e3, "b": 45e3})
    assert capacitance == pytest.approx({"c": 7.58e-12})
    with pytest.raises(model.ModelError, match="holds no vgc0#branch"):
        model_bench.geometry_values({"vgr0#branch": 1 / 15e3}, ["a"], ["c"], "trim.txt")


def test_ac_records_give_the_response_at_both_signs():
    frequencies, upper, lower = model_bench.chf_ac(CASES / "model_chf_ac")
    values = butterworth()
    assert upper == pytest.approx(model.chf_response(values, 0, frequencies), rel=1e-6)
    assert lower == pytest.approx(model.chf_response(values, 0, -frequencies), rel=1e-6)
    assert model_bench.model_error_db(values, 0, frequencies, upper, lower) < 1e-5


@pytest.mark.parametrize("shift_db", [0.5, -0.5])
def test_model_error_is_the_largest_difference_in_either_direction(shift_db):
    values = butterworth()
    frequencies = np.array([0.5e6, 2e6, 4e6])
    upper = model.chf_response(values, 0, frequencies)
    lower = model.chf_response(values, 0, -frequencies)
    lower[1] *= 10 ** (shift_db / 20)
    assert model_bench.model_error_db(values, 0, frequencies, upper, lower) == pytest.approx(0.5, abs=1e-9)


def test_garbled_ac_record_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model_bench.chf_ac(CASES / "model_chf_ac_garbled")
    with pytest.raises(model.ModelError, match="can't read"):
        model_bench.chf_ac(CASES / "no_such_folder")


# CHAIN AT THE CH OUTPUTS
def if_fit(gain, coupling):
    frequencies = np.logspace(5, 7.5, 30)
    response = gain * (1j * frequencies / coupling) / (1 + 1j * frequencies / coupling)
    return model.fit_if_response(frequencies, response)


def chain_blocks(chf_noise=0.0):
    """Taps of 0.2 V (I) and 0.18 V (Q) at 1 V of LO EMF, 0.5 degrees of I-to-Q error."""
    step = math.radians(0.5) / 2
    taps = [(0.2 if k % 2 == 0 else 0.18) * np.exp(1j * (k * math.pi / 4 - (step if k % 2 else 0))) for k in range(8)]
    return {"lna_gain": 10.0, "lna_gain_low": 1.0, "lna_nf_db": 2.0, "lna_nf_low_db": 6.0,
            "taps": taps, "lo_emf": 1.12, "buffer_gain": 2.0, "mixer_points": [(0.3, 3.0), (0.4, 4.0), (0.5, 5.0)],
            "if_node_i": if_fit(2.0, 1e3), "if_node_q": if_fit(2.0, 1e3), "if_trans": if_fit(3e3, 1e6),
            "fif": 8e6, "mixer_noise": 1e-7, "mixer_noise_ch": 1e-7,
            "chf_values": butterworth(), "chf_code": 0, "chf_noise": chf_noise}


def test_filtered_gain_is_the_if_gain_through_the_passband():
    found = model.chain_figures(chain_blocks())
    assert found["chf_gain_db"] == pytest.approx(0, abs=1e-9)
    # Quadrature I and Q of unequal gain: the CH outputs carry their mean, less the mirror.
    ratio = model.conversion_at(if_fit(3e3, 1e6), model.CHANNEL_IF, 8e6, 1.0)
    mean = (10 ** (found["gain_i_db"] / 20) + 10 ** (found["gain_q_db"] / 20)) / 2 * ratio
    assert found["filtered_gain_db"] == pytest.approx(db(mean), abs=0.05)
    assert found["if_2mhz_gain_db"] < found["filtered_gain_db"]


def test_filtered_image_rejection_adds_both_paths():
    found = model.chain_figures(chain_blocks())
    assert found["chf_image_db"] == pytest.approx(27.36, abs=0.01)
    expected = -10 * math.log10(10 ** (-found["irr_db"] / 10) + 10 ** (-found["chf_image_db"] / 10))
    assert found["filtered_irr_db"] == pytest.approx(expected)
    assert found["filtered_irr_db"] < min(found["irr_db"], found["chf_image_db"])


def test_filter_noise_adds_to_the_channel_noise_figure():
    quiet = model.chain_figures(chain_blocks(chf_noise=0.0))
    assert quiet["nf_filtered_db"] == pytest.approx(quiet["nf_2mhz_db"], abs=1e-9)
    assert quiet["chf_nf_added_db"] == pytest.approx(0, abs=1e-9)

    # The filter's noise equal to the chain's at the IF pins doubles the referred part.
    noisy = model.chain_figures(chain_blocks(chf_noise=1e-7))
    lna = 10 ** (2.0 / 10)
    chain_part = 10 ** (quiet["nf_2mhz_db"] / 10) - lna
    assert noisy["nf_filtered_db"] == pytest.approx(10 * math.log10(lna + 2 * chain_part), abs=1e-9)


# MIXER AT THE CHANNEL IF'S LO
def test_mixer_point_at_an_lo_off_the_test_if_grid():
    # LO 1.239 GHz holds 154.875 periods in the 125 ns window, so each tone takes its own whole periods.
    flo = (2.480e9 - model.CHANNEL_IF) / 2
    frf = 2 * flo + model_bench.FIF
    time = np.linspace(0, model_bench.MIXER_WINDOW[1], 120000)
    lo = 2 * math.pi * flo * time
    columns = [2 * 0.45 * np.cos(lo), 2 * 0.45 * np.sin(lo), 0.02 * np.cos(2 * math.pi * frf * time + 0.4),
               0.6 + 0.1 * np.cos(2 * math.pi * model_bench.FIF * time - 1.1)]
    data = np.column_stack([value for column in columns for value in (time, column)])
    gate, gain = model_bench.mixer_point(data, frf, flo, model_bench.FIF)
    assert gate == pytest.approx(0.45, rel=1e-3)
    assert gain == pytest.approx(5.0, rel=2e-3)
    with pytest.raises(model_bench.iq.RecordError, match="not a whole number"):
        model_bench.iq.fit_tone(time, columns[0], flo, *model_bench.MIXER_WINDOW)


def test_whole_periods_of_each_tone():
    assert model_bench.whole_periods(8e6, 50e-9, 175e-9) == pytest.approx((50e-9, 175e-9))
    assert model_bench.whole_periods(1.2e9, 50e-9, 175e-9)[1] == pytest.approx(175e-9)
    start, stop = model_bench.whole_periods(1.239e9, 50e-9, 175e-9)
    assert (stop - start) * 1.239e9 == pytest.approx(154)
    with pytest.raises(model.ModelError, match="no whole period"):
        model_bench.whole_periods(1e6, 50e-9, 175e-9)


def test_lead_resistor_turns_the_capacitor_into_a_series_rc():
    s = 2j * math.pi * 1e6
    assert model.capacitor_admittance(s, 1e-12, 0.0) == pytest.approx(s * 1e-12)
    # at the corner 1/(2 pi R C) the admittance is half the capacitor's, at 45 degrees
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    y = model.capacitor_admittance(2j * math.pi * corner, 1e-12, 1e3)
    assert abs(y) == pytest.approx(1 / 1e3 / math.sqrt(2))
    assert np.angle(y, deg=True) == pytest.approx(45)
