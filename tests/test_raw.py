import numpy as np
import pytest

from conftest import run_ngspice
from kettle import raw


@pytest.fixture(scope='module')
def rc_run(tmp_path_factory):
    return run_ngspice('rc_raw.sp', tmp_path_factory.mktemp('rc'))


# HAND-WRITTEN FILES

def test_ascii_transient_by_hand(cases):
    plot = raw.read(cases / 'tiny_tran_raw.txt')
    assert plot.names == ['time', 'v(a)', 'v(xa.xb.n1)']
    assert plot.plotname == 'Transient Analysis'
    np.testing.assert_array_equal(plot['time'], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(plot['v(a)'], [1.0, 1.5, 2.0])
    np.testing.assert_array_equal(plot['v(xa.xb.n1)'], [-0.25, -0.5, -0.75])
    assert plot.scale is plot['time']


def test_ascii_ac_by_hand(cases):
    plot = raw.read(cases / 'tiny_ac_raw.txt')
    assert plot.names == ['frequency', 'v(out)']
    assert plot.flags == 'complex'
    np.testing.assert_array_equal(plot['frequency'].real, [1e6, 1e7])
    np.testing.assert_array_equal(plot['v(out)'], [1 - 2j, 0.5 - 1j])


# FILES WRITTEN BY NGSPICE

def test_binary_transient_matches_rc(rc_run):
    plot = raw.read(rc_run / 'rc_tran_bin.raw')
    assert plot.names == ['time', 'v(in)', 'v(out)', 'i(v1)']
    tau = 1e-9
    time = plot['time']
    late = time > 0.1e-9
    expected = 1 - np.exp(-(time[late] - 1e-12) / tau)
    assert np.max(np.abs(plot['v(out)'][late] - expected)) < 2e-3
    np.testing.assert_allclose(np.interp(2e-9, time, plot['i(v1)']), -np.exp(-2) / 1e3, rtol=0.01)


def test_binary_and_ascii_agree(rc_run):
    binary = raw.read(rc_run / 'rc_tran_bin.raw')
    ascii_ = raw.read(rc_run / 'rc_tran_ascii.raw')
    assert binary.names == ascii_.names
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-12, atol=1e-20)


@pytest.mark.parametrize('name', ['rc_ac_bin.raw', 'rc_ac_ascii.raw'])
def test_complex_ac_has_pole_at_one_over_rc(rc_run, name):
    plot = raw.read(rc_run / name)
    assert plot.flags == 'complex'
    frequency = plot['frequency'].real
    response = plot['v(out)']
    pole = 1 / (2 * np.pi * 1e-9)
    np.testing.assert_allclose(response, 1 / (1 + 1j * frequency / pole), rtol=1e-6)


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match='cannot read'):
        raw.read(tmp_path / 'absent.raw')


def test_empty_file(tmp_path):
    (tmp_path / 'empty.raw').write_bytes(b'')
    with pytest.raises(raw.RawError, match='empty'):
        raw.read(tmp_path / 'empty.raw')


def test_truncated_binary(rc_run, tmp_path):
    data = (rc_run / 'rc_tran_bin.raw').read_bytes()
    (tmp_path / 'cut.raw').write_bytes(data[:-100])
    with pytest.raises(raw.RawError, match='truncated'):
        raw.read(tmp_path / 'cut.raw')


def test_truncated_header(rc_run, tmp_path):
    data = (rc_run / 'rc_tran_bin.raw').read_bytes()
    (tmp_path / 'cut.raw').write_bytes(data[:data.find(b'Variables:') + 30])
    with pytest.raises(raw.RawError, match='truncated'):
        raw.read(tmp_path / 'cut.raw')


def test_truncated_ascii(cases):
    with pytest.raises(raw.RawError, match='truncated'):
        raw.read(cases / 'truncated_ascii_raw.txt')


def test_no_variables(cases):
    with pytest.raises(raw.RawError, match='no variables'):
        raw.read(cases / 'no_variables_raw.txt')


def test_garbled_value(cases):
    with pytest.raises(raw.RawError, match='garbled'):
        raw.read(cases / 'garbled_values_raw.txt')


def test_plot_out_of_range(cases):
    with pytest.raises(raw.RawError, match='no plot 1'):
        raw.read(cases / 'tiny_tran_raw.txt', plot=1)


def test_plots_of_a_batch_run(tmp_path):
    folder = run_ngspice('multi_plot.sp', tmp_path, '-r', 'multi.raw')
    plots = raw.read_plots(folder / 'multi.raw')
    assert [plot.plotname for plot in plots] == ['Operating Point', 'Transient Analysis']
    operating = raw.read(folder / 'multi.raw', 'operating')
    assert operating.names == ['v(in)', 'v(out)', 'i(v1)']
    np.testing.assert_allclose(operating['v(out)'], [1.0])
    transient = raw.read(folder / 'multi.raw', 'Transient')
    assert transient.names[0] == 'time'
    assert transient['time'][-1] == pytest.approx(2e-9)
    with pytest.raises(raw.RawError, match='0 plots'):
        raw.read(folder / 'multi.raw', 'ac')
