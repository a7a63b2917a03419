import numpy as np
import pytest

from conftest import run_ngspice
from kettle import measure, raw
from kettle.measure import MeasureError
from kettle.netlist import Mos

F_VCO = 3.92e9
F_REF = F_VCO / 32
PS = 1e-12


def uneven_time(stop, step, seed=1):
    """Time points with steps spread +/-50 % around step, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# CROSSINGS

def test_crossings_of_a_sine():
    time = uneven_time(10 / F_VCO, 1 / F_VCO / 200)
    wave = np.sin(2 * np.pi * F_VCO * time)
    period = 1 / F_VCO
    rise = measure.crossings(time, wave, edge='rise')
    fall = measure.crossings(time, wave, edge='fall')
    np.testing.assert_allclose(rise, period * np.arange(1, 10), atol=0.05 * PS)
    np.testing.assert_allclose(fall, period * (np.arange(10) + 0.5), atol=0.05 * PS)
    both = measure.crossings(time, wave, edge='both')
    np.testing.assert_allclose(both, np.sort(np.concatenate((rise, fall))))


def test_crossings_at_a_level():
    time = np.linspace(0, 1 / F_VCO, 2001)
    wave = np.sin(2 * np.pi * F_VCO * time)
    rise = measure.crossings(time, wave, level=0.5, edge='rise')
    np.testing.assert_allclose(rise, [1 / 12 / F_VCO], atol=0.01 * PS)
    fall = measure.crossings(time, wave, level=0.5, edge='fall')
    np.testing.assert_allclose(fall, [5 / 12 / F_VCO], atol=0.01 * PS)


@pytest.mark.parametrize('time, wave', [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [-1, np.nan, 1]),
    ([0, 2, 1], [-1, 0, 1]),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),
])
def test_crossings_reject_bad_input(time, wave):
    with pytest.raises(MeasureError):
        measure.crossings(time, wave)


def test_crossings_none_found():
    with pytest.raises(MeasureError, match='no rise'):
        measure.crossings([0, 1, 2], [1, 2, 3])
    with pytest.raises(MeasureError, match='no fall'):
        measure.crossings([0, 1, 2], [-1, 0, 1], edge='fall')
    with pytest.raises(MeasureError, match='edge'):
        measure.crossings([0, 1, 2], [-1, 0, 1], edge='up')


def test_crossings_in_a_window_counts_pulses():
    time = np.linspace(0, 10e-9, 10001)
    pulses = np.where((time % 2e-9) < 0.5e-9, 1.8, 0.0)
    assert measure.crossings_in(time, pulses, 0.9, 'rise', 1e-9, 9e-9).size == 4
    assert measure.crossings_in(time, pulses, 0.9, 'fall', 1e-9, 9e-9).size == 4
    assert measure.crossings_in(time, pulses, 0.9, 'rise', 4.6e-9, 5.9e-9).size == 0
    with pytest.raises(MeasureError):
        measure.crossings_in(time, pulses, 0.9, 'rise', 5e-9, 4e-9)
    with pytest.raises(MeasureError):
        measure.crossings_in(time, pulses[:-1], 0.9, 'rise')
    with pytest.raises(MeasureError):
        measure.crossings_in(time, pulses, 0.9, 'up')


# FREQUENCY

def test_frequency_of_a_sine():
    time = uneven_time(40 / F_VCO, 1 / F_VCO / 50)
    wave = 0.9 + 0.3 * np.sin(2 * np.pi * F_VCO * time + 0.3)
    assert measure.frequency(time, wave) == pytest.approx(F_VCO, rel=1e-5)


def test_frequency_in_a_window():
    time = uneven_time(40e-9, 1 / 4e9 / 100)
    first = np.sin(2 * np.pi * 3.9e9 * time)
    second = np.sin(2 * np.pi * 4.0e9 * time)
    wave = np.where(time < 20e-9, first, second)
    assert measure.frequency(time, wave, stop=19e-9) == pytest.approx(3.9e9, rel=1e-5)
    assert measure.frequency(time, wave, start=21e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_needs_three_crossings():
    time = np.linspace(0, 1.5 / F_VCO, 300)
    with pytest.raises(MeasureError, match='need 3'):
        measure.frequency(time, np.sin(2 * np.pi * F_VCO * time + 0.1))
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time))
    with pytest.raises(MeasureError, match='points in'):
        measure.frequency(time, np.sin(2 * np.pi * F_VCO * time), start=1, stop=2)
    with pytest.raises(MeasureError, match='empty window'):
        measure.frequency(time, np.sin(2 * np.pi * F_VCO * time), start=2, stop=1)


# PHASE ERROR

def tank_and_edges(delay, t_ap=150 * PS, cycles=6):
    """Tank sine whose rising zero crossings sit delay after each ref edge + t_ap."""
    t_ref = 1 / F_REF
    edges = 1e-9 + t_ref * np.arange(cycles)
    time = uneven_time(edges[-1] + 2e-9, 1 / F_VCO / 100)
    tank = 0.4 * np.sin(2 * np.pi * F_VCO * (time - 1e-9 - t_ap - delay))
    return time, tank, edges, t_ap


@pytest.mark.parametrize('delay', [7 * PS, -7 * PS, 100 * PS, -100 * PS])
def test_phase_error_sign_and_size(delay):
    time, tank, edges, t_ap = tank_and_edges(delay)
    errors = measure.phase_errors(time, tank, edges, t_ap)
    assert errors.shape == edges.shape
    np.testing.assert_allclose(errors, delay, atol=0.05 * PS)


def test_phase_error_picks_rising_not_falling():
    time, tank, edges, t_ap = tank_and_edges(7 * PS)
    errors = measure.phase_errors(time, -tank, edges, t_ap)
    np.testing.assert_allclose(errors, 7 * PS - 0.5 / F_VCO, atol=0.05 * PS)


def test_phase_error_rejects_bad_input():
    time, tank, edges, t_ap = tank_and_edges(7 * PS)
    with pytest.raises(MeasureError, match='outside'):
        measure.phase_errors(time, tank, np.append(edges, edges[-1] + 10e-9), t_ap)
    with pytest.raises(MeasureError):
        measure.phase_errors(time, tank, [], t_ap)
    with pytest.raises(MeasureError):
        measure.phase_errors(time, tank, edges, np.nan)
    with pytest.raises(MeasureError):
        measure.phase_errors(time, tank[:-1], edges, t_ap)


# STATIC ERROR

# CYCLE COUNTS AND SAMPLED VALUES

# PERIOD RATIOS

def test_period_ratios_of_a_divide_by_two_and_by_sixteen():
    period = 1 / F_REF
    inputs = period * np.arange(40)
    np.testing.assert_allclose(measure.period_ratios(inputs, inputs[3::2]), 2.0, rtol=1e-12)
    np.testing.assert_allclose(measure.period_ratios(inputs, inputs[1::16] + 0.3 * period), 16.0, rtol=1e-12)


def test_period_ratios_show_a_lost_edge_and_a_swapped_pair():
    period = 1 / F_REF
    inputs = period * np.arange(40)
    outputs = inputs[[2, 4, 8, 10]]
    np.testing.assert_allclose(measure.period_ratios(inputs, outputs), [2.0, 4.0, 2.0])
    np.testing.assert_allclose(measure.period_ratios(inputs[::2], inputs[2:11]), [0.5] * 8)


@pytest.mark.parametrize('inputs, outputs', [
    ([0, 1, 2, 3], [1.5]),
    ([0, 1, 2, 3], []),
    ([0, 5], [1, 2]),
    ([0, 1, np.nan, 3], [0, 2]),
    ([0, 2, 1, 3], [0, 2]),
])
def test_period_ratios_reject_bad_edges(inputs, outputs):
    with pytest.raises(MeasureError):
        measure.period_ratios(inputs, outputs)


def test_cycle_counts_in_lock_and_at_a_slip():
    time = uneven_time(12 / F_REF, 1 / F_VCO / 50)
    instants = (np.arange(1, 11) + 0.3) / F_REF
    locked = np.sin(2 * np.pi * F_VCO * time)
    np.testing.assert_array_equal(measure.cycle_counts(time, locked, instants), [32] * 9)
    fast = np.sin(2 * np.pi * F_VCO * (1 + 1 / 32 / 4.5) * time)
    counts = measure.cycle_counts(time, fast, instants)
    assert sorted(set(counts)) == [32, 33]
    assert np.count_nonzero(counts == 33) == 2
    slow = np.sin(2 * np.pi * F_VCO * (1 - 1 / 32 / 4.5) * time)
    assert np.count_nonzero(measure.cycle_counts(time, slow, instants) == 31) == 2


@pytest.mark.parametrize('instants', [[], [5e-9], [20e-9, 10e-9], [10e-9, np.nan], [-1e-9, 10e-9], [10e-9, 1e-6]])
def test_cycle_counts_reject_bad_instants(instants):
    time = np.linspace(0, 100e-9, 40001)
    with pytest.raises(MeasureError):
        measure.cycle_counts(time, np.sin(2 * np.pi * F_VCO * time), instants)


def test_values_at_a_ramp():
    time = uneven_time(10e-9, 5 * PS)
    np.testing.assert_allclose(measure.values_at(time, 2e8 * time - 0.5, [1e-9, 7.5e-9]), [-0.3, 1.0],
                               atol=1e-9)


@pytest.mark.parametrize('times', [[], [np.nan], [-1e-9], [11e-9]])
def test_values_at_rejects_times_outside(times):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.values_at(time, time, times)


@pytest.mark.parametrize('zero', [-40 * PS, 25 * PS, -30 * PS, 30 * PS])
def test_static_error_at_zero_charge(zero):
    phase = np.linspace(-100, 100, 21) * PS
    charge = -2e-15 * (phase - zero) / PS
    assert measure.static_error(phase, charge) == pytest.approx(zero, abs=1e-3 * PS)
    assert measure.static_error(phase[::-1], charge[::-1]) == pytest.approx(zero, abs=1e-3 * PS)
    assert measure.static_error_magnitude(phase, charge) == pytest.approx(abs(zero), abs=1e-3 * PS)


def test_static_error_forty_early_prints_forty():
    phase = np.array([-60, -50, -30, -20]) * PS
    charge = np.array([3e-15, 1e-15, -1e-15, -3e-15])
    assert measure.static_error(phase, charge) / PS == pytest.approx(-40)
    assert measure.static_error_magnitude(phase, charge) / PS == pytest.approx(40)


def test_static_error_rejects_bad_input():
    phase = np.array([-20, -10, 0, 10, 20]) * PS
    with pytest.raises(MeasureError, match='never'):
        measure.static_error(phase, [1, 2, 3, 4, 5])
    with pytest.raises(MeasureError, match='3 times'):
        measure.static_error(phase, [1, -1, 1, -1, -2])
    with pytest.raises(MeasureError):
        measure.static_error(phase, [1, -1])
    with pytest.raises(MeasureError):
        measure.static_error(phase, [1, np.nan, -1, -2, -3])
    with pytest.raises(MeasureError):
        measure.static_error([], [])


# SPURS

def carrier_with_sidebands(upper_dbc, lower_dbc, periods=20.3, seed=2):
    time = uneven_time(periods / F_REF, 1 / F_VCO / 50, seed)
    wave = 0.9 + 0.4 * np.sin(2 * np.pi * F_VCO * time + 0.7)
    for dbc, sign in ((upper_dbc, 1), (lower_dbc, -1)):
        if dbc is not None:
            wave += 0.4 * 10 ** (dbc / 20) * np.sin(2 * np.pi * (F_VCO + sign * F_REF) * time + 1.3)
    return time, wave


@pytest.mark.parametrize('upper, lower, expected', [
    (-50, None, -50),
    (None, -50, -50),
    (-60, None, -60),
    (-50, -62, -50),
    (-62, -50, -50),
])
def test_spur_reads_the_larger_sideband(upper, lower, expected):
    time, wave = carrier_with_sidebands(upper, lower)
    assert measure.spur_dbc(time, wave, F_VCO, F_REF) == pytest.approx(expected, abs=0.3)


def test_spur_floor_of_a_clean_carrier():
    time, wave = carrier_with_sidebands(None, None)
    assert measure.spur_dbc(time, wave, F_VCO, F_REF) < -85


def test_spur_of_an_off_bin_carrier():
    time = uneven_time(20 / F_REF, 1 / F_VCO / 50)
    carrier = F_VCO + 0.37 * F_REF / 20
    wave = np.sin(2 * np.pi * carrier * time) + 10 ** (-55 / 20) * np.sin(2 * np.pi * (carrier - F_REF) * time)
    assert measure.spur_dbc(time, wave, carrier, F_REF) == pytest.approx(-55, abs=0.3)


def test_spur_on_an_ngspice_transient(tmp_path):
    folder = run_ngspice('spur_sources.sp', tmp_path)
    waves = raw.read(folder / 'spur_sources.raw')
    expected = 20 * np.log10(1.264911e-3 / 0.4 * 1e6 / (1e6 + 50))
    assert measure.spur_dbc(waves['time'], waves['v(out)'], F_VCO, F_REF) == pytest.approx(expected, abs=0.1)


def test_spur_rejects_bad_input():
    time, wave = carrier_with_sidebands(-50, None, periods=6)
    with pytest.raises(MeasureError, match='need 8'):
        measure.spur_dbc(time, wave, F_VCO, F_REF)
    time, wave = carrier_with_sidebands(-50, None)
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, wave, -F_VCO, F_REF)
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, wave, F_VCO, F_VCO * 2)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, wave, F_VCO, F_REF)
    with pytest.raises(MeasureError, match='no carrier'):
        measure.spur_dbc(time, np.zeros_like(time), F_VCO, F_REF)
    time, wave = carrier_with_sidebands(-50, None)
    with pytest.raises(MeasureError, match='no carrier'):
        measure.spur_dbc(time, wave, 2 * F_VCO, F_REF)


# RIPPLE SPUR

KVCO = 55e6


def ripple(amplitude, periods=12.6, drift=20e-3):
    """Tuning voltage with a fundamental of amplitude at F_REF, harmonics and a drift."""
    time = uneven_time(periods / F_REF, 1 / F_REF / 300)
    phase = 2 * np.pi * F_REF * time
    vtune = (0.7 + drift * time / time[-1] + amplitude * np.sin(phase + 0.4)
             + 0.6 * amplitude * np.sin(2 * phase) + 0.3 * amplitude * np.cos(3 * phase))
    return time, vtune


@pytest.mark.parametrize('amplitude, periods', [(10e-6, 12.6), (40e-6, 4.3), (10e-6, 40)])
def test_ripple_spur_formula(amplitude, periods):
    time, vtune = ripple(amplitude, periods)
    expected = 20 * np.log10(KVCO * amplitude / (2 * F_REF))
    assert measure.ripple_amplitude(time, vtune, F_REF) == pytest.approx(amplitude, rel=0.005)
    assert measure.ripple_spur_dbc(time, vtune, KVCO, F_REF) == pytest.approx(expected, abs=0.05)


def test_ripple_spur_agrees_with_the_fm_spectrum():
    amplitude = 20e-6
    time = uneven_time(20 / F_REF, 1 / F_VCO / 50)
    beta = KVCO * amplitude / F_REF
    wave = np.sin(2 * np.pi * F_VCO * time - beta * np.cos(2 * np.pi * F_REF * time))
    vtune = 0.7 + amplitude * np.sin(2 * np.pi * F_REF * time)
    from_spectrum = measure.spur_dbc(time, wave, F_VCO, F_REF)
    from_ripple = measure.ripple_spur_dbc(time, vtune, KVCO, F_REF)
    assert from_ripple == pytest.approx(from_spectrum, abs=0.2)


def test_ripple_spur_rejects_bad_input():
    time, vtune = ripple(10e-6)
    with pytest.raises(MeasureError):
        measure.ripple_spur_dbc(time, vtune, 0, F_REF)
    with pytest.raises(MeasureError, match='flat'):
        measure.ripple_spur_dbc(time, np.full_like(time, 0.7), KVCO, F_REF)
    with pytest.raises(MeasureError, match='need 4'):
        measure.ripple_spur_dbc(time[time < 2 / F_REF], vtune[time < 2 / F_REF], KVCO, F_REF)
    with pytest.raises(MeasureError):
        measure.ripple_spur_dbc(time, vtune[:-3], KVCO, F_REF)


# STRESS

def pulse(time, peak, at):
    return peak * np.exp(-((time - at) / 0.1e-9) ** 2)


def stress_waves(first, second):
    """m1's drain dips to -first at 1 ns, m2's bulk to -second at 2 ns; gates at 0."""
    time = np.linspace(0, 4e-9, 4001)
    flat = np.zeros_like(time)
    return {'time': time, 'v(g)': flat, 'v(s)': flat + 0.1, 'v(d1)': -pulse(time, first, 1e-9),
            'v(d2)': flat + 0.2, 'v(b2)': -pulse(time, second, 2e-9)}


DEVICES = [Mos('xm1', 'd1', 'g', 's', '0'), Mos('xm2', 'd2', 'g', 's', 'b2')]


@pytest.mark.parametrize('first, second, expected', [
    (2.0, 2.1, (2.1, 'xm2', 'vgb', 2e-9)),
    (2.1, 2.0, (2.1, 'xm1', 'vgd', 1e-9)),
])
def test_stress_picks_the_worst_pair(first, second, expected):
    volts, name, pair, time = measure.stress(DEVICES, stress_waves(first, second))
    assert volts == pytest.approx(expected[0], abs=1e-9)
    assert (name, pair) == expected[1:3]
    assert time == pytest.approx(expected[3], abs=1e-12)
    volts, name, pair, time = measure.stress(DEVICES[::-1], stress_waves(first, second))
    assert (name, pair) == expected[1:3]


def test_stress_counts_negative_gate_voltage():
    time = np.linspace(0, 1e-9, 11)
    waves = {'time': time, 'v(g)': np.full(11, -0.1), 'v(s)': np.linspace(0, 2.0, 11),
             'd': np.zeros(11), 'v(b)': np.zeros(11)}
    volts, name, pair, at = measure.stress([Mos('xp', 'd', 'g', 's', 'b')], waves)
    assert (volts, name, pair, at) == (pytest.approx(2.1), 'xp', 'vgs', pytest.approx(1e-9))


def test_stress_rejects_bad_input():
    waves = stress_waves(2.0, 2.1)
    with pytest.raises(MeasureError, match='no devices'):
        measure.stress([], waves)
    with pytest.raises(MeasureError, match='d3'):
        measure.stress(DEVICES + [Mos('xm3', 'd3', 'g', 's', '0')], waves)
    with pytest.raises(MeasureError, match='time'):
        measure.stress(DEVICES, {key: value for key, value in waves.items() if key != 'time'})
    waves['v(d2)'] = np.full_like(waves['time'], np.nan)
    with pytest.raises(MeasureError, match='nan'):
        measure.stress(DEVICES, waves)


# RON SPREAD

def test_ron_spread():
    assert measure.ron_spread_pct([100.0, 115.0]) == pytest.approx(15.0)
    assert measure.ron_spread_pct([115.0, 100.0, 107.0]) == pytest.approx(15.0)


@pytest.mark.parametrize('values', [[], [100.0], [100.0, np.nan], [100.0, 0.0], [100.0, -5.0]])
def test_ron_spread_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        measure.ron_spread_pct(values)
