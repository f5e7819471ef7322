import math
from pathlib import Path

import numpy as np
import pytest

from achtag.ber import (BIT_S, SAMPLE_HZ, STREAM_S, amplitude_at, band_noise, decision_figures, decisions,
                        equation_point, half_bit_distances, index_for_snr, manchester_levels, model_parameters,
                        power_for_snr, sampled_ber, sampled_snr_db)
from achtag.model import (OSDI, SUBCIRCUIT, ModelError, Parameters, amplitude_error_db, band_pass, band_power,
                          bench_densities, ber, ber_text, block_parameters, centre_at, centre_law, comparator_band_hz,
                          comparator_noise, db, decision_noise, detector_law, fit, link_snr, mid_amplitude,
                          printed_figures, read_density, signal_distance, snr, spice_lines, spice_number,
                          subcircuit_defaults, swing)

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
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0)
    # swing 40 * 0.1 * 2m, half of it over 2 mV of noise
    assert link_snr(parameters, 0.1, 0.02, 2e-3) == pytest.approx((0.08 / 2e-3) ** 2)
    assert link_snr(parameters, 0.1, 0.01, 2e-3) == pytest.approx((0.04 / 2e-3) ** 2)
    assert link_snr(parameters, 0.1, 0.02, 4e-3) == pytest.approx((0.08 / 4e-3) ** 2)
    shifted = Parameters(gain=40.0, offset=-0.01, law_k=1.0, law_n=1.0)
    assert link_snr(shifted, 0.1, 0.02, 2e-3) == pytest.approx((0.07 / 2e-3) ** 2)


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
    band = (10.0, 400e3)
    noise = band_noise(2e-3, 400000, np.random.default_rng(1), band, 2e3, 100e3)
    assert noise.std() == pytest.approx(2e-3, rel=1e-9)
    power = np.abs(np.fft.rfft(noise)) ** 2
    frequency = np.fft.rfftfreq(noise.size, 1 / SAMPLE_HZ)
    outside = (frequency < band[0]) | (frequency > band[1])
    assert power[outside].max() < 1e-18 * power.max()


def test_noise_follows_the_band_pass():
    # midband (10 to 20 kHz) against above the low-pass (300 to 400 kHz): |H|^2 falls by about 11
    noise = band_noise(1.0, 400000, np.random.default_rng(2), (10.0, 400e3), 1e3, 100e3)
    power = np.abs(np.fft.rfft(noise)) ** 2
    frequency = np.fft.rfftfreq(noise.size, 1 / SAMPLE_HZ)

    def mean_power(low, high):
        return power[(frequency >= low) & (frequency <= high)].mean()

    def shape(f):
        return (f / 1e3) ** 2 / (1 + (f / 1e3) ** 2) / (1 + (f / 100e3) ** 2)

    expected = np.mean(shape(np.linspace(10e3, 20e3, 1001))) / np.mean(shape(np.linspace(300e3, 400e3, 1001)))
    assert mean_power(10e3, 20e3) / mean_power(300e3, 400e3) == pytest.approx(expected, rel=0.05)


def test_noise_band_must_fit_the_sampling():
    generator = np.random.default_rng(1)
    with pytest.raises(ModelError):
        band_noise(1e-3, 1000, generator, (10.0, 0.6 * SAMPLE_HZ), 2e3, 100e3)
    with pytest.raises(ModelError):
        band_noise(1e-3, 1000, generator, (50e3, 10.0), 2e3, 100e3)
    with pytest.raises(ModelError):
        band_noise(1e-3, 1000, generator, (10.0, 400e3), 0.0, 100e3)


def test_index_search_meets_its_snr():
    parameters = Parameters(gain=40.0, offset=-1e-3, law_k=1.0, law_n=1.5)
    amplitude, noise = 0.1, 1e-3
    for target_db in (6.0, 12.0):
        modulation = index_for_snr(parameters, amplitude, 10 ** (target_db / 10), noise)
        point = equation_point("index", parameters, amplitude, modulation, -28.0, noise)
        assert db(point.snr) == pytest.approx(target_db, abs=1e-6)
    higher = index_for_snr(parameters, amplitude, 10 ** 1.2, noise)
    assert higher > index_for_snr(parameters, amplitude, 10 ** 0.6, noise)
    with pytest.raises(ModelError):
        index_for_snr(parameters, amplitude, 1e12, noise)


def test_index_crossing_known_answer():
    # law_n = 1, gain 40, A = 0.1: distance 4m V, so 11 dB over 1 mV of noise needs m = 10^0.55/4000
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0)
    modulation = index_for_snr(parameters, 0.1, 10 ** 1.1, 1e-3, 1e-4, 0.02)
    assert modulation == pytest.approx(10 ** 0.55 / 4000, rel=1e-6)
    # twice the noise needs twice the index
    assert index_for_snr(parameters, 0.1, 10 ** 1.1, 2e-3, 1e-4, 0.02) == pytest.approx(2 * modulation, rel=1e-6)


def test_power_crossing_known_answer():
    # law_n = 1, so the distance follows the amplitude: 6 dB less SNR is 6 dB less power
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0)
    full = equation_point("power", parameters, 0.1, 0.02, -28.0, 1e-3)
    power = power_for_snr(parameters, 0.1, full.snr / 4, 1e-3)
    assert power == pytest.approx(-28.0 - 20 * math.log10(2), abs=1e-6)
    # a square law halves the dB
    square = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=2.0)
    full = equation_point("power", square, 0.1, 0.02, -28.0, 1e-3)
    assert power_for_snr(square, 0.1, full.snr / 4, 1e-3) == pytest.approx(-28.0 - 10 * math.log10(2), abs=1e-6)
    with pytest.raises(ModelError):
        power_for_snr(parameters, 0.1, full.snr * 1e6, 1e-3)


def test_equation_point_with_raised_noise():
    parameters = Parameters(gain=40.0, offset=0.0, law_k=1.0, law_n=1.0)
    own = equation_point("power", parameters, 0.1, 0.02, -28.0, 2e-3)
    assert own.swing_v == pytest.approx(0.16) and own.noise_v == pytest.approx(2e-3)
    assert own.snr == pytest.approx((0.08 / 2e-3) ** 2)
    raised = equation_point("noise", parameters, 0.1, 0.02, -28.0, 4e-3)
    assert db(own.snr) - db(raised.snr) == pytest.approx(20 * math.log10(2))
    weaker = equation_point("power", parameters, 0.1, 0.02, -34.0, 2e-3)
    assert weaker.swing_v == pytest.approx(0.16 * 10 ** (-6 / 20))


def test_centre_law_known_answer_in_both_orders():
    # centre = 1 mV - 0.5 V^-0.5 swing^1.5: 0.1 V gives -14.81 mV, 0.04 V gives -3.0 mV
    first = (0.1, 1e-3 - 0.5 * 0.1 ** 1.5)
    second = (0.04, 1e-3 - 0.5 * 0.04 ** 1.5)
    for pair in ((first, second), (second, first)):
        c0, a = centre_law(*pair)
        assert c0 == pytest.approx(1e-3, rel=1e-9)
        assert a == pytest.approx(-0.5, rel=1e-9)
    assert centre_at((1e-3, -0.5), 0.1) == pytest.approx(-0.0148114, rel=1e-5)
    assert centre_at((1e-3, -0.5), 0.0) == pytest.approx(1e-3)


def test_centre_law_with_centres_of_opposite_sign():
    # -2.4 mV at 180 mV of swing, +1.3 mV at 54 mV
    c0, a = centre_law((0.18, -2.4e-3), (0.054, 1.3e-3))
    a_expected = (-2.4e-3 - 1.3e-3) / (0.18 ** 1.5 - 0.054 ** 1.5)
    assert a == pytest.approx(a_expected, rel=1e-9) and a < 0
    assert a == pytest.approx(-0.05798, rel=1e-3)
    assert c0 == pytest.approx(1.3e-3 - a_expected * 0.054 ** 1.5, rel=1e-9)
    assert c0 == pytest.approx(2.028e-3, rel=1e-3)
    assert centre_at((c0, a), 0.18) == pytest.approx(-2.4e-3, rel=1e-9)
    assert centre_at((c0, a), 0.054) == pytest.approx(1.3e-3, rel=1e-9)
    # the mirror image flips both terms
    mirror = centre_law((0.18, 2.4e-3), (0.054, -1.3e-3))
    assert mirror == pytest.approx((-c0, -a), rel=1e-9)


def test_centre_law_with_a_zero_centre():
    c0, a = centre_law((0.1, 0.0), (0.04, 3e-3))
    assert a == pytest.approx(-3e-3 / (0.1 ** 1.5 - 0.04 ** 1.5), rel=1e-9)
    assert centre_at((c0, a), 0.1) == pytest.approx(0.0, abs=1e-15)
    assert centre_law((0.1, 0.0), (0.04, 0.0)) == (0.0, 0.0)


def test_centre_law_refuses_bad_pairs():
    with pytest.raises(ModelError):
        centre_law((0.1, -0.01), (0.1, -0.02))
    with pytest.raises(ModelError):
        centre_law((-0.1, -0.01), (0.05, -0.002))
    with pytest.raises(ModelError):
        centre_law((0.0, -0.01), (0.05, -0.002))
    with pytest.raises(ModelError):
        centre_law((0.1, math.nan), (0.05, -0.002))
    with pytest.raises(ModelError):
        centre_at((0.0, -0.5), -0.1)


def test_link_snr_loses_the_centre_shift_either_way():
    parameters = Parameters(gain=40.0, law_k=1.0, law_n=2.0, offset=0.0)
    # swing 40 x 0.1^2 x (1.02^2 - 0.98^2) = 32 mV, so the distance is 16 mV centred and 8 mV shifted
    level = swing(1.0, 2.0, 40.0, 0.1, 0.02)
    assert level == pytest.approx(0.032)
    centred = link_snr(parameters, 0.1, 0.02, 400e-6)
    assert centred == pytest.approx((level / 2 / 400e-6) ** 2)
    for sign in (1, -1):
        shifted = link_snr(parameters, 0.1, 0.02, 400e-6, (sign * 8e-3, 0.0))
        assert shifted == pytest.approx(centred / 4)
        # the same 8 mV from the swing term alone
        shifted = link_snr(parameters, 0.1, 0.02, 400e-6, (0.0, sign * 8e-3 / level ** 1.5))
        assert shifted == pytest.approx(centred / 4)


# noise over the decision band

def test_density_file_is_read():
    frequency, density = read_density(CASES / "amp_noise_density.txt", ("onoise_spectrum", "inoise_spectrum"))
    assert frequency[0] == pytest.approx(10.0) and frequency[-1] == pytest.approx(1e7)
    assert frequency.size == 121
    assert density["onoise_spectrum"][0] == pytest.approx(9.2712e-06, rel=1e-4)
    assert density["inoise_spectrum"][0] == pytest.approx(4.4314e-05, rel=1e-4)


@pytest.mark.parametrize("case", ["amp_noise_density_garbled.txt", "amp_noise_density_short_row.txt",
                                  "amp_noise_density_unordered.txt", "amp_noise_density_no_input.txt",
                                  "no_such_density.txt", "trace_short.txt"])
def test_bad_density_files_raise(case):
    with pytest.raises(ModelError):
        read_density(CASES / case, ("onoise_spectrum", "inoise_spectrum"))


def test_band_power_of_a_flat_density():
    frequency = np.logspace(1, 7, 121)
    density = np.full(frequency.size, 2e-6)
    assert band_power(frequency, density, 10.0, 1e7) == pytest.approx(4e-12 * (1e7 - 10), rel=1e-9)
    # limits between the points
    assert band_power(frequency, density, 1e3, 50e3) == pytest.approx(4e-12 * 49e3, rel=1e-9)
    assert band_power(frequency, density, 1234.0, 5678.0) == pytest.approx(4e-12 * 4444.0, rel=1e-9)


def test_band_power_of_one_pole():
    # S0 / (1 + (f/fp)^2) integrates to S0 fp (atan(fh/fp) - atan(fl/fp))
    frequency = np.logspace(1, 7, 121)
    pole = 100e3
    density = 1e-6 / np.sqrt(1 + (frequency / pole) ** 2)
    for high in (442e3, 1e7):
        expected = 1e-12 * pole * (math.atan(high / pole) - math.atan(10 / pole))
        assert band_power(frequency, density, 10.0, high) == pytest.approx(expected, rel=2e-3)


def test_band_power_of_a_falling_power_law():
    # density^2 = 1/f integrates to ln(high/low), exactly on a power-law segment
    frequency = np.array([1e3, 1e4, 1e5])
    density = 1 / np.sqrt(frequency)
    assert band_power(frequency, density, 1e3, 1e5) == pytest.approx(math.log(100), rel=1e-12)
    assert band_power(frequency, density, 2e3, 3e4) == pytest.approx(math.log(15), rel=1e-12)


def test_band_power_reproduces_the_ngspice_totals():
    # the totals printed by the noise benches at tt with these spectra
    frequency, amp = read_density(CASES / "amp_noise_density.txt", ("onoise_spectrum", "inoise_spectrum"))
    _, det = read_density(CASES / "envdet_noise_density.txt", ("onoise_spectrum",))
    total = math.sqrt(band_power(frequency, amp["onoise_spectrum"], 10.0, 1e7))
    assert total == pytest.approx(2419.49e-6, rel=1e-3)
    assert math.sqrt(band_power(frequency, det["onoise_spectrum"], 10.0, 1e7)) == pytest.approx(78.5863e-6, rel=1e-3)
    # referred to the input over 1 to 50 kHz, vout against vmid carries vref's noise on top of
    # the noise row's 25.06 uV, which is taken at vout alone
    referred = math.sqrt(band_power(frequency, amp["inoise_spectrum"], 1e3, 50e3))
    assert referred == pytest.approx(28.43e-6, rel=0.01)


def test_band_power_refuses_bad_limits_and_input():
    frequency = np.logspace(1, 7, 121)
    density = np.full(frequency.size, 1e-6)
    for low, high in ((1.0, 1e5), (10.0, 2e7), (1e5, 1e3), (1e3, 1e3)):
        with pytest.raises(ModelError):
            band_power(frequency, density, low, high)
    with pytest.raises(ModelError):
        band_power(frequency[::-1], density, 10.0, 1e5)
    with pytest.raises(ModelError):
        band_power(frequency, density[:-1], 10.0, 1e5)
    spoilt = density.copy()
    spoilt[50] = math.nan
    with pytest.raises(ModelError):
        band_power(frequency, spoilt, 10.0, 1e5)


def test_comparator_band_from_the_shorter_delay_in_both_orders():
    assert comparator_band_hz(1.13e-6, 1.48e-6) == pytest.approx(442.478e3, rel=1e-5)
    assert comparator_band_hz(1.48e-6, 1.13e-6) == pytest.approx(442.478e3, rel=1e-5)
    assert comparator_band_hz(2e-6, 1e-6) == pytest.approx(500e3)
    for delays in ((0.0, 1e-6), (1e-6, -1e-6), (math.nan, 1e-6)):
        with pytest.raises(ModelError):
            comparator_band_hz(*delays)


def test_decision_noise_carries_the_detector_through_the_gain():
    frequency = np.logspace(1, 7, 121)
    gain = 40.0 / np.sqrt(1 + (frequency / 100e3) ** 2)
    amp_in = np.full(frequency.size, 50e-9)
    amp_out = amp_in * gain
    detector = np.full(frequency.size, 20e-9)
    amplifier, carried = decision_noise(frequency, amp_out, amp_in, detector, 200e3)
    expected = 1600 * 100e3 * (math.atan(2.0) - math.atan(1e-4))
    assert amplifier == pytest.approx(math.sqrt(2.5e-15 * expected), rel=2e-3)
    assert carried == pytest.approx(math.sqrt(4e-16 * expected), rel=2e-3)
    assert amplifier / carried == pytest.approx(2.5, rel=1e-9)
    with pytest.raises(ModelError):
        decision_noise(frequency, amp_out, np.zeros(frequency.size), detector, 200e3)
    with pytest.raises(ModelError):
        decision_noise(frequency, amp_out, amp_in, detector[:-1], 200e3)


def test_decision_noise_at_tt_is_about_twice_the_old_band():
    frequency, amp = read_density(CASES / "amp_noise_density.txt", ("onoise_spectrum", "inoise_spectrum"))
    _, det = read_density(CASES / "envdet_noise_density.txt", ("onoise_spectrum",))
    amplifier, carried = decision_noise(frequency, amp["onoise_spectrum"], amp["inoise_spectrum"],
                                        det["onoise_spectrum"], 442.478e3)
    assert amplifier == pytest.approx(2172e-6, rel=0.01)
    assert carried == pytest.approx(697e-6, rel=0.01)
    # over 1 to 50 kHz the same spectra give the gain times the input-referred figures
    amplifier, carried = decision_noise(frequency, amp["onoise_spectrum"], amp["inoise_spectrum"],
                                        det["onoise_spectrum"], 50e3, 1e3)
    assert amplifier == pytest.approx(41.2 * 25.06e-6, rel=0.01)
    assert carried == pytest.approx(41.2 * 8.03e-6, rel=0.03)


def bench_folder(tmp_path, amp_case="amp_noise_density.txt"):
    for bench, case, name in (("amp_noise", amp_case, "amp_noise_density.txt"),
                              ("envdet_noise", "envdet_noise_density.txt", "envdet_noise_density.txt")):
        (tmp_path / bench).mkdir()
        (tmp_path / bench / name).write_text((CASES / case).read_text())
    return tmp_path


def test_bench_densities_agree_with_the_printed_totals(tmp_path):
    figures = {"amp_noise": {"vout_vmid_10hz_10mhz_uvrms": 2419.49},
               "envdet_noise": {"venv_10hz_10mhz_uvrms": 78.5863}}
    frequency, amp_out, amp_in, detector = bench_densities(bench_folder(tmp_path), figures)
    assert frequency.size == amp_out.size == amp_in.size == detector.size == 121
    figures["amp_noise"]["vout_vmid_10hz_10mhz_uvrms"] = 2 * 2419.49
    with pytest.raises(ModelError):
        bench_densities(tmp_path, figures)


def test_bench_densities_refuse_a_missing_or_garbled_file(tmp_path):
    figures = {"amp_noise": {"vout_vmid_10hz_10mhz_uvrms": 2419.49},
               "envdet_noise": {"venv_10hz_10mhz_uvrms": 78.5863}}
    with pytest.raises(ModelError):
        bench_densities(tmp_path, figures)
    with pytest.raises(ModelError):
        bench_densities(bench_folder(tmp_path, "amp_noise_density_garbled.txt"), figures)


def test_decision_figures_from_the_printout():
    decision = decision_figures((CASES / "model_bench_decision.log").read_text(), "case")
    assert decision.centre == pytest.approx((0.312e-3, -0.598))
    assert decision.noise_v == pytest.approx(2282e-6)
    assert decision.band_hz == pytest.approx((10.0, 442.5e3))


@pytest.mark.parametrize("case", ["model_bench_decision_garbled.log", "model_bench_decision_missing.log",
                                  "model_bench_decision_empty_band.log", "model_bench.log"])
def test_bad_decision_printouts_raise(case):
    with pytest.raises(ModelError):
        decision_figures((CASES / case).read_text(), case)


# half-bit decisions

def test_half_bit_distances_without_droop_are_half_the_swing():
    bits = np.random.default_rng(4).integers(0, 2, 200)
    distances = half_bit_distances(bits, 1e-3, 1e12)
    assert distances.size == 2 * 180
    assert distances == pytest.approx(np.full(360, 0.5), rel=1e-6)


def test_half_bit_distance_of_a_steady_stream():
    # alternating half-bits of 50 us through a high-pass of tau: the level at mid-half is
    # exp(-25 us/tau) / (1 + exp(-50 us/tau)) of the swing
    f_hp = 1902.0
    tau = 1 / (2 * math.pi * f_hp)
    expected = math.exp(-25e-6 / tau) / (1 + math.exp(-50e-6 / tau))
    for bits in (np.ones(60, dtype=int), np.zeros(60, dtype=int)):
        distances = half_bit_distances(bits, f_hp, 1e12)
        assert distances == pytest.approx(np.full(80, expected), rel=1e-6)
    assert expected == pytest.approx(0.4785, abs=1e-4)


def test_half_bit_distance_droops_after_two_equal_halves():
    # 1 0 1 0 holds each level for two half-bits, 100 us: samples 25 and 75 us after each
    # step read U exp(-25 us/tau) and U exp(-75 us/tau), U = 1 / (1 + exp(-100 us/tau))
    f_hp = 1902.0
    tau = 1 / (2 * math.pi * f_hp)
    step = 1 / (1 + math.exp(-100e-6 / tau))
    bits = np.array([1, 0] * 30)
    distances = half_bit_distances(bits, f_hp, 1e12).reshape(-1, 2)
    assert distances[:, 1] == pytest.approx(np.full(40, step * math.exp(-25e-6 / tau)), rel=1e-6)
    assert distances[:, 0] == pytest.approx(np.full(40, step * math.exp(-75e-6 / tau)), rel=1e-6)
    assert step * math.exp(-75e-6 / tau) == pytest.approx(0.3133, abs=1e-4)
    # the low-pass delays each step by about 1 us, so the later sample droops a little less
    slowed = half_bit_distances(bits, f_hp, 177.9e3).reshape(-1, 2)
    assert np.all(slowed[:, 0] > distances[:, 0]) and np.all(slowed[:, 0] < distances[:, 0] * 1.02)


def test_half_bit_distances_refuse_bad_input():
    with pytest.raises(ModelError):
        half_bit_distances(np.ones(20, dtype=int), 1902.0, 177.9e3)
    with pytest.raises(ModelError):
        half_bit_distances(np.full(40, 2), 1902.0, 177.9e3)
    with pytest.raises(ModelError):
        half_bit_distances(np.ones(40, dtype=int), 200e3, 177.9e3)


def test_sampled_ber_without_droop_is_two_samples_of_gauss():
    distances = np.full(1000, 0.5)
    for snr_db in (6.0, 12.0):
        ratio = 10 ** (snr_db / 10)
        one = 0.5 * math.erfc(math.sqrt(ratio / 2))
        assert sampled_ber(ratio, distances) == pytest.approx(1 - (1 - one) ** 2, rel=1e-9)
    assert sampled_ber(10 ** 1.2, distances) == pytest.approx(6.8e-5, rel=0.01)


def test_sampled_ber_is_set_by_the_drooped_half():
    # one half at the midband distance, the other at half of it: the low one dominates
    distances = np.array([0.5, 0.25] * 100)
    ratio = 10 ** 1.2
    low = 0.5 * math.erfc(0.5 * math.sqrt(ratio / 2))
    high = 0.5 * math.erfc(math.sqrt(ratio / 2))
    assert sampled_ber(ratio, distances) == pytest.approx(1 - (1 - low) * (1 - high), rel=1e-9)
    assert sampled_ber(ratio, distances[::-1]) == pytest.approx(sampled_ber(ratio, distances), rel=1e-12)
    for bad in ((0.0, distances), (ratio, distances[:-1]), (ratio, np.array([]))):
        with pytest.raises(ModelError):
            sampled_ber(*bad)


def test_sampled_snr_for_one_in_a_thousand():
    # without droop: 1 - (1 - Q(x))^2 = 1e-3 at x = 3.29, 10.35 dB
    assert sampled_snr_db(1e-3, np.full(100, 0.5)) == pytest.approx(10.35, abs=0.01)
    # the model's band-pass at tt costs about 3.5 dB more
    bits = np.random.default_rng(1).integers(0, 2, 4000)
    drooped = sampled_snr_db(1e-3, half_bit_distances(bits, 1902.0, 177.9e3))
    assert drooped == pytest.approx(13.87, abs=0.1)
