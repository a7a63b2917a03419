import json
from math import pi

import numpy as np
import pytest

from conftest import ROOT
from model import loop
from model.params import LoopParams
from model.plant import Plant

PS = 1e-12
KSS = 3.5e-6
KVCO = 100e6
F_CENTRE = 3.92e9


def linear_bands(kvco=KVCO, step=42e6, count=16):
    """Straight tuning lines, band 7 through F_CENTRE at 0.85 V, higher bands lower."""
    return {band: [(0.35, F_CENTRE + (7 - band) * step - 0.5 * kvco), (1.35, F_CENTRE + (7 - band) * step + 0.5 * kvco)]
            for band in range(count)}


def type_two(r=2e3, c1=75e-12, kss=KSS, f_ref=F_CENTRE / 32, **changes):
    """R + C1 with C2, R3 and C3 too small to matter below 100 MHz."""
    values = dict(f_ref=f_ref, n=32, bands=linear_bands(), kss_a_per_rad={0.35: kss, 1.35: kss},
                  static_offset_s=0.0, t_ap_s=0.77e-9, window_s=0.4e-9, t_pump_s=0.2e-9, icp_up_a=0.5e-3,
                  icp_dn_a=0.5e-3, dz_narrow_s=0.1e-9, dz_wide_s=0.5e-9, r=r, c1=c1, c2=0.1e-12, r3=1.0,
                  c3=1e-15)
    values.update(changes)
    return LoopParams(**values)


def natural(params):
    """omega_n and zeta of K (1 + s R C1) / (s^2 C1), K = K_ss 2 pi Kvco."""
    gain = params.kss(0.85) * 2 * pi * KVCO
    omega = np.sqrt(gain / params.c1)
    return omega, params.r * params.c1 * omega / 2


# PARAMETERS

def test_tuning_curve_hits_its_points_and_slope(tmp_path):
    params = type_two()
    assert params.f_vco(7, 0.85) == pytest.approx(F_CENTRE, abs=1.0)
    assert params.f_vco(6, 0.35) == pytest.approx(F_CENTRE + 42e6 - 50e6, abs=1.0)
    assert params.kvco(7, 0.6) == pytest.approx(KVCO, rel=1e-6)
    assert params.f_vco(7, 1.45) == pytest.approx(F_CENTRE + 0.6 * KVCO, abs=1.0)   # end slope carries on
    assert params.vtune_of(7, F_CENTRE + 20e6) == pytest.approx(1.05, abs=1e-6)

    path = tmp_path / "tt.json"
    params.to_json(path)
    again = LoopParams.from_json(path)
    assert again.f_vco(3, 1.1) == pytest.approx(params.f_vco(3, 1.1))
    assert again.kss(1.0) == pytest.approx(KSS)


def test_kss_interpolates_between_vtune_ends():
    params = type_two(kss_a_per_rad={0.35: 2e-6, 1.35: 4e-6})
    assert params.kss(0.85) == pytest.approx(3e-6)
    assert params.kss(0.1) == pytest.approx(2e-6)


def test_missing_or_bad_parameters_fail(tmp_path):
    path = tmp_path / "bad.json"
    type_two().to_json(path)
    data = json.loads(path.read_text())
    del data["c1"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        LoopParams.from_json(path)
    path.write_text('{"f_ref": 1.2e8, "n": 32, "bands": ')
    with pytest.raises(json.JSONDecodeError):
        LoopParams.from_json(path)
    with pytest.raises(ValueError):
        type_two(c1=-75e-12)
    with pytest.raises(KeyError):
        type_two().f_vco(16, 0.85)


def test_hand_set_reads():
    params = LoopParams.from_json(ROOT / "model" / "corners" / "tt.json")
    assert len(params.bands) == 16
    assert params.corner == "tt"


# LINEAR LOOP AGAINST A TYPE-II LOOP'S CLOSED FORMS

def fast_reference():
    """A reference so fast, with the sample and the pump so close to its edge, that no sampling lag is left."""
    return type_two(f_ref=100e9, t_ap_s=2e-12, window_s=1e-12, t_pump_s=1e-12)


def test_bandwidth_and_margin_of_type_two():
    params = fast_reference()
    omega, zeta = natural(params)
    x = 1 + 2 * zeta ** 2
    expected_bw = omega * np.sqrt(x + np.sqrt(x ** 2 + 1)) / (2 * pi)
    a = omega ** 2
    tau = params.r * params.c1
    crossover = np.sqrt((a ** 2 * tau ** 2 + np.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    expected_pm = np.degrees(np.arctan(crossover * tau))
    assert loop.bandwidth_mhz(params, 7, 0.85) == pytest.approx(expected_bw / 1e6, rel=0.01)
    assert loop.phase_margin_deg(params, 7, 0.85) == pytest.approx(expected_pm, abs=0.5)
    assert loop.crossover_mhz(params, 7, 0.85) == pytest.approx(crossover / 2 / pi / 1e6, rel=0.01)


def test_s_domain_check_costs_half_a_period():
    # the s-domain form's own lag T_ref / 2; the sampled loop's is in test_model_sampled
    params = type_two()
    fast = fast_reference()
    check = loop.s_domain_check(params, 7, 0.85)
    lag = 32 / F_CENTRE / 2
    drop = loop.s_domain_check(fast, 7, 0.85)["pm_deg"] - check["pm_deg"]
    assert drop == pytest.approx(360 * check["crossover_mhz"] * 1e6 * lag, rel=0.05)


def test_rev_b_filter_at_measured_gains():
    # the first loop's figures, computed in the s-domain: K_ss 3.5 uA/rad, Kvco 128 MHz/V, rev B filter with
    # the varactors' 0.3 pF
    params = type_two(bands={7: [(0.35, F_CENTRE - 64e6), (1.35, F_CENTRE + 64e6)]}, r=5.9e3, c1=75e-12,
                      c2=2.5e-12, r3=6.6e3, c3=0.8e-12, t_pump_s=0.3e-9)
    check = loop.s_domain_check(params, 7, 0.85)
    assert check["crossover_mhz"] == pytest.approx(2.44, abs=0.05)
    assert check["bw_mhz"] == pytest.approx(4.35, abs=0.1)
    assert check["pm_deg"] == pytest.approx(57.0, abs=1.0)
    # sampled: the same crossover, less peaking without the half period of lag
    assert loop.crossover_mhz(params, 7, 0.85) == pytest.approx(check["crossover_mhz"], rel=0.01)
    assert loop.bandwidth_mhz(params, 7, 0.85) == pytest.approx(4.03, abs=0.03)
    assert loop.phase_margin_deg(params, 7, 0.85) == pytest.approx(60.9, abs=0.2)


def test_noise_bandwidth_and_low_frequency_gains():
    params = fast_reference()
    omega, zeta = natural(params)
    freqs = np.logspace(0, 9, 40000)
    transfers = loop.noise_transfers(params, 7, 0.85, freqs)
    integral = np.trapezoid(abs(transfers["ref"]) ** 2, freqs)
    assert integral == pytest.approx(omega / 2 * (zeta + 1 / (4 * zeta)), rel=0.02)
    low = loop.noise_transfers(params, 7, 0.85, [1e2])
    assert abs(low["pump"][0]) == pytest.approx(1 / KSS, rel=0.01)
    assert abs(low["vco"][0]) < 1e-3
    assert abs(loop.noise_transfers(params, 7, 0.85, [5e8])["vco"][0]) == pytest.approx(1.0, abs=0.01)


# SAMPLED LOOP

def step_response(params, times, error):
    omega, zeta = natural(params)
    root = np.sqrt(complex(1 - zeta ** 2))
    wave = np.exp(-zeta * omega * times) * (np.cos(omega * root * times) - zeta / root * np.sin(omega * root * times))
    return error * wave.real


def test_settling_follows_the_type_two_step():
    params = type_two()
    errors = loop.settle(params, 7, 0.85, 2 * PS, 400, static=False)
    times = np.arange(400) * 32 / F_CENTRE
    expected = step_response(params, times, 2 * PS)
    assert np.max(abs(errors - expected)) < 0.05 * 2 * PS
    assert np.min(errors) < -0.3 * PS             # the undershoot of zeta 0.4 is there


def test_settling_catches_gain_and_sign():
    params = type_two(kss_a_per_rad={0.35: 2 * KSS, 1.35: 2 * KSS})
    errors = loop.settle(params, 7, 0.85, 2 * PS, 400, static=False)
    times = np.arange(400) * 32 / F_CENTRE
    assert np.max(abs(errors - step_response(type_two(), times, 2 * PS))) > 0.2 * 2 * PS
    wrong = type_two(kss_a_per_rad={0.35: -KSS, 1.35: -KSS})
    errors = loop.settle(wrong, 7, 0.85, 2 * PS, 400, static=False, fll=False)
    assert np.max(abs(errors[-50:])) > 20 * PS


def test_static_offset_is_where_it_settles():
    params = type_two(static_offset_s=-3 * PS)
    errors = loop.settle(params, 7, 0.85, 20 * PS, 1500)
    assert errors[-1] == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert abs(loop.settle(params, 7, 0.85, 20 * PS, 1500, static=False)[-1]) < 0.05 * PS


def test_settle_cycles_counts_to_the_limit():
    params = type_two()
    cycles = loop.settle_cycles(params, 7, 0.85, 50 * PS, 2 * PS)
    errors = abs(loop.settle(params, 7, 0.85, 50 * PS, cycles + 200, static=False))
    assert np.all(errors[cycles - 10:] < 2 * PS)
    assert np.max(errors[cycles - 11:cycles - 9]) >= 2 * PS


# BAND SEARCH AND THE PLANT

def test_search_picks_the_nearest_band():
    params = type_two()
    # band 7 runs at 3.925 GHz at the 0.9 V preset; band 6 at 3.967 GHz
    assert loop.lock_state(params, 3.925e9 / 32)[0] == 7
    assert loop.lock_state(params, 3.95e9 / 32)[0] == 6
    band, vtune = loop.lock_state(params, 3.895e9 / 32)
    assert band == 8 and params.f_vco(8, vtune) == pytest.approx(3.895e9, abs=1e3)


def test_bands_in_use_cover_the_range():
    params = type_two()
    rows = loop.bands_in_use(params)
    assert [row[0] for row in rows] == [5, 6, 7, 8, 9]
    for band, low, high in rows:
        assert low < high
        assert params.f_vco(band, low) >= 3.84e9 - 1 and params.f_vco(band, high) <= 4.0e9 + 1


def test_plant_locks_from_cold():
    params = type_two(r=5.9e3, c2=2.5e-12, r3=6.6e3, c3=0.8e-12, t_pump_s=0.3e-9, static_offset_s=-2 * PS)
    f_ref = 3.93e9 / 32
    plant = Plant(params, f_ref, divider_offset_s=0.2e-9)
    for _ in range(125):
        cycle = plant.cycle(7, preset=1, fllen=0, ssen=0, dzsel=0, div_rst=1)
    assert cycle.vtune == pytest.approx(0.9, abs=0.01)
    assert cycle.tap16_edges == [] and cycle.divck_edge is None

    plant.cycle(7, 0, 0, 0, 0, 0)
    taps = sum(len(plant.cycle(7, 0, 0, 0, 0, 0).tap16_edges) for _ in range(64))
    assert taps == pytest.approx(params.f_vco(7, 0.9) / 16 * 64 / f_ref, abs=1)

    for _ in range(600):
        cycle = plant.cycle(7, 0, 1, 0, 0, 0)
    assert cycle.f_vco == pytest.approx(32 * f_ref, rel=1e-4)
    for _ in range(400):
        cycle = plant.cycle(7, 0, 1, 1, 1, 0)
    for _ in range(40):
        cycle = plant.cycle(7, 0, 0, 1, 1, 0)
        assert cycle.up_width_s == 0 and cycle.dn_width_s == 0
    assert cycle.phase_error_s == pytest.approx(-2 * PS, abs=0.5 * PS)
    assert cycle.divck_edge is not None


def test_plant_pfd_pushes_the_right_way():
    params = type_two()
    for f_vco, wanted, other in ((3.95e9, "up_width_s", "dn_width_s"), (3.89e9, "dn_width_s", "up_width_s")):
        plant = Plant(params, f_vco / 32, vtune0=0.85)     # the VCO stays at 3.92 GHz
        assert plant.cycle(7, 0, 0, 0, 0, 1).up_width_s == 0
        cycles = [plant.cycle(7, 0, 0, 0, 0, 0) for _ in range(12)]
        widths = [getattr(cycle, wanted) for cycle in cycles]
        assert all(getattr(cycle, other) == 0 for cycle in cycles)
        assert widths[-1] > widths[-2] > 0.1e-9
        plant = Plant(params, f_vco / 32, vtune0=0.85)
        plant.cycle(7, 0, 0, 0, 0, 1)
        cycles = [plant.cycle(7, 0, 1, 0, 0, 0) for _ in range(12)]
        assert (cycles[-1].vtune - 0.85) * (f_vco - 3.92e9) > 0


def test_kss_follows_the_tank_amplitude_between_bands():
    amplitudes = {7: [(0.35, 1.2), (1.35, 1.2)], 3: [(0.35, 0.9), (1.35, 1.0)]}
    params = type_two(kss_band=7, amplitude_v=amplitudes)
    assert params.kss(0.35, 7) == pytest.approx(KSS)
    assert params.kss(0.35, 3) == pytest.approx(KSS * 0.75)
    assert params.kss(1.35, 3) == pytest.approx(KSS * 1.0 / 1.2)
    with pytest.raises(KeyError):
        params.kss(0.35, 5)


def test_pfd_output_from_its_measured_widths():
    table = [(-300e-12, 0.0, 320e-12), (-150e-12, 0.0, 170e-12), (-100e-12, 0.0, 0.0), (-50e-12, 0.0, 0.0),
             (50e-12, 0.0, 0.0), (100e-12, 0.0, 0.0), (120e-12, 130e-12, 0.0), (300e-12, 330e-12, 0.0)]
    params = type_two(pfd_widths={"narrow": table})
    assert params.pfd_output("narrow", 105e-12) == 0.0          # below the edge at 110 ps
    assert params.pfd_output("narrow", 115e-12) == pytest.approx(125e-12)
    assert params.pfd_output("narrow", 200e-12) == pytest.approx((130 + 200 * 80 / 180) * 1e-12)
    assert params.pfd_output("narrow", 1e-9) == pytest.approx(1.03e-9)
    assert params.pfd_output("narrow", -120e-12) == 0.0         # DN side passes from 125 ps
    assert params.pfd_output("narrow", -200e-12) == pytest.approx(220e-12)
    assert params.pfd_output("wide", 0.45e-9) == 0.0            # no wide table: the zone and the error
    assert params.pfd_output("wide", 0.6e-9) == pytest.approx(0.6e-9)


def test_tuning_slope_at_the_ends_of_a_saturating_curve():
    tau = 0.36
    vtunes = np.array([0.35, 0.85, 1.35])
    freqs = 3.9e9 + 130e6 * (1 - np.exp(-(vtunes - 0.35) / tau))
    params = type_two(bands={7: list(zip(vtunes, freqs))})
    for vtune in (0.35, 1.35):
        assert params.kvco(7, vtune) == pytest.approx(130e6 / tau * np.exp(-(vtune - 0.35) / tau), rel=0.15)
    assert params.kvco(7, 0.85) > params.kvco(7, 1.35) > 0
    assert params.f_vco(7, 1.45) == pytest.approx(freqs[-1] + 0.1 * params.kvco(7, 1.35))
    flat = type_two(bands={7: [(0.35, 3.9e9), (0.85, 4.0e9), (1.35, 4.0e9)]})
    with pytest.raises(ValueError):
        flat.vtune_of(7, 4.01e9)


# K_SS FROM A WALK

def test_walk_slope_at_the_zero_of_a_saturating_sine():
    from benches.model import slope_at
    period = 1 / 3.92e9
    errors = np.array([-29.5, -24.2, -18.9, -12.9, -6.0, 1.5, 9.7, 18.3, 27.1, 36.3]) * 1e-12
    zero = 10e-12
    charges = 14e-15 * np.sin(2 * np.pi * (errors - zero) / period)
    expected = 14e-15 * 2 * np.pi / period
    assert slope_at(errors, charges, zero) == pytest.approx(expected, rel=0.02)
    assert slope_at(errors, -2 * charges, zero) == pytest.approx(-2 * expected, rel=0.02)


def test_walk_slope_needs_three_points_near_the_zero():
    from benches.model import slope_at
    from kettle.measure import MeasureError
    errors = np.array([-60.0, -30.0, 0.0, 30.0, 60.0]) * 1e-12
    with pytest.raises(MeasureError):
        slope_at(errors, errors * 1e-3, 0.0)


def test_walk_zero_estimate_beyond_its_end():
    from benches.model import zero_estimate
    from kettle.measure import MeasureError
    errors = np.array([-29.4, -24.8, -22.7, -21.6, -20.5, -19.1, -17.2, -14.9, -12.2, -9.1, -5.7, -2.1]) * 1e-12
    charges = 0.37e-3 * (errors - 1.5e-12)
    assert zero_estimate(errors, charges) == pytest.approx(1.5e-12, abs=0.01e-12)
    assert zero_estimate(errors[::-1] + 40e-12, charges[::-1] + 40e-12 * 0.37e-3) == pytest.approx(1.5e-12, abs=0.01e-12)
    with pytest.raises(MeasureError):
        zero_estimate(errors, -charges)


def test_pump_plateau_on_each_side_of_a_walk():
    from benches.model import plateau
    errors = np.arange(-40.0, 45.0, 7.0) * 1e-12
    charges = 14e-15 * np.tanh((errors - 5e-12) / 15e-12)
    up, dn = plateau(charges)
    assert up == pytest.approx(14e-15, rel=0.02) and dn == pytest.approx(14e-15, rel=0.02)
    short = charges[errors < 20e-12]                  # leaves while the charge still rises
    assert plateau(short) == (None, pytest.approx(14e-15, rel=0.02))
    assert plateau(-charges[::-1])[0] == pytest.approx(14e-15, rel=0.02)   # sides kept apart by sign
    assert plateau(np.array([1e-15])) == (None, None)


def test_pump_plateau_slows_a_large_error():
    free = type_two()
    errors = loop.settle(free, 7, 0.85, 50 * PS, 60, static=False, fll=False)
    window = free.window_s
    limited = type_two(sscp_up_limit_a=2e-15 / window, sscp_dn_limit_a=2e-15 / window)
    slow = loop.settle(limited, 7, 0.85, 50 * PS, 60, static=False, fll=False)
    assert errors[5] < slow[5] < 50 * PS              # same direction, less charge a cycle
    small = loop.settle(limited, 7, 0.85, 0.05 * PS, 60, static=False, fll=False)
    assert np.allclose(small, loop.settle(free, 7, 0.85, 0.05 * PS, 60, static=False, fll=False))
    up_only = type_two(sscp_up_limit_a=2e-15 / window)
    assert np.allclose(loop.settle(up_only, 7, 0.85, -50 * PS, 5, static=False, fll=False)[:3],
                       loop.settle(free, 7, 0.85, -50 * PS, 5, static=False, fll=False)[:3])


# LOCK ENDS ON THE STEADY VCO

def test_lock_ends_pick_the_lowest_and_highest_vtune():
    from benches.model import lock_ends
    params = type_two()
    ends = [(band, vtune) for band, low, high in loop.bands_in_use(params) for vtune in (low, high)]
    found = lock_ends(params)
    assert found["low"] == min(ends, key=lambda item: item[1])
    assert found["high"] == max(ends, key=lambda item: item[1])
    assert found["low"][1] < found["high"][1]


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(name + " =")]


def test_settled_sweep_reads_the_law_at_the_lock_ends(capsys):
    from benches.model import lock_ends, settled_sweep
    params = type_two(r=5.9e3, c2=2.5e-12, r3=6.6e3, c3=0.8e-12)
    settled_sweep(params)
    text = capsys.readouterr().out
    found = printed(text, "bw_settled_mhz")
    assert len(found) == 4 and len(printed(text, "pm_settled_deg")) == 4
    ends = lock_ends(params)
    assert found[0] == pytest.approx(loop.bandwidth_mhz(params, *ends["low"], 120e6), rel=1e-5)
    assert found[3] == pytest.approx(loop.bandwidth_mhz(params, *ends["high"], 125e6), rel=1e-5)
    assert printed(text, "kvco_settled_low_mhz_per_v")[0] == pytest.approx(params.kvco(*ends["low"]) / 1e6)
    assert printed(text, "vtune_settled_high_v")[0] == pytest.approx(ends["high"][1], abs=1e-5)


def test_pfd_keeps_a_divider_edge_that_the_pump_brought_before_refck():
    """At hand-over the sampler pulls the VCO's phase ahead while DIVCK sits a few tens of ps after REFCK:
    the edge crosses REFCK. An edge that the period's start frequency put just past its end, but that the
    pump's charge brought before the next REFCK, must still reach the PFD, and an edge only once, so that
    no period shows a pulse of nearly a whole reference period (the cold start at ff, 122.5 MHz, divider
    offset 64 ps, in the whole run of c6ee3c8: 21.1 us where the other starts took 8.3-9.7)."""
    for params, band, f_ref in ((type_two(r=5.9e3, c2=2.5e-12, r3=6.6e3, c3=0.8e-12, t_pump_s=0.3e-9,
                                          static_offset_s=-2 * PS), 7, 3.92e9 / 32),
                                (LoopParams.from_json(ROOT / "model" / "corners" / "ff.json"), 11, 122.5e6)):
        vtune = params.vtune_of(band, params.n * f_ref)
        f_vco = params.f_vco(band, vtune)
        for error_ps, ahead_ps in ((89, 32), (89, 20), (60, 45), (-89, -32), (-60, -45)):
            model = loop.Loop(params, f_ref, vtune, psi0=-2 * pi * f_vco * error_ps * PS)
            model.div_origin = -f_vco * ahead_ps * PS            # DIVCK ahead_ps before the sampled phase
            model.div_seen = model.cycles_at_start() - params.n / 2   # the edge before REFCK counts too
            cycles = [model.step(band, ssen=True, fllen=True, zone="wide") for _ in range(400)]
            widest = max(max(cycle["up_width_s"], cycle["dn_width_s"]) for cycle in cycles)
            assert widest < 1e-9, (error_ps, ahead_ps, widest)
            assert cycles[-1]["phase_error_s"] == pytest.approx(params.static_offset_s, abs=0.5 * PS)
