import math

import pytest

from weyquad import compression, sweeps


def value(row, where, number):
    return sweeps.Value(row, where, number, "dB", "schematic")


# LEVELS
def test_levels_of_the_receiver_testbench():
    assert compression.emf_of(-50) == pytest.approx(2e-3, rel=1e-4)
    assert compression.emf_of(-20) == pytest.approx(63.25e-3, rel=1e-3)
    assert compression.dbm_of(2e-3) == pytest.approx(-50, abs=1e-3)
    assert compression.dbm_of(compression.emf_of(-13.5)) == pytest.approx(-13.5)


def test_a_dead_source_has_no_level():
    with pytest.raises(sweeps.SweepError, match="no level"):
        compression.dbm_of(0)


# COMPRESSION POINT
def test_compression_point_on_a_sweep_point():
    points = [(-50, 40.0), (-40, 39.8), (-30, 39.0), (-20, 32.6)]
    assert compression.compression_point(points) == pytest.approx(-30)


def test_compression_point_between_sweep_points():
    points = [(-50, 20.0), (-40, 20.0), (-30, 19.5), (-20, 18.5)]
    assert compression.compression_point(points) == pytest.approx(-25)
    assert compression.compression_point(points, step=2) is None


def test_compression_point_reads_the_levels_in_either_order():
    points = [(-20, 18.5), (-50, 20.0), (-30, 19.5), (-40, 20.0)]
    assert compression.compression_point(points) == pytest.approx(-25)
    assert compression.compression_point(list(reversed(points))) == pytest.approx(-25)


def test_a_gain_that_never_falls_a_decibel_has_no_compression_point():
    assert compression.compression_point([(-50, 18.0), (-30, 18.4), (-10, 17.2)]) is None


def test_compression_point_needs_numbers_and_two_levels():
    with pytest.raises(sweeps.SweepError, match="two levels"):
        compression.compression_point([(-50, 40.0)])
    with pytest.raises(sweeps.SweepError, match="not a number"):
        compression.compression_point([(-50, 40.0), (-40, math.nan)])


# SWITCH POINT
def test_switch_point_follows_the_lowest_compression_point_in_either_order():
    assert compression.switch_points([-27.4, -29.2, -28.0]) == (-35, -41)
    assert compression.switch_points([-29.2, -27.4]) == (-35, -41)


def test_no_switch_point_without_every_corner():
    with pytest.raises(sweeps.SweepError, match="does not compress"):
        compression.switch_points([-28.0, None])
    with pytest.raises(sweeps.SweepError, match="no high-gain"):
        compression.switch_points([])


# VALUES
def test_curves_of_one_corner_by_mode_and_level():
    values = [value("conversion_gain", "tt frf=2.44e9 lg=1 rf_emf=0.0632456", 18.0),
              value("image_rejection", "tt frf=2.44e9 lg=1 rf_emf=0.0632456", 45.0),
              value("conversion_gain", "tt frf=2.44e9 lg=0 rf_emf=0.002", 39.8),
              value("image_rejection", "tt frf=2.44e9 lg=0 rf_emf=0.002", 48.3),
              value("conversion_gain", "fast_hot frf=2.44e9 lg=0 rf_emf=0.002", 35.0),
              value("image_rejection", "fast_hot frf=2.44e9 lg=0 rf_emf=0.002", 50.0)]
    table = compression.curves(values, "tt")
    assert table[0] == [(-50.0, 39.8, 48.3)]
    assert table[1] == [(-20.0, 18.0, 45.0)]


def test_curves_refuse_a_run_without_its_mode_or_half_a_point():
    with pytest.raises(sweeps.SweepError, match="no lg"):
        compression.curves([value("conversion_gain", "tt rf_emf=0.002", 39.8)], "tt")
    with pytest.raises(sweeps.SweepError, match="neither 0 nor 1"):
        compression.curves([value("conversion_gain", "tt lg=0.5 rf_emf=0.002", 39.8)], "tt")
    with pytest.raises(sweeps.SweepError, match="only conversion_gain"):
        compression.curves([value("conversion_gain", "tt lg=0 rf_emf=0.002", 39.8)], "tt")


# CH OUTPUTS
def test_ch_curves_by_mode_and_level():
    values = [value("filtered_gain", "tt chf_code=6.0 frf=2402000000.0 image_emf=0.0 lg=0.0 rf_emf=0.002", 38.5),
              value("filtered_gain", "tt chf_code=6.0 frf=2402000000.0 image_emf=0.0 lg=1.0 rf_emf=0.0632456", 18.2),
              value("filtered_gain", "tt chf_code=6.0 frf=2402000000.0 image_emf=0.0 lg=0.0 rf_emf=0.0632456", 31.0),
              value("filtered_gain", "slow_cold chf_code=9.0 frf=2402000000.0 lg=0.0 rf_emf=0.002", 40.0),
              value("conversion_gain", "tt frf=2.44e9 lg=0 rf_emf=0.002", 39.8)]
    table = compression.ch_curves(values, "tt")
    assert table[0] == [(-50.0, 38.5), (-20.0, 31.0)]
    assert table[1] == [(-20.0, 18.2)]


def test_ch_curves_refuse_a_level_twice_or_a_run_without_its_mode():
    twice = [value("filtered_gain", "tt lg=0 rf_emf=0.002", 38.5), value("filtered_gain", "tt lg=0.0 rf_emf=0.002", 38.4)]
    with pytest.raises(sweeps.SweepError, match="given twice"):
        compression.ch_curves(twice, "tt")
    with pytest.raises(sweeps.SweepError, match="no lg"):
        compression.ch_curves([value("filtered_gain", "tt rf_emf=0.002", 38.5)], "tt")


@pytest.mark.parametrize("if_points, ch_points", [([-28.0, -30.2], [-33.6, -35.1]), ([-33.6, -35.1], [-28.0, -30.2])])
def test_switch_point_from_the_lower_of_the_if_pins_and_the_ch_outputs(if_points, ch_points):
    assert compression.switch_points(if_points + ch_points) == (-41, -47)
