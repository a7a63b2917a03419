import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import detrend, get_window


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


# Least whole offset periods in a spur record. The flat-top window's main lobe
# spans +/-5 bins, so fewer periods would put the spur on the carrier's skirt.
SPUR_MIN_PERIODS = 8

# Resampled points per carrier period. Harmonics up to the 7th stay below Nyquist.
SPUR_POINTS_PER_CARRIER = 16


# Ripple below this is rounding, not simulation (ngspice resolves about 1 uV)
RIPPLE_FLOOR = 1e-9


# INPUT CHECKS

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError('time and value must be 1-D arrays')
    if t.size != v.size:
        raise MeasureError(f'time has {t.size} points, value {v.size}')
    if t.size < 2:
        raise MeasureError(f'{t.size} point(s), need at least 2')
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError('time or value holds nan or inf')
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError('time does not increase')
    return t, v


def _window(t, v, start, stop):
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not start < stop:
        raise MeasureError(f'empty window {start} .. {stop}')
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f'fewer than 2 points in {start} .. {stop}')
    return t[keep], v[keep]


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f'{name} must be a positive number, got {value}')
    return value


# CROSSINGS AND FREQUENCY

def _crossing_times(t, v, level, edge):
    if edge not in ('rise', 'fall', 'both'):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError('level is not finite')

    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    index = np.flatnonzero({'rise': rise, 'fall': fall, 'both': rise | fall}[edge])
    v0, v1 = v[index] - level, v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * v0 / (v0 - v1)


def crossings(t, v, level=0.0, edge='rise'):
    """Times at which v crosses level, linearly interpolated; at least one."""
    t, v = _series(t, v)
    times = _crossing_times(t, v, level, edge)
    if times.size == 0:
        raise MeasureError(f'no {edge} crossing of {level} V')
    return times


def crossings_in(t, v, level=0.0, edge='rise', start=None, stop=None):
    """Crossings within start .. stop, possibly none, for counting pulses."""
    t, v = _window(*_series(t, v), start, stop)
    return _crossing_times(t, v, level, edge)


def frequency(t, v, start=None, stop=None, level=None):
    """Mean frequency from rising crossings within start .. stop.

    The level defaults to the middle of the signal's range in the window.
    """
    t, v = _series(t, v)
    t, v = _window(t, v, start, stop)
    if level is None:
        level = 0.5 * (v.max() + v.min())
    edges = crossings(t, v, level, 'rise')
    if edges.size < 3:
        raise MeasureError(f'{edges.size} rising crossing(s) in the window, need 3')
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_ratios(input_edges, output_edges):
    """Each period of the output's edges in periods of the input, the input's period being its mean over the
    same span; 2 for every period of a divide-by-2.

    An output with fewer than two edges has no period, and that fails.
    """
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1:
        raise MeasureError('edges must be 1-D arrays')
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError('edges hold nan or inf')
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasureError('edges must increase')
    if outputs.size < 2:
        raise MeasureError(f'{outputs.size} output edge(s), no period')
    inside = inputs[(inputs >= outputs[0]) & (inputs <= outputs[-1])]
    if inside.size < 2:
        raise MeasureError('fewer than 2 input edges over the output\'s periods')
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return np.diff(outputs) / period


# PHASE ERROR

def phase_errors(t_tank, v_diff, t_ref_edges, t_ap):
    """Tank rising zero crossing nearest each sampling instant, minus that instant.

    The sampling instant is reference edge + t_ap. Positive means the tank
    crosses later than the instant. Seconds, one value per reference edge.
    """
    tank = crossings(t_tank, v_diff, 0.0, 'rise')
    edges = np.asarray(t_ref_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError('no reference edges')
    t_ap = float(t_ap)
    if not (np.all(np.isfinite(edges)) and np.isfinite(t_ap)):
        raise MeasureError('reference edges or t_ap hold nan or inf')

    instants = edges + t_ap
    if instants.min() < tank[0] or instants.max() > tank[-1]:
        raise MeasureError('a sampling instant lies outside the tank crossings, '
                           'so its nearest crossing is unknown')
    after = np.searchsorted(tank, instants)
    after = np.clip(after, 1, tank.size - 1)
    later = tank[after] - instants
    earlier = tank[after - 1] - instants
    return np.where(np.abs(earlier) <= np.abs(later), earlier, later)


def cycle_counts(t_tank, v_diff, instants):
    """Tank rising zero crossings between each pair of consecutive sampling instants.

    N in every reference period while the loop holds lock; N +/- 1 where it slips a cycle.
    """
    tank = crossings(t_tank, v_diff, 0.0, 'rise')
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 2:
        raise MeasureError('need at least 2 sampling instants')
    if not np.all(np.isfinite(instants)) or np.any(np.diff(instants) <= 0):
        raise MeasureError('sampling instants must be finite and increasing')
    if instants[0] < tank[0] or instants[-1] > tank[-1]:
        raise MeasureError('a sampling instant lies outside the tank crossings')
    return np.diff(np.searchsorted(tank, instants))


def values_at(t, v, times):
    """v linearly interpolated at each of times, which must lie inside the record."""
    t, v = _series(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError('times must be finite and not empty')
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError('a time lies outside the record')
    return np.interp(times, t, v)


def static_error(phase_error, net_charge):
    """Signed phase error at which the net charge per cycle crosses zero.

    Linear interpolation between the samples around the one sign change.
    """
    phase = np.asarray(phase_error, dtype=float)
    charge = np.asarray(net_charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape:
        raise MeasureError('phase error and net charge must be 1-D and equal in length')
    if phase.size < 2:
        raise MeasureError(f'{phase.size} sample(s), need at least 2')
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise MeasureError('phase error or net charge holds nan or inf')

    order = np.argsort(phase, kind='stable')
    phase, charge = phase[order], charge[order]
    roots = list(phase[charge == 0])
    change = np.flatnonzero(charge[:-1] * charge[1:] < 0)
    for i in change:
        roots.append(phase[i] - charge[i] * (phase[i + 1] - phase[i]) / (charge[i + 1] - charge[i]))
    if not roots:
        raise MeasureError('net charge never changes sign')
    if len(roots) > 1:
        raise MeasureError(f'net charge crosses zero {len(roots)} times, '
                           f'near {", ".join(f"{r:.4g}" for r in sorted(roots))}')
    return float(roots[0])


def static_error_magnitude(phase_error, net_charge):
    """Size of the static error, |static_error|, for the figure of that name."""
    return abs(static_error(phase_error, net_charge))


# SPECTRUM

def _resample(t, v, start, stop, f_base, points_per_period, min_periods):
    """Signal on a uniform grid over a whole number of periods of f_base, ending at stop."""
    t, v = _series(t, v)
    t, v = _window(t, v, start, stop)
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v = t[keep], v[keep]

    periods = int(np.floor((t[-1] - t[0]) * f_base * (1 + 1e-9)))
    if periods < min_periods:
        raise MeasureError(f'{periods} whole period(s) of {f_base:.6g} Hz in the record, '
                           f'need {min_periods}')
    count = periods * points_per_period
    grid = t[-1] - periods / f_base + np.arange(count) / (points_per_period * f_base)
    return CubicSpline(t, v)(grid), periods


def _tone(spectrum, center, search):
    low = max(center - search, 1)
    return np.max(np.abs(spectrum[low:center + search + 1]))


def spur_dbc(t, v, f_carrier, f_offset, start=None, stop=None):
    """Larger of the spurs at f_carrier +/- f_offset, in dB below the carrier.

    The record (last whole offset periods within start .. stop, at least 8) is
    resampled by cubic spline and read through a flat-top window, so an
    off-bin tone reads within 0.1 dB. The floor is about -90 dBc, set by the
    window's side lobes.
    """
    f_carrier = _positive(f_carrier, 'f_carrier')
    f_offset = _positive(f_offset, 'f_offset')
    if f_offset >= f_carrier:
        raise MeasureError('f_offset must be below f_carrier')
    per_offset = int(np.ceil(SPUR_POINTS_PER_CARRIER * f_carrier / f_offset))
    samples, periods = _resample(t, v, start, stop, f_offset, per_offset, SPUR_MIN_PERIODS)

    samples = samples - samples.mean()
    window = get_window('flattop', samples.size, fftbins=True)
    spectrum = np.fft.rfft(samples * window)
    bin_hz = f_offset / periods
    carrier_bin = int(round(f_carrier / bin_hz))
    carrier = _tone(spectrum, carrier_bin, 1)
    if carrier == 0 or 2 * carrier / window.sum() < 0.5 * np.sqrt(2) * samples.std():
        raise MeasureError(f'no carrier at {f_carrier:.6g} Hz (under a quarter of the signal power)')
    upper = _tone(spectrum, carrier_bin + periods, 1)
    lower = _tone(spectrum, carrier_bin - periods, 1)
    return 20 * np.log10(max(upper, lower) / carrier)


def ripple_amplitude(t, v, f_ref, start=None, stop=None):
    """Amplitude of v's component at f_ref, from a Hann window over whole periods.

    A linear drift (the filter still settling) is removed first.
    """
    f_ref = _positive(f_ref, 'f_ref')
    samples, periods = _resample(t, v, start, stop, f_ref, 512, 4)
    window = get_window('hann', samples.size, fftbins=True)
    spectrum = np.fft.rfft(detrend(samples) * window)
    return 2 * np.abs(spectrum[periods]) / window.sum()


def ripple_spur_dbc(t, vtune, kvco_hz_per_v, f_ref, start=None, stop=None):
    """Reference spur from the tuning ripple by narrowband FM, 20 log10(Kvco A / 2 fref)."""
    kvco = _positive(kvco_hz_per_v, 'kvco_hz_per_v')
    f_ref = _positive(f_ref, 'f_ref')
    amplitude = ripple_amplitude(t, vtune, f_ref, start, stop)
    if amplitude < RIPPLE_FLOOR:
        raise MeasureError(f'ripple {amplitude:.3g} V is below {RIPPLE_FLOOR} V (a flat trace)')
    return 20 * np.log10(kvco * amplitude / (2 * f_ref))


# GATE STRESS

def node_voltage(waves, node):
    """Voltage of a node from a raw plot; ground reads 0."""
    node = node.lower()
    if node in ('0', 'gnd'):
        return np.zeros_like(np.asarray(waves['time'], dtype=float))
    for key in (f'v({node})', node):
        if key in waves:
            return np.real(np.asarray(waves[key]))
    raise MeasureError(f'node {node} is not in the waveforms')


def stress(devices, waves):
    """Largest |Vgs|, |Vgd| or |Vgb| of any device over the run.

    Returns (volts, device, pair, time), pair being 'vgs', 'vgd' or 'vgb'.
    """
    devices = list(devices)
    if not devices:
        raise MeasureError('no devices')
    if 'time' not in waves:
        raise MeasureError('waveforms have no time vector')
    time = np.asarray(waves['time'], dtype=float)
    if time.size == 0:
        raise MeasureError('waveforms are empty')

    worst = (-1.0, None, None, None)
    for name, drain, gate, source, bulk in devices:
        vg = node_voltage(waves, gate)
        for pair, node in (('vgs', source), ('vgd', drain), ('vgb', bulk)):
            difference = np.abs(vg - node_voltage(waves, node))
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f'{name}: {pair} holds nan or inf')
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), name, pair, float(time[index]))
    return worst


def ron_spread_pct(ron_values):
    """Spread of on-resistances, (max - min) / min in percent."""
    ron = np.asarray(ron_values, dtype=float).ravel()
    if ron.size < 2:
        raise MeasureError(f'{ron.size} value(s), need at least 2')
    if not np.all(np.isfinite(ron)) or np.any(ron <= 0):
        raise MeasureError('on-resistances must be finite and positive')
    return (ron.max() - ron.min()) / ron.min() * 100
