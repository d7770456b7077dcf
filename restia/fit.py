"""Fits the ringing of a step response from ngspice to a damped cosine, for comparison with restia's dominant poles."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

PERIODS = 2.0
CROSSINGS = 3
HYSTERESIS = 0.05
RESIDUAL = 0.05

# the envelope at the end of the window, over its start, above which the ringing does not count as dying away
REMAINING = 0.5
EVALUATIONS = 200


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    """value(t) = final + amplitude * exp(-decay * (t - start)) * cos(omega * (t - start) + phase) for t >= start.

    decay is in 1/s and omega in rad/s. residual is the RMS of the misfit over the RMS of value - final, and periods
    the number of periods from start to the end of the waveform."""
    start: float
    final: float
    amplitude: float
    decay: float
    omega: float
    phase: float
    residual: float
    periods: float

    @property
    def frequency(self):
        return self.omega / (2 * math.pi)


def read_waveform(path):
    """Time and v(out) of an ngspice wrdata file of one vector.

    Every line holds two numbers. Blank lines are skipped, and so is a first line of two names (as written under
    set wr_vecnames)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})")

    header = next((number for number, line in enumerate(lines, 1) if line.strip()), None)
    rows, line_numbers = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if number == header and len(fields) == 2 and not any(map(is_number, fields)):
            continue
        if len(fields) != 2:
            raise FitError(f"{path}: line {number} does not have two columns: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}: line {number} is not two numbers: {line.strip()!r}")
        line_numbers.append(number)
    if len(rows) < 2:
        raise FitError(f"{path}: holds fewer than two rows of data")

    data = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise FitError(f"{path}: line {line_numbers[bad[0]]} holds a value that is not finite")
    bad = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if bad.size:
        raise FitError(f"{path}: time does not rise at line {line_numbers[bad[0] + 1]}")
    return data[:, 0], data[:, 1]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def fit_step(time, value, start, guess=None):
    """The damped cosine after start (s). guess is an optional (decay, omega) in 1/s and rad/s, tried as a second
    starting point after the one read from the zero crossings and peaks."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise FitError("time and value must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(start)):
        raise FitError("time, value and start must be finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise")
    kept = time >= start
    tau, level = time[kept] - start, value[kept]
    if tau.size < 4 * CROSSINGS:
        raise FitError(f"{tau.size} samples after {start:g} s, too few for a fit")

    # first guess from the data
    final, times, peaks = ringing(tau, level)
    if len(times) < CROSSINGS:
        raise FitError(f"no ringing after {start:g} s: {len(times)} zero crossings of the settling, "
                       f"{CROSSINGS} needed")
    half = np.polyfit(np.arange(len(times)), times, 1)[0]
    omega = math.pi / half
    check_length(tau, omega)
    slope = np.polyfit([when for when, _ in peaks], [math.log(abs(peak)) for _, peak in peaks], 1)[0]
    starts = [(-slope, omega)]
    if guess is not None:
        decay, omega = (float(number) for number in guess)
        if not (math.isfinite(decay) and math.isfinite(omega) and omega > 0):
            raise FitError(f"the guess (decay {decay:g} /s, omega {omega:g} rad/s) is not finite with omega above 0")
        starts.append((decay, omega))

    # refine from each start, keep the closer
    solutions = [refine(tau, level, final, decay, omega) for decay, omega in starts]
    converged = [solution for solution in solutions if solution is not None]
    if not converged:
        raise FitError(f"the fit did not converge within {EVALUATIONS} evaluations")
    final, amplitude, decay, omega, phase, misfit = min(converged, key=lambda solution: solution[-1])

    if decay <= 0:
        raise FitError(f"the ringing grows (decay {decay:.4g} /s at {omega / (2 * math.pi):.4g} Hz)")

    # a steady oscillation fits with a decay just above zero, so the ringing must also die away in the window
    remaining = math.exp(-decay * tau[-1])
    if remaining > REMAINING:
        raise FitError(f"the ringing does not die away: its envelope keeps {100 * remaining:.3g} % of its start "
                       f"at the end of the window, above {100 * REMAINING:g} %")
    residual = misfit / rms(level - final)
    if residual > RESIDUAL:
        raise FitError(f"the residual is {100 * residual:.3g} % of the ringing, above {100 * RESIDUAL:g} %")
    periods = check_length(tau, omega)
    return Fit(*(float(number) for number in (start, final, amplitude, decay, omega, phase, residual, periods)))


def envelope(fit, time):
    """Lower and upper envelope final -+ |amplitude| exp(-decay (t - start))."""
    spread = abs(fit.amplitude) * np.exp(-fit.decay * (np.asarray(time, dtype=float) - fit.start))
    return fit.final - spread, fit.final + spread


def ringing(tau, level):
    """Final value, zero crossings of level - final and the peak between each two crossings as (time, deviation).

    The final value starts as the mean of the second half and is then taken from the first three peaks, which a
    damped cosine spaces in a geometric series, so that an offset does not move the crossings."""
    final = float(np.mean(level[tau >= tau[-1] / 2]))
    for _ in range(3):
        times, peaks = crossings(tau, level - final)
        if len(peaks) < 3:
            break
        first, second, third = (peak for _, peak in peaks[:3])
        final += (first * third - second ** 2) / (first + third - 2 * second)
    times, peaks = crossings(tau, level - final)
    return final, times, peaks


def crossings(tau, deviation):
    """Zero crossings counted only once the deviation has gone past HYSTERESIS of its largest magnitude on both
    sides, so that noise near zero adds none."""
    threshold = HYSTERESIS * np.max(np.abs(deviation))
    beyond = np.flatnonzero(np.abs(deviation) > threshold)
    sides = deviation[beyond] > 0
    turns = np.flatnonzero(sides[1:] != sides[:-1])

    times, indices = [], []
    for turn in turns:
        left, right = beyond[turn], beyond[turn + 1]
        positive = deviation[left:right + 1] >= 0
        index = left + np.flatnonzero(positive[1:] != positive[:-1])[-1]
        before, after = deviation[index], deviation[index + 1]
        times.append(tau[index] + (tau[index + 1] - tau[index]) * before / (before - after))
        indices.append(index)

    peaks = []
    for left, right in zip(indices, indices[1:]):
        index = left + 1 + np.argmax(np.abs(deviation[left + 1:right + 1]))
        peaks.append((tau[index], deviation[index]))
    return times, peaks


def refine(tau, level, final, decay, omega):
    """final, amplitude, decay, omega, phase and the RMS misfit by least squares, or None without convergence.

    Time is scaled by the starting omega and the values by their largest deviation, so that all five parameters
    are near one."""
    scale = float(np.max(np.abs(level - final)))
    angle = tau * omega
    target = (level - final) / scale

    def parts(x):
        fade = np.exp(-x[3] * angle)
        return fade * np.cos(x[4] * angle), fade * np.sin(x[4] * angle)

    def residuals(x):
        cos, sin = parts(x)
        return x[0] + x[1] * cos + x[2] * sin - target

    def jacobian(x):
        cos, sin = parts(x)
        return np.column_stack([np.ones_like(angle), cos, sin, -angle * (x[1] * cos + x[2] * sin),
                                angle * (x[2] * cos - x[1] * sin)])

    # amplitude and phase of the start by linear least squares
    damping = decay / omega
    fade = np.exp(-damping * angle)
    basis = np.column_stack([np.ones_like(angle), fade * np.cos(angle), fade * np.sin(angle)])
    linear = np.linalg.lstsq(basis, target, rcond=None)[0]

    with np.errstate(over="ignore", invalid="ignore"):
        result = least_squares(residuals, [*linear, damping, 1.0], jac=jacobian, method="trf", max_nfev=EVALUATIONS)
    if result.status <= 0 or not np.all(np.isfinite(result.fun)):
        return None
    offset, cosine, sine, damping, rate = result.x
    if rate < 0:
        rate, sine = -rate, -sine
    return (final + scale * offset, scale * math.hypot(cosine, sine), damping * omega, rate * omega,
            math.atan2(-sine, cosine), scale * rms(result.fun))


def check_length(tau, omega):
    periods = tau[-1] * omega / (2 * math.pi)
    if periods < PERIODS:
        raise FitError(f"{periods:.3g} periods of {omega / (2 * math.pi):.4g} Hz after start, {PERIODS:g} needed")
    return periods


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))
