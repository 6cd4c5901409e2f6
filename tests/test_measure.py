# ------------------------------------------------------------------------
# test_measure.py  measures on signals with known answers
# ------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from kurvane import loopgain, measure, model, post
from kurvane.measure import MeasureError
from kurvane.spicedata import read_wrdata, write_wrdata

CASES  = Path(__file__).parent / "cases"
VDD    = 1.8
PERIOD = 976.6e-9


# ---- synthetic modulator -------------------------------------------------

def ideal_bits(u, count):
    """Ideal loop of the architecture (b1 = a1 = 0.2, c1 = 0.5, a2 = 0.2)."""
    y1 = y2 = 0.0
    bits = np.empty(count, dtype=int)
    for n in range(count):
        v = 1 if y2 >= 0 else -1
        bits[n] = v
        y1, y2 = y1 + 0.2 * u[n] - 0.2 * v, y2 + 0.5 * y1 - 0.2 * v
    return bits


def modulator_waveforms(bits, reset_cycles=8, step=10e-9, edge=2e-9, delay=20e-9):
    """p1, rst and dout of a modulator whose cycle 0 starts after reset_cycles.

    Each bit appears on dout a short delay after the p1 edge that decides it.
    """
    total = reset_cycles + len(bits) + 2
    time = np.arange(0, total * PERIOD, step)

    p1_t, p1_v = [0.0], [0.0]
    for k in range(total):
        start = k * PERIOD
        p1_t += [start, start + edge, start + PERIOD / 2, start + PERIOD / 2 + edge]
        p1_v += [0.0, VDD, VDD, 0.0]
    release = (reset_cycles - 0.5) * PERIOD
    rst = np.interp(time, [0, release, release + edge], [VDD, VDD, 0.0])

    dout_t, dout_v = [0.0], [0.0]
    level = 0.0
    for n, bit in enumerate(bits):
        start = (reset_cycles + n) * PERIOD + delay
        new_level = VDD if bit > 0 else 0.0
        dout_t += [start, start + edge]
        dout_v += [level, new_level]
        level = new_level
    return (time, np.interp(time, p1_t[1:], p1_v[1:]), rst,
            np.interp(time, dout_t, dout_v))


# ---- edges ---------------------------------------------------------------

def test_crossings_rise_and_fall():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * 2 * time)
    rises = measure.crossings(time, signal, 0.5, "rise")
    falls = measure.crossings(time, signal, 0.5, "fall")
    assert rises == pytest.approx([1 / 24, 1 / 2 + 1 / 24], abs=2e-5)
    assert falls == pytest.approx([5 / 24, 1 / 2 + 5 / 24], abs=2e-5)


def test_crossing_on_a_sample_counts_once():
    rises = measure.crossings([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.0], 0.5, "rise")
    assert rises == pytest.approx([1.0])


# ---- bitstream -----------------------------------------------------------

def test_bits_sampled_exactly():
    bits = ideal_bits(np.full(60, 0.5), 60)
    time, p1, rst, dout = modulator_waveforms(bits)
    assert np.array_equal(measure.sample_bits(time, p1, rst, dout, VDD, 59), bits[:59])


@pytest.mark.parametrize("vin", [0.45, -0.45, 0.0])
def test_ideal_modulator_tracks_input(vin):
    count = measure.WINDOW_LAST + 1
    bits = ideal_bits(np.full(count, vin / 0.9), count)
    time, p1, rst, dout = modulator_waveforms(bits)
    sampled = measure.sample_bits(time, p1, rst, dout, VDD, count)
    mean = measure.weighted_mean(sampled)
    assert measure.tracking_error_pct(mean, vin) < 0.1


def test_undecided_bit_fails():
    bits = ideal_bits(np.full(20, 0.5), 20)
    time, p1, rst, dout = modulator_waveforms(bits)
    instant = 8 * PERIOD + 6 * PERIOD - 0.05 * PERIOD
    dout = np.where(np.abs(time - instant) < 30e-9, VDD / 2 + 0.1, dout)
    with pytest.raises(MeasureError, match="undecided bit in cycle 5"):
        measure.sample_bits(time, p1, rst, dout, VDD, 19)


def test_bit_lost_within_its_cycle_fails():
    bits = ideal_bits(np.full(20, 0.5), 20)
    time, p1, rst, dout = modulator_waveforms(bits)
    start = (8 + 5) * PERIOD
    late = (time > start + 0.6 * PERIOD) & (time < start + PERIOD)
    dout = np.where(late, VDD - dout, dout)
    with pytest.raises(MeasureError, match="bit of cycle 5 changed within its cycle"):
        measure.sample_bits(time, p1, rst, dout, VDD, 19)

    expected = bits[:19].copy()
    expected[5] = -expected[5]
    sampled = measure.sample_bits(time, p1, rst, dout, VDD, 19, held_from=6)
    assert np.array_equal(sampled, expected)


def test_too_few_cycles_fail():
    bits = ideal_bits(np.full(20, 0.5), 20)
    time, p1, rst, dout = modulator_waveforms(bits)
    with pytest.raises(MeasureError, match="needed"):
        measure.sample_bits(time, p1, rst, dout, VDD, 241)


def test_reset_never_released_fails():
    bits = ideal_bits(np.full(20, 0.5), 20)
    time, p1, _, dout = modulator_waveforms(bits)
    with pytest.raises(MeasureError, match="rst never falls"):
        measure.sample_bits(time, p1, np.full_like(time, VDD), dout, VDD, 10)


def test_cycles_counted_from_a_later_release():
    # a second reset pulse over cycles 20 to 27 of the record; cycle 0 then
    # starts at the first p1 after its release
    bits = ideal_bits(np.full(60, 0.5), 60)
    time, p1, rst, dout = modulator_waveforms(bits)
    assert_at, release = (8 + 20) * PERIOD, (8 + 27.5) * PERIOD
    rst = np.where((time > assert_at) & (time < release), VDD, rst)
    sampled = measure.sample_bits(time, p1, rst, dout, VDD, 20, after=assert_at)
    assert np.array_equal(sampled, bits[28:48])
    first = measure.sample_bits(time, p1, rst, dout, VDD, 19)
    assert np.array_equal(first, bits[:19])
    with pytest.raises(MeasureError, match="rst never falls"):
        measure.sample_bits(time, p1, rst, dout, VDD, 10, after=release + PERIOD)


def test_triangular_weights():
    weights = measure.triangular_weights(201)
    assert weights[0] == weights[-1] == 1
    assert weights[100] == 101
    assert weights.sum() == 101 ** 2


def test_weighted_mean_window():
    # +1 up to the window centre (cycle 140), -1 after it, and -1 outside
    bits = -np.ones(241)
    bits[40:141] = 1
    assert measure.weighted_mean(bits) == pytest.approx(101 / 101 ** 2)


def test_weighted_mean_needs_whole_window():
    with pytest.raises(MeasureError, match="240 bits, the window needs 241"):
        measure.weighted_mean(np.ones(240))


def third_difference(sequence):
    return sequence[3:] - 3 * sequence[2:-1] + 3 * sequence[1:-2] - sequence[:-3]


def test_boxcar_weights():
    weights = measure.boxcar_weights()
    assert weights.size == 201
    assert weights.sum() == pytest.approx(1.0, abs=1e-15)
    assert weights == pytest.approx(weights[::-1], abs=0)
    assert np.argmax(weights) == 100
    assert weights[0] == pytest.approx(1 / 51 ** 4)


def test_boxcar_mean_reads_dc_under_a_block_periodic_third_difference():
    # the 51-cycle sums of a 51-periodic sequence agree, so its third
    # difference cancels exactly
    rng = np.random.default_rng(5)
    sequence = np.tile(rng.standard_normal(51), 5)[:244]
    values = 0.37 + 8 * third_difference(sequence)
    assert measure.boxcar_mean(values) == pytest.approx(0.37, abs=1e-14)
    assert measure.boxcar_mean(-values) == pytest.approx(-0.37, abs=1e-14)


def test_boxcar_mean_bounds_a_random_third_difference():
    # eight times the third difference of a random +-1 sequence is left at
    # most at 8 x 8 x 51 / 51^4 (the third difference of four block sums)
    rng = np.random.default_rng(6)
    bound = 8 * 8 * 51 / 51 ** 4
    for _ in range(20):
        values = 0.5 + 8 * third_difference(rng.choice([-1.0, 1.0], 244))
        error = measure.boxcar_mean(values) - 0.5
        assert abs(error) < bound
        assert measure.boxcar_mean(-values) == pytest.approx(-0.5 - error, abs=1e-15)

    # the triangular window leaves far more of the same sequences
    values = 0.5 + 8 * third_difference(rng.choice([-1.0, 1.0], 244))
    triangular = np.sum(measure.triangular_weights(201) * values[40:241]) / 101 ** 2
    assert abs(triangular - 0.5) > 10 * abs(measure.boxcar_mean(values) - 0.5)


def test_boxcar_mean_ignores_values_outside_the_window():
    values = np.full(300, 0.25)
    values[:40] = 99.0
    values[241:] = np.nan
    assert measure.boxcar_mean(values) == pytest.approx(0.25, abs=1e-15)


@pytest.mark.parametrize("values", [None, np.ones(240), np.ones(100), [],
                                    np.where(np.arange(241) == 150, np.nan, 1.0),
                                    [1.0] * 150 + [None] * 91, np.ones((241, 2))])
def test_boxcar_mean_rejects_missing_or_short_input(values):
    with pytest.raises(MeasureError):
        measure.boxcar_mean(values)


def test_boxcar_mean_needs_its_own_window():
    with pytest.raises(MeasureError, match="201 boxcar weights"):
        measure.boxcar_mean(np.ones(400), 40, 239)


def test_error_and_offset_figures():
    assert measure.tracking_error_pct(0.5, 0.45) == pytest.approx(0.0)
    assert measure.tracking_error_pct(0.51, 0.45) == pytest.approx(1.0)
    assert measure.tracking_error_pct(-0.51, -0.45) == pytest.approx(1.0)
    assert measure.tracking_error_pct(0.5, -0.45) == pytest.approx(100.0)


# ---- charge balance ----------------------------------------------------------

FIRST, COUNT = 8, 16
RATIO        = 5.0      # Cint1 / Cs1 of the ideal loop, 1 / a1


def model_loop(offset, cycles=FIRST + COUNT + 1):
    """Bits and y1 at each p1 of the model's ideal loop, with the input
    offset as its input."""
    bits, states = model.Modulator().run(np.full(cycles, offset))
    return bits, states[:, 0]


def summing_node(cycles):
    """x1 at the end of p1 of each cycle: a few millivolts that differ from
    cycle to cycle, so d = y1 - x1 is not y1."""
    n = np.arange(cycles)
    return 1e-3 + 2e-3 * np.cos(1.3 * n)


def balance_waveforms(bits, d, x1, vref=0.9, ripple=0.0, reset_cycles=8, step=5e-9):
    """p1, rst, dout, y1, x1 and vref of a modulator whose Cint1 holds d[n]
    through p1 of cycle n.

    y1 and x1 leave their held values early in p1 (the chopper swap) and in
    p2 (the charge transfer), and reach those of the next cycle before p1.
    vref carries a ripple at the clock, which averages out over whole cycles.
    """
    time, p1, rst, dout = modulator_waveforms(bits, reset_cycles, step=step)
    held_y1 = np.asarray(d) + np.asarray(x1)
    held_x1 = np.asarray(x1)
    knots_t, y1_v, x1_v = [0.0], [0.0], [0.0]
    for n in range(len(d)):
        start = (reset_cycles + n) * PERIOD
        after = min(n + 1, len(d) - 1)
        knots_t += [start, start + 30e-9, start + 150e-9, start + PERIOD / 2 + 10e-9,
                    start + PERIOD / 2 + 60e-9, start + PERIOD / 2 + 300e-9]
        y1_v += [held_y1[n], held_y1[n] + 0.4, held_y1[n], held_y1[n], held_y1[n] - 0.3,
                 held_y1[after]]
        x1_v += [held_x1[n], held_x1[n] - 0.1, held_x1[n], held_x1[n], held_x1[n] + 0.4,
                 held_x1[after]]
    y1_wave = np.interp(time, knots_t, y1_v)
    x1_wave = np.interp(time, knots_t, x1_v)
    vref_wave = vref + ripple * np.sin(2 * np.pi * time / PERIOD)
    return time, p1, rst, dout, y1_wave, x1_wave, vref_wave



def balance_record(offset, chopped=False, ripple=0.0, cycles=FIRST + COUNT + 1, **window):
    bits, y1 = model_loop(offset, cycles)
    x1 = summing_node(cycles)
    time, p1, rst, dout, y1_wave, x1_wave, vref = balance_waveforms(bits, y1, x1,
                                                                    ripple=ripple)
    window = dict(dict(first=FIRST, count=COUNT), **window)
    return measure.balance_record(time, p1, rst, dout, y1_wave - x1_wave, vref, VDD, RATIO,
                                  chopped=chopped, **window)


@pytest.mark.parametrize("offset", [1.234e-3, -0.37e-3, 4.2e-3, 0.0, 0.05, -0.08])
def test_balance_reads_the_model_offset(offset):
    bits, y1 = model_loop(offset)
    assert measure.balance_offset(bits, y1, 0.9, RATIO, FIRST, COUNT) == pytest.approx(
        offset, abs=1e-9)
    assert measure.balance_offset(bits, y1, 0.9, RATIO, FIRST, COUNT, chopped=True) == \
        pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("chopped", [False, True])
@pytest.mark.parametrize("offset", [1.234e-3, -0.37e-3])
def test_balance_reads_the_model_offset_from_a_record(offset, chopped):
    bits, y1 = model_loop(offset)
    result = balance_record(offset, chopped)
    assert result.offset == pytest.approx(offset, abs=1e-9)
    assert result.mean == pytest.approx(np.mean(bits[FIRST:FIRST + COUNT]), abs=1e-12)
    assert result.vref == pytest.approx(0.9, abs=1e-12)
    assert result.d_first == pytest.approx(y1[FIRST], abs=1e-12)
    assert result.d_last == pytest.approx(y1[FIRST + COUNT], abs=1e-12)


def test_balance_averages_the_reference_over_whole_cycles():
    result = balance_record(1e-3, ripple=0.05)
    assert result.vref == pytest.approx(0.9, abs=1e-6)
    assert result.offset == pytest.approx(1e-3, abs=1e-8)


def test_balance_window_from_a_later_cycle():
    result = balance_record(-2e-3, cycles=40, first=20, count=18)
    assert result.offset == pytest.approx(-2e-3, abs=1e-9)


def test_balance_catches_a_ratio_off_by_two_and_swapped_ends():
    offset = 1.234e-3
    bits, y1 = model_loop(offset)
    for ratio in (RATIO / 2, RATIO * 2):
        wrong = measure.balance_offset(bits, y1, 0.9, ratio, FIRST, COUNT)
        assert abs(wrong - offset) > 1e-4
    swapped = y1.copy()
    swapped[FIRST], swapped[FIRST + COUNT] = y1[FIRST + COUNT], y1[FIRST]
    wrong = measure.balance_offset(bits, swapped, 0.9, RATIO, FIRST, COUNT)
    assert abs(wrong - offset) > 1e-4


def test_balance_catches_the_summing_node_taken_with_the_wrong_sign():
    offset = 1.234e-3
    bits, y1 = model_loop(offset)
    x1 = summing_node(y1.size)
    time, p1, rst, dout, y1_wave, x1_wave, vref = balance_waveforms(bits, y1, x1)
    wrong = measure.balance_record(time, p1, rst, dout, y1_wave + x1_wave, vref, VDD, RATIO,
                                   FIRST, COUNT)
    assert abs(wrong.offset - offset) > 0.5e-3


@pytest.mark.parametrize("count", [15, 17])
def test_balance_refuses_an_odd_chopped_window(count):
    bits, y1 = model_loop(0.0, FIRST + count + 1)
    with pytest.raises(MeasureError, match="even"):
        measure.balance_offset(bits, y1, 0.9, RATIO, FIRST, count, chopped=True)
    with pytest.raises(MeasureError, match="even"):
        balance_record(0.0, chopped=True, cycles=FIRST + count + 1, count=count)
    assert measure.balance_offset(bits, y1, 0.9, RATIO, FIRST, count) == pytest.approx(
        0.0, abs=1e-9)


def test_balance_needs_the_whole_window():
    bits, y1 = model_loop(1e-3)
    with pytest.raises(MeasureError, match="d"):
        measure.balance_offset(bits, y1[:FIRST + COUNT], 0.9, RATIO, FIRST, COUNT)
    with pytest.raises(MeasureError, match="bits"):
        measure.balance_offset(bits[:FIRST + COUNT - 1], y1, 0.9, RATIO, FIRST, COUNT)
    with pytest.raises(MeasureError):
        measure.balance_offset(bits, y1, 0.9, 0.0, FIRST, COUNT)


def test_balance_record_too_short_fails():
    with pytest.raises(MeasureError, match="needed"):
        balance_record(1e-3, cycles=FIRST + COUNT - 3)


def test_balance_record_ending_inside_the_last_p1_fails():
    bits, y1 = model_loop(1e-3)
    time, p1, rst, dout, y1_wave, x1_wave, vref = balance_waveforms(bits, y1,
                                                                    summing_node(y1.size))
    # stop in p1 of cycle 24, before it falls
    keep = time < (8 + FIRST + COUNT + 0.4) * PERIOD
    with pytest.raises(MeasureError, match="does not end"):
        measure.balance_record(time[keep], p1[keep], rst[keep], dout[keep],
                               (y1_wave - x1_wave)[keep], vref[keep], VDD, RATIO, FIRST, COUNT)


# ---- settling ------------------------------------------------------------

def step_response(step, tau, dip=0.0, dip_time=10e-9, t0=100e-9, span=440e-9, dt=0.5e-9):
    """Output that moves dip against the step, then settles with time constant tau."""
    time = np.arange(0, t0 + span + 50e-9, dt)
    x = time - t0
    start = 0.1
    final = start + step
    bottom = start - math.copysign(dip, step)
    ramp = start + (bottom - start) * np.clip(x / dip_time, 0, 1) if dip else np.full_like(x, start)
    tail = final - (final - bottom) * np.exp(-(x - dip_time) / tau) if dip else \
        final - step * np.exp(-x / tau)
    after = x >= (dip_time if dip else 0)
    return time, np.where(after, tail, ramp), t0, t0 + span


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_first_order_settle_time(step):
    tau = 30e-9
    time, y, t0, t1 = step_response(step, tau)
    result = measure.settling(time, y, t0, t1)
    assert result.settle_time == pytest.approx(tau * math.log(1000), rel=0.02)
    assert result.wrong_way == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_wrong_way_excursion(step):
    tau, dip, dip_time = 25e-9, 0.04, 10e-9
    time, y, t0, t1 = step_response(step, tau, dip=dip, dip_time=dip_time)
    result = measure.settling(time, y, t0, t1)
    expected = dip_time + tau * math.log((abs(step) + dip) / (1e-3 * abs(step)))
    assert result.settle_time == pytest.approx(expected, rel=0.02)
    assert result.wrong_way == pytest.approx(dip, rel=1e-6)
    assert result.step == pytest.approx(step, rel=1e-3)


def test_unsettled_step_fails():
    time, y, t0, t1 = step_response(0.2, 100e-9)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling(time, y, t0, t1)


def test_flat_output_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="no step"):
        measure.settling(time, np.full_like(time, 0.9), 100e-9, 540e-9)


def test_window_outside_record_fails():
    time, y, t0, _ = step_response(0.2, 30e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settling(time, y, t0, time[-1] + 100e-9)


def test_phase_window_and_peak():
    time = np.linspace(0, 2e-6, 4001)
    p2d = np.where((time > 600e-9) & (time < 1050e-9), VDD, 0.0)
    p2 = np.where((time > 590e-9) & (time < 1045e-9), VDD, 0.0)
    t0, t1 = measure.phase_window(time, p2d, p2, VDD)
    assert t0 == pytest.approx(600e-9, abs=1e-9)
    assert t1 == pytest.approx(1045e-9, abs=1e-9)

    bump = 0.3 * np.exp(-((time - 700e-9) / 20e-9) ** 2)
    assert measure.peak_abs(time, -bump, t0, t1) == pytest.approx(0.3, rel=1e-3)
    assert measure.peak_abs(time, bump, t1, 2e-6) < 1e-6


# ---- worst case ----------------------------------------------------------

def test_worst_margin_in_both_orders():
    forward = {"tt": 72.0, "ss_cold": 61.5, "ff_hot": 66.0}
    backward = dict(reversed(list(forward.items())))
    assert measure.worst_of(forward, "min") == ("ss_cold", 61.5)
    assert measure.worst_of(backward, "min") == ("ss_cold", 61.5)


def test_worst_error_in_both_orders():
    forward = {"tt": 0.12, "ss_hot": 0.85, "ff_hot": 0.3}
    backward = dict(reversed(list(forward.items())))
    assert measure.worst_of(forward, "max") == ("ss_hot", 0.85)
    assert measure.worst_of(backward, "max") == ("ss_hot", 0.85)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_of({}, "min")
    with pytest.raises(MeasureError, match="not finite"):
        measure.worst_of({"tt": float("nan")}, "min")


# ---- loop gain -----------------------------------------------------------

def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in the square of the crossover frequency
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return margin, crossover


@pytest.mark.parametrize("pole2", [20e6, 60e6, 200e6])
def test_two_pole_phase_margin(pole2):
    frequency = np.logspace(0, 10, 201)
    margin = loopgain.phase_margin(frequency, two_pole(frequency, 2000, 5e3, pole2))
    expected, crossover = two_pole_margin(2000, 5e3, pole2)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.5)
    assert margin.crossover_hz == pytest.approx(crossover, rel=0.02)


def test_blackman_recovers_loop_gain():
    frequency = np.logspace(0, 10, 201)
    loop = two_pole(frequency, 2000, 5e3, 60e6)
    z_open = 1e5 / (1 + 2j * np.pi * frequency * 1e5 * 1e-12)
    recovered = loopgain.blackman_loop_gain(z_open, z_open / (1 + loop))
    assert np.allclose(recovered, loop, rtol=1e-9)
    expected, _ = two_pole_margin(2000, 5e3, 60e6)
    margin = loopgain.phase_margin(frequency, recovered)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.5)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_tian_on_ngspice_runs(mode):
    """The loop of tian_loop.cir, whose return ratio is known in closed form."""
    gm, ra, ca, rc, rf, rin, cin = 2e-3, 100e3, 1e-12, 100e3, 20e3, 50e3, 2e-12
    run_v = read_wrdata(CASES / f"tian_{mode}_v.txt")
    run_i = read_wrdata(CASES / f"tian_{mode}_i.txt")
    pair = (lambda p, n: p - n) if mode == "dm" else (lambda p, n: p + n)
    loop = loopgain.tian_loop_gain(pair(run_v["bp"], run_v["bn"]), pair(run_v["ap"], run_v["an"]),
                                   pair(run_i["vxp"], run_i["vxn"]), injected=2)

    # rc loads each half with rc/2 in the differential loop and not at all in common mode
    s = 2j * np.pi * run_v.scale
    z_return = parallel(ra, 1 / (s * ca), *([rc / 2] if mode == "dm" else []))
    z_input = parallel(rin, 1 / (s * cin))
    expected = gm * parallel(z_return, rf + z_input) * z_input / (rf + z_input)
    assert np.allclose(loop, expected, rtol=1e-5)

    margin = loopgain.phase_margin(run_v.scale, loop).phase_margin_deg
    assert margin == pytest.approx(loopgain.phase_margin(run_v.scale, expected).phase_margin_deg,
                                   abs=0.01)


def test_tian_dm_and_cm_margins_differ():
    margins = {}
    for mode in ("dm", "cm"):
        run_v = read_wrdata(CASES / f"tian_{mode}_v.txt")
        run_i = read_wrdata(CASES / f"tian_{mode}_i.txt")
        pair = (lambda p, n: p - n) if mode == "dm" else (lambda p, n: p + n)
        loop = loopgain.tian_loop_gain(pair(run_v["bp"], run_v["bn"]),
                                       pair(run_v["ap"], run_v["an"]),
                                       pair(run_i["vxp"], run_i["vxn"]), injected=2)
        margins[mode] = loopgain.phase_margin(run_v.scale, loop).phase_margin_deg
    assert margins["dm"] - margins["cm"] > 3


def test_margin_fails_without_crossover():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls below unity"):
        loopgain.phase_margin(frequency, two_pole(frequency, 2000, 5e3, 60e6))


def test_margin_fails_below_unity_at_start():
    frequency = np.logspace(0, 10, 101)
    with pytest.raises(MeasureError, match="below unity"):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 5e3, 60e6))


def test_margin_fails_on_positive_feedback():
    frequency = np.logspace(0, 10, 101)
    with pytest.raises(MeasureError, match="not positive"):
        loopgain.phase_margin(frequency, -two_pole(frequency, 2000, 5e3, 60e6))


def test_dc_gain():
    assert loopgain.dc_gain_db(np.array([-1000 + 0j, 10])) == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        loopgain.dc_gain_db(np.array([0j, 1]))


# ---- SNDR ----------------------------------------------------------------

def test_sndr_of_tone_in_white_noise():
    fs, count, amplitude, sigma = 16384.0, 2 ** 14, 0.5, 1e-3
    time = np.arange(count) / fs
    rng = np.random.default_rng(20261225)
    samples = amplitude * np.sin(2 * np.pi * 1001 * time) + rng.normal(0, sigma, count)
    in_band = sigma ** 2 * (4000 - 20) / (fs / 2)
    expected = 10 * math.log10(amplitude ** 2 / 2 / in_band)
    assert measure.sndr_db(samples, fs, 1001) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_distortion():
    fs, count = 1.024e6, 2 ** 16
    tone = 61 * fs / count
    time = np.arange(count) / fs
    samples = 0.5 * np.sin(2 * np.pi * tone * time) + 5e-4 * np.sin(2 * np.pi * 3 * tone * time)
    assert measure.sndr_db(samples, fs, tone) == pytest.approx(60.0, abs=0.1)


def test_sndr_of_ideal_modulator():
    # the architecture's behavioural run gives 84.0 to 85.6 dB for these tones
    fs, count = 1.024e6, 2 ** 16
    tone = 61 * fs / count
    u = 0.5 * np.sin(2 * np.pi * tone * np.arange(count) / fs)
    assert 80 < measure.sndr_db(ideal_bits(u, count), fs, tone) < 90


def test_sndr_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.sndr_db(np.zeros(100), 1.024e6, 1e3)
    with pytest.raises(MeasureError, match="not inside the band"):
        measure.sndr_db(np.ones(4096), 1.024e6, 10e3)
    with pytest.raises(MeasureError, match="not finite"):
        measure.sndr_db(np.full(4096, np.nan), 1.024e6, 1e3)


# ---- comparator ----------------------------------------------------------

def ramp(start, duration, low, high):
    """Breakpoints of a straight edge from low to high."""
    return [start, start + duration], [low, high]


def decision_waveforms(delay_d=2e-9, delay_db=3e-9, edge=1e-9, window=480e-9, bit=1):
    """Clock edge at 10 ns, d and db swapping at the given delays, strobe at
    10 ns + window; both edges rise from 0 to vdd in `edge`."""
    time = np.array([0, 10e-9 - edge / 2, 10e-9 + edge / 2,
                     10e-9 + delay_d, 10e-9 + delay_d + edge,
                     10e-9 + delay_db, 10e-9 + delay_db + edge,
                     10e-9 + window - edge / 2, 10e-9 + window + edge / 2, 600e-9])
    time = np.unique(time)
    clock = np.interp(time, [10e-9 - edge / 2, 10e-9 + edge / 2], [0, VDD])
    strobe = np.interp(time, [10e-9 + window - edge / 2, 10e-9 + window + edge / 2], [0, VDD])
    new, old = (VDD, 0.0) if bit else (0.0, VDD)
    d = np.interp(time, [10e-9 + delay_d, 10e-9 + delay_d + edge], [old, new])
    db = np.interp(time, [10e-9 + delay_db, 10e-9 + delay_db + edge], [new, old])
    return time, clock, strobe, d, db


@pytest.mark.parametrize("delays", [(2e-9, 3e-9), (3e-9, 2e-9)])
@pytest.mark.parametrize("bit", [0, 1])
def test_decision_takes_the_later_output(delays, bit):
    time, _, strobe, d, db = decision_waveforms(*delays, bit=bit)
    result = measure.decision(time, strobe, d, db, VDD, 10e-9)
    assert result.bit == bit
    assert result.delay == pytest.approx(3.9e-9, abs=1e-12)
    assert result.window == pytest.approx(480e-9, abs=1e-12)


def test_decision_without_a_new_bit_fails():
    time, _, strobe, d, db = decision_waveforms()
    held = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="did not change"):
        measure.decision(time, strobe, held, VDD - held, VDD, 10e-9)


def test_strobed_bit_reads_d_at_the_strobe():
    time, _, strobe, d, db = decision_waveforms(bit=0)
    bit, t_strobe = measure.strobed_bit(time, strobe, d, db, VDD, 10e-9)
    assert bit == 0
    assert t_strobe == pytest.approx(490e-9, abs=1e-12)


def test_strobed_bit_rejects_undecided_and_equal_outputs():
    time, _, strobe, d, db = decision_waveforms()
    with pytest.raises(MeasureError, match="undecided"):
        measure.strobed_bit(time, strobe, np.full_like(time, VDD / 2), db, VDD, 10e-9)
    with pytest.raises(MeasureError, match="agree"):
        measure.strobed_bit(time, strobe, d, d, VDD, 10e-9)


def test_strobed_bit_needs_a_strobe():
    time, _, strobe, d, db = decision_waveforms()
    with pytest.raises(MeasureError, match="no edge"):
        measure.strobed_bit(time, strobe, d, db, VDD, 500e-9)


def test_trip_point_up_and_down():
    levels = np.round(np.arange(-1.45, 1.5, 0.1), 2)
    up = (levels > 0.4).astype(int)
    assert measure.trip_point(levels, up, upward=True) == pytest.approx(0.4)
    down_levels = levels[::-1]
    down = (down_levels > -0.2).astype(int)
    assert measure.trip_point(down_levels, down, upward=False) == pytest.approx(-0.2)


def test_trip_point_takes_the_last_old_bit():
    levels = np.arange(6.0)
    bits = np.array([0, 0, 1, 0, 1, 1])
    assert measure.trip_point(levels, bits, upward=True) == pytest.approx(3.5)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 0, 1]])
def test_trip_point_without_a_flip_fails(bits):
    with pytest.raises(MeasureError, match="does not flip"):
        measure.trip_point(np.arange(4.0), bits, upward=True)


def test_trip_point_shape_mismatch_fails():
    with pytest.raises(MeasureError):
        measure.trip_point(np.arange(4.0), [0, 1, 1], upward=True)


# ---- clock phases --------------------------------------------------------

def test_edge_span_of_falling_and_rising_lines():
    time = np.array([0.0, 10e-9, 12e-9, 30e-9, 31e-9, 40e-9])
    line = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])
    start, end = measure.edge_span(time, line, VDD, 5e-9, falling=True)
    assert (start, end) == (pytest.approx(10.2e-9), pytest.approx(11.8e-9))
    start, end = measure.edge_span(time, line, VDD, 5e-9, falling=False)
    assert (start, end) == (pytest.approx(30.1e-9), pytest.approx(30.9e-9))


def test_edge_span_without_an_edge_fails():
    time = np.array([0.0, 10e-9, 12e-9, 40e-9])
    line = np.array([VDD, VDD, 0.0, 0.0])
    with pytest.raises(MeasureError, match="no edge"):
        measure.edge_span(time, line, VDD, 5e-9, falling=False)


def test_edge_charge_of_a_known_pulse():
    time = np.linspace(0, 40e-9, 401)
    current = 20e-6 * np.exp(-((time - 20e-9) / 1e-9) ** 2)
    charge = measure.edge_charge(time, current, 20e-9)
    assert charge == pytest.approx(20e-6 * 1e-9 * math.sqrt(math.pi), rel=1e-4)
    assert measure.edge_charge(time, current, 20e-9, before=0, after=12e-9) == \
        pytest.approx(charge / 2, rel=1e-3)


# ---- mode control --------------------------------------------------------

MODE_PERIOD = 100e-9
MODE_FCLK   = 1e7


def ramp_points(points, instant, low, high, duration):
    """Breakpoints of a linear edge that leaves its first rail by 10% at instant."""
    start = instant - 0.1 * duration
    points += [(start, low), (start + duration, high)]


def pwl(points, first):
    """Signal from edge breakpoints, holding each level between edges."""
    times = [0.0] + [time for time, _ in points]
    levels = [first] + [level for _, level in points]
    return lambda grid: np.interp(grid, times, levels)


def modectl_record(path, gaps=(0.6e-9, 0.8e-9), margin=1.0e-9, m3_moves_at=None):
    """Two resets with chopping between them; cycle k starts at 300 ns + k x 100 ns.

    Each swap leaves p2d's 10% point by margin, the old lines take 1.2 ns and
    the new ones start gaps[0] (straight to crossed) or gaps[1] (crossed to
    straight) after the last old line is home. Every edge spans 1 ns from 10%
    to 90%, so the margin to p1 is 2.5 ns less the gap.
    """
    duration = 1.25e-9
    signals = {name: [] for name in ("p1", "p2d", "ch1", "ch1b", "ch2", "ch2b",
                                     "m3", "m3b", "rst", "chop", "ord3")}
    for cycle in range(18):
        start = cycle * MODE_PERIOD
        ramp_points(signals["p1"], start - 0.4e-9, 0, VDD, 1e-9)
        ramp_points(signals["p1"], start + 45e-9, VDD, 0, 1e-9)
        ramp_points(signals["p2d"], start + 50e-9, 0, VDD, 1e-9)
        ramp_points(signals["p2d"], start + 93e-9, VDD, 0, 1e-9)

    straight = {"ch1": VDD, "ch1b": 0.0, "ch2": 0.0, "ch2b": VDD}
    state = "straight"
    for cycle in range(1, 8):
        new = "crossed" if cycle % 2 else "straight"
        t0 = 300e-9 + cycle * MODE_PERIOD - 6.2e-9
        old_pair, new_pair = (("ch1", "ch1b"), ("ch2", "ch2b")) if new == "crossed" else \
            (("ch2", "ch2b"), ("ch1", "ch1b"))
        gap = gaps[0] if new == "crossed" else gaps[1]
        for offset, name in zip((0.0, 0.2e-9), old_pair):
            on = straight[name] if name in ("ch1", "ch1b") else VDD - straight[name]
            ramp_points(signals[name], t0 + margin + offset, on, VDD - on, duration)
        for offset, name in zip((0.0, 0.1e-9), new_pair):
            on = straight[name] if name in ("ch1", "ch1b") else VDD - straight[name]
            ramp_points(signals[name], t0 + margin + 1.2e-9 + gap + offset, VDD - on, on,
                        duration)
        state = new
    assert state == "crossed"
    t0 = 300e-9 + 8 * MODE_PERIOD - 6.2e-9
    for offset, name in zip((0.0, 0.2e-9, 2.0e-9, 2.1e-9), ("ch2", "ch2b", "ch1", "ch1b")):
        ramp_points(signals[name], t0 + margin + offset,
                    *((VDD, 0) if name in ("ch2", "ch1b") else (0, VDD)), duration)

    ramp_points(signals["rst"], 250e-9, VDD, 0, 1e-9)
    ramp_points(signals["rst"], 1150e-9, 0, VDD, 1e-9)
    ramp_points(signals["rst"], 1350e-9, VDD, 0, 1e-9)
    ramp_points(signals["chop"], 720e-9, VDD, 0, 1e-9)
    ramp_points(signals["ord3"], 720e-9, 0, VDD, 1e-9)
    m3_time = m3_moves_at or 1160e-9
    ramp_points(signals["m3"], m3_time, 0, VDD, 1e-9)
    ramp_points(signals["m3b"], m3_time, VDD, 0, 1e-9)

    first = {"p1": 0.0, "p2d": 0.0, "ch1": VDD, "ch1b": 0.0, "ch2": 0.0, "ch2b": VDD,
             "m3": 0.0, "m3b": VDD, "rst": VDD, "chop": VDD, "ord3": 0.0}
    # breakpoints on a 1 ps grid, which the file's seven digits resolve
    grid = np.unique(np.round(np.concatenate([[0.0, 1780e-9]] + [[time for time, _ in points]
                                                                for points in signals.values()]),
                              12))
    columns = {f"v({name})": pwl(points, first[name])(grid) for name, points in signals.items()}
    columns["i(vddm)"] = np.full_like(grid, -5e-6)
    write_wrdata(path, "time", grid, columns)


def run_modectl(tmp_path, capsys, **options):
    modectl_record(tmp_path / "modectl_tran.txt", **options)
    status = post.main(["modectl", "--dir", str(tmp_path), "--vdd", str(VDD), "--after-ns", "100",
                        "--fclk", str(MODE_FCLK), "--supply", "vddm"])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, err


def test_modectl_known_swaps(tmp_path, capsys):
    status, figures, err = run_modectl(tmp_path, capsys)
    assert status == 0, err
    assert figures["chop_window_ns"] == pytest.approx(5.8, abs=2e-3)
    assert figures["chop_p2d_margin_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["chop_gap_sc_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["chop_gap_cs_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["chop_p1_margin_ns"] == pytest.approx(1.7, abs=2e-3)
    assert figures["chop_edge_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["p2d_edge_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["chop_swaps"] == 7
    assert figures["modectl_power_uw"] == pytest.approx(9.0, rel=1e-6)
    assert (figures["chop_order_errors"], figures["mode_moved_outside"],
            figures["mode_moved_reset"], figures["chop_off_crossed"]) == (0, 0, 2, 0)


def test_modectl_overlap_reads_negative(tmp_path, capsys):
    status, figures, err = run_modectl(tmp_path, capsys, gaps=(-0.3e-9, 0.8e-9), margin=-0.2e-9)
    assert status == 0, err
    assert figures["chop_gap_sc_ns"] == pytest.approx(-0.3, abs=2e-3)
    assert figures["chop_gap_cs_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["chop_p2d_margin_ns"] == pytest.approx(-0.2, abs=2e-3)


def test_modectl_counts_a_latch_that_follows_its_pin(tmp_path, capsys):
    status, figures, err = run_modectl(tmp_path, capsys, m3_moves_at=730e-9)
    assert status == 0, err
    assert (figures["mode_moved_outside"], figures["mode_moved_reset"]) == (1, 1)


def test_modectl_rejects_missing_and_stuck_lines(tmp_path, capsys):
    modectl_record(tmp_path / "modectl_tran.txt")
    table = read_wrdata(tmp_path / "modectl_tran.txt")
    columns = {name: values for name, values in table.columns.items() if name != "v(ch2b)"}
    write_wrdata(tmp_path / "modectl_tran.txt", "time", table.scale, columns)
    assert post.main(["modectl", "--dir", str(tmp_path), "--vdd", str(VDD), "--after-ns", "100",
                      "--fclk", str(MODE_FCLK)]) == 1
    assert "no column 'ch2b'" in capsys.readouterr().err

    columns["v(ch2b)"] = np.where(table.scale > 500e-9, VDD / 2, table["ch2b"])
    write_wrdata(tmp_path / "modectl_tran.txt", "time", table.scale, columns)
    assert post.main(["modectl", "--dir", str(tmp_path), "--vdd", str(VDD), "--after-ns", "100",
                      "--fclk", str(MODE_FCLK)]) == 1
    assert "between its rails" in capsys.readouterr().err


# ---- charge balance of the cascade stage ------------------------------------

def state_waveform(time, states, reset_cycles=8, kick=0.05, settle=20e-9):
    """A differential state that holds states[n] through p1 of cycle n and
    ramps to states[n + 1] in p2, with a decaying kick at each rise of p1."""
    points_t, points_v = [0.0], [states[0]]
    for n in range(len(states) - 1):
        start = (reset_cycles + n) * PERIOD
        points_t += [start + 0.6 * PERIOD, start + 0.9 * PERIOD]
        points_v += [states[n], states[n + 1]]
    signal = np.interp(time, points_t, points_v)
    since = np.mod(time - reset_cycles * PERIOD, PERIOD)
    return signal + kick * np.exp(-since / settle) * (time >= reset_cycles * PERIOD)


def cascade_states(vin=0.45, cycles=243, y3=0.0):
    run = model.Modulator(ord3=True).run(np.full(cycles, vin), y3=y3)
    return run.q1, run.q2, run.states[:, 1], run.states[:, 2]


def test_charge_balance_of_the_ideal_cascade_is_zero():
    q1, q2, y2, y3 = cascade_states()
    # y3 moves by over half of full scale in the window, so swapped or
    # shifted ends of the window would show
    assert abs(y3[241] - y3[40]) / 0.9 > 0.5
    assert measure.charge_balance(y2, y3, q1, q2, 0.4, 1 / 8) == pytest.approx(0, abs=1e-12)
    assert measure.charge_balance(y2, y3, q1, q2, 0.4, 1 / 8, 10, 41, 241) \
        == pytest.approx(0, abs=1e-12)


def test_charge_balance_of_a_held_stage():
    # y3 frozen at zero, so q2 stays +1
    q1, _, y2, _ = cascade_states()
    held = measure.charge_balance(y2, np.zeros(y2.size), q1, np.ones(q1.size), 0.4, 1 / 8)
    assert held == pytest.approx(82.95, abs=0.01)
    q1, _, y2, _ = cascade_states(vin=-0.45)
    held = measure.charge_balance(y2, np.zeros(y2.size), q1, -np.ones(q1.size), 0.4, 1 / 8)
    assert held == pytest.approx(-82.95, abs=0.01)


def test_charge_balance_sees_wrong_ratios():
    q1, q2, y2, y3 = cascade_states()
    assert measure.charge_balance(y2, y3, q1, q2, 0.8, 1 / 8) > 0.5
    assert measure.charge_balance(y2, y3, q1, q2, 0.2, 1 / 8) < -0.25
    assert abs(measure.charge_balance(y2, y3, q1, q2, 0.4, 1 / 4)) > 1
    assert abs(measure.charge_balance(y2, y3, q1, q2, 0.4, 1 / 8, 5)) > 1


def test_charge_balance_of_a_chopped_first_bit():
    # q1 with the chopper's sign in odd cycles leaves about 5 (architecture)
    q1, q2, y2, y3 = cascade_states()
    chopped = q1 * np.where(np.arange(q1.size) % 2, -1, 1)
    states = [0.0]
    for n in range(y3.size - 1):
        states.append(states[-1] + 0.4 * (chopped[n] * 0.9 / 8 - 10 / 8 * y2[n] - q2[n] * 0.9))
    r = measure.charge_balance(y2, np.array(states), q1, q2, 0.4, 1 / 8)
    assert r == pytest.approx(-0.1 * np.sum(q1[41:241:2]), abs=1e-9)
    assert -6 < r < -4


def test_charge_balance_window_and_input_checks():
    q1, q2, y2, y3 = cascade_states()
    with pytest.raises(MeasureError, match="bad window"):
        measure.charge_balance(y2, y3, q1, q2, 0.4, 1 / 8, first=240, last=40)
    with pytest.raises(MeasureError, match="y3, the window needs 242"):
        measure.charge_balance(y2, y3[:241], q1, q2, 0.4, 1 / 8)
    with pytest.raises(MeasureError, match="q2, the window needs 241"):
        measure.charge_balance(y2, y3, q1, q2[:200], 0.4, 1 / 8)
    with pytest.raises(MeasureError, match="not finite"):
        measure.charge_balance(np.where(np.arange(y2.size) == 99, np.nan, y2), y3, q1, q2,
                               0.4, 1 / 8)
    with pytest.raises(MeasureError, match="other than"):
        measure.charge_balance(y2, y3, q1, np.zeros(q2.size), 0.4, 1 / 8)
    with pytest.raises(MeasureError):
        measure.charge_balance(None, y3, q1, q2, 0.4, 1 / 8)


def test_at_end_of_p1_reads_the_held_state():
    q1, _, _, y3 = cascade_states()
    time, p1, rst, _ = modulator_waveforms(q1[:241])
    signal = state_waveform(time, y3)
    values = measure.at_end_of_p1(time, p1, rst, signal, VDD, 242)
    assert values == pytest.approx(y3[:242], abs=1e-9)

    # the kick at the rise of p1 is what a read at the wrong edge would see
    early = np.interp(time[np.searchsorted(time, 8 * PERIOD + 10e-9)], time, signal)
    assert abs(early - y3[0]) > 0.01


def test_at_end_of_p1_of_a_short_record_fails():
    q1, _, _, y3 = cascade_states()
    time, p1, rst, _ = modulator_waveforms(q1[:241])
    signal = state_waveform(time, y3)
    with pytest.raises(MeasureError, match="does not start"):
        measure.at_end_of_p1(time, p1, rst, signal, VDD, 260)

    # cut inside p1 of the last cycle read
    cut = time < (8 + 241 + 0.3) * PERIOD
    with pytest.raises(MeasureError):
        measure.at_end_of_p1(time[cut], p1[cut], rst[cut], signal[cut], VDD, 242)
