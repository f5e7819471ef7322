import math
from pathlib import Path

import numpy as np
import pytest

from achtag.ber import (BIT_S, SAMPLE_HZ, STREAM_S, amplitude_at, band_noise, decisions, equation_point,
                        index_for_snr, manchester_levels, model_parameters)
from achtag.model import (centre_at, centre_law, BAND_HZ, OSDI, SUBCIRCUIT, ModelError, Parameters, amplitude_error_db, band_pass, ber,
                          ber_text, block_parameters, comparator_noise, db, detector_law, fit, link_snr, mid_amplitude,
                          printed_figures, signal_distance, snr, spice_lines, spice_number, subcircuit_defaults,
                          swing)

CASES = Path(__file__).parent / "cases"
LOOP = ("gain_db", "hp_khz", "lp_khz")
VDD = 1.2


# detector law

def test_law_recovers_a_known_power_law():
    k, n, m = 2.0, 1.5, 0.02
    low = 0.1
    dc = k * low ** n
    step = k * (low * (1 + m) / (1 - m)) ** n - dc
    fitted_k, fitted_n = detector_law(low * 1e3, dc * 1e3, step * 1e3, m)
    assert fitted_n == pytest.approx(1.5, rel=1e-9)
    assert fitted_k == pytest.approx(2.0, rel=1e-9)


def test_square_law_step_is_about_four_times_the_index():
    # n = 2: step/dc = ((1+m)/(1-m))^2 - 1, close to 4m
    m = 0.01
    step = 100 * (((1 + m) / (1 - m)) ** 2 - 1)
    k, n = detector_law(50.0, 100.0, step, m)
    assert n == pytest.approx(2.0, rel=1e-9)
    assert k == pytest.approx(0.1 / 0.05 ** 2, rel=1e-9)


def test_law_reproduces_the_carrier_stage_levels():
    # rf_peak is read at A(1-m): the law must give dc there and dc + step at A(1+m)
    rf_peak_mv, dc_mv, step_mv = 105.7, 70.17, 4.478
    k, n = detector_law(rf_peak_mv, dc_mv, step_mv)
    amplitude = mid_amplitude(rf_peak_mv)
    assert k * (amplitude * 0.98) ** n == pytest.approx(dc_mv * 1e-3, rel=1e-9)
    assert swing(k, n, 1.0, amplitude, 0.02) == pytest.approx(step_mv * 1e-3, rel=1e-9)
    assert swing(k, n, 40.0, amplitude, 0.02) == pytest.approx(40 * step_mv * 1e-3, rel=1e-9)


@pytest.mark.parametrize("figures", [(0, 70, 4), (105, -70, 4), (105, 70, 0)])
def test_law_refuses_empty_levels(figures):
    with pytest.raises(ModelError):
        detector_law(*figures)


# amplifier band

def response(gain, f_hp, f_lp, frequency):
    s = 1j * frequency
    return np.abs(gain * (s / f_hp) / (1 + s / f_hp) / (1 + s / f_lp))


def test_band_pass_inverts_peak_and_corners():
    gain, f_hp, f_lp = 40.0, 2e3, 60e3
    frequency = np.logspace(1, 7, 600001)
    magnitude = 20 * np.log10(response(gain, f_hp, f_lp, frequency))
    peak = magnitude.max()
    inside = frequency[magnitude >= peak - 3]
    fitted = band_pass(peak, inside[0] / 1e3, inside[-1] / 1e3)
    assert fitted[0] == pytest.approx(40.0, rel=1e-4)
    assert fitted[1] == pytest.approx(2e3, rel=1e-3)
    assert fitted[2] == pytest.approx(60e3, rel=1e-3)


def test_band_pass_peak_sits_below_midband_gain():
    gain, f_hp, f_lp = band_pass(32.32, 1.822, 73.5)
    assert 20 * math.log10(gain) == pytest.approx(32.32 + 20 * math.log10(1 + f_hp / f_lp), rel=1e-9)
    assert response(gain, f_hp, f_lp, np.array([1.822e3, 73.5e3])) == pytest.approx(10 ** ((32.32 - 3) / 20), rel=1e-9)
    assert f_hp * f_lp == pytest.approx(1.822e3 * 73.5e3, rel=1e-9)
    assert 1.822e3 < f_hp < 2.0e3 and 66e3 < f_lp < 73.5e3


def test_band_pass_refuses_swapped_corners():
    with pytest.raises(ModelError):
        band_pass(32.0, 73.5, 1.822)


# fit

def block_figures():
    return {
        "loop": {"gain_db": 32.0, "hp_khz": 1.8, "lp_khz": 70.0},
        "inject": {"transfer_db": -9.5424},
        "comparator": {"hysteresis_mv": 8.0, "offset_mv": -0.5, "delay_rise_us": 1.2, "delay_fall_us": 1.5},
        "carrier": {"rf_peak_mv": 105.7, "venv_dc_mv": 70.17, "venv_step_mv": 4.478, "env_tau_us": 0.9},
        "amp_noise": {"vn_uvrms": 25.0},
        "envdet_noise": {"vn_uvrms": 8.0},
    }


def test_fit_keeps_units_and_signs():
    parameters = fit(block_figures())
    assert parameters.inject_ratio == pytest.approx(1 / 3, rel=1e-4)
    assert parameters.hysteresis == pytest.approx(8e-3)
    assert parameters.offset == pytest.approx(-0.5e-3)
    assert parameters.delay_rise == pytest.approx(1.2e-6)
    assert parameters.delay_fall == pytest.approx(1.5e-6)
    assert parameters.tau_env == pytest.approx(0.9e-6)
    assert parameters.vn_amp == pytest.approx(25e-6)
    assert parameters.vn_det == pytest.approx(8e-6)


def test_fit_without_carrier_leaves_the_law_out():
    figures = {name: values for name, values in block_figures().items() if name in ("inject", "loop", "comparator")}
    parameters = fit(figures)
    assert parameters.law_k is None and parameters.law_n is None and parameters.vn_det is None
    load, netlist = spice_lines(parameters)
    assert load == f"pre_osdi {OSDI}"
    assert OSDI.is_absolute()
    assert f".include {SUBCIRCUIT}" in netlist
    assert "law_k" not in netlist and "vmid_level" not in netlist
    assert "inject_ratio=0.3333" in netlist
    assert "offset=-0.0005 " in netlist
    assert parameters["vmid_level"] == subcircuit_defaults()["vmid_level"]
    assert parameters["offset"] == pytest.approx(-0.5e-3)


def test_model_instance_carries_every_given_parameter():
    _, netlist = spice_lines(Parameters(gain=41.5, law_n=1.55), "xdut a b c d e f g h 0")
    assert netlist.splitlines()[1] == "xdut a b c d e f g h 0 demod_model gain=41.5 law_n=1.55"
    with pytest.raises(ModelError):
        spice_lines(Parameters(), "xdut a b c")
    with pytest.raises(KeyError):
        Parameters()["swing"]


def test_subcircuit_defaults_are_read_with_their_suffixes():
    text = (".subckt demod_model carrier tin en settle test_en dout vamp vdd vss\n"
            "+ law_k=2.5 law_n=1.6 inject_ratio=0.333 tau_env=0.35u vn_det=8u\n"
            "+ gain=41 f_hp=1.9k f_lp=178k vmid_level=0.528 vn_amp=25u\n"
            "+ hysteresis=7.9m offset=-0.3m delay_rise=1.1u delay_fall=1.5u\n"
            "nenv carrier tin en test_en venv vdd vss achtag_envdet law_k={law_k}\n")
    defaults = subcircuit_defaults(text)
    assert defaults["f_hp"] == pytest.approx(1900) and defaults["offset"] == pytest.approx(-3e-4)
    assert defaults["tau_env"] == pytest.approx(0.35e-6) and defaults["gain"] == 41
    with pytest.raises(ModelError):
        subcircuit_defaults(text.replace(" gain=41", ""))
    with pytest.raises(ModelError):
        subcircuit_defaults(text + text)
    assert set(subcircuit_defaults()) >= {"vmid_level", "law_k", "hysteresis"}
    assert spice_number("2meg") == 2e6
    with pytest.raises(ModelError):
        spice_number("1.2.3u")


def test_block_parameters_refuse_another_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(ModelError):
        block_parameters(tmp_path, header, tmp_path / "cells.spice", 1.08, ("inject",))
    with pytest.raises(ModelError):
        block_parameters(tmp_path, header, tmp_path / "cells.spice", 1.2, ("no_such_bench",))


# printed figures

def test_figures_read_from_a_log():
    figures = printed_figures((CASES / "model_loop.log").read_text(), LOOP, "loop")
    assert figures == {"gain_db": 32.32, "hp_khz": 1.822, "lp_khz": 73.5}


@pytest.mark.parametrize("case", ["model_loop_garbled.log", "model_loop_missing.log", "model_loop_twice.log"])
def test_bad_logs_raise(case):
    with pytest.raises(ModelError):
        printed_figures((CASES / case).read_text(), LOOP, "loop")


def test_empty_log_raises():
    with pytest.raises(ModelError):
        printed_figures("", LOOP, "loop")


# model against transistors

def test_amplitude_error_sign_follows_the_model():
    assert amplitude_error_db(200.0, 100.0) == pytest.approx(6.0206, abs=1e-4)
    assert amplitude_error_db(100.0, 200.0) == pytest.approx(-6.0206, abs=1e-4)
    assert amplitude_error_db(174.5, 174.5) == 0
    with pytest.raises(ModelError):
        amplitude_error_db(0.0, 174.5)
    with pytest.raises(ModelError):
        amplitude_error_db(170.0, -174.5)


# snr and ber

def test_distance_is_the_smaller_side_in_both_orders():
    assert signal_distance(0.2, 0.01) == pytest.approx(0.09)
    assert signal_distance(0.2, -0.01) == pytest.approx(0.09)
    assert signal_distance(0.2, 0.0, centre_v=0.03) == pytest.approx(0.07)
    assert signal_distance(0.2, 0.0, centre_v=-0.03) == pytest.approx(0.07)
    assert signal_distance(0.2, 0.02, centre_v=0.03) == pytest.approx(0.09)


def test_distance_is_negative_when_the_trip_point_lies_outside():
    assert signal_distance(0.02, 0.015) == pytest.approx(-0.005)
    assert snr(signal_distance(0.02, 0.015), 1e-3) == 0
    with pytest.raises(ModelError):
        signal_distance(-0.1, 0.0)


def test_noise_adds_in_quadrature_after_the_gain():
    assert comparator_noise(40.0, 30e-6, 40e-6) == pytest.approx(2e-3)
    assert comparator_noise(40.0, 40e-6, 30e-6) == pytest.approx(2e-3)
    with pytest.raises(ModelError):
        comparator_noise(40.0, -30e-6, 40e-6)


def test_snr_is_a_power_ratio():
    assert snr(0.1, 1e-3) == pytest.approx(1e4)
    assert db(snr(0.1, 1e-3)) == pytest.approx(40.0)
    assert db(snr(0.05, 1e-3)) == pytest.approx(40.0 - 20 * math.log10(2))
    with pytest.raises(ModelError):
        snr(0.1, 0.0)


def test_ber_at_eleven_decibels():
    assert ber(10 ** 1.1) == pytest.approx(9.2e-4, rel=0.01)
    assert ber(0) == 0.5
    assert ber(2 * 10 ** 1.1) == pytest.approx(2 * ber(10 ** 1.1) ** 2, rel=1e-9)
    with pytest.raises(ModelError):
        ber(-1.0)


def test_ber_text_past_underflow():
    assert float(ber_text(10 ** 1.1)) == pytest.approx(9.2e-4, rel=0.01)
    text = ber_text(4000.0)
    mantissa, exponent = text.split("e")
    assert int(exponent) == math.floor(math.log10(0.5) - 2000 / math.log(10))
    assert math.log10(float(mantissa)) + int(exponent) == pytest.approx(math.log10(0.5) - 2000 / math.log(10), abs=1e-3)


def test_link_snr_scales_with_the_index():
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0, vn_det=30e-6, vn_amp=40e-6)
    # swing 40 * 0.1 * 2m, half of it over 2 mV of noise
    assert link_snr(parameters, 0.1, 0.02) == pytest.approx((0.08 / 2e-3) ** 2)
    assert link_snr(parameters, 0.1, 0.01) == pytest.approx((0.04 / 2e-3) ** 2)
    shifted = Parameters(gain=40.0, offset=-0.01, law_k=1.0, law_n=1.0, vn_det=30e-6, vn_amp=40e-6)
    assert link_snr(shifted, 0.1, 0.02) == pytest.approx((0.07 / 2e-3) ** 2)


# bit error rate records
def test_parameters_from_the_bench_printout():
    parameters, amplitude = model_parameters((CASES / "model_bench.log").read_text(), "case")
    assert parameters.gain == 42.4 and parameters.law_n == 1.546 and parameters.offset == -0.00028
    assert amplitude == pytest.approx(0.1057 / 0.98)


@pytest.mark.parametrize("case", ["model_bench_missing.log", "model_bench_garbled.log"])
def test_bad_printouts_raise(case):
    with pytest.raises(ModelError):
        model_parameters((CASES / case).read_text(), case)


def test_power_moves_the_amplitude_in_volts():
    assert amplitude_at(0.1, -28.0) == pytest.approx(0.1)
    assert amplitude_at(0.1, -34.0) == pytest.approx(0.1 * 10 ** (-6 / 20))
    assert amplitude_at(0.1, -8.0) == pytest.approx(1.0)


def test_manchester_corners_rise_at_mid_bit_for_a_one():
    corners = manchester_levels(np.array([1, 0]), 1.0, 2.0)
    assert corners[0].tolist() == [0.0, 1.0]
    middle = STREAM_S + BIT_S / 2
    assert corners[1:3, 1].tolist() == [1.0, 2.0]
    assert corners[1, 0] == pytest.approx(middle)
    assert corners[3, 0] == pytest.approx(middle + BIT_S)
    assert corners[3:5, 1].tolist() == [2.0, 1.0]
    assert corners[-1].tolist() == pytest.approx([STREAM_S + 2 * BIT_S, 1.0])


def ideal_dout(bits, delay=3e-6):
    time = np.arange(0, STREAM_S + len(bits) * BIT_S, 1e-6)
    corners = manchester_levels(bits, 0.0, VDD)
    return time, np.interp(time - delay, corners[:, 0], corners[:, 1])


def test_decisions_count_a_clean_stream_right():
    bits = np.random.default_rng(3).integers(0, 2, 40)
    time, dout = ideal_dout(bits)
    counted, errors = decisions(time, dout, bits, VDD)
    assert counted == 30 and errors == 0


def test_one_wrong_half_is_one_bit_error():
    bits = np.random.default_rng(3).integers(0, 2, 40)
    time, dout = ideal_dout(bits)
    centre = STREAM_S + 20 * BIT_S + 3 * BIT_S / 4
    near = np.abs(time - centre) < 2e-6
    dout[near] = VDD - dout[near]
    assert decisions(time, dout, bits, VDD) == (30, 1)


def test_inverted_output_fails_every_bit():
    bits = np.random.default_rng(3).integers(0, 2, 40)
    time, dout = ideal_dout(bits)
    assert decisions(time, VDD - dout, bits, VDD) == (30, 30)


def test_bad_traces_raise():
    bits = np.array([1, 0, 1])
    with pytest.raises(ModelError):
        decisions(np.array([0.0]), np.array([0.0]), bits, VDD)
    time, dout = ideal_dout(np.zeros(40, dtype=int))
    dout[5] = np.nan
    with pytest.raises(ModelError):
        decisions(time, dout, np.zeros(40, dtype=int), VDD)
    with pytest.raises(ModelError):
        decisions(time[:100], dout[:100] * 0, np.zeros(40, dtype=int), VDD)


def test_noise_has_its_rms_and_stays_in_band():
    noise = band_noise(2e-3, 100000, np.random.default_rng(1))
    assert noise.std() == pytest.approx(2e-3, rel=1e-9)
    spectrum = np.abs(np.fft.rfft(noise))
    frequency = np.fft.rfftfreq(noise.size, 1 / SAMPLE_HZ)
    outside = (frequency < BAND_HZ[0]) | (frequency > BAND_HZ[1])
    assert spectrum[outside].max() < 1e-9 * spectrum.max()


def test_index_search_meets_its_snr():
    parameters = Parameters(gain=40.0, offset=-1e-3, law_k=1.0, law_n=1.5, vn_det=10e-6, vn_amp=20e-6)
    amplitude = 0.1
    for target_db in (6.0, 12.0):
        modulation = index_for_snr(parameters, amplitude, 10 ** (target_db / 10))
        point = equation_point("index", parameters, amplitude, modulation, -28.0)
        assert db(point.snr) == pytest.approx(target_db, abs=1e-6)
    assert index_for_snr(parameters, amplitude, 10 ** 1.2) > index_for_snr(parameters, amplitude, 10 ** 0.6)
    with pytest.raises(ModelError):
        index_for_snr(parameters, amplitude, 1e12)


def test_equation_point_with_raised_noise():
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0, vn_det=30e-6, vn_amp=40e-6)
    own = equation_point("power", parameters, 0.1, 0.02, -28.0)
    assert own.swing_v == pytest.approx(0.16) and own.noise_v == pytest.approx(2e-3)
    raised = equation_point("noise", parameters, 0.1, 0.02, -28.0, noise_v=4e-3)
    assert db(own.snr) - db(raised.snr) == pytest.approx(20 * math.log10(2))
    weaker = equation_point("power", parameters, 0.1, 0.02, -34.0)
    assert weaker.swing_v == pytest.approx(0.16 * 10 ** (-6 / 20))


def test_centre_law_known_answer_in_both_orders():
    # centre = -0.5 V^-0.5 swing^1.5: 0.1 V gives -15.8 mV, 0.04 V gives -4.0 mV
    first = (0.1, -0.5 * 0.1 ** 1.5)
    second = (0.04, -0.5 * 0.04 ** 1.5)
    for pair in ((first, second), (second, first)):
        scale, power = centre_law(*pair)
        assert power == pytest.approx(1.5)
        assert scale == pytest.approx(-0.5)
    assert centre_at((-0.5, 1.5), 0.1) == pytest.approx(-0.0158114, rel=1e-4)


def test_centre_law_refuses_bad_pairs():
    with pytest.raises(ModelError):
        centre_law((0.1, -0.01), (0.1, -0.02))
    with pytest.raises(ModelError):
        centre_law((0.1, -0.01), (0.05, 0.002))
    with pytest.raises(ModelError):
        centre_law((0.1, 0.0), (0.05, 0.002))
    with pytest.raises(ModelError):
        centre_law((-0.1, -0.01), (0.05, -0.002))


def test_link_snr_loses_the_centre_shift_either_way():
    parameters = Parameters(gain=40.0, law_k=1.0, law_n=2.0, offset=0.0, vn_det=0.0, vn_amp=10e-6)
    # swing 40 x 0.1^2 x (1.02^2 - 0.98^2) = 32 mV, so the distance is 16 mV centred and 8 mV shifted
    level = swing(1.0, 2.0, 40.0, 0.1, 0.02)
    assert level == pytest.approx(0.032)
    centred = link_snr(parameters, 0.1, 0.02)
    assert centred == pytest.approx((level / 2 / 400e-6) ** 2)
    for sign in (1, -1):
        shifted = link_snr(parameters, 0.1, 0.02, (sign * 0.25, 1.0))
        assert shifted == pytest.approx(centred / 4)
