import dataclasses
import math
import re

import numpy as np
import pytest

from bedsha import model, model_bench, spectrum
from bedsha.model import ModelError
from bedsha.model_bench import BenchError


def parameters(**changes):
    values = dict(A=5000.0, error=(0.0, -2e-4), beta=0.86, SR=400e6, tau=1.2e-9, delay=1.0e-9, memory=0.3,
                  tail=(0.0,) * 6, ron=(90.0,), Rs=100.0, CH=1e-12, injection=(0.0,), step=0.57e-3,
                  sampled_noise=110e-6, hold_noise=300e-6)
    return model.Parameters(**(values | changes))


# error terms


def test_bootstrap_tracking_lags_by_the_whole_series_resistance():
    lagged = model.bootstrap_tracking(0.6, 3e6, (10.0, 80.0), 100.0, 1e-12)
    assert lagged == pytest.approx(0.6 - (100 + 86) * 1e-12 * 3e6)
    assert model.bootstrap_tracking(0.6, -3e6, (10.0, 80.0), 100.0, 1e-12) > 0.6


def test_charge_injection_adds_its_residue_with_its_sign():
    assert model.charge_injection(0.5, (40e-6, 0.0)) == pytest.approx(0.5 + 20e-6)
    assert model.charge_injection(-0.5, (40e-6, 0.0)) == pytest.approx(-0.5 - 20e-6)


def test_finite_gain_pulls_the_output_in_by_one_over_a_beta():
    A, beta = 5000.0, 0.86
    out = model.finite_gain(0.5, (-1 / A, 0.0), beta)
    assert out == pytest.approx(0.5 / (1 + 1 / (A * beta)), rel=1e-12)
    assert 0.5 - out == pytest.approx(0.5 / (A * beta), rel=1e-3)


def test_finite_gain_with_compression_gives_a_third_harmonic_of_known_size():
    # input error e = -v/A - c v^3, so the output falls short by c v^3 / beta: HD3 = c a^3 / (4 beta)
    c, beta, amplitude = 8e-4, 0.86, 0.5
    phases = 2 * math.pi * 7 * np.arange(64) / 64
    out = model.finite_gain(amplitude * np.sin(phases), (-c, 0.0, -2e-4, 0.0), beta)
    spectrum_bins = model_bench.bins(out, 7)
    hd3 = abs(spectrum_bins[spectrum.harmonic_bin(3, 7, 64)])
    assert hd3 == pytest.approx(c * amplitude ** 3 / (4 * beta), rel=0.01)


def test_trim_quantization_leaves_at_most_half_a_step_of_either_sign():
    step = 0.57e-3
    assert model.trim_quantization(1.0e-3, step) == pytest.approx(1.0e-3 - 2 * step)
    assert model.trim_quantization(-1.0e-3, step) == pytest.approx(-1.0e-3 + 2 * step)
    assert model.trim_quantization(0.2e-3, step) == pytest.approx(0.2e-3)
    assert abs(model.trim_quantization(0.29e-3, step)) <= step / 2


def test_linear_settling_decays_from_the_step():
    tau, delay, read = 1.2e-9, 1e-9, 22e-9
    left = model.settling(0.1, 0.0, 400e6, tau, delay, read)
    assert left == pytest.approx(0.1 * math.exp(-(read - delay) / tau))
    assert model.settling(-0.1, 0.0, 400e6, tau, delay, read) == pytest.approx(-left)


def test_slewing_spends_time_before_the_linear_decay():
    SR, tau, delay, read = 400e6, 1.2e-9, 1e-9, 22e-9
    step = 0.8
    slewing = (step - SR * tau) / SR
    left = model.settling(step, 0.0, SR, tau, delay, read)
    assert left == pytest.approx(SR * tau * math.exp(-(read - delay - slewing) / tau))
    assert left > 1.1 * model.settling(SR * tau, 0.0, SR, tau, delay, read) * step / (SR * tau)


def test_settling_starts_from_the_level_left_by_the_previous_sample():
    assert model.settling(0.4, 0.1, 400e6, 1.2e-9, 1e-9, 10e-9) == pytest.approx(
        model.settling(0.3, 0.0, 400e6, 1.2e-9, 1e-9, 10e-9))


def test_settling_tail_is_a_cubic_in_level_and_change_that_vanishes_when_held():
    # columns: d, F d, d^2, F^2 d, F d^2, d^3
    tail = (1e-6, 20e-6, 0.0, 0.0, 0.0, 4e-6)
    assert model.settling_tail(0.5, 0.5, tail) == pytest.approx(0.5e-6 + 5e-6 + 0.5e-6)
    assert model.settling_tail(0.5, -0.5, tail) == pytest.approx(-0.5e-6 - 5e-6 - 0.5e-6)
    assert model.settling_tail(-0.5, 0.5, tail) == pytest.approx(0.5e-6 - 5e-6 + 0.5e-6)
    assert model.settling_tail(np.array([-0.5, 0.2, 0.5]), 0.0, tail) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ModelError):
        model.settling_tail(0.5, 0.5, tail[:4])


def test_a_held_level_gives_the_static_transfer_alone():
    # a sine that does not move between samples: only the static terms are left
    p = parameters(tail=(30e-6, 0.0, 5e-6, 0.0, 0.0, 2e-6), injection=(40e-6, 0.0, 0.0, 0.0))
    moving = model.held_samples(p, 7, 64, terms={"gain", "injection", "tail"})
    still = model.held_samples(p, 7, 64, terms={"gain", "injection"})
    assert np.max(np.abs(moving - still)) > 1e-6
    level = model.finite_gain(model.charge_injection(0.3, p.injection), p.error, p.beta)
    assert float(model.settling_tail(level, 0.0, p.tail)) == 0.0


def test_noise_has_the_rms_of_both_estimates_and_a_fixed_seed():
    first = model.noise(200000, 100e-6, 300e-6, np.random.default_rng(1))
    again = model.noise(200000, 100e-6, 300e-6, np.random.default_rng(1))
    assert np.array_equal(first, again)
    assert np.std(first) == pytest.approx(math.hypot(100e-6, 300e-6), rel=0.01)


# the whole model


def test_ideal_model_holds_the_sine():
    p = parameters(error=(0.0, -1e-12), ron=(0.0,), Rs=0.0)
    held = model.held_samples(p, 7, 64, terms={"gain"})
    assert held == pytest.approx(0.5 * np.sin(2 * math.pi * 7 * np.arange(64) / 64), abs=1e-9)


def test_noise_alone_sets_the_sndr():
    p = parameters()
    held = model.held_samples(p, 449, 4096, rng=np.random.default_rng(1), terms={"noise"})
    expected = 10 * math.log10(0.125 / (110e-6 ** 2 + 300e-6 ** 2))
    assert spectrum.sndr_db(held, 449) == pytest.approx(expected, abs=0.2)


def test_held_samples_need_a_generator_for_noise():
    with pytest.raises(ModelError):
        model.held_samples(parameters(), 7, 64)


@pytest.mark.parametrize("change", [dict(tau=float("nan")), dict(beta=1.5), dict(A=-5.0), dict(memory=1.2),
                                    dict(error=()), dict(step=0.0), dict(SR=0.0)])
def test_parameters_out_of_sense_fail(change):
    with pytest.raises(ModelError):
        parameters(**change)


# block results


def gain_print(levels_out, errors):
    return "\n".join(f"out_{i} = {o:.15e}\nerror_{i} = {e:.15e}" for i, (o, e) in enumerate(zip(levels_out, errors)))


def gain_values(A=5000.0, offset=2e-4, shift=5e-4, cubic=0.0):
    runs = model_bench.gain_runs()
    outs, errors = [], []
    for level, code in runs:
        out = -level
        outs.append(out)
        errors.append(offset - out / A - cubic * out ** 3 + (shift if code != 16 else 0.0))
    return outs, errors


def test_gain_fit_reads_A_and_the_code_step():
    outs, errors = gain_values(A=4000.0, shift=4.9e-4)
    text = gain_print(outs, errors)
    names = [f"{kind}_{i}" for i in range(len(outs)) for kind in ("out", "error")]
    fitted = model_bench.fit_gain(model_bench.printed(text, names))
    assert fitted["A"] == pytest.approx(4000.0, rel=1e-6)
    assert fitted["code_shift"] == pytest.approx(4.9e-4, rel=1e-6)


def test_gain_fit_refuses_a_positive_loop():
    outs, errors = gain_values(A=-4000.0)
    names = [f"{kind}_{i}" for i in range(len(outs)) for kind in ("out", "error")]
    with pytest.raises(BenchError):
        model_bench.fit_gain(model_bench.printed(gain_print(outs, errors), names))


@pytest.mark.parametrize("text", ["", "out_0 = 0.5\n", "out_0 = abc\nerror_0 = 1e-4\n", "out_0 = 0.5\nout_0 = 0.5\nerror_0 = 1\n",
                                  "out_0 = nan\nerror_0 = 1e-4\n"])
def test_missing_garbled_or_repeated_prints_fail(text):
    with pytest.raises(BenchError):
        model_bench.printed(text, ["out_0", "error_0"])


@pytest.mark.parametrize("line", ["Error: Transient op failed, timestep too small", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation(s) aborted", "Warning: source stepping failed"])
def test_simulator_failures_in_a_log_fail(line):
    with pytest.raises(BenchError):
        model_bench.check_log("deck", f"Note: starting\n{line}\n")


def test_tracking_fit_gives_the_lag_time_constant(tmp_path):
    slope = 3.4e6
    tau = lambda level: 1e-12 * (290 + 20 * (level - 0.6))
    leg = (model_bench.TRACK_HIGH - model_bench.TRACK_LOW) / slope
    times = np.linspace(0, model_bench.TRACK_START + 2 * leg + 10e-9, 20001)
    into = times - model_bench.TRACK_START
    level = np.where(into < leg, model_bench.TRACK_LOW + slope * np.clip(into, 0, None),
                     model_bench.TRACK_HIGH - slope * (into - leg))
    lag = tau(level) * np.where(into < leg, slope, -slope)
    path = tmp_path / "tracking.txt"
    path.write_text("time lag\n" + "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(times, lag)))
    levels, taus = model_bench.fit_tracking(*model_bench.waveform(path, ["lag"]), slope)
    assert taus == pytest.approx(tau(levels), rel=1e-3)


def block_results(ron_at):
    """Tracking reads of a switch whose resistance is ron_at(level), and the other block results at round values."""
    levels = np.linspace(model_bench.TRACK_LOW, model_bench.TRACK_HIGH, 20)
    series = model_bench.SOURCE_OHMS + model_bench.FAR_PLATE_OHMS
    taus = (series + ron_at(levels)) * model_bench.DRAWN_CH
    gain = {"A": 5000.0, "error": (0.0, -2e-4), "code_shift": 0.5e-3}
    stair = {"SR": 400e6, "tau": 1.2e-9, "delay": 1e-9, "memory": 0.3, "tail": (0.0,) * 6, "injection": (0.0,)}
    noise = {"sampled_noise_diff_uv": 110.0, "hold_noise_uv": 300.0}
    return gain, (levels, taus), stair, noise


def test_parameters_take_the_switch_resistance_less_the_bench_resistors():
    p = model_bench.parameters_from(*block_results(lambda v: 90 + 40 * (v - 0.6) ** 2))
    assert np.polyval(p.ron, 0.6) == pytest.approx(90.0, rel=1e-9)
    assert np.polyval(p.ron, 0.85) == pytest.approx(92.5, rel=1e-9)
    assert p.step == pytest.approx(0.5e-3 / model_bench.DESIGN_BETA)


def test_a_switch_resistance_fitted_through_zero_fails():
    # the quadratic of a switch that stalls near the top of the range: -50 ohm at 0.35 V
    with pytest.raises(BenchError, match="falls to"):
        model_bench.parameters_from(*block_results(lambda v: -50 + 8000 * (v - 0.35) ** 2))


def test_waveform_with_a_missing_column_or_backward_time_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time vout\n" + "\n".join(f"{i * 1e-9} 0.1" for i in range(200)))
    with pytest.raises(MeasurementErrorOrBench):
        model_bench.waveform(path, ["lag"])
    path.write_text("time vout\n" + "\n".join(f"{(200 - i) * 1e-9} 0.1" for i in range(200)))
    with pytest.raises(BenchError):
        model_bench.waveform(path, ["vout"])
    with pytest.raises(MeasurementErrorOrBench):
        model_bench.waveform(tmp_path / "absent.txt", ["vout"])


MeasurementErrorOrBench = (BenchError, spectrum.MeasurementError)


# spectra and the floor


def sine(amplitude, cycles=7, count=64, harmonics=()):
    phases = 2 * math.pi * cycles * np.arange(count) / count
    values = amplitude * np.sin(phases)
    for order, size in harmonics:
        values += size * np.sin(order * phases)
    return values


def test_harmonic_amplitude_and_spur_order():
    record = sine(0.5, harmonics=[(3, 2e-6), (2, 0.5e-6)])
    assert model_bench.harmonic_uv(record, 7, 3) == pytest.approx(2.0, rel=1e-6)
    assert model_bench.harmonic_uv(record, 7, 2) == pytest.approx(0.5, rel=1e-6)
    assert model_bench.spur_order(record, 7) == 3
    assert model_bench.spur_order(sine(0.5, harmonics=[(3, 0.5e-6), (2, 2e-6)]), 7) == 2


def floor_comb(amplitude, count=64, cycles=7, seed=3, raised=()):
    """Tones of one amplitude at every floor bin, with seeded phases; raised holds (bin, amplitude) exceptions."""
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, count)
    sizes = dict.fromkeys(model_bench.floor_bins(count, cycles), amplitude) | dict(raised)
    index = np.arange(count)
    return sum(size * np.sin(2 * math.pi * place * index / count + phases[place]) for place, size in sizes.items())


def test_floor_bins_leave_out_the_signal_and_the_searched_harmonics():
    places = model_bench.floor_bins(64, 7)
    assert 7 not in places and 0 not in places and 32 not in places
    for order in model_bench.SPUR_ORDERS:
        assert spectrum.harmonic_bin(order, 7, 64) not in places
    assert len(places) == 31 - 1 - len(model_bench.SPUR_ORDERS)


def test_floor_is_the_largest_floor_bin_beside_a_larger_spur():
    record = sine(0.5, harmonics=[(3, 4e-6), (2, 1e-6), (9, 0.8e-6)]) + floor_comb(0.1e-6)
    assert model_bench.floor_uv(record, 7) == pytest.approx(0.1, rel=1e-6)
    assert model_bench.spur_order(record, 7) == 3
    raised = sine(0.5, harmonics=[(3, 4e-6)]) + floor_comb(0.1e-6, raised=[(11, 0.3e-6)])
    assert model_bench.floor_uv(raised, 7) == pytest.approx(0.3, rel=1e-6)
    assert model_bench.floor_uv(sine(0.5) + floor_comb(0.2e-6), 7) == pytest.approx(0.2, rel=1e-6)


def test_floor_takes_the_largest_bin_wherever_it_lies():
    places = model_bench.floor_bins(64, 7)
    low = floor_comb(0.1e-6, raised=[(places[0], 0.25e-6), (places[-1], 0.15e-6)])
    high = floor_comb(0.1e-6, raised=[(places[0], 0.15e-6), (places[-1], 0.25e-6)])
    for record in (low, high):
        assert model_bench.floor_uv(sine(0.5) + record, 7) == pytest.approx(0.25, rel=1e-6)


def test_floor_of_seeded_noise_stands_near_its_expected_size():
    # white noise of sigma puts 2 sigma / sqrt(count) rms in each bin's amplitude; the largest of 22 bins lies
    # within 1 and 3 times that
    sigma = 1e-6
    record = sine(0.5) + np.random.default_rng(5).normal(0.0, sigma, 64)
    per_bin = 2 * sigma / math.sqrt(64) * 1e6
    assert per_bin < model_bench.floor_uv(record, 7) < 3 * per_bin


def test_a_short_or_garbled_record_gives_no_floor():
    with pytest.raises(spectrum.MeasurementError):
        model_bench.floor_uv(sine(0.5, cycles=7, count=16), 7)
    garbled = sine(0.5)
    garbled[5] = float("nan")
    with pytest.raises(spectrum.MeasurementError):
        model_bench.floor_uv(garbled, 7)
    with pytest.raises(spectrum.MeasurementError):
        model_bench.floor_uv(sine(0.5)[:63], 7)


def test_spur_search_skips_a_bin_of_the_floor():
    record = sine(0.5, harmonics=[(3, 1e-6)]) + 2e-6 * np.sin(2 * math.pi * 11 * np.arange(64) / 64)
    assert model_bench.spur_order(record, 7) == 3


def test_agreement_is_withheld_when_the_floor_is_too_close():
    p = parameters(sampled_noise=0.0, hold_noise=0.0)
    full = sine(0.5, harmonics=[(3, 4e-6)])
    shown = model_bench.figures(p, full + floor_comb(0.4e-6))
    assert shown["transistor_floor_uv"] == pytest.approx(0.4, rel=1e-6)
    assert shown["transistor_floor_margin_db"] == pytest.approx(20.0, abs=1e-6)
    assert shown["sfdr_error_db"] == pytest.approx(abs(shown["model_sfdr_db"] - shown["transistor_sfdr_db"]))
    hidden = model_bench.figures(p, full + floor_comb(1.5e-6))
    assert hidden["transistor_floor_margin_db"] < model_bench.FLOOR_MARGIN
    assert "sfdr_error_db" not in hidden


def test_agreement_is_a_magnitude_in_both_orders():
    p = parameters(sampled_noise=0.0, hold_noise=0.0, error=(-2e-3, 0.0, -2e-4, 0.0))
    model_sfdr = model_bench.figures(p, sine(0.5, harmonics=[(3, 1e-6)]) + floor_comb(1e-9))
    assert model_sfdr["model_sfdr_db"] < model_sfdr["transistor_sfdr_db"]
    other = model_bench.figures(p, sine(0.5, harmonics=[(3, 1e-3)]) + floor_comb(1e-9))
    assert other["model_sfdr_db"] > other["transistor_sfdr_db"]
    for shown in (model_sfdr, other):
        assert shown["sfdr_error_db"] == pytest.approx(abs(shown["model_sfdr_db"] - shown["transistor_sfdr_db"]))
        assert shown["sfdr_error_db"] > 0


# the staircase deck: step's part and static transfer


def test_tail_fit_keeps_the_step_part_and_drops_the_stretched_static_part():
    levels = np.array(model_bench.STAIR_LEVELS)
    tail = (3e-6, -8e-6, 5e-6, 12e-6, -2e-6, 1e-6)
    static = 7e-6 - 4e-6 * levels + 9e-6 * levels ** 3
    residues = static + np.concatenate(([0.0], model.settling_tail(levels[1:], np.diff(levels), tail)))
    assert model_bench.fit_tail(levels, residues) == pytest.approx(tail, abs=1e-12)
    # the change taken the other way round gives another tail
    swapped = static + np.concatenate(([0.0], model.settling_tail(levels[1:], -np.diff(levels), tail)))
    assert model_bench.fit_tail(levels, swapped) != pytest.approx(tail, abs=1e-7)


def test_static_fit_gives_the_residue_beyond_finite_gain():
    error, beta = (-3e-4, 0.0, -2.5e-4, 2e-4), 0.86
    injection = (30e-6, -10e-6, 60e-6, 150e-6)
    levels = np.array(model_bench.HELD_LEVELS)
    final = model.finite_gain(model.charge_injection(levels, injection), error, beta)
    last = final - model.settling(final, 0.3 * final, 400e6, 1.2e-9, 1e-9, 22e-9)
    reads = np.stack([last + 40e-6, last + 3e-6, last + 1e-6, last], axis=1)
    static = model_bench.fit_static(reads, error, beta, 0.3, 400e6, 1.2e-9, 1e-9)
    assert static["injection"] == pytest.approx(injection, abs=1e-9)
    assert static["static_rms"] < 1e-9
    assert static["held_moved"] == pytest.approx(1e-6, rel=1e-6)
    # the first read instead of the last would carry 40 uV
    first = model_bench.fit_static(reads[:, [0, 0, 0, 0]], error, beta, 0.3, 400e6, 1.2e-9, 1e-9)
    assert np.polyval(first["injection"], 0.0) == pytest.approx(150e-6 + 40e-6, abs=0.1e-6)


def test_static_fit_refuses_a_level_that_still_moves():
    levels = np.array(model_bench.HELD_LEVELS)
    reads = np.stack([levels] * 4, axis=1)
    reads[2, 3] += 2 * model_bench.HELD_SETTLED
    with pytest.raises(BenchError, match="moves"):
        model_bench.fit_static(reads, (0.0, -2e-4), 0.86, 0.3, 400e6, 1.2e-9, 1e-9)


def pwl_points(deck, name):
    """(time, value) of a pwl source in a deck, {vdd} read as 1."""
    match = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\)$", deck)
    words = match.group(1).replace("\n+", " ").replace("{vdd}", "1").split()
    return np.array([float(word.rstrip("n")) * 1e-9 for word in words[0::2]]), np.array([float(w) for w in words[1::2]])


def test_held_reads_fall_22_ns_into_normal_holds_after_four_periods_of_each_level():
    deck = model_bench.Decks("header.spice", "cells.spice", "benches").staircase()
    phi1_times, phi1 = pwl_points(deck, "vphi1")
    phi2_times, phi2 = pwl_points(deck, "vphi2")
    input_times, vinp = pwl_points(deck, "vinp_source")
    assert np.all(np.diff(phi1_times) > 0) and np.all(np.diff(phi2_times) > 0) and np.all(np.diff(input_times) > 0)
    stop = float(re.search(r"\.tran 100p (\S+)n", deck).group(1)) * 1e-9

    start = model_bench.HELD_START
    first = start + model_bench.STAIR_SHIFT + model_bench.HOLD_EDGE + model_bench.READ_DELAY
    count = len(model_bench.HELD_LEVELS) * model_bench.HELD_PERIODS
    reads = first + model_bench.PERIOD * np.arange(count)
    assert reads[-1] < stop
    # phi2 high, phi1 low, 22 ns after phi2's rising edge, in 24 ns holds of 50 ns periods
    assert np.all(np.interp(reads, phi2_times, phi2) == 1) and np.all(np.interp(reads, phi1_times, phi1) == 0)
    rises = phi2_times[1:][(phi2[1:] == 1) & (phi2[:-1] == 0)]
    held_rises = rises[rises > start]
    assert np.diff(held_rises) == pytest.approx(model_bench.PERIOD, abs=1e-15)
    assert reads - (held_rises - 0.05e-9) == pytest.approx(model_bench.READ_DELAY, abs=1e-15)
    falls = phi2_times[1:][(phi2[1:] == 0) & (phi2[:-1] == 1)]
    assert falls[falls > start][:4] - held_rises[:4] == pytest.approx(24e-9, abs=1e-15)

    # every period of a level samples that level, and the input moves only after the last read of the level before
    sampled = np.interp(reads - model_bench.READ_DELAY - 2e-9, input_times, vinp)
    expected = np.repeat(0.6 + np.array(model_bench.HELD_LEVELS) / 2, model_bench.HELD_PERIODS)
    assert sampled == pytest.approx(expected, abs=1e-12)
    assert np.interp(reads, input_times, vinp) == pytest.approx(expected, abs=1e-12)


def test_held_reads_take_each_period_of_each_level(tmp_path):
    times = np.arange(0, model_bench.HELD_START + 1500e-9, 0.1e-9)
    since = times - model_bench.HELD_START
    period = np.floor(since / model_bench.PERIOD)
    output = np.where(since < 0, 0.0, 1e-3 * period + 1e-6 * (since - period * model_bench.PERIOD) * 1e9)
    reads = model_bench.held_reads(times, output)
    assert reads.shape == (len(model_bench.HELD_LEVELS), model_bench.HELD_PERIODS)
    into = model_bench.STAIR_SHIFT + model_bench.HOLD_EDGE + model_bench.READ_DELAY
    assert reads[1, 3] == pytest.approx(7e-3 + into * 1e3, rel=1e-6)
    with pytest.raises(BenchError):
        model_bench.held_reads(times[times < model_bench.HELD_START + 1000e-9], output[times < model_bench.HELD_START + 1000e-9])


# the block check


def test_sndr_limit_is_the_specification_row():
    assert model_bench.sndr_limit() == 58.0


def test_sndr_limit_from_a_missing_or_rowless_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.sndr_limit(tmp_path / "absent.toml")
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "model_agreement"\nmax = 3\n')
    with pytest.raises(BenchError):
        model_bench.sndr_limit(other)


@pytest.mark.parametrize("hold_noise, code", [(300e-6, 0), (600e-6, 1)])
def test_block_check_fails_under_the_sndr_limit(monkeypatch, tmp_path, capsys, hold_noise, code):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "leaves_line", lambda netlist: "leaves: test")
    monkeypatch.setattr(model_bench, "unlisted_leaves", lambda netlist, folder: [])
    ran = []
    monkeypatch.setattr(model_bench, "simulate", lambda decks, folder, vdd, blocks: (ran.append(blocks), 0.0))
    p = model_bench.parameters_from(*block_results(lambda v: 90 + 0 * v))
    p = dataclasses.replace(p, hold_noise=hold_noise)
    monkeypatch.setattr(model_bench, "analyse", lambda folder, logs, slope, blocks: (p, None, {}))
    assert model_bench.main(["--blocks"]) == code
    assert ran == [True]
    out, err = capsys.readouterr()
    assert "staircase deck not run" in out and "sndr_db = " in out
    assert ("under the 58 dB of sndr_model" in err) == bool(code)


def stretched_staircase(tail):
    """Output of the stretched periods: an exponential step with tau 1.2 ns from 0.3 of the previous level, and
    a slow part that is left to settle from 12 to 30 ns into hold, tail(level, change) in size."""
    levels = np.array(model_bench.STAIR_LEVELS)
    times = np.arange(0, len(levels) * model_bench.STAIR_PERIOD, 0.05e-9)
    output, phase = np.zeros_like(times), np.zeros_like(times)
    for period, level in enumerate(levels):
        begin = period * model_bench.STAIR_PERIOD
        edge = begin + model_bench.HOLD_EDGE + model_bench.STAIR_SHIFT
        inside = (times >= begin) & (times < begin + model_bench.STAIR_PERIOD)
        previous = levels[period - 1] if period else 0.0
        since = times[inside] - edge
        start = 0.3 * previous
        settling = np.where(since < 0, level - start, (level - start) * np.exp(-np.clip(since, 0, None) / 1.2e-9))
        slow = np.where((since > 12e-9) & (since < 30e-9), tail(level, level - previous), 0.0)
        output[inside] = np.where(since < 0, start, level - settling - slow)
        phase[inside] = np.where(since < 0, 0.0, 1.2)
    return times, output, phase


def test_staircase_fit_gives_the_tail_with_the_sign_of_what_is_left():
    # a tail left below the level after a rising step; the model must hold its sample below the level too
    coefficients = (20e-6, 5e-6, -8e-6, 0.0, 3e-6, 0.0)
    tail = lambda level, change: float(model.settling_tail(level, change, coefficients))
    fitted = model_bench.fit_staircase(*stretched_staircase(tail))
    assert fitted["tau"] == pytest.approx(1.2e-9, rel=0.05)
    assert fitted["memory"] == pytest.approx(0.3, abs=1e-6)
    assert fitted["tail"] == pytest.approx(coefficients, abs=0.05e-6)
    p = parameters(tail=fitted["tail"], memory=fitted["memory"])
    assert float(model.settling_tail(0.5, 1.0, p.tail)) == pytest.approx(tail(0.5, 1.0), abs=0.05e-6)
    assert tail(0.5, 1.0) > 0
