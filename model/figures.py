# -----------------------------------------------------------------------------
# figures.py  Loop figures from the model's records
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

F_REF = 250e6
WINDOW_CYCLES = 256


class FigureError(ValueError):
    pass


def _series(values, label, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"{label} holds a value that is not a number") from None
    if array.ndim != 1 or len(array) < least:
        raise FigureError(f"{label} needs {least} or more values")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{label} holds a value that is not finite")
    return array


# -----------------------------------------------------------------------------
# Frequency and lock
# -----------------------------------------------------------------------------

def pattern_cycles(fraction, longest=1024):
    """Reference cycles of one modulator pattern, or 1 where it is longer than longest."""
    denominator = Fraction(fraction).limit_denominator(longest).denominator
    if abs(float(Fraction(fraction).limit_denominator(longest)) - fraction) > 1e-6:
        return 1
    return denominator


def window_cycles(fraction, least=WINDOW_CYCLES):
    """Whole modulator patterns spanning at least `least` reference cycles."""
    pattern = pattern_cycles(fraction)
    return pattern * math.ceil(least / pattern)


def window_frequencies(edge_times, t_start, t_end, window_s):
    """Mean frequency over consecutive windows, from interpolated ring edge times.

    Each window counts the whole periods between its first and last edge.
    Returns the window start times and frequencies.
    """
    edges = _series(edge_times, "the ring edge record", 3)
    if np.any(np.diff(edges) <= 0):
        raise FigureError("ring edge times must rise")
    if not window_s > 0 or not t_end > t_start:
        raise FigureError("windows need a positive length inside the run")
    starts, freqs = [], []
    start = t_start
    while start + window_s <= t_end * (1 + 1e-12):
        inside = edges[(edges >= start) & (edges < start + window_s)]
        if len(inside) < 3:
            raise FigureError(f"the window from {start * 1e6:.3f} us holds {len(inside)} ring edges")
        starts.append(start)
        freqs.append((len(inside) - 1) / (inside[-1] - inside[0]))
        start += window_s
    if not starts:
        raise FigureError("the run is shorter than one window")
    return np.array(starts), np.array(freqs)


def settled_from(values, final, tolerance):
    """First index from which every value lies within tolerance of final."""
    values = _series(values, "the settling record", 1)
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def settled_times(window_starts, window_ppm, gain_times, gain_codes, ppm_limit=50.0, gain_limit=0.02,
                  hold_windows=2):
    """Times from which the frequency and the DTC gain stay settled to the end of the record.

    The frequency is settled from the first window after which every window
    lies within ppm_limit; the gain from the first sample after which it stays
    within gain_limit of its final value. Raises when fewer than hold_windows
    settled windows close the record, because lock is then not shown.
    """
    starts = _series(window_starts, "the window start times", 1)
    ppm = _series(window_ppm, "the window frequency errors", 1)
    times = _series(gain_times, "the gain sample times", 2)
    gain = _series(gain_codes, "the gain record", 2)
    if len(starts) != len(ppm) or len(times) != len(gain):
        raise FigureError("a record and its times differ in length")
    first = settled_from(ppm, 0.0, ppm_limit)
    if len(ppm) - first < hold_windows:
        raise FigureError(f"the frequency is within {ppm_limit:g} ppm over the last "
                          f"{len(ppm) - first} windows only")
    final = gain[-1]
    if not final > 0:
        raise FigureError(f"final DTC gain {final} is not positive")
    gain_index = settled_from(gain, final, gain_limit * final)
    t_gain = times[gain_index] if gain_index < len(times) else times[-1]
    return float(starts[first]), float(t_gain)


def flag_rise(times, flag):
    """Time of the flag's last rise, after which it stays high to the end of the record.

    A flag high from the first sample rises there. A flag low at the end has
    no such rise, so no lock time can be given.
    """
    times = _series(times, "the flag's sample times", 1)
    flag = _series(flag, "the lock flag", 1)
    if len(times) != len(flag):
        raise FigureError("the lock flag and its times differ in length")
    if np.any(np.diff(times) <= 0):
        raise FigureError("the flag's sample times must rise")
    if not np.all((flag == 0) | (flag == 1)):
        raise FigureError("the lock flag holds a value other than 0 and 1")
    if flag[-1] != 1:
        raise FigureError(f"the lock flag is low at the end of the record ({times[-1] * 1e6:.3f} us)")
    low = np.flatnonzero(flag == 0)
    return float(times[0] if len(low) == 0 else times[low[-1] + 1])


@dataclass(frozen=True)
class LockTimes:
    """Lock times from reset release, in seconds."""
    flag: float
    frequency: float
    gain: float

    @property
    def soc(self):
        """What a PHY polling the flag sees: the latest of the three."""
        return max(self.flag, self.frequency, self.gain)

    @property
    def latest(self):
        parts = {"flag": self.flag, "frequency": self.frequency, "gain": self.gain}
        return max(parts, key=parts.get)


def lock_times(window_starts, window_ppm, trace_times, gain_codes, flag, t_release, ppm_limit=50.0,
               gain_limit=0.02, hold_windows=2):
    """The flag's last rise, the 50 ppm time and the 2 % gain time, from reset release.

    The gain and the flag are columns of one trace, sampled at trace_times.
    """
    t_frequency, t_gain = settled_times(window_starts, window_ppm, trace_times, gain_codes, ppm_limit,
                                        gain_limit, hold_windows)
    t_flag = flag_rise(trace_times, flag)
    return LockTimes(t_flag - t_release, t_frequency - t_release, t_gain - t_release)


def changes(times, values):
    """(time, before, after) at every sample where a trace column changes."""
    times = _series(times, "the trace's times", 1)
    values = _series(values, "the trace column", 1)
    if len(times) != len(values):
        raise FigureError("a trace column and its times differ in length")
    rows = np.flatnonzero(np.diff(values) != 0) + 1
    return [(float(times[row]), int(values[row - 1]), int(values[row])) for row in rows]


# -----------------------------------------------------------------------------
# Error transfer, bandwidth and peaking
# -----------------------------------------------------------------------------

def held_integral(change_times, values, at_times):
    """Integral from zero of a held record (value k from change_times[k]) at the given times."""
    change_times = _series(change_times, "the record's change times", 1)
    values = _series(values, "the record's values", 1)
    if len(change_times) != len(values) or np.any(np.diff(change_times) <= 0):
        raise FigureError("a held record needs rising change times, one per value")
    knots = np.concatenate([[0.0], change_times]) if change_times[0] > 0 else change_times
    held = np.concatenate([[0.0], values]) if change_times[0] > 0 else values
    areas = np.concatenate([[0.0], np.cumsum(held[:-1] * np.diff(knots))])
    at = np.asarray(at_times, dtype=float)
    index = np.clip(np.searchsorted(knots, at, side="right") - 1, 0, len(knots) - 1)
    return areas[index] + held[index] * (at - knots[index])


def cross_transfer(drive, response, segment, rate=F_REF):
    """Welch estimate of response/drive: frequencies, transfer and coherence.

    Both series are first differenced, which leaves the ratio unchanged and
    makes a random-walk drive stationary. Segments overlap by half and carry
    a Hann window.
    """
    drive = _series(drive, "the drive record", 2 * segment + 1)
    response = _series(response, "the response record", 2 * segment + 1)
    if len(drive) != len(response):
        raise FigureError("the drive and response records differ in length")
    drive, response = np.diff(drive), np.diff(response)
    window = np.hanning(segment)
    step = segment // 2
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    power = np.zeros(segment // 2 + 1)
    power_response = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(drive) - segment + 1, step):
        x = np.fft.rfft(window * (drive[start:start + segment] - np.mean(drive[start:start + segment])))
        y = np.fft.rfft(window * (response[start:start + segment] - np.mean(response[start:start + segment])))
        cross += np.conj(x) * y
        power += np.abs(x) ** 2
        power_response += np.abs(y) ** 2
        count += 1
    if count < 4:
        raise FigureError(f"only {count} segments for the transfer estimate")
    freqs = np.fft.rfftfreq(segment, 1 / rate)
    with np.errstate(divide="ignore", invalid="ignore"):
        transfer = cross / power
        coherence = np.abs(cross) ** 2 / (power * power_response)
    return freqs[1:], transfer[1:], coherence[1:]


def bandwidth_peaking(freqs, closed_loop, top=None):
    """-3 dB frequency and peaking in dB of a closed-loop transfer that starts at 1.

    The -3 dB point is interpolated on the magnitude in dB between the two
    bins around the first fall below -3 dB, so a bin spacing does not set it.
    """
    freqs = _series(freqs, "the frequency axis", 3)
    magnitude = np.abs(np.asarray(closed_loop))
    if len(magnitude) != len(freqs) or not np.all(np.isfinite(magnitude)):
        raise FigureError("the transfer must be finite and as long as its axis")
    if np.any(np.diff(freqs) <= 0):
        raise FigureError("the frequency axis must rise")
    db = 20 * np.log10(np.maximum(magnitude, 1e-12))
    below = np.flatnonzero(db < -3.0)
    if len(below) == 0:
        raise FigureError("the transfer does not fall by 3 dB inside the record")
    index = below[0]
    if index == 0:
        raise FigureError("the transfer is below -3 dB at the first bin")
    f1, f2, d1, d2 = freqs[index - 1], freqs[index], db[index - 1], db[index]
    f_3db = f1 + (-3.0 - d1) / (d2 - d1) * (f2 - f1)
    upper = f_3db if top is None else top
    peaking = max(0.0, float(np.max(db[freqs <= upper])))
    return float(f_3db), peaking


# -----------------------------------------------------------------------------
# Calibrated loop
# -----------------------------------------------------------------------------

LONG_WINDOW = 2048
SHORT_WINDOW = 1024


def trim_updates(cycles, rho, alpha):
    """Trace rows at which the gain calibration ended a window (rho or alpha changed)."""
    cycles = _series(cycles, "the trace's cycles", 2)
    rho = _series(rho, "the trace's rho", 2)
    alpha = _series(alpha, "the trace's alpha", 2)
    if not len(cycles) == len(rho) == len(alpha):
        raise FigureError("the trace's columns differ in length")
    if np.any(np.diff(cycles) <= 0):
        raise FigureError("the trace's cycles must rise")
    if np.any(alpha <= 0):
        raise FigureError("alpha must stay positive")
    return np.flatnonzero((np.diff(rho) != 0) | (np.diff(alpha) != 0)) + 1


def fine_step(before, after):
    """Whether a change of alpha (in 1/32 LSB) is at most the trim's fine step of 1/32, plus rounding."""
    return abs(after - before) <= before / 32 + 1


def settled_window(cycles, rho, alpha, from_cycle, length, long_window=LONG_WINDOW):
    """First and last trace rows of the first window of length cycles in which the calibration is settled.

    The calibration is settled at an update that closes a long window (at
    least long_window cycles after the update before it, so the short windows
    of its start are over) and moves alpha by no more than the fine step. A
    window opens at such an update and holds no coarse step. A coarse step
    inside it means the loop was being calibrated again, so the window opens
    afresh at the next settled update after that step.
    """
    updates = trim_updates(cycles, rho, alpha)
    cycles = np.asarray(cycles, dtype=float)
    alpha = np.asarray(alpha, dtype=float)
    if not length > 0:
        raise FigureError("the window needs a positive length")
    updates = updates[cycles[updates] >= from_cycle]
    settled = [row for previous, row in zip(updates[:-1], updates[1:])
               if cycles[row] - cycles[previous] >= long_window - 8 and fine_step(alpha[row - 1], alpha[row])]
    coarse = [row for row in updates if not fine_step(alpha[row - 1], alpha[row])]
    if not settled:
        raise FigureError(f"the gain calibration had not settled when the run ended at cycle {cycles[-1]:.0f}")
    last_coarse = None
    for start in settled:
        if last_coarse is not None and start < last_coarse:
            continue
        end_cycle = cycles[start] + length
        if end_cycle > cycles[-1]:
            break
        end = int(np.searchsorted(cycles, end_cycle, side="right")) - 1
        inside = [row for row in coarse if start < row <= end]
        if not inside:
            return int(start), end
        last_coarse = inside[-1]
    if last_coarse is None:
        raise FigureError(f"the gain calibration settled at cycle {cycles[settled[0]]:.0f}, too late for a "
                          f"{length}-cycle window before the run ends at cycle {cycles[-1]:.0f}")
    raise FigureError(f"alpha moved from {alpha[last_coarse - 1]:.0f} to {alpha[last_coarse]:.0f} (1/32 LSB) at "
                      f"cycle {cycles[last_coarse]:.0f}, and no settled {length}-cycle window follows before the "
                      f"run ends at cycle {cycles[-1]:.0f}")


def settled_span(cycles, rho, alpha, from_cycle, least, long_window=LONG_WINDOW):
    """First and last trace rows of the settled calibration, from its first settled window to the run's end.

    The span opens where settled_window opens a window of least cycles and
    runs on to the end of the trace, or to the row before the first coarse
    step after that window, because the loop is then being calibrated again.
    """
    first, last = settled_window(cycles, rho, alpha, from_cycle, least, long_window)
    alpha = np.asarray(alpha, dtype=float)
    coarse = [row for row in trim_updates(cycles, rho, alpha)
              if row > last and not fine_step(alpha[row - 1], alpha[row])]
    return first, (coarse[0] - 1 if coarse else len(alpha) - 1)


def robust_sigma(errors):
    """Standard deviation of the core of a record, 1.4826 times its median absolute deviation.

    This equals the standard deviation of a Gaussian record, and a burst of
    large errors moves it far less.
    """
    errors = _series(errors, "the error record", 16)
    deviation = 1.4826 * float(np.median(np.abs(errors - np.median(errors))))
    if not deviation > 0:
        raise FigureError("the error record has no spread about its median")
    return deviation


def closed_loop(freqs, sigma_t, alpha_kdco_hz, beta_ratio, f_dco, latency=2, f_ref=F_REF):
    """Linearised closed-loop transfer of the bang-bang loop, K_PD = sqrt(2/pi)/sigma_t."""
    if not (sigma_t > 0 and alpha_kdco_hz > 0 and beta_ratio >= 0 and f_dco > 0):
        raise FigureError("the linear loop needs positive sigma_t, gain and frequency")
    gain = math.sqrt(2 / math.pi) / sigma_t * alpha_kdco_hz / (f_dco * f_ref)
    if beta_ratio == 0:
        characteristic = np.polyadd(np.polymul(np.eye(1, latency + 1, 0)[0], [1.0, -1.0]), [gain, 0.0])
    else:
        characteristic = np.polyadd(np.polymul(np.eye(1, latency + 1, 0)[0], [1.0, -2.0, 1.0]),
                                    [gain * (1 + beta_ratio), -gain, 0.0])
    if np.any(np.abs(np.roots(characteristic)) >= 1):
        raise FigureError(f"the linearised loop is unstable at sigma_t {sigma_t * 1e12:.3f} ps")
    inverse = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / f_ref)
    loop = gain * (1 + beta_ratio / (1 - inverse)) * inverse ** latency / (1 - inverse)
    return loop / (1 + loop)


def linear_bandwidth(sigma_t, alpha_kdco_hz, beta_ratio, f_dco, latency=2, f_ref=F_REF):
    """-3 dB frequency and peaking of the linearised closed loop."""
    freqs = np.geomspace(1e4, f_ref / 2 * (1 - 1e-9), 4000)
    closed = closed_loop(freqs, sigma_t, alpha_kdco_hz, beta_ratio, f_dco, latency, f_ref)
    f_3db, _ = bandwidth_peaking(freqs, closed)
    peaking = max(0.0, float(20 * np.log10(np.max(np.abs(closed)))))
    return f_3db, peaking


def smooth(values, width=3):
    """Running mean over width bins, the ends on fewer bins."""
    values = np.asarray(values)
    kernel = np.ones(width) / width
    padded = np.concatenate([values[:1].repeat(width // 2), values, values[-1:].repeat(width // 2)])
    return np.convolve(padded, kernel, mode="valid")


def tone_gain(times, cycles, f_out, t_start, periods, period_cycles, amplitude_s, tref0, f_ref=F_REF):
    """Closed-loop gain at a reference time tone, from the ring's phase.

    The tone delays reference edge m (at tref0 + m / f_ref) by
    amplitude * sin(2 pi m / period). The
    ring's time deviation is read at every reference edge over whole tone
    periods from t_start (an edge), the mean frequency is taken out, and the
    tone's line is compared with the drive.
    """
    times = _series(times, "the phase record's times", 4)
    cycles = _series(cycles, "the phase record", 4)
    if not f_out > 0 or not amplitude_s > 0 or periods < 2 or period_cycles < 4:
        raise FigureError("the tone gain needs a positive frequency and amplitude and two whole periods")
    count = periods * period_cycles
    edge = np.arange(count)
    at = t_start + edge / f_ref
    if at[-1] > times[-1] or at[0] < times[0]:
        raise FigureError(f"the record ends before {periods} tone periods from {t_start * 1e6:.3f} us")
    phase = np.interp(at, times, cycles)
    phase -= np.polyval(np.polyfit(edge, phase, 1), edge)
    delay = -phase / f_out
    first = round((t_start - tref0) * f_ref)
    drive = amplitude_s * np.sin(2 * np.pi * (edge + first) / period_cycles)
    basis = np.exp(-2j * np.pi * (edge + first) / period_cycles)
    return float(abs(np.sum(delay * basis)) / abs(np.sum(drive * basis)))


# -----------------------------------------------------------------------------
# Fractional spur
# -----------------------------------------------------------------------------

def pattern_line(phase, pattern_cycles_count, drives=(), taps=64, lead=4):
    """Peak amplitude of the line at one pattern's rate in a phase record, with the noise's share taken out.

    phase holds the phase in cycles at consecutive reference edges over whole
    patterns. Each drive is a noise input sampled at the same edges, from taps
    edges before the first to lead edges after the last. The record is fitted
    by least squares to a quadratic, the line's cosine and sine, and the
    responses of a filter of taps + lead coefficients to each drive, so that the
    part of the line that the loop's linear response to the noise puts there is
    not counted.
    """
    phase = _series(phase, "the phase record", 2 * pattern_cycles_count)
    count = len(phase)
    if pattern_cycles_count < 2 or count % pattern_cycles_count:
        raise FigureError("the phase record must hold whole patterns")
    if taps < 0 or lead < 0:
        raise FigureError("the drive filters need non-negative lengths")
    edge = np.arange(count)
    columns = [np.ones(count), edge / count, (edge / count) ** 2,
               np.cos(2 * np.pi * edge / pattern_cycles_count), np.sin(2 * np.pi * edge / pattern_cycles_count)]
    for number, drive in enumerate(drives):
        drive = _series(drive, f"drive {number}", 1)
        if len(drive) != count + taps + lead:
            raise FigureError(f"drive {number} holds {len(drive)} samples, not {count + taps + lead}")
        scale = np.std(drive)
        if not scale > 0:
            raise FigureError(f"drive {number} does not move")
        for lag in range(-lead, taps):
            columns.append(drive[taps - lag:taps - lag + count] / scale)
    if count < 4 * len(columns):
        raise FigureError(f"{count} edges are too few to fit {len(columns)} terms")
    basis = np.array(columns).T
    coefficients, *_ = np.linalg.lstsq(basis, phase - phase[0], rcond=None)
    return float(math.hypot(coefficients[3], coefficients[4]))


def line_dbc(amplitude_cycles):
    """Sideband level of a small phase tone of the given peak in cycles."""
    if not amplitude_cycles >= 0:
        raise FigureError("a line amplitude cannot be negative")
    return 20 * math.log10(max(math.pi * amplitude_cycles, 1e-15))


# -----------------------------------------------------------------------------
# Monitor
# -----------------------------------------------------------------------------

def monitor_error_pct(monitor_hz_per_lsb, bench_low_hz, bench_high_hz, codes=(256, 768)):
    """Monitor's mean fine step against the transistor runs' mean step, in percent."""
    return abs(monitor_step_error_pct(monitor_hz_per_lsb, bench_low_hz, bench_high_hz, codes))


def monitor_step_error_pct(monitor_hz_per_lsb, bench_low_hz, bench_high_hz, codes=(256, 768)):
    """Signed error of the monitor's mean fine step against the transistor runs' mean step, in percent."""
    if not all(math.isfinite(value) for value in (monitor_hz_per_lsb, bench_low_hz, bench_high_hz)):
        raise FigureError("a monitor or bench frequency is not finite")
    step = (bench_high_hz - bench_low_hz) / (codes[1] - codes[0])
    if not step > 0:
        raise FigureError(f"the bench's fine step {step:.4g} Hz is not positive")
    if not monitor_hz_per_lsb > 0:
        raise FigureError(f"the monitor's step {monitor_hz_per_lsb:.4g} Hz is not positive")
    return (monitor_hz_per_lsb / step - 1) * 100
