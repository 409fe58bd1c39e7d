import math
import pathlib

import numpy as np
import pytest

from weyquad import model

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FLO = 1.216e9
OMEGA = 2 * math.pi * FLO
FIF = 8e6


def db(value):
    return 20 * math.log10(abs(value))


# GAIN SPLIT
def divider_chain(frequency, source_ohms=3e3, input_ohms=29e3, feedback_ohms=78e3, coupling=19e-12):
    """Mixer current into its output resistance, then Cc and Rin into the IF amplifier's virtual ground.

    Returns (node voltage, output voltage) per ampere of mixer current.
    """
    branch = input_ohms + 1 / (2j * math.pi * frequency * coupling)
    node = 1 / (1 / source_ohms + 1 / branch)
    return node, -feedback_ohms * node / branch


def test_gain_split_at_the_mixer_node_is_exact():
    frequencies = np.logspace(5, 7.5, 40)
    node, output = divider_chain(frequencies)
    coefficients = model.fit_if_response(frequencies, output / node)
    node_at_if, output_at_if = divider_chain(FIF)

    mixer_figure = abs(node_at_if)                    # loaded by the IF amplifier's input
    if_figure = abs(model.if_response(coefficients, FIF))
    assert mixer_figure * if_figure == pytest.approx(abs(output_at_if), rel=1e-9)

    # Taking the IF figure from the mixer's Thevenin source counts Rin/(Rin+Ro) twice.
    thevenin = abs(output_at_if) / 3e3
    assert db(mixer_figure * thevenin) - db(output_at_if) == pytest.approx(db(29 / 32), abs=0.02)
    assert db(mixer_figure * thevenin) - db(output_at_if) < -0.8


def test_coupling_pole_of_a_known_response():
    frequencies = np.logspace(5, 7, 30)
    response = 2.0 * (1j * frequencies / 0.25e6) / (1 + 1j * frequencies / 0.25e6) / (1 + 1j * frequencies / 60e6)
    gain, pole = model.coupling_pole(model.fit_if_response(frequencies, response))
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert pole == pytest.approx(0.25e6, rel=1e-6)


# POLYPHASE RECURSION
def reference_stages(resistor, capacitor):
    """Stages 2 and 3 of the reference filter: equation (8), then equation (11)."""
    quad = [f"x1_{k}" for k in range(4)]
    split = [f"x2_{k}" for k in range(8)]
    taps = [f"x3_{k}" for k in range(8)]
    second = []
    for m in range(4):
        second += [(split[2 * m], quad[m], resistor), (split[2 * m], quad[m], resistor),
                   (split[2 * m], quad[m], capacitor), (split[2 * m], quad[m - 1], capacitor),
                   (split[2 * m + 1], quad[m], resistor), (split[2 * m + 1], quad[(m + 1) % 4], resistor),
                   (split[2 * m + 1], quad[m], capacitor), (split[2 * m + 1], quad[m], capacitor)]
    third = [(taps[k], split[k], resistor) for k in range(8)] + [(taps[k], split[k - 1], capacitor) for k in range(8)]
    return quad, split, taps, second, third


def test_second_stage_matches_equation_8():
    quad, split, _, second, _ = reference_stages(1.0, 1j)
    nodes = model.solve_ladder(second, [quad, split], {}, fixed=dict(zip(quad, [1, 1j, -1, -1j])))
    errors = model.neighbour_errors([nodes[node] for node in split])
    for difference, phase in errors:
        assert difference == pytest.approx(0, abs=1e-9)
        assert abs(phase) == pytest.approx(math.degrees(math.atan(3) - math.atan(1 / 3)) - 45, abs=1e-9)
    assert nodes[split[0]] == pytest.approx((3 + 1j) / (2 * (1 + 1j)))


def test_third_stage_matches_equation_11():
    quad, split, taps, second, third = reference_stages(1.0, 1j)
    nodes = model.solve_ladder(second, [quad, split], {}, fixed=dict(zip(quad, [1, 1j, -1, -1j])))
    nodes = model.solve_ladder(third, [split, taps], {}, fixed={node: nodes[node] for node in split})
    errors = model.neighbour_errors([nodes[node] for node in taps])
    for difference, phase in errors:
        assert abs(phase) == pytest.approx(0, abs=1e-9)
        assert abs(difference) == pytest.approx(db(3 / (2 * math.sqrt(2))), abs=1e-9)
    assert abs(errors[0][0]) == pytest.approx(0.51, abs=0.005)


def test_loading_by_the_next_stage_counts():
    quad, split, taps, second, third = reference_stages(1.0, 1j)
    nodes = model.solve_ladder(second + third, [quad, split, taps], {}, fixed=dict(zip(quad, [1, 1j, -1, -1j])))
    difference = abs(model.neighbour_errors([nodes[node] for node in taps])[0][0])
    assert difference < 0.4


def schematic_filter(scale_stage=None, factor=1.0):
    netlist = model.read_filter((ROOT / "cells" / "ppf.spice").read_text())
    series = 1 / 1970.0
    elements = []
    for a, b, y in model.filter_elements(netlist, OMEGA, (series, 0, 0), 1j * OMEGA * 53e-15):
        stage = max(model.node_level(node) for node in (a, b) if node != model.GROUND)
        if y == series and stage == scale_stage:
            y = y * factor
        elements.append((a, b, y))
    levels = model.filter_levels(elements)
    buffer = 1 / 3e3 + 1j * OMEGA * 100e-15
    nodes = model.solve_ladder(elements, levels, {node: buffer for node in levels[-1]},
                               drive=(model.SOURCE_OHMS, {"lop": 1.0, "lon": -1.0}))
    taps = model.tap_errors([nodes[f"ph{k}"] for k in range(8)])
    figures = model.iq_figures(taps["amplitude_i"], taps["amplitude_q"], taps["phase_error_deg"])
    return taps, figures


def test_drawn_stage_r_slip_is_seen():
    taps, figures = schematic_filter()
    assert abs(taps["phase_error_deg"]) < 0.3
    assert figures["irr_db"] > 55

    # The split stage's R at twice its value (a unit written in series, not in parallel).
    slipped_taps, slipped = schematic_filter(scale_stage=2, factor=0.5)
    assert abs(slipped_taps["phase_error_deg"] - taps["phase_error_deg"]) > 0.5
    assert figures["irr_db"] - slipped["irr_db"] > 10

    # Stage 1 is symmetric in I and Q, so there the slip shows in the tap level.
    slipped_taps, _ = schematic_filter(scale_stage=1, factor=0.5)
    assert db(slipped_taps["amplitude_i"] / taps["amplitude_i"]) < -1


def test_wiring_between_distant_stages_is_folded_exactly():
    quad, split, taps, second, third = reference_stages(1 / 2e3, 1j * OMEGA * 65e-15)
    stray = [(quad[0], taps[3], 1j * OMEGA * 5e-15), (quad[2], taps[6], 1j * OMEGA * 3e-15)]
    levels = [quad, split, taps]
    fixed = dict(zip(quad, [1, 1j, -1, -1j]))
    nodes = model.solve_ladder(second + third + stray, levels, {}, fixed=fixed)

    # The same network solved in one nodal matrix, with the quad nodes as sources.
    inner = split + taps
    index = {node: i for i, node in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)), complex)
    current = np.zeros(len(inner), complex)
    for a, b, y in second + third + stray:
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += y
                if there in index:
                    matrix[index[here], index[there]] -= y
                else:
                    current[index[here]] += y * fixed[there]
    exact = np.linalg.solve(matrix, current)
    for node in inner:
        assert nodes[node] == pytest.approx(exact[index[node]], rel=1e-9)


# I AND Q
def test_lower_of_i_and_q_in_both_orders():
    first = model.iq_figures(10.0, 9.0, 1.0)
    second = model.iq_figures(9.0, 10.0, 1.0)
    assert first["gain_db"] == pytest.approx(db(9))
    assert second["gain_db"] == pytest.approx(db(9))
    assert first["irr_db"] == pytest.approx(second["irr_db"], abs=1e-9)
    ratio, phase = 0.9, math.radians(1.0)
    expected = 10 * math.log10((1 + 2 * ratio * math.cos(phase) + ratio**2) / (1 - 2 * ratio * math.cos(phase) + ratio**2))
    assert first["irr_db"] == pytest.approx(expected, abs=1e-9)
    assert first["iq_gain_db"] == pytest.approx(-second["iq_gain_db"])


LO_EMF = 1.12
FREQUENCIES = np.logspace(5, 7.5, 30)


def if_fit(gain, coupling=1e3):
    response = gain * (1j * FREQUENCIES / coupling) / (1 + 1j * FREQUENCIES / coupling) / (1 + 1j * FREQUENCIES / 1e12)
    return model.fit_if_response(FREQUENCIES, response)


def blocks_with_taps(amplitude_i, amplitude_q, phase_error_deg=0.5, if_i=2.0, if_q=2.0):
    """Taps at 1 V of LO EMF; the bench's LO EMF of 1.12 V scales them."""
    step = math.radians(phase_error_deg) / 2
    taps = [(amplitude_i if k % 2 == 0 else amplitude_q) * np.exp(1j * (k * math.pi / 4 - (step if k % 2 else 0)))
            for k in range(8)]
    return {"lna_gain": 10.0, "lna_gain_low": 1.0, "lna_nf_db": 2.0, "lna_nf_low_db": 6.0,
            "taps": taps, "lo_emf": LO_EMF, "buffer_gain": 2.0,
            "mixer_points": [(0.3, 3.0), (0.4, 4.0), (0.5, 5.0)],
            "if_node_i": if_fit(if_i), "if_node_q": if_fit(if_q), "if_trans": if_fit(3e3, coupling=1e6),
            "fif": FIF, "mixer_noise": 1e-7, "mixer_noise_ch": 1e-7,
            "timeline": {"SETTLE_OFF": 12}, "bias_settled": 1e-6, "cap_open": 1.0, "cap_closed": 1.0}


def chain_gain(tap, if_gain):
    """10 (LNA) x 10 x gate amplitude (mixer) x the IF gain, gate amplitude = 2 x 1.12 x tap."""
    return 10 * 10 * 2 * LO_EMF * tap * if_gain


@pytest.mark.parametrize("taps, if_gains, lower", [
    ((0.2, 0.18), (2.0, 2.0), "q"),
    ((0.18, 0.2), (2.0, 2.0), "i"),
    ((0.2, 0.18), (2.0, 2.5), "i"),
    ((0.2, 0.18), (2.5, 2.0), "q"),
])
def test_model_gain_takes_the_lower_chain(taps, if_gains, lower):
    found = model.evaluate(blocks_with_taps(*taps, if_i=if_gains[0], if_q=if_gains[1]))
    gain_i, gain_q = chain_gain(taps[0], if_gains[0]), chain_gain(taps[1], if_gains[1])
    assert found["gain_i_db"] == pytest.approx(db(gain_i), abs=1e-6)
    assert found["gain_q_db"] == pytest.approx(db(gain_q), abs=1e-6)
    assert found["gain_db"] == pytest.approx(db(min(gain_i, gain_q)), abs=1e-6)
    assert found[f"gain_{lower}_db"] == pytest.approx(found["gain_db"])
    assert found["irr_db"] == pytest.approx(model.iq_figures(gain_i, gain_q, 0.5)["irr_db"], abs=1e-6)


def test_low_gain_takes_the_lna_step_alone():
    found = model.evaluate(blocks_with_taps(0.2, 0.18, if_i=2.0, if_q=2.5))
    assert found["low_gain_db"] == pytest.approx(db(chain_gain(0.2, 2.0) / 10), abs=1e-6)
    assert found["gain_db"] - found["low_gain_db"] == pytest.approx(20, abs=1e-6)
    assert found["lna_low_gain_db"] == pytest.approx(0, abs=1e-9)


def test_conversion_follows_the_transimpedance():
    # A coupling pole at 1 MHz: |H(2 MHz)| / |H(8 MHz)| = (2 / sqrt(5)) / (8 / sqrt(65)).
    ratio = (2 / math.sqrt(5)) / (8 / math.sqrt(65))
    assert model.conversion_at(if_fit(3e3, coupling=1e6), 2e6, 8e6, 1.0) == pytest.approx(ratio, rel=1e-6)


def test_noise_figure_at_both_ifs():
    blocks = blocks_with_taps(0.2, 0.2, if_i=2.0, if_q=2.5)
    source = math.sqrt(4 * model.BOLTZMANN * model.NOISE_KELVIN * model.SOURCE_OHMS)
    conversion = 10 * 2 * LO_EMF * 0.2 * 2.0                       # mixer and I chain's IF gain
    ratio = (2 / math.sqrt(5)) / (8 / math.sqrt(65))
    # Referred to the source EMF (LNA gain 10, half of it from the EMF) each equals the source noise.
    blocks["mixer_noise"] = source * 5 * conversion
    blocks["mixer_noise_ch"] = source * 5 * conversion * ratio
    found = model.evaluate(blocks)
    both = 10 * math.log10(10 ** 0.2 + 1)
    assert found["nf_db"] == pytest.approx(both, abs=1e-6)
    assert found["nf_2mhz_db"] == pytest.approx(both, abs=1e-6)
    # In low gain the LNA gives 20 dB less, so the same noise counts 100 times.
    assert found["low_gain_nf_db"] == pytest.approx(10 * math.log10(10 ** 0.6 + 100), abs=1e-6)

    # The 8 MHz density read at 2 MHz, where the conversion is lower, counts 1 / ratio^2 times.
    blocks["mixer_noise_ch"] = blocks["mixer_noise"]
    assert model.evaluate(blocks)["nf_2mhz_db"] == pytest.approx(10 * math.log10(10 ** 0.2 + 1 / ratio**2), abs=1e-6)


def test_tap_phase_error_sign():
    lagging_q = blocks_with_taps(0.2, 0.2, phase_error_deg=1.0)["taps"]
    assert model.tap_errors(lagging_q)["phase_error_deg"] == pytest.approx(1.0, abs=1e-9)
    leading_q = blocks_with_taps(0.2, 0.2, phase_error_deg=-1.0)["taps"]
    assert model.tap_errors(leading_q)["phase_error_deg"] == pytest.approx(-1.0, abs=1e-9)


# NOISE AND WAKE-UP
def test_friis_with_a_quiet_mixer_is_the_lna():
    assert model.noise_figure_db(2.0, 10.0, 0.0, 10.0) == pytest.approx(2.0)


def test_friis_adds_the_referred_mixer_noise():
    source = 4 * model.BOLTZMANN * model.NOISE_KELVIN * model.SOURCE_OHMS
    mixer_noise = math.sqrt(source) * 5 * 20     # referred to the EMF it equals the source noise
    assert model.noise_figure_db(0.0, 10.0, mixer_noise, 20.0) == pytest.approx(10 * math.log10(2))


def test_held_noise_removes_the_gm_flicker():
    text = (CASES / "model_noise.txt").read_text()
    assert model.held_noise(text, ("xmix.xgmp", "xmix.xgmn")) == pytest.approx(math.sqrt(9e-14 - 2 * 2.25e-14))


def test_wake_counts_the_coupling_decay():
    timeline = {"SETTLE_OFF": 12}
    tau = 0.7e-6
    released = 12 * model.CLOCK_PERIOD
    assert model.wake_time(timeline, 0.5e-6, 0.05, tau) == pytest.approx(released)
    assert model.wake_time(timeline, 1.8e-6, 0.05, tau) == pytest.approx(1.8e-6)
    assert model.wake_time(timeline, 0, 2 * model.ONE_DB, tau) == pytest.approx(released + tau * math.log(2))
    release = model.coupling_release(1.0 + 1.0j, 1.0, 2 * math.pi * FIF, tau)
    assert release == pytest.approx(1 / (2 * math.pi * FIF * tau))


def test_timeline_from_the_sequencer():
    timeline = model.read_timeline((ROOT / "rtl" / "seq.sv").read_text())
    assert timeline["SETTLE_OFF"] > timeline["SETTLE_ON"] > timeline["RF_AT"] > model.SYNC_EDGES


# BROKEN INPUTS
def test_block_figures_are_read():
    figures = model.read_figures((CASES / "model_lna.txt").read_text(), ["lna_gain", "lna_nf_db"], "lna")
    assert figures == {"lna_gain": 8.45122, "lna_nf_db": 1.69249}


def test_missing_block_figure_fails():
    with pytest.raises(model.ModelError, match="lna: the run printed no lna_nf_db"):
        model.read_figures((CASES / "model_lna_missing.txt").read_text(), ["lna_gain", "lna_nf_db"], "lna")


def test_garbled_block_figure_fails():
    with pytest.raises(model.ModelError, match="lna_gain = '8.45x22' is not a number"):
        model.read_figures((CASES / "model_lna_garbled.txt").read_text(), ["lna_gain", "lna_nf_db"], "lna")


def test_missing_noise_listing_fails():
    with pytest.raises(model.ModelError, match="no onoise_spectrum"):
        model.held_noise("frequency = 8e6\n", ("xmix.xgmp",))


def test_filter_node_outside_the_stages_fails():
    netlist = model.read_filter((CASES / "model_ppf_stray.spice").read_text())
    elements = model.filter_elements(netlist, OMEGA, (1e-3, 0, 0), 1e-3j)
    with pytest.raises(model.ModelError, match="node tap9 belongs to no stage"):
        model.filter_levels(elements)


def test_filter_with_two_resistor_units_fails():
    with pytest.raises(model.ModelError, match="expected one r unit"):
        model.read_filter((CASES / "model_ppf_two_units.spice").read_text())


def test_missing_filter_fails():
    with pytest.raises(model.ModelError, match="no subcircuit ppf"):
        model.read_filter("* nothing here\n")


def test_gate_amplitude_outside_the_simulated_range_fails():
    with pytest.raises(model.ModelError, match="outside the simulated"):
        model.mixer_gain_at([(0.3, 3.0), (0.4, 4.0), (0.5, 5.0)], 0.6)
