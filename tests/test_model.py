import math

import numpy as np
import pytest

from bedsha import model, model_bench, spectrum
from bedsha.model import ModelError
from bedsha.model_bench import BenchError


def parameters(**changes):
    values = dict(A=5000.0, error=(0.0, -2e-4), beta=0.86, SR=400e6, tau=1.2e-9, delay=1.0e-9, memory=0.3,
                  tail=(0.0,) * 10, ron=(90.0,), Rs=100.0, CH=1e-12, injection=(0.0,), step=0.57e-3,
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


def test_settling_tail_is_a_cubic_in_level_and_step():
    # columns: 1, F, s, F^2, F s, s^2, F^3, F^2 s, F s^2, s^3
    tail = (1e-6, 20e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 4e-6)
    assert model.settling_tail(0.5, 0.5, tail) == pytest.approx(1e-6 + 10e-6 + 0.5e-6)
    assert model.settling_tail(-0.5, -0.5, tail) == pytest.approx(1e-6 - 10e-6 - 0.5e-6)
    assert model.settling_tail(0.5, -0.5, tail) == pytest.approx(1e-6 + 10e-6 - 0.5e-6)
    with pytest.raises(ModelError):
        model.settling_tail(0.5, 0.5, tail[:4])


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
    stair = {"SR": 400e6, "tau": 1.2e-9, "delay": 1e-9, "memory": 0.3, "tail": (0.0,) * 10, "injection": (0.0,)}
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


def test_a_real_cubic_leaves_no_floor_and_a_fixed_spur_does():
    full = sine(0.5, harmonics=[(3, 4e-6)])
    half = sine(0.25, harmonics=[(3, 0.5e-6)])
    assert model_bench.floor_uv(full, half, 7, 3) == pytest.approx(0.0, abs=1e-9)
    stuck = sine(0.25, harmonics=[(3, 4e-6)])
    assert model_bench.floor_uv(full, stuck, 7, 3) == pytest.approx(3.5, rel=1e-6)


def test_agreement_is_withheld_when_the_floor_is_too_close(monkeypatch):
    p = parameters(sampled_noise=0.0, hold_noise=0.0)
    full = sine(0.5, harmonics=[(3, 4e-6)])
    shown = model_bench.figures(p, full, sine(0.25, harmonics=[(3, 0.5e-6)]))
    assert "sfdr_error_db" in shown
    assert shown["sfdr_error_db"] == pytest.approx(abs(shown["model_sfdr_db"] - shown["transistor_sfdr_db"]))
    hidden = model_bench.figures(p, full, sine(0.25, harmonics=[(3, 3e-6)]))
    assert "sfdr_error_db" not in hidden


def test_agreement_is_a_magnitude_in_both_orders():
    p = parameters(sampled_noise=0.0, hold_noise=0.0, error=(-2e-3, 0.0, -2e-4, 0.0))
    model_sfdr = model_bench.figures(p, sine(0.5, harmonics=[(3, 1e-6)]), sine(0.25, harmonics=[(3, 1 / 8 * 1e-6)]))
    assert model_sfdr["model_sfdr_db"] < model_sfdr["transistor_sfdr_db"]
    other = model_bench.figures(p, sine(0.5, harmonics=[(3, 1e-3)]), sine(0.25, harmonics=[(3, 1 / 8 * 1e-3)]))
    assert other["model_sfdr_db"] > other["transistor_sfdr_db"]
    for shown in (model_sfdr, other):
        assert shown["sfdr_error_db"] == pytest.approx(abs(shown["model_sfdr_db"] - shown["transistor_sfdr_db"]))
        assert shown["sfdr_error_db"] > 0
