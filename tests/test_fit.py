import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from restia import fit
from restia.spice import run_deck

EDGE = 100e-9
SWING = 0.08


def step(frequency, decay, stop, spacing, seed, amplitude=0.03, phase=0.4, final=0.6, jitter=False):
    """A photocurrent step at EDGE that rings at frequency, with a slow tail of 1 % of the swing and noise of 0.1 %."""
    generator = np.random.default_rng(seed)
    if jitter:
        time = np.cumsum(spacing * generator.uniform(0.3, 1.7, int(2 * stop / spacing)))
        time = time[time < stop]
    else:
        time = np.arange(0, stop, spacing)
    start = EDGE + 0.5 / frequency
    since = time - start
    value = final + amplitude * np.exp(-decay * since) * np.cos(2 * math.pi * frequency * since + phase)
    value -= 0.01 * SWING * np.exp(-time / 2e-6)
    value[time < EDGE] = final - SWING
    value += 1e-3 * SWING * generator.standard_normal(time.size)
    return time, value, start


def damped(time, frequency, decay, amplitude=0.03, phase=0.3):
    return 0.6 + amplitude * np.exp(-decay * time) * np.cos(2 * math.pi * frequency * time + phase)


def wrdata(path, time, value, header=False):
    lines = [" time            v(out)          \n"] if header else []
    lines += [f" {instant:.8e}  {level:.8e} \n" for instant, level in zip(time, value)]
    path.write_text("".join(lines))
    return path


# recovery

@pytest.mark.parametrize("frequency, decay, stop, spacing, jitter", [
    (40e6, 2e7, 450e-9, 0.2e-9, False),
    (15e6, 4e6, 1000e-9, 0.5e-9, True),
])
def test_ringing_is_recovered(frequency, decay, stop, spacing, jitter):
    time, value, start = step(frequency, decay, stop, spacing, seed=7, jitter=jitter)
    result = fit.fit_step(time, value, start)
    assert result.frequency == pytest.approx(frequency, rel=0.01)
    assert result.omega == pytest.approx(2 * math.pi * frequency, rel=0.01)
    assert result.decay == pytest.approx(decay, rel=0.01)
    assert result.final == pytest.approx(0.6, abs=1e-3)
    assert result.amplitude == pytest.approx(0.03, rel=0.01)
    assert result.phase == pytest.approx(0.4, abs=0.01)
    assert result.residual < 0.05
    assert result.periods == pytest.approx((stop - start) * frequency, rel=0.02)


def test_final_value_is_taken_from_the_first_peaks():
    # 4.8 periods of slow decay, whose second half averages 1.5 mV under the final value
    time = np.arange(0, 120e-9, 0.2e-9)
    value = damped(time, 40e6, 5e6)
    assert np.mean(value[time >= 60e-9]) < 0.6 - 1e-3
    assert fit.ringing(time, value)[0] == pytest.approx(0.6, rel=0, abs=2e-5)


def test_negative_rate_is_turned_into_a_phase(monkeypatch):
    # x = (offset, cosine, sine, damping, rate); 0.6 cos(-2 a) + 0.8 sin(-2 a) = cos(2 a + atan2(0.8, 0.6))
    monkeypatch.setattr(fit, "least_squares", lambda *args, **options: SimpleNamespace(
        x=np.array([0.0, 0.6, 0.8, 0.1, -2.0]), status=1, fun=np.zeros(4)))
    tau, level = np.arange(4.0), np.array([1.0, -0.5, 0.25, -0.125])
    final, amplitude, decay, omega, phase, misfit = fit.refine(tau, level, 0.0, 0.3, 3.0)
    assert (final, misfit) == (0.0, 0.0)
    assert amplitude == pytest.approx(1.0, rel=1e-12, abs=0)
    assert decay == pytest.approx(0.3, rel=1e-12, abs=0)
    assert omega == pytest.approx(6.0, rel=1e-12, abs=0)
    assert phase == pytest.approx(math.atan2(0.8, 0.6), rel=1e-12, abs=0)


def test_envelope_bounds_the_fit():
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    result = fit.fit_step(time, value, start)
    lower, upper = fit.envelope(result, [start, start + 1 / result.decay])
    assert upper - lower == pytest.approx(2 * result.amplitude * np.array([1, math.exp(-1)]), rel=1e-12, abs=0)
    assert (upper + lower) / 2 == pytest.approx([result.final] * 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("better", ["data", "guess"])
def test_start_with_the_smaller_misfit_is_kept(monkeypatch, better):
    # the refinement from the other start is made worse on purpose, so either start can be the one kept
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    guess = (2.1e7, 2 * math.pi * 41e6)
    refine = fit.refine

    def spoiled(tau, level, final, decay, omega):
        solution = refine(tau, level, final, decay, omega)
        from_guess = (decay, omega) == guess
        if from_guess == (better == "data"):
            return (*solution[:2], 1.5 * solution[2], *solution[3:5], 2 * solution[5])
        return solution

    monkeypatch.setattr(fit, "refine", spoiled)
    result = fit.fit_step(time, value, start, guess=guess)
    assert result.decay == pytest.approx(2e7, rel=0.01)


def test_misleading_guess_leaves_the_fit_alone():
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    alone = fit.fit_step(time, value, start)
    guided = fit.fit_step(time, value, start, guess=(1e8, 2 * math.pi * 25e6))
    assert guided.decay == pytest.approx(alone.decay, rel=1e-6)
    assert guided.omega == pytest.approx(alone.omega, rel=1e-6)


# limits

def test_first_order_settling_fails():
    time = np.arange(0, 300e-9, 0.2e-9)
    value = 0.6 - SWING * np.exp(-time / 30e-9) + 1e-3 * SWING * np.random.default_rng(3).standard_normal(time.size)
    with pytest.raises(fit.FitError, match="no ringing"):
        fit.fit_step(time, value, 10e-9)


@pytest.mark.parametrize("lobe, passes", [(0.075, True), (0.045, False)])
def test_third_crossing_is_needed(lobe, passes):
    # each half period shrinks the lobes by ratio, so the fourth lobe is lobe of the first; its peak stands about
    # 4 % above that, since the extremes of a damped cosine come early, and is counted only past 5 % of the first
    ratio = lobe ** (1 / 3)
    time = np.arange(0, 300e-9, 0.2e-9)
    value = damped(time, 40e6, -math.log(ratio) * 2 * 40e6, phase=0)
    if passes:
        assert fit.fit_step(time, value, 0).decay == pytest.approx(-math.log(ratio) * 80e6, rel=1e-6)
    else:
        with pytest.raises(fit.FitError, match="no ringing after 0 s: 2 zero crossings of the settling, 3 needed"):
            fit.fit_step(time, value, 0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("lobe, count", [(0.05, 1), (np.nextafter(0.05, 1), 3), (np.nextafter(0.05, 0), 1),
                                         (0.075, 3), (0.045, 1)])
def test_crossing_counts_past_five_percent_of_the_largest(sign, lobe, count):
    # a lobe exactly at 5 % of the largest has not gone past it, so the side does not change there
    deviation = sign * np.array([1.0, 0.0, -0.5, 0.0, lobe, 0.0, -0.3])
    times, peaks = fit.crossings(np.arange(7.0), deviation)
    assert len(times) == count
    assert len(peaks) == count - 1


@pytest.mark.parametrize("samples, passes", [(12, True), (11, False)])
def test_twelve_samples_are_needed(samples, passes):
    # 5 ns apart at 40 MHz: 11 samples span exactly two periods
    time = np.arange(samples) * 5e-9
    value = damped(time, 40e6, 3e7)
    if passes:
        result = fit.fit_step(time, value, 0)
        assert result.decay == pytest.approx(3e7, rel=1e-6, abs=0)
        assert result.periods == pytest.approx(2.2, rel=1e-9, abs=0)
    else:
        with pytest.raises(fit.FitError, match="11 samples after 0 s, too few for a fit"):
            fit.fit_step(time, value, 0)


def square_ringing(monkeypatch, decay, misfit):
    # a square wave of 4 periods over one second around 0, and a refinement that returns the given decay and misfit
    # as they are; the wave's RMS is exactly 1, so the residual is the misfit
    time = np.linspace(0, 1, 801)
    value = np.where(np.cos(2 * math.pi * 4 * time + 0.1) >= 0, 1.0, -1.0)
    assert fit.rms(value) == 1.0
    monkeypatch.setattr(fit, "refine", lambda *args: (0.0, 1.0, decay, 8 * math.pi, 0.0, misfit))
    return time, value


@pytest.mark.parametrize("misfit, passes", [(0.05, True), (np.nextafter(0.05, 1), False), (0.0499, True)])
def test_residual_at_its_limit(monkeypatch, misfit, passes):
    time, value = square_ringing(monkeypatch, 10.0, misfit)
    if passes:
        assert fit.fit_step(time, value, 0).residual == misfit
    else:
        with pytest.raises(fit.FitError, match="the residual is 5 % of the ringing, above 5 %"):
            fit.fit_step(time, value, 0)


@pytest.mark.parametrize("decay, passes", [(math.log(2), True), (np.nextafter(math.log(2), 0), False),
                                           (0.7, True)])
def test_envelope_at_half_its_start(monkeypatch, decay, passes):
    # the window ends at 1 s, so exp(-decay) is the envelope left there; exp(-ln 2) is exactly 0.5
    time, value = square_ringing(monkeypatch, decay, 0.0)
    if passes:
        assert fit.fit_step(time, value, 0).decay == decay
    else:
        with pytest.raises(fit.FitError, match="keeps 50 % of its start at the end of the window, above 50 %"):
            fit.fit_step(time, value, 0)


@pytest.mark.parametrize("omega, passes", [(4 * math.pi, True), (np.nextafter(4 * math.pi, 0), False)])
def test_two_periods_at_the_limit(omega, passes):
    if passes:
        assert fit.check_length(np.array([0.0, 1.0]), omega) == 2.0
    else:
        with pytest.raises(fit.FitError, match="2 periods of 2 Hz after start, 2 needed"):
            fit.check_length(np.array([0.0, 1.0]), omega)


@pytest.mark.parametrize("decay, message", [(2e5, "does not die away"), (0.0, "does not die away|grows"),
                                             (-2e5, "grows"), (-5e6, "grows")])
def test_ringing_must_die_away(decay, message):
    time = np.arange(0, 300e-9, 0.2e-9)
    value = damped(time, 40e6, decay)
    with pytest.raises(fit.FitError, match=message):
        fit.fit_step(time, value, 0)


@pytest.mark.parametrize("remaining, passes", [(0.49, True), (0.51, False)])
def test_envelope_at_the_end_of_the_window(remaining, passes):
    time = np.arange(0, 300e-9, 0.2e-9)
    decay = -math.log(remaining) / time[-1]
    value = damped(time, 40e6, decay)
    if passes:
        assert fit.fit_step(time, value, 0).decay == pytest.approx(decay, rel=1e-3, abs=0)
    else:
        with pytest.raises(fit.FitError, match="does not die away"):
            fit.fit_step(time, value, 0)


@pytest.mark.parametrize("periods, passes", [(2.1, True), (1.9, False)])
def test_two_periods_are_needed(periods, passes):
    time = np.arange(0, periods / 40e6, 0.2e-9)
    value = damped(time, 40e6, 2e7)
    if passes:
        assert fit.fit_step(time, value, 0).periods == pytest.approx(periods, abs=0.01)
    else:
        with pytest.raises(fit.FitError, match="periods of .* after start, 2 needed"):
            fit.fit_step(time, value, 0)


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False)])
def test_residual_limit(share, passes):
    # a tone at 7.31 times the ringing is left over by the fit, so it sets the residual
    time = np.arange(0, 300e-9, 0.2e-9)
    ringing = damped(time, 40e6, 5e6) - 0.6
    tone = np.sin(2 * math.pi * 7.31 * 40e6 * time)
    scale = share * np.sqrt(np.mean(ringing ** 2) / np.mean(tone ** 2) / (1 - share ** 2))
    if passes:
        assert fit.fit_step(time, 0.6 + ringing + scale * tone, 0).residual == pytest.approx(share, rel=0.01)
    else:
        with pytest.raises(fit.FitError, match="residual is 5.1 % of the ringing, above 5 %"):
            fit.fit_step(time, 0.6 + ringing + scale * tone, 0)


def test_evaluation_count_limits_the_fit(monkeypatch):
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    monkeypatch.setattr(fit, "EVALUATIONS", 1)
    with pytest.raises(fit.FitError, match="did not converge within 1 evaluations"):
        fit.fit_step(time, value, start)


def test_fit_takes_at_most_200_evaluations(monkeypatch):
    limits = []

    def counted(*args, **options):
        limits.append(options["max_nfev"])
        return least_squares(*args, **options)

    least_squares = fit.least_squares
    monkeypatch.setattr(fit, "least_squares", counted)
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    fit.fit_step(time, value, start, guess=(2e7, 2 * math.pi * 40e6))
    assert limits == [200, 200]


@pytest.mark.parametrize("cut, message", [
    (lambda time: time < 0, "0 samples after"),
    (lambda time: time < 150e-9, "periods of"),
])
def test_waveform_ending_early_fails(cut, message):
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    kept = cut(time)
    with pytest.raises(fit.FitError, match=message):
        fit.fit_step(time[kept], value[kept], start)


@pytest.mark.parametrize("guess", [(math.nan, 2.5e8), (2e7, 0), (2e7, -2.5e8)])
def test_bad_guess_fails(guess):
    time, value, start = step(40e6, 2e7, 450e-9, 0.2e-9, seed=7)
    with pytest.raises(fit.FitError, match="the guess"):
        fit.fit_step(time, value, start, guess=guess)


def test_unequal_vectors_fail():
    with pytest.raises(fit.FitError, match="one length"):
        fit.fit_step(np.arange(10.0), np.arange(9.0), 0)


# files

@pytest.mark.parametrize("header", [False, True])
def test_round_trip_through_wrdata(tmp_path, header):
    time, value, start = step(15e6, 4e6, 1000e-9, 0.5e-9, seed=11, jitter=True)
    read_time, read_value = fit.read_waveform(wrdata(tmp_path / "step.txt", time, value, header))
    assert read_time == pytest.approx(time, rel=1e-8, abs=0)
    assert read_value == pytest.approx(value, rel=1e-8, abs=0)
    result = fit.fit_step(read_time, read_value, start)
    assert result.frequency == pytest.approx(15e6, rel=0.01)
    assert result.decay == pytest.approx(4e6, rel=0.01)


def test_ngspice_series_rlc(tmp_path):
    # 20 ohm, 1 uH and 10 pF in series: alpha = R / 2L, omega_d = sqrt(1 / LC - alpha^2)
    deck = "\n".join([
        "series rlc step",
        "v1 a 0 pulse(0 1 10n 0.1n 0.1n 1 2)",
        "r1 a b 20",
        "l1 b c 1u",
        "c1 c 0 10p",
        ".control",
        "tran 0.05n 400n 0 0.05n",
        "wrdata step.txt v(c)",
        ".endc",
        ".end",
        "",
    ])
    run_deck(deck, tmp_path / "run")
    time, value = fit.read_waveform(tmp_path / "run" / "step.txt")
    alpha = 20 / (2 * 1e-6)
    omega = math.sqrt(1 / (1e-6 * 10e-12) - alpha ** 2)
    result = fit.fit_step(time, value, 10e-9 + math.pi / omega)
    assert result.decay == pytest.approx(alpha, rel=0.005)
    assert result.omega == pytest.approx(omega, rel=0.005)
    assert result.final == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "fewer than two rows"),
    (" time            v(out)\n", "fewer than two rows"),
    (" 1e-9  0.5\n", "fewer than two rows"),
    (" 0  0.5\n 1e-9  0.5\n 2e-9  out\n", "line 3 is not two numbers"),
    (" 0  0.5\n time  v(out)\n 2e-9  0.5\n", "line 2 is not two numbers"),
    (" 0  0.5\n 1e-9\n 2e-9  0.5\n", "line 2 does not have two columns"),
    (" 0  0.5  0\n 1e-9  0.5  0\n", "line 1 does not have two columns"),
    (" time  v(out)  i(vdd)\n 0  0.5\n 1e-9  0.5\n", "line 1 does not have two columns"),
    (" 0  0.5\n 2e-9  0.5\n 1e-9  0.5\n", "time does not rise at line 3"),
    (" 0  0.5\n 1e-9  0.5\n 1e-9  0.5\n", "time does not rise at line 3"),
    (" 0  0.5\n 1e-9  nan\n 2e-9  0.5\n", "line 2 holds a value that is not finite"),
    (" 0  0.5\n inf  0.5\n", "line 2 holds a value that is not finite"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    path = tmp_path / "step.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(fit.FitError, match=f"{re.escape(str(path))}: .*{message}"):
        fit.read_waveform(path)
