# ------------------------------------------------------------------------
# test_model.py  modulator model equations and SNDR on known cases
# ------------------------------------------------------------------------
import dataclasses
import json
import math

import numpy as np
import pytest

from kurvane import measure, model, sinc3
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


# ---- 2-1 cascade -------------------------------------------------------------------

def sinc4_words(stream):
    """Private sinc4 by 128 of a stream, over 128^4.

    As in the reference, the combs run on the edge of every 128th sample
    before the integrators take it, and the chain of integrator registers
    delays it by three more samples, so word k ends at sample 128 k + 123.
    """
    weights = np.ones(128)
    for _ in range(3):
        weights = np.convolve(weights, np.ones(128))
    filtered = np.convolve(np.asarray(stream, dtype=float), weights)[:len(stream)]
    return filtered[123::128] / 128 ** 4


def cascade_tone(frequency=1000.0, amplitude=0.45, cycles=2 ** 16, settle=1024):
    tone = model.coherent_tone(frequency, cycles)
    n = np.arange(cycles + settle)
    return amplitude * np.sin(2 * np.pi * tone / model.FCLK * n), tone


def test_ideal_cascade_model_matches_ideal_cascade():
    u = np.random.default_rng(8).uniform(-0.45, 0.45, 3000)
    q1, q2 = model.modulate3(u)
    run = Modulator(ord3=True).run(u)
    assert run.q1.dtype == run.q2.dtype == np.int8
    assert np.array_equal(run.q1, q1)
    assert np.array_equal(run.q2, q2)
    assert run.states.shape == (3000, 3)
    # the first stage is the base loop, untouched by the second
    assert np.array_equal(q1, model.modulate(u))


def test_cascade_states_by_hand():
    # y3[1] = 0.4 (1/8 (0.9 - 0) - 0.9), q2[0] = +1 from y3 = 0
    run = Modulator(ord3=True).run([0.45, 0.45, 0.45])
    assert list(run.q2[:2]) == [1, -1]
    assert run.states[1][2] == pytest.approx(0.4 * (0.9 / 8 - 0.9))
    y2, y3 = -0.18, 0.4 * (0.9 / 8 - 0.9)
    assert run.states[2][2] == pytest.approx(y3 + 0.4 * ((-0.9 - 10 * y2) / 8 + 0.9))


def test_base_run_is_unchanged_by_the_cascade_flag():
    # finite gain, offsets and every noise source: q1 of the cascade is the
    # base bitstream, because the second stage's noise is drawn after the first's
    amplifier = Amplifier([-0.8, 0, 0.8], [1600, 5900, 1600], 2e-4)
    noise = Noise(ktc_s1=1e-9, ktc_s2=1e-8, ktc_r2=1e-8, white1=1e-10, white2=1e-8,
                  flicker1_1hz=5e-12, flicker1_exponent=0.84, ktc_y3=1e-6, white3=1e-6)
    base = Modulator(int1=Integrator(0.2, amplifier, 0.07), int2=Integrator(0.7, amplifier, 0.1),
                     comparator=Comparator(1e-4, 4e-6), noise=noise, chop=True)
    u = np.full(4000, 0.3)
    bits, states = base.run(u, seed=3)
    run = dataclasses.replace(base, ord3=True, int3=Integrator(0.95, amplifier, 0.1)).run(u, seed=3)
    assert np.array_equal(run.q1, bits)
    assert np.array_equal(run.states[:, :2], states)


def test_cascade_output_by_hand():
    q1 = np.array([1, -1, 1, 1, -1], dtype=np.int8)
    q2 = np.array([1, 1, -1, 1, -1], dtype=np.int8)
    # q1[-1] = q2[-1] = q2[-2] = 0 before cycle 0
    expected = [0 - 8 * 1,
                1 - 8 * (1 - 2),
                -1 - 8 * (-1 - 2 + 1),
                1 - 8 * (1 + 2 + 1),
                1 - 8 * (-1 - 2 - 1)]
    assert list(model.cascade_output(q1, q2)) == expected


def test_cascade_output_matches_the_reference_decimator():
    q1, q2 = model.modulate3(cascade_tone(cycles=2 ** 12, settle=0)[0])
    bits, bits2 = (q1 > 0).astype(int), (q2 > 0).astype(int)
    assert list(model.cascade_output(q1, q2)) == sinc3.cascade_samples(bits, bits2)
    stream = model.cascade_output(q1, q2)
    assert set(np.unique(stream[2:])) <= set(range(-33, 34, 2))


def test_cascade_words_match_a_private_sinc4_and_droop_filter():
    # The reference rounds down after the sinc4 and after the droop filter,
    # whose absolute taps sum to 3, so the words agree to 4 codes of 2^-21.
    u, _ = cascade_tone(cycles=2 ** 12, settle=0)
    q1, q2 = model.modulate3(u)
    words = model.decimated_cascade(q1, q2)
    sinc4 = sinc4_words(model.cascade_output(q1, q2))
    expected = np.convolve(sinc4, [1 / 8, -1 / 2, 7 / 4, -1 / 2, 1 / 8])[:sinc4.size]
    assert words.size == expected.size == 32
    assert words == pytest.approx(expected, abs=4 * 2 ** -21)
    assert np.max(np.abs(words[8:] - sinc4[8:])) > 0.01


def test_ideal_cascade_sqnr():
    # the architecture's run: about 102 dB on Y and on the compensated words,
    # against 109 dB through the sinc4 alone
    modulator = Modulator(ord3=True)
    bits_db, words_db, tone = model.sndr_words(modulator, 1000.0, 0.45, seed=None)
    assert tone == pytest.approx(1015.625)
    assert 99.0 < bits_db < 105.0
    assert 100.0 < words_db < 105.0
    base_db, _, _ = model.sndr_words(Modulator(), 1000.0, 0.45, seed=None)
    assert bits_db > base_db + 12


def test_cascade_words_need_the_droop_filter_settled():
    # the first eight words after reset reach back before it
    with pytest.raises(model.ModelError):
        model.sndr_words(Modulator(ord3=True), 1000.0, 0.45, cycles=2 ** 15, settle=7 * 128, seed=None)
    _, words_db, _ = model.sndr_words(Modulator(ord3=True), 1000.0, 0.45, cycles=2 ** 15, settle=8 * 128,
                                      seed=None)
    assert words_db > 90.0


def test_cascade_keeps_its_sqnr_with_leaky_integrators_and_comparator_errors():
    # 6e-4 of leakage on every integrator (architecture, section 12.2) and
    # a comparator offset in the second stage
    amplifier = Amplifier([-1, 1], [2000.0, 2000.0])
    modulator = Modulator(int1=Integrator(0.2, amplifier, 0.07),
                          int2=Integrator(0.7, amplifier, 0.1),
                          int3=Integrator(0.95, amplifier, 0.1),
                          comparator2=Comparator(5e-3, 1e-3), ord3=True)
    value, stream, _ = model.sndr(modulator, 1000.0, 0.45, seed=None)
    assert value > 95.0
    assert stream.size == 2 ** 16


def test_second_comparator_and_int3_noise_act_on_q2_only():
    u = np.full(2000, 0.2)
    plain = Modulator(ord3=True).run(u, seed=4)
    offset = Modulator(ord3=True, comparator2=Comparator(0.05)).run(u, seed=4)
    noisy = Modulator(ord3=True, noise=Noise(white3=1e-4)).run(u, seed=4)
    for run in (offset, noisy):
        assert np.array_equal(run.q1, plain.q1)
        assert not np.array_equal(run.q2, plain.q2)


def test_cascade_noise_sequences_follow_the_first_stage():
    noise = Noise(ktc_s1=1e-9, ktc_y3=2e-9, ktc_q3=3e-9, ktc_r3=4e-9, white3=5e-9,
                  flicker3_1hz=1e-12)
    base = Modulator(noise=noise).sequences(4096, 9)
    cascade = Modulator(noise=noise, ord3=True).sequences(4096, 9)
    assert set(base) == {"s1", "s2", "r2", "ota1", "ota2"}
    for name in base:
        assert np.array_equal(base[name], cascade[name])
    for name, variance in (("y3", 2e-9), ("q3", 3e-9), ("r3", 4e-9)):
        assert np.var(cascade[name]) == pytest.approx(variance, rel=0.1)


def test_cascade_half_scale_dc_through_the_boxcars():
    # architecture, section 12.4: 0.002% of full scale from a zero start
    q1, q2 = model.modulate3(np.full(241, 0.45))
    mean = measure.boxcar_mean(model.cascade_output(q1, q2))
    assert measure.tracking_error_pct(mean, 0.45) < 0.005


def test_largest_stable_input_of_ideal_cascade():
    # the second stage runs away from about 0.86 of full scale
    levels = np.arange(0.70, 0.96, 0.02) * model.FULL_SCALE
    cascade = model.largest_stable_input(Modulator(ord3=True), levels, cycles=2 ** 13)
    base = model.largest_stable_input(Modulator(), levels, cycles=2 ** 13)
    assert 0.78 * model.FULL_SCALE <= cascade < 0.92 * model.FULL_SCALE
    assert cascade <= base


def test_modulator_data_round_trip():
    amplifier = model.Amplifier([-0.6, 0.0, 0.6], [2500.0, 6000.0, 2000.0], offset=1e-3)
    modulator = Modulator(int2=model.Integrator(0.7, amplifier, 0.1, 2e-4),
                          comparator=model.Comparator(1e-4, 2e-4), chop_offset=3e-5)
    copy = model.modulator_from_data(json.loads(json.dumps(model.modulator_data(modulator))))
    u = np.random.default_rng(2).uniform(-0.4, 0.4, 2000)
    assert np.array_equal(copy.run(u, seed=4)[0], modulator.run(u, seed=4)[0])
    cascade = dataclasses.replace(copy, ord3=True).run(u)
    reference = dataclasses.replace(modulator, ord3=True).run(u)
    assert np.array_equal(cascade.q2, reference.q2)


def test_modulator_data_needs_every_field():
    data = model.modulator_data(Modulator())
    del data["noise"]
    with pytest.raises(model.ModelError):
        model.modulator_from_data(data)
