# ------------------------------------------------------------------------
# test_model.py  modulator model equations and SNDR on known cases
# ------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kurvane import measure, model
from kurvane.model import Amplifier, Comparator, Integrator, Modulator, Noise


# ---- loop equations ----------------------------------------------------------

def test_ideal_model_matches_ideal_loop():
    u = np.random.default_rng(7).uniform(-0.45, 0.45, 3000)
    ideal = model.modulate(u)
    bits, _ = Modulator().run(u)
    assert bits.dtype == np.int8
    assert np.array_equal(bits, ideal)


def test_ideal_loop_states_by_hand():
    # y1 = y2 = 0 decides +1; then y1 = 0.2 x 0.45 - 0.18, y2 = -0.18
    bits, states = Modulator().run([0.45, 0.45, 0.45])
    assert list(bits[:2]) == [1, -1]
    assert states[1] == pytest.approx([0.2 * 0.45 - 0.18, -0.18])
    assert states[2] == pytest.approx([2 * 0.09 - 0.18 + 0.18, -0.18 + 0.5 * -0.09 + 0.18])


def test_finite_gain_first_step():
    # from rest, y' (1 + (1 + cp + k)/A) = q
    gain, k, cp, q = 100.0, 0.2, 0.07, 0.3
    integrator = Integrator(k, Amplifier([-1, 1], [gain, gain]), cp)
    y, error = integrator.step(0.0, 0.0, q)
    assert y == pytest.approx(q / (1 + (1 + cp + k) / gain), rel=1e-9)
    assert error == pytest.approx(y / gain, rel=1e-9)


def test_finite_gain_leakage():
    # with no charge, y' / y = (1 + (1 + cp)/A) / (1 + (1 + cp + k)/A)
    gain, k, cp, y0 = 200.0, 0.2, 0.07, 0.5
    integrator = Integrator(k, Amplifier([-1, 1], [gain, gain]), cp)
    y, _ = integrator.step(y0, y0 / gain, 0.0)
    assert y / y0 == pytest.approx((1 + (1 + cp) / gain) / (1 + (1 + cp + k) / gain), rel=1e-9)
    assert y < y0


def test_offset_refers_to_the_input():
    integrator = Integrator(0.2, Amplifier(offset=1e-3), 0.07)
    y, error = integrator.step(0.1, 1e-3, 0.05)
    assert y == pytest.approx(0.1 + 0.05 - 0.2 * 1e-3)
    assert error == pytest.approx(1e-3)


def test_settling_residual_scales_the_charge():
    integrator = Integrator(0.2, settling=1e-3)
    y, _ = integrator.step(0.0, 0.0, 0.5)
    assert y == pytest.approx(0.5 * (1 - 1e-3))


def test_amplifier_input_integrates_inverse_gain():
    # 1/A = a + b |y| gives e(y) = offset + a y + b y |y| / 2
    a, b, offset = 1e-4, 4e-4, 2e-5
    outputs = np.linspace(-0.8, 0.8, 17)
    amplifier = Amplifier(outputs, 1 / (a + b * np.abs(outputs)), offset)
    for y in (-0.7, -0.25, 0.0, 0.33, 0.8):
        assert amplifier.input(y) == pytest.approx(offset + a * y + b * y * abs(y) / 2,
                                                   abs=1e-9)
    # past the walk the edge gain holds
    edge = amplifier.input(0.8)
    assert amplifier.input(1.0) == pytest.approx(edge + 0.2 * (a + b * 0.8), abs=1e-9)


def test_amplifier_rejects_a_one_sided_walk():
    with pytest.raises(model.ModelError):
        Amplifier([0.1, 0.2], [1e3, 1e3])
    with pytest.raises(model.ModelError):
        Amplifier([-0.1, 0.2], [1e3, 0.0])


def test_comparator_offset_and_hysteresis():
    comparator = Comparator(offset=1e-3, hysteresis=0.4e-3)
    # after -1 the trip is at 1.2 mV, after +1 at 0.8 mV
    assert comparator.decide(1.19e-3, -1) == -1
    assert comparator.decide(1.21e-3, -1) == 1
    assert comparator.decide(0.81e-3, 1) == 1
    assert comparator.decide(0.79e-3, 1) == -1
    assert Comparator().decide(0.0, -1) == 1


def test_finite_gain_keeps_half_scale_tracking():
    amplifier = Amplifier([-0.8, 0, 0.8], [1600, 5900, 1600])
    modulator = Modulator(int1=Integrator(0.2, amplifier, 0.07),
                          int2=Integrator(0.7, amplifier, 0.1))
    bits, _ = modulator.run(np.full(241, 0.45))
    mean = measure.weighted_mean(bits)
    assert measure.tracking_error_pct(mean, 0.45) < 0.1


# ---- noise -----------------------------------------------------------------------

def test_ktc_variance():
    # 4 kT / C at 85 C for 2 pF
    assert model.ktc_variance(2e-12, 85.0) == pytest.approx(
        4 * 1.380649e-23 * 358.15 / 2e-12, rel=1e-9)
    assert model.ktc_variance(1e-12, 85.0) == pytest.approx(2 * model.ktc_variance(2e-12, 85.0))


def test_sampled_white_variance():
    assert model.sampled_white_variance(10e-9, 10e-9) == pytest.approx(1e-16 / 4e-8)


def test_flicker_sequence_band_power():
    fs, count, density, exponent = 1.024e6, 2 ** 18, 1e-11, 0.84
    samples = model.flicker_sequence(np.random.default_rng(3), count, fs, density, exponent)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 / (fs * count)
    frequencies = np.fft.rfftfreq(count, 1 / fs)
    band = (frequencies >= 20) & (frequencies <= 4000)
    measured = np.sum(spectrum[band]) * fs / count
    expected = density * (4000 ** (1 - exponent) - 20 ** (1 - exponent)) / (1 - exponent)
    assert measured == pytest.approx(expected, rel=0.1)


# ---- SNDR --------------------------------------------------------------------------

def test_sndr_of_sine_with_known_noise():
    # white noise of sigma over fs/2, 1/OSR of it in band; a factor of 2 is 3 dB
    fs, count, amplitude, sigma = model.FCLK, 2 ** 16, 0.45, 2e-3
    tone = model.coherent_tone(1000.0, count)
    n = np.arange(count)
    rng = np.random.default_rng(11)
    samples = amplitude * np.sin(2 * np.pi * tone / fs * n) + rng.normal(0, sigma, count)
    in_band = sigma ** 2 * (model.BAND[1] - model.BAND[0]) / (fs / 2)
    expected = 10 * math.log10(amplitude ** 2 / 2 / in_band)
    assert measure.sndr_db(samples, fs, tone, band=model.BAND) == pytest.approx(expected, abs=0.5)


def test_model_sndr_follows_injected_ktc():
    # input kT/C 20 dB over the quantization floor sets the SNDR
    variance = 1e-6
    modulator = Modulator(noise=Noise(ktc_s1=variance))
    value, bits, tone = model.sndr(modulator, 1000.0, 0.45, cycles=2 ** 15, seed=5)
    expected = 10 * math.log10(0.45 ** 2 / 2 / (variance * 3980 / (model.FCLK / 2)))
    assert value == pytest.approx(expected, abs=0.7)
    assert bits.size == 2 ** 15
    assert tone == pytest.approx(model.coherent_tone(1000.0, 2 ** 15))


def test_coherent_tone_is_an_odd_bin():
    for frequency in (500.0, 1000.0, 2000.0, 3000.0):
        tone = model.coherent_tone(frequency, 2 ** 16)
        bin_index = tone * 2 ** 16 / model.FCLK
        assert bin_index == pytest.approx(round(bin_index))
        assert round(bin_index) % 2 == 1
        assert abs(tone - frequency) < 2 * model.FCLK / 2 ** 16


def test_largest_stable_input_of_ideal_loop():
    levels = np.arange(0.50, 0.96, 0.05) * model.FULL_SCALE
    stable = model.largest_stable_input(Modulator(), levels, cycles=2 ** 13)
    assert 0.5 * model.FULL_SCALE <= stable < 0.95 * model.FULL_SCALE


# ---- chopped first integrator ---------------------------------------------------

def test_crossed_quads_turn_the_offset_round():
    integrator = Integrator(0.2, Amplifier(offset=1e-3), 0.07)
    _, straight = integrator.step(0.1, 1e-3, 0.05, sign=1)
    _, crossed = integrator.step(0.1, -1e-3, 0.05, sign=-1)
    assert straight == pytest.approx(1e-3)
    assert crossed == pytest.approx(-1e-3)


def test_swap_keeps_the_charge_on_cint():
    # y + (1 + cp) e holds through a change of the quads in p1
    cp, offset = 0.07, 2e-3
    integrator = Integrator(0.2, Amplifier([-1, 1], [300.0, 300.0], offset), cp)
    y, error = 0.25, offset + 0.25 / 300
    y_swapped, error_swapped = integrator.swap(y, error, sign=-1)
    assert error_swapped == pytest.approx(-(offset - y_swapped / 300), rel=1e-9)
    assert y_swapped + (1 + cp) * error_swapped == pytest.approx(y + (1 + cp) * error, rel=1e-12)
    assert y_swapped - y == pytest.approx((1 + cp) * (error - error_swapped), rel=1e-9)


def test_chopping_removes_the_ota_offset_but_not_its_own():
    amplifier = Amplifier(offset=1e-3)
    plain = Modulator(int1=Integrator(0.2, amplifier, 0.07))
    chopped = Modulator(int1=Integrator(0.2, amplifier, 0.07), chop=True)
    residual = Modulator(int1=Integrator(0.2, amplifier, 0.07), chop=True, chop_offset=-0.5e-3)
    u = np.full(100000, 0.1)
    errors = [model.FULL_SCALE * run.run(u)[0][1000:].mean() - 0.1
              for run in (plain, chopped, residual)]
    assert errors[0] == pytest.approx(-1e-3, abs=0.03e-3)
    assert errors[1] == pytest.approx(0.0, abs=0.03e-3)
    assert errors[2] == pytest.approx(-0.5e-3, abs=0.03e-3)


def test_chop_offset_is_ignored_unless_chopping():
    bits_plain, _ = Modulator(chop_offset=5e-3).run(np.full(4000, 0.1))
    bits_ideal, _ = Modulator().run(np.full(4000, 0.1))
    assert np.array_equal(bits_plain, bits_ideal)


# ---- decimated words -----------------------------------------------------------------

def test_decimated_words_of_a_constant_stream():
    # one word every 128 bits; the third and later see only ones
    words = model.decimated(np.ones(128 * 6, dtype=np.int8))
    assert words.size == 6
    assert words[0] < 0.5
    assert words[3:] == pytest.approx([1.0, 1.0, 1.0])
    assert model.decimated(-np.ones(128 * 6, dtype=np.int8))[-1] == pytest.approx(-1.0)


def test_words_of_the_ideal_loop_beat_its_bitstream():
    # the sinc3 removes the shaped noise above the band that the bitstream's
    # band edge already excludes, so both read alike within a few dB
    bits_db, words_db, tone = model.sndr_words(Modulator(), 1000.0, 0.45, seed=None)
    assert tone == pytest.approx(1015.625)
    assert 83.0 < bits_db < 87.0
    assert 86.0 < words_db < 92.0
