import numpy as np
import pytest

import shutil

from conftest import CASES, run_ngspice
from kettle import measure, netlist, raw
from kettle.measure import MeasureError
from kettle.netlist import Mos, NetlistError

CELLS = '.include two_level_cells.spice\n'

# EXPECTED FLAT DEVICES OF XTOP IN TWO_LEVEL.SP

EXPECTED = [
    ('xtop.xa.xm1', 'xtop.mid', 'a', '0', '0'),
    ('xtop.xa.xm2', 'xtop.mid', 'a', 'vdd', 'vdd'),
    ('xtop.xa.xm4', 'xtop.mid', 'boot', 'xtop.xa.tail', 'xtop.xa.tail'),
    ('xtop.xb.xm1', 'y', 'xtop.mid', '0', '0'),
    ('xtop.xb.xm2', 'y', 'xtop.mid', 'vdd', 'vdd'),
    ('xtop.xb.xm4', 'y', 'boot', 'xtop.xb.tail', 'xtop.xb.tail'),
    ('xtop.xm3', 'y', 'xtop.mid', '0', '0'),
]
NAND = [
    ('xtop.x1.x0', 'xtop.nout', 'xtop.mid', 'vdd', 'vdd'),
    ('xtop.x1.x1', 'vdd', 'a', 'xtop.nout', 'vdd'),
    ('xtop.x1.x2', '0', 'a', 'xtop.x1.a_113_47#', '0'),
    ('xtop.x1.x3', 'xtop.x1.a_113_47#', 'xtop.mid', 'xtop.nout', '0'),
]
NAND_CELL = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


@pytest.fixture(scope='module')
def kit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp('two_level')
    shutil.copy(CASES / 'two_level_cells.spice', folder)
    return run_ngspice('two_level.sp', folder)


# FLATTENING

def test_flatten_two_levels(cases):
    top = 'XTOP a y boot vdd 0 ks_outer wn=2'
    devices = netlist.flatten(CELLS + NAND_CELL, top, cases)
    assert [tuple(device) for device in devices] == EXPECTED + NAND
    assert all(isinstance(device, Mos) for device in devices)


def test_flatten_deck_file(cases):
    devices = netlist.flatten_deck(cases / 'two_level.sp')
    assert [tuple(device) for device in devices] == EXPECTED + NAND


def test_flatten_global_and_top_level_device():
    text = """.global vboost
.subckt cell p
XM1 p vboost inner 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
XM9 out in GND 0 sky130_fd_pr__pfet_01v8 w = 'wp * 2' l={ lp }
Xc1 out cell
"""
    devices = netlist.flatten(text)
    assert [tuple(device) for device in devices] == [
        ('xm9', 'out', 'in', '0', '0'),
        ('xc1.xm1', 'out', 'vboost', 'xc1.inner', '0'),
    ]


@pytest.mark.parametrize('text, message', [
    ('Xa n1 n2 ks_missing\n', 'not defined'),
    ('.subckt c a b\nR1 a b 1k\n.ends\nXa n1 c\n', 'ports'),
    ('.subckt c a\nXM1 a a a sky130_fd_pr__nfet_01v8\n.ends\nXa n1 c\n', 'needs d g s b'),
    ('.subckt c a\n.subckt d b\n.ends\n.ends\n', 'nested'),
    ('.subckt c a\nR1 a 0 1k\n', 'no .ends'),
    ('+ continued\n', 'continuation'),
    ('.include no_such_file.spice\n', 'cannot include'),
    ('.subckt c a\nXb a c\n.ends\nXa n1 c\n', 'deeper'),
])
def test_flatten_rejects_bad_netlists(text, message, tmp_path):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(text, None, tmp_path)


def test_flatten_rejects_missing_deck(tmp_path):
    with pytest.raises(NetlistError, match='cannot read'):
        netlist.flatten_deck(tmp_path / 'absent.sp')


def test_flatten_of_an_undefined_kit_cell():
    with pytest.raises(NetlistError, match='sky130_fd_sc_hd__nand2_1 is not defined'):
        netlist.flatten('.include two_level_cells.spice\n', 'xtop a y boot vdd 0 ks_outer', CASES)


# NGSPICE NAMES

def test_flat_names_match_ngspice(kit_run, cases):
    devices = netlist.flatten_deck(cases / 'two_level.sp')
    waves = raw.read(kit_run / 'two_level.raw')
    for device in devices:
        for node in device[1:]:
            assert node == '0' or f'v({node})' in waves
        assert any(key.startswith(f'v(m.{device.name}.msky130_fd_pr__') for key in waves)
    volts, name, pair, time = measure.stress(devices, waves)
    assert 1.7 < volts < 1.98
    assert name in {device.name for device in devices}


# STRESS ON A FLAT NETLIST

def two_level_waves(tail_a, tail_b, peak_time):
    """Boot pulse to 2.7 V at peak_time; the device over the lower tail sees the most."""
    time = np.linspace(0, 10e-9, 10001)
    flat = np.zeros_like(time)
    waves = {'time': time, 'v(a)': flat, 'v(y)': flat + 0.9, 'v(vdd)': flat + 1.8,
             'v(xtop.mid)': flat + 1.0, 'v(xtop.nout)': flat, 'v(xtop.x1.a_113_47#)': flat,
             'v(xtop.xa.tail)': flat + tail_a, 'v(xtop.xb.tail)': flat + tail_b}
    waves['v(boot)'] = 0.5 + 2.2 * np.exp(-((time - peak_time) / 0.2e-9) ** 2)
    return waves


@pytest.mark.parametrize('tail_a, tail_b, worst', [
    (0.7, 0.5, 'xtop.xb.xm4'),
    (0.5, 0.7, 'xtop.xa.xm4'),
])
def test_stress_finds_the_boosted_gate(cases, tail_a, tail_b, worst):
    devices = netlist.flatten(CELLS + NAND_CELL, 'XTOP a y boot vdd 0 ks_outer', cases)
    waves = two_level_waves(tail_a, tail_b, 3e-9)
    volts, name, pair, time = measure.stress(devices, waves)
    assert volts == pytest.approx(2.2, abs=1e-6)
    assert (name, pair) == (worst, 'vgs')
    assert time == pytest.approx(3e-9, abs=2e-12)


def test_stress_missing_node_fails(cases):
    devices = netlist.flatten(CELLS + NAND_CELL, 'XTOP a y boot vdd 0 ks_outer', cases)
    waves = two_level_waves(0.7, 0.5, 3e-9)
    del waves['v(xtop.xa.tail)']
    with pytest.raises(MeasureError, match='xtop.xa.tail'):
        measure.stress(devices, waves)
