"""The handover bench's decks: the reference as the stimulus draws it, written out; the closed run's reference
at 1/N of the tank placed for the preset error at the first sample in lock and in step with DIVCK, with no
breakpoint after the switch; and the controls changed just after the reference edge before it."""

import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from benches import handover
from kettle import measure, raw, stimulus

from conftest import SPICEINIT


def steady(f=3.92e9, hand_at=450e-9):
    """An open run's tank at F: rising crossings, falls half a cycle later, and DIVCK from 100 ns, 3.1 ns after
    a tank crossing, once every 32."""
    rise = np.arange(1, int(700e-9 * f)) / f
    return {"f": f, "rise": rise, "fall": rise + 0.5 / f, "div": rise[rise > 100e-9][::32] + 3.1e-9,
            "hand_at": hand_at}


def pwl(line):
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    return values[0::2], values[1::2]


def source_run(source, stop, folder):
    """The reference source alone in ngspice, at the bench's step: its time and voltage."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = folder / "reference.sp"
    deck.write_text(f"* the handover bench's reference\n{source}\nrload refin 0 1meg\n"
                    f".tran {handover.STEP:.3e} {stop:.6e} 0 {handover.STEP:.3e}\n"
                    ".control\nset filetype=binary\nsave v(refsrc)\nrun\nwrite reference.raw\n.endc\n.end\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    waves = raw.read(folder / "reference.raw")
    return waves["time"], waves["v(refsrc)"]


def test_the_open_reference_is_the_stimulus_one_written_out():
    lines = handover.reference(300e-9).splitlines()
    times, volts = pwl(lines[0])
    stimulus_times, stimulus_volts = pwl(stimulus.reference(0.0, start=handover.REF_START).splitlines()[0])
    # the stimulus's first period, then its edges repeated at the nominal period to the stop, with no repeat
    assert lines[0].startswith("vrefnom refnom 0 pwl(") and "r=" not in lines[0]
    assert times[:7] == pytest.approx(stimulus_times, abs=1e-14) and volts[:7] == stimulus_volts
    rises = [time + 50e-12 for time, volt in zip(times[1:], volts[1:]) if volt == -0.5][1::2]
    assert np.diff(rises) == pytest.approx(handover.REF_PERIOD, abs=1e-15) and times[-1] > 300e-9
    assert lines[1] == "brefsrc refsrc 0 v = v(refnom)"
    assert lines[2].startswith("rrefsrc refsrc refin 50")


def test_the_closed_reference_switches_in_a_low_half_of_both(tmp_path):
    run, t_ap = steady(), 86.7e-12
    period, (switch, new), first, hand = handover.closed_timing(run, t_ap)
    assert new == pytest.approx(first - handover.NEW_PERIODS * period) and switch < new - 50e-12
    stop = first + 20 * period
    lines = handover.reference(stop, switch, new, period).splitlines()
    times, volts = pwl(lines[0])
    # the nominal edges end before the switch, low, so that no nominal breakpoint comes after it
    assert max(times) < switch and volts[-1] == -0.5
    assert float(lines[1].split("time < ")[1].split(" ?")[0]) == pytest.approx(switch, abs=1e-15)
    # the nominal source is in its low half at the switch: after a fall, before the next rise
    phase = (switch - handover.REF_START) % handover.REF_PERIOD
    assert handover.REF_PERIOD / 2 + 50e-12 < phase < handover.REF_PERIOD - 50e-12
    # in ngspice: nominal rises up to the switch, then rises at NEW + k PERIOD and falls half a period
    # later, with the same 100 ps edges and levels and no jump at the switch
    time, volt = source_run("\n".join(lines), stop, tmp_path)
    rises, falls = measure.crossings(time, volt, 0.0, "rise"), measure.crossings(time, volt, 0.0, "fall")
    before = rises[rises < switch]
    assert before == pytest.approx(handover.REF_START + handover.REF_PERIOD * np.arange(1, len(before) + 1),
                                   abs=1e-13)
    after = rises[rises > switch]
    assert len(after) >= 20
    assert after == pytest.approx(new + period * np.arange(len(after)), abs=1e-13)
    assert falls[falls > new] == pytest.approx(new + period * (np.arange(len(falls[falls > new])) + 0.5), abs=1e-13)
    assert volt.max() == pytest.approx(0.5, abs=1e-9) and volt.min() == pytest.approx(-0.5, abs=1e-9)
    assert max(abs(np.diff(volt)) / np.diff(time)) <= 1.0 / 100e-12 * (1 + 1e-6)


def test_first_sample_has_the_preset_error_in_step_with_divck():
    run, t_ap = steady(), 86.7e-12
    period, _, first, hand = handover.closed_timing(run, t_ap)
    assert period == pytest.approx(32 / 3.92e9)
    crossing = first + t_ap + handover.PRESET_ERROR
    assert np.min(abs(run["rise"] - crossing)) < 1e-15
    divider = run["div"][np.argmin(abs(run["div"] - run["hand_at"]))]
    assert abs(first - divider) <= 0.5 / run["f"] + 1e-15


def test_controls_change_just_after_the_edge_before():
    period, _, first, hand = handover.closed_timing(steady(), 86.7e-12)
    assert hand == pytest.approx(first - period + 1e-9)


def test_the_deck_changes_every_control_at_the_hand_over():
    context = SimpleNamespace(vdd=1.8, corner="tt", include=lambda name: f'.include "cells/{name}.spice"')
    body = handover.deck(context, 6, 0.648, handover.reference(1e-6), 400e-9, 1e-6)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines["vpreset"].endswith("pwl(0 1.8 4.000000e-07 1.8 4.001000e-07 0)")
    for name in ("vssen", "vfllen", "vdzsel"):
        assert lines[name].endswith("pwl(0 0 4.000000e-07 0 4.001000e-07 1.8)")
    assert "ks_pll" in lines["xpll"] and " preset ssen fllen dzsel divrst " in lines["xpll"]
    open_body = handover.deck(context, 6, 0.648, handover.reference(1e-6), None, 1e-6)
    open_lines = {line.split()[0]: line for line in open_body.splitlines() if line.strip()}
    assert open_lines["vssen"] == "vssen ssen 0 0" and open_lines["vpreset"] == "vpreset preset 0 1.8"
