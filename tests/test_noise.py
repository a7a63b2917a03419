"""Jitter integral, source conversions, ISF extraction and the rest decks on signals with known answers."""

from math import pi

import numpy as np
import pytest
from scipy.integrate import quad

from kettle import noise as bench
from kettle.measure import MeasureError
from model import noise

F_VCO = 3.92e9
F_REF = F_VCO / 32
BAND = noise.BAND[1] - noise.BAND[0]
GRID = list(np.logspace(3, 8, 51))


class Params:
    """The few fitted parameters that the estimate reads."""
    f_ref = F_REF
    window_s = 0.4e-9
    r, c1, c2, r3, c3 = 5.9e3, 75e-12, 2.5e-12, 6.6e3, 0.5e-12

    def __init__(self, kss=-3.5e-6):
        self._kss = kss

    def f_vco(self, band, vtune):
        return F_VCO

    def kss(self, vtune):
        return self._kss


def unity(params, band, vtune, freqs):
    return {point: np.ones(np.size(freqs), dtype=complex) for point in noise.POINTS_OF}


def second_order(wn=2 * pi * 2e6, zeta=0.7):
    """Closed-form type-II loop: H from the reference, 1 - H from the VCO."""
    def closed(f):
        s = 2j * pi * np.asarray(f, dtype=float)
        return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)

    def transfers(params, band, vtune, freqs):
        h = closed(freqs)
        return {"ref": h, "vco": 1 - h, "pump": 0 * h, "vtune": 0 * h}
    return transfers, closed


def white(point, level):
    return {"f_hz": GRID, "source": {"point": point, "psd": [level] * len(GRID)}}


# INTEGRAL

def test_white_phase_noise_integrates_to_closed_form():
    level = 1e-14
    rms, by_source = noise.jitter(Params(), 7, 0.85, white("vco", level), unity)
    assert rms == pytest.approx(np.sqrt(level * BAND) / (2 * pi * F_VCO), rel=1e-3)
    assert by_source["source"] == pytest.approx(rms)


def test_twice_the_noise_reads_root_two_more():
    single, _ = noise.jitter(Params(), 7, 0.85, white("vco", 1e-14), unity)
    double, _ = noise.jitter(Params(), 7, 0.85, white("vco", 2e-14), unity)
    assert double / single == pytest.approx(np.sqrt(2), rel=1e-6)


def test_sources_add_in_power():
    sources = {"f_hz": GRID, "one": {"point": "vco", "psd": [1e-14] * len(GRID)},
               "two": {"point": "ref", "psd": [3e-14] * len(GRID)}}
    rms, by_source = noise.jitter(Params(), 7, 0.85, sources, unity)
    assert rms == pytest.approx(np.hypot(by_source["one"], by_source["two"]))
    assert by_source["two"] / by_source["one"] == pytest.approx(np.sqrt(3), rel=1e-6)


def test_reference_noise_through_a_second_order_loop():
    transfers, closed = second_order()
    level = 1e-13
    rms, _ = noise.jitter(Params(), 7, 0.85, white("ref", level), transfers)
    area, _ = quad(lambda f: abs(closed(f)) ** 2, *noise.BAND, limit=200)
    assert rms == pytest.approx(np.sqrt(level * area) / (2 * pi * F_VCO), rel=2e-3)


def test_vco_noise_is_high_passed():
    transfers, closed = second_order()
    level = 1e-2                                    # S(f) = level / f^2
    sources = {"f_hz": GRID, "vco": {"point": "vco", "psd": list(level / np.array(GRID) ** 2)}}
    rms, _ = noise.jitter(Params(), 7, 0.85, sources, transfers)
    area, _ = quad(lambda f: abs(1 - closed(f)) ** 2 * level / f ** 2, *noise.BAND, limit=200)
    assert rms == pytest.approx(np.sqrt(area) / (2 * pi * F_VCO), rel=2e-3)


# SOURCE CONVERSIONS

@pytest.mark.parametrize("kss", [-3.5e-6, 3.5e-6])
def test_sampled_voltage_refers_through_the_pump_gain(kss):
    variance, gm = 5e-7, 2.5e-4
    sources = {"f_hz": GRID, "sampler": {"point": "ref", "variance_v2": variance, "gm_a_per_v": gm}}
    rms, _ = noise.jitter(Params(kss), 7, 0.85, sources, unity)
    duty = Params.window_s * F_REF
    sigma = np.sqrt(variance) * gm * duty / abs(kss)
    assert rms == pytest.approx(np.sqrt(2 * sigma ** 2 / F_REF * BAND) / (2 * pi * F_VCO), rel=1e-3)


def test_reference_jitter_is_sampled_white():
    sigma_t = 50e-15
    sources = {"f_hz": GRID, "refbuf": {"point": "ref", "jitter_s": sigma_t}}
    rms, _ = noise.jitter(Params(), 7, 0.85, sources, unity)
    assert rms == pytest.approx(sigma_t * np.sqrt(2 * BAND / F_REF), rel=1e-3)


def test_pump_white_noise_scales_with_the_duty():
    level = 1e-22
    sources = {"f_hz": GRID, "pump": {"point": "pump", "on_psd": [level] * len(GRID)}}
    psd = noise.input_psd(Params(), 7, 0.85, sources, "pump", np.array([1e5, 1e6]))
    assert psd == pytest.approx(level * Params.window_s * F_REF, rel=1e-6)


def test_filter_resistors_mid_band():
    params = Params()
    params.c1, params.c2, params.c3 = 1e-6, 1e-18, 1e-18
    kelvin = 300.0
    psd = noise.filter_noise(params, kelvin, [1e6])
    assert psd[0] == pytest.approx(4 * noise.BOLTZMANN * kelvin * (params.r + params.r3), rel=1e-3)


def test_filter_resistors_at_low_frequency_divide_by_the_capacitors():
    params = Params()
    kelvin = 300.0
    psd = noise.filter_noise(params, kelvin, [1.0])
    total = params.c1 + params.c2 + params.c3
    expected = params.r * (params.c1 / total) ** 2 + params.r3 * ((params.c1 + params.c2) / total) ** 2
    assert psd[0] == pytest.approx(4 * noise.BOLTZMANN * kelvin * expected, rel=1e-3)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("sources", [
    {},
    {"f_hz": GRID, "vco": {"point": "vco"}},
    {"f_hz": GRID, "vco": {"point": "vco", "psd": [float("nan")] * len(GRID)}},
    {"f_hz": GRID, "vco": {"point": "vco", "psd": [1e-14] * 3}},
    {"f_hz": GRID, "vco": {"point": "tank", "psd": [1e-14] * len(GRID)}},
    {"f_hz": GRID[12:], "vco": {"point": "vco", "psd": [1e-14] * len(GRID[12:])}},
    {"f_hz": GRID, "sampler": {"point": "ref", "variance_v2": 5e-7}},
    {"f_hz": GRID, "refbuf": {"point": "ref", "jitter_s": -1e-15}},
])
def test_missing_or_garbled_sources_fail(sources):
    with pytest.raises(MeasureError):
        noise.jitter(Params(), 7, 0.85, sources, unity)


# ISF EXTRACTION

def synthetic_tank(isf, charge, kicks, step=2.5e-12):
    """A sine whose phase jumps by charge x isf(phase) at each kick, phase 0 at its rising zero crossing."""
    t = np.arange(0, kicks[-1] + 3e-9, step)
    phase = 2 * pi * F_VCO * t
    for kick in kicks:
        now = np.interp(kick, t, phase)
        phase = phase + np.where(t >= kick, charge * isf(now % (2 * pi)), 0.0)
    return t, np.sin(phase)


@pytest.mark.parametrize("scale", [1.0, -1.0, 2.0])
def test_isf_extraction_recovers_a_known_sensitivity(scale):
    def isf(x):
        return scale * (3e11 * np.cos(x + 0.4) + 2e10 + 5e10 * np.sin(2 * x))

    kicks = bench.kick_times()
    charge = bench.KICK_PEAK * bench.KICK_EDGE
    t, v = synthetic_tank(isf, charge, kicks)
    phases, samples = bench.isf_from_kicks(t, v, kicks, charge)
    assert samples == pytest.approx(isf(phases), abs=0.02 * 3e11 * abs(scale))
    coefficients = bench.isf_fourier(phases, samples)
    expected = scale * np.array([2e10, 3e11 * np.cos(0.4), -3e11 * np.sin(0.4), 0, 5e10, 0, 0])
    assert coefficients == pytest.approx(expected, abs=0.01 * 3e11 * abs(scale))


def test_a_late_crossing_reads_as_a_phase_lag():
    period = 1 / F_VCO
    rise = np.arange(40) * period
    fall = rise + period / 2
    kick = 10.3 * period
    delay = 1e-13
    rise = np.where(rise > kick, rise + delay, rise)
    fall = np.where(fall > kick, fall + delay, fall)
    step = bench.phase_step(rise, fall, kick, kick - 3e-9 * 0.26, kick + 1e-9, kick + 2e-9)
    assert step == pytest.approx(-2 * pi * F_VCO * delay, rel=1e-6)


def test_harmonic_weights():
    weights = bench.harmonic_weights(np.array([2.0, 3.0, 4.0, 0.0, 1.0]))
    assert weights == pytest.approx([4.0, 12.5, 0.5])


@pytest.mark.parametrize("phases", [np.linspace(0, 2 * pi, 6, endpoint=False), np.linspace(0, 3.0, 20)])
def test_isf_fit_refuses_too_few_or_one_sided_kicks(phases):
    with pytest.raises(MeasureError):
        bench.isf_fourier(phases, np.cos(phases))


def test_isf_fit_refuses_nan():
    phases = np.linspace(0, 2 * pi, 20, endpoint=False)
    values = np.cos(phases)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        bench.isf_fourier(phases, values)


# VCO NOISE FROM THE ISF

def flat_spectrum(level):
    frequency = np.logspace(3, 11, 81)
    return frequency, np.full(frequency.size, level), np.ones(frequency.size)


@pytest.mark.parametrize("isf, mean_square", [
    (np.array([2e11, 0, 0, 0, 0, 0, 0]), 4e22),
    (np.array([0, 3e11, 0, 0, 0, 0, 0]), 4.5e22),
])
def test_white_device_noise_through_the_isf(isf, mean_square):
    from kettle.netlist import Mos
    device = Mos("xvco.xmn1", "vcop", "vcon", "0", "0")
    roles = [(device, j) for j in range(bench.PHASES)]
    spectra = [flat_spectrum(1e-22)] * bench.PHASES
    coil = flat_spectrum(0.0 + 1e-300)
    devices, _, _, _, _ = bench.vco_noise(isf, F_VCO, 0.0, roles, spectra, coil)
    omega = 2 * pi * bench.GRID
    assert devices == pytest.approx(mean_square * 1e-22 / omega ** 2, rel=0.02)


def test_coil_noise_folds_through_the_differential_isf():
    amplitude = 3e11
    isf = np.array([0, amplitude, 0, 0, 0, 0, 0])
    _, coil_psd, _, _, _ = bench.vco_noise(isf, F_VCO, 0.0, [], [], flat_spectrum(1e-24))
    omega = 2 * pi * bench.GRID
    assert coil_psd == pytest.approx(2 * amplitude ** 2 * 1e-24 / omega ** 2, rel=1e-3)


def test_tail_noise_through_the_pushing():
    from kettle.netlist import Mos
    tail = Mos("xvco.xmt", "xvco.tail", "xvco.pbias", "vdd", "vdd")
    pushing = -3e10
    _, _, tail_psd, tail_gm, _ = bench.vco_noise(np.zeros(7), F_VCO, pushing, [(tail, None)],
                                                 [flat_spectrum(1e-22)], flat_spectrum(1e-300))
    assert tail_psd == pytest.approx(pushing ** 2 * 1e-22 / bench.GRID ** 2, rel=1e-6)
    assert tail_gm == pytest.approx(1.0)


def test_tail_noise_through_a_closed_amplitude_loop():
    from kettle.netlist import Mos
    tail = Mos("xvco.xmt", "xvco.tail", "xvco.pbias", "vdd", "vdd")
    transfer = -3e10 * 1j * bench.GRID / (1e6 + 1j * bench.GRID)     # the loop corrects below 1 MHz
    _, _, tail_psd, _, _ = bench.vco_noise(np.zeros(7), F_VCO, transfer, [(tail, None)],
                                           [flat_spectrum(1e-22)], flat_spectrum(1e-300))
    low, high = np.searchsorted(bench.GRID, [1e4, 1e8])
    assert tail_psd[high] == pytest.approx(9e20 * 1e-22 / 1e16, rel=0.01)
    assert tail_psd[low] == pytest.approx(9e20 * 1e-4 * 1e-22 / 1e8, rel=0.01)


# NETLIST READING

def test_instance_reads_model_and_parameters_across_continuations():
    text = """.subckt other A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt ks_vco VCOP VCON VSS
XM1 VCOP VCON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40
+ l=0.15 nf=8 $ comment
.ends ks_vco
"""
    model, params = bench.instance(text, "ks_vco", "xm1")
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert params == ["w=40", "l=0.15", "nf=8"]
    with pytest.raises(Exception):
        bench.instance(text, "ks_vco", "xm2")
    with pytest.raises(Exception):
        bench.instance(text, "ks_coil", "xm1")


# CLOSED-LOOP RESPONSE FROM A KICK

def test_kick_response_of_a_first_order_loop():
    tau, final, charge, kick = 3e-9, 0.05, 10e-15, 8e-9
    times = np.arange(7e-9, 38e-9, 1 / F_VCO)
    phase = np.where(times > kick, final * (1 - np.exp(-(times - kick) / tau)), 0.0)
    corner = 1 / (2 * pi * tau)
    response = bench.kick_response(times, phase, kick, charge, np.array([1e4, corner]))
    dc = final / (2 * pi) / charge
    assert abs(response[0]) == pytest.approx(dc, rel=0.02)
    assert abs(response[1]) == pytest.approx(dc / np.sqrt(2), rel=0.03)
    assert np.real(response[0]) > 0


def test_kick_response_carries_a_held_step_beyond_the_run():
    """A loop far slower than the run: the kick leaves a frequency step, carried on as 1 / (j omega)."""
    charge, kick, step = 10e-15, 8e-9, 1e6
    times = np.arange(7e-9, 38e-9, 1 / F_VCO)
    phase = np.where(times > kick, 2 * pi * step * (times - kick), 0.0)
    response = bench.kick_response(times, phase, kick, charge, np.array([1e4, 1e6]))
    assert abs(response[0]) == pytest.approx(step / charge / (2 * pi * 1e4), rel=0.02)
    assert abs(response[1]) == pytest.approx(step / charge / (2 * pi * 1e6), rel=0.02)


def test_kick_response_refuses_a_response_still_running():
    times = np.arange(7e-9, 38e-9, 1 / F_VCO)
    phase = np.where(times > 8e-9, 0.05 * (1 - np.exp(-(times - 8e-9) / 30e-9)), 0.0)
    with pytest.raises(MeasureError):
        bench.kick_response(times, phase, 8e-9, 10e-15)


def test_gate_network_stops_at_the_tank_and_tail():
    class Context:
        cells = """.subckt ks_vco VCOP VCON VTUNE B0 B1 B2 B3 IBVCO SSEN VDD VSS
XMT tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XMA pbias vref ota VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMB ota IBVCO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMP VCOP VCON tail tail sky130_fd_pr__pfet_01v8 w=1 l=1
.ends ks_vco
"""
    assert bench.gate_network(Context, "xvco.pbias", "xvco.tail") == ["ibvco", "xvco.ota", "xvco.pbias", "xvco.vref"]


# THE AMPLITUDE LOOP AT REST

VCO_CELL = """.subckt ks_vco VCOP VCON VTUNE B0 B1 B2 B3 IBVCO SSEN VDD VSS
XMFP VDD detp vpk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMFN VDD detn vpk VSS sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=0.15 $ continued
XMA1 ota_d1 vpk ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XMA2 pbias vrep ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
.ends ks_vco
"""


def test_rest_vco_lifts_only_the_detector_gates():
    class Context:
        cells = VCO_CELL
    text = bench.rest_vco(Context)
    lines = text.splitlines()
    assert lines[0] == ".subckt ks_vco_rest vcop vcon vtune b0 b1 b2 b3 ibvco ssen vdd vss offset ota_in ota_ref"
    assert lines[1].startswith("vota_ref ota_ref vrep 0")
    assert "exmfp detp_rest detp offset vss 1" in lines
    assert "exmfn detn_rest detn offset vss 1" in lines
    assert any(line.startswith("xmfp vdd detp_rest vpk vss") for line in lines)
    assert any(line.startswith("xmfn vdd detn_rest vpk vss") and "l=0.15" in line for line in lines)
    assert any(line.startswith("xma1 ota_d1 vpk ota_tail") for line in lines)
    assert any(line.startswith("xma2 pbias ota_in ota_tail") for line in lines)
    assert lines[-1] == ".ends ks_vco_rest"


def test_rest_vco_refuses_a_cell_without_its_followers():
    class Context:
        cells = VCO_CELL.replace("XMFN", "XMFX")
    with pytest.raises(Exception):
        bench.rest_vco(Context)


@pytest.mark.parametrize("tau", [3e-9, 8e-9])
def test_first_order_step_recovers_its_frequency_step_and_time_constant(tau):
    times = np.arange(0, 30e-9, 1 / F_VCO)
    x = np.maximum(times - 5e-9, 0)
    phase = 2 * pi * -4e6 * (x - tau * (1 - np.exp(-x / tau)))
    df, fitted, residual = bench.first_order_step(times, phase, 5e-9)
    assert df == pytest.approx(-4e6, rel=0.02)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert residual < 0.01


def test_first_order_step_of_a_slow_loop_keeps_its_ramp():
    """A loop far slower than the run: only df / tau, the ramp's slope, is seen, and it is kept."""
    times = np.arange(0, 30e-9, 1 / F_VCO)
    x = np.maximum(times - 5e-9, 0)
    tau = 50e-6
    phase = 2 * pi * 1e8 * (x - tau * (1 - np.exp(-x / tau)))
    df, fitted, _ = bench.first_order_step(times, phase, 5e-9)
    assert df / fitted == pytest.approx(1e8 / tau, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_for_a_known_follower(order):
    offsets = np.linspace(-0.3, 0.9, 241)[::order]
    detector = 0.8 * offsets + 0.55                    # body effect: 0.8 V/V
    assert bench.offset_for(offsets, detector, 0.95) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("target, detector", [
    (2.0, 0.8 * np.linspace(-0.3, 0.9, 11)),             # out of the sweep's reach
    (0.2, -0.8 * np.linspace(-0.3, 0.9, 11)),            # falls with the offset
    (0.2, np.full(11, np.nan)),                           # garbled
])
def test_offset_for_refuses_what_it_cannot_place(target, detector):
    with pytest.raises(MeasureError):
        bench.offset_for(np.linspace(-0.3, 0.9, 11), detector, target)


def test_leeson_from_amplitude_and_tail_current():
    # P = 2 A I / pi = 2 mW for A = 1 V, I = pi mA; 2 F k T / P x (f0 / (2 Q df))^2 at 300 K, F = 2
    expected = 10 * np.log10(4 * 1.380649e-23 * 300 / 2e-3 * (4e9 / (2 * 10 * 1e6)) ** 2)
    assert bench.leeson(4e9, 1.0, pi * 1e-3, 300, 1e6) == pytest.approx(expected, abs=1e-9)
    # twice the tail current is 3 dB better, ten times the offset 20 dB
    assert bench.leeson(4e9, 1.0, 2 * pi * 1e-3, 300, 1e6) == pytest.approx(expected - 10 * np.log10(2), abs=1e-9)
    assert bench.leeson(4e9, 1.0, pi * 1e-3, 300, 1e7) == pytest.approx(expected - 20, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_leeson_refuses_a_missing_input(value):
    with pytest.raises(MeasureError):
        bench.leeson(4e9, value, 3e-3, 300, 1e6)


def test_ktc_floor():
    variance = 2 * 1.380649e-23 * 300 / 100e-15
    assert bench.ktc_floor(variance, 1.0, 1e8) == pytest.approx(10 * np.log10(variance / 1e8), abs=1e-9)
    assert bench.ktc_floor(variance, 2.0, 1e8) == pytest.approx(10 * np.log10(variance / 4 / 1e8), abs=1e-9)
    with pytest.raises(MeasureError):
        bench.ktc_floor(variance, 0.0, 1e8)


# THE PRINTED SUMMARY

def summary_sources(level=1e-14):
    return {"f_hz": GRID, "vco": {"point": "vco", "psd": [level] * len(GRID)},
            "sampler": {"point": "ref", "variance_v2": 5e-7, "gm_a_per_v": 2.5e-4},
            "details": {"leeson_1mhz_dbc": -123.0, "sampler_ktc_floor_dbc": -136.5}}


def test_summary_reads_the_free_running_vco_and_the_sampler_floor():
    rms, figures = noise.summary(Params(), 7, 0.85, summary_sources(), transfers=unity)
    figures = dict(figures)
    assert figures["jitter_ps"] == pytest.approx(rms * 1e12)
    assert figures["jitter_ps"] == pytest.approx(np.hypot(figures["jitter_vco_fs"], figures["jitter_sampler_fs"]) / 1e3)
    assert figures["vco_pn_1mhz_dbc"] == pytest.approx(10 * np.log10(1e-14 / 2), abs=1e-6)
    assert figures["vco_leeson_1mhz_dbc"] == -123.0
    sigma = np.sqrt(5e-7) * 2.5e-4 * Params.window_s * F_REF / 3.5e-6
    assert figures["sampler_floor_dbc"] == pytest.approx(10 * np.log10(sigma ** 2 / F_REF), abs=1e-6)
    assert figures["sampler_ktc_dbc"] == -136.5


def test_summary_sums_every_source_at_the_vco():
    sources = summary_sources()
    sources["tail"] = {"point": "vco", "psd": [3e-14] * len(GRID)}
    _, figures = noise.summary(Params(), 7, 0.85, sources, transfers=unity)
    assert dict(figures)["vco_pn_1mhz_dbc"] == pytest.approx(10 * np.log10(4e-14 / 2), abs=1e-6)


@pytest.mark.parametrize("change", ["no leeson", "garbled leeson", "no vco"])
def test_summary_refuses_what_it_cannot_print(change):
    sources = summary_sources()
    if change == "no leeson":
        del sources["details"]["leeson_1mhz_dbc"]
    elif change == "garbled leeson":
        sources["details"]["leeson_1mhz_dbc"] = "n/a"
    else:
        sources["vco"]["point"] = "vtune"
    with pytest.raises(MeasureError):
        noise.summary(Params(), 7, 0.85, sources, transfers=unity)

