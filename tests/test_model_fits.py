import numpy as np
import pytest

from model.spice import SimulationFailed
from model import fits
from model.deck import T_REF
from model.measure import MeasureError

VDD = 1.2
REFBUF = 50e-12
DIVBUF = 60e-12
RAMP = 20e-12


def trapezoid(time, rises, falls):
    """A 0 to VDD logic wave crossing VDD/2 at each rise and fall."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
        wave += up - down
    return VDD * wave


def pump_run(i_up, i_dn, t_up=300e-12, t_dn=250e-12, overlap=140e-12, q_tup=4e-15, q_tdn=3e-15):
    """Synthetic pump run: the detector and pump as the model has them, with ref's pin REFBUF after its source
    edge and div's pin DIVBUF after its own."""
    time = np.arange(0, fits.PUMP_FIRST + len(fits.PUMP_OFFSETS) * T_REF, 1e-12)
    ref = fits.PUMP_FIRST + T_REF * np.arange(len(fits.PUMP_OFFSETS))
    ref_pin = ref + REFBUF
    div_pin = ref + np.array(fits.PUMP_OFFSETS) + DIVBUF
    up_rise, dn_rise = ref + t_up, div_pin + t_dn
    reset = np.maximum(up_rise, dn_rise) + overlap
    tracking = np.arange(len(ref)) >= 6
    up_rise, dn_rise, reset = up_rise[~tracking], dn_rise[~tracking], reset[~tracking]
    columns = [trapezoid(time, ref_pin, ref_pin + T_REF / 2), trapezoid(time, div_pin, div_pin + T_REF / 2),
               trapezoid(time, up_rise, reset), trapezoid(time, dn_rise, reset)]
    into_ctrl = i_up * columns[2] / VDD - i_dn * columns[3] / VDD
    into_int = np.zeros_like(time)
    for cycle, charge in ((7, -q_tdn), (9, q_tup)):
        pulse = (time > ref[cycle] + 100e-12) & (time < ref[cycle] + 300e-12)
        into_int[pulse] = charge / 200e-12
    return time, np.column_stack(columns + [into_ctrl, into_int]), ref


def test_log_interpolation_between_anchors():
    codes, frequencies = [0, 8, 16], [1e9, 2e9, 4e9]
    assert fits.log_interpolate(codes, frequencies, 4) == pytest.approx(np.sqrt(2) * 1e9)
    assert fits.log_interpolate(codes, frequencies, 16) == pytest.approx(4e9)


def test_nearest_band_on_a_log_axis():
    codes, frequencies = [0, 8, 16], [1e9, 2e9, 4e9]
    assert fits.nearest_band(codes, frequencies, 2e9) == 8
    assert fits.nearest_band(codes, frequencies, 2.19e9) == 9
    assert fits.nearest_band(codes, frequencies, 10e9) == 16


@pytest.mark.parametrize("i_up, i_dn", [(25e-6, 30e-6), (30e-6, 25e-6)])
def test_pump_currents_land_in_their_own_slots(i_up, i_dn):
    time, data, ref = pump_run(i_up, i_dn)
    fit = fits.pump_figures(time, data, ref, VDD, {})
    assert fit["i_up"] == pytest.approx(i_up, rel=0.01)
    assert fit["i_dn"] == pytest.approx(i_dn, rel=0.01)


def test_pump_edges_overlap_and_zero():
    time, data, ref = pump_run(25e-6, 25e-6, t_up=300e-12, t_dn=250e-12)
    figures = {}
    fit = fits.pump_figures(time, data, ref, VDD, figures)
    assert fit["t_up"] == pytest.approx(300e-12 - REFBUF, abs=2e-12)
    assert fit["refbuf"] == pytest.approx(REFBUF, abs=1e-12)
    assert fit["t_dn_measured"] == pytest.approx(250e-12, abs=2e-12)
    assert fit["overlap"] == pytest.approx(140e-12, abs=2e-12)
    # equal currents: zero charge where up and dn rise together, at div_pin - ref_pin = t_up - t_dn - REFBUF
    assert fit["zero_s"] == pytest.approx(300e-12 - 250e-12 - REFBUF, abs=3e-12)
    assert figures["fit_pump_overlap_ps"] == pytest.approx(140, abs=2)


def test_pump_zero_follows_the_delays():
    time, data, ref = pump_run(25e-6, 25e-6, t_up=300e-12, t_dn=320e-12)
    fit = fits.pump_figures(time, data, ref, VDD, {})
    # up rises at ref + t_up, dn at div_pin + t_dn; equal at div_pin - ref_pin = t_up - t_dn - REFBUF
    assert fit["zero_s"] == pytest.approx(300e-12 - 320e-12 - REFBUF, abs=3e-12)


def test_pump_model_detector_reproduces_the_zero():
    time, data, ref = pump_run(25e-6, 30e-6, t_up=300e-12, t_dn=320e-12)
    fit = fits.pump_figures(time, data, ref, VDD, {})
    # the model's charge at its own zero, both edges at the detector's pins
    x = fit["zero_s"] + fit["t_dn"] - fit["t_up"]
    charge = fit["i_up"] * (fit["overlap"] + max(x, 0)) - fit["i_dn"] * (fit["overlap"] + max(-x, 0))
    assert abs(charge) < 0.02 * fit["i_up"] * fit["overlap"]


def test_tracking_charges_carry_their_sign():
    time, data, ref = pump_run(25e-6, 25e-6, q_tup=4e-15, q_tdn=3e-15)
    fit = fits.pump_figures(time, data, ref, VDD, {})
    assert fit["q_tup"] == pytest.approx(4e-15, rel=0.02)
    assert fit["q_tdn"] == pytest.approx(3e-15, rel=0.02)
    time, data, ref = pump_run(25e-6, 25e-6, q_tup=-4e-15, q_tdn=-3e-15)
    fit = fits.pump_figures(time, data, ref, VDD, {})
    assert fit["q_tup"] == pytest.approx(-4e-15, rel=0.02)
    assert fit["q_tdn"] == pytest.approx(-3e-15, rel=0.02)


def test_pump_fit_refuses_a_reversed_pump():
    time, data, ref = pump_run(25e-6, 25e-6)
    data[:, 4] = -data[:, 4]
    with pytest.raises(SimulationFailed):
        fits.pump_figures(time, data, ref, VDD, {})


def test_pump_fit_refuses_a_missing_edge():
    time, data, ref = pump_run(25e-6, 25e-6)
    data[:, 2] = 0
    with pytest.raises((SimulationFailed, MeasureError)):
        fits.pump_figures(time, data, ref, VDD, {})
