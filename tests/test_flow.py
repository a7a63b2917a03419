import shutil

import pytest

from benches import flow

NAMES = {'6_finish.rpt': 'reports', '5_route_drc.rpt': 'reports', '5_2_route.log': 'logs', '6_report.log': 'logs'}


@pytest.fixture
def run(cases, tmp_path):
    """A finished run's folder laid out as the flow leaves it, from the hand-written excerpts."""
    for name, kind in NAMES.items():
        folder = tmp_path.joinpath(kind, *flow.PLACE)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / 'flow' / name, folder / name)
    return tmp_path


def report(run, name):
    return run.joinpath(NAMES[name], *flow.PLACE, name)


def edit(run, name, old, new):
    path = report(run, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# A WHOLE RUN

def test_figures_of_a_run(run):
    figures = flow.read(run)
    assert figures['drc_violations'] == 3
    assert figures['antenna_violations'] == 3
    assert figures['drv_violations'] == 3
    assert figures['violations'] == 9
    assert figures['setup_slack_ns'] == pytest.approx(1.25)
    assert figures['hold_slack_ns'] == pytest.approx(0.07)
    assert figures['cell_area_um2'] == pytest.approx(8513)
    assert figures['utilization_pct'] == pytest.approx(43)
    assert figures['power_slow_mw'] == pytest.approx(0.965)
    assert figures['power_fast_mw'] == pytest.approx(1.40)


def test_clean_route_has_empty_drc_report(run):
    edit(run, '5_2_route.log', 'Number of violations = 3.', 'Number of violations = 0.')
    report(run, '5_route_drc.rpt').write_text('')
    assert flow.read(run)['drc_violations'] == 0


def test_violated_path_rounded_to_zero_counts_below_zero(run):
    edit(run, '6_finish.rpt', '0.07   slack (MET)', '-0.00   slack (VIOLATED)')
    assert flow.read(run)['hold_slack_ns'] == pytest.approx(-0.01)


def test_negative_setup_slack(run):
    edit(run, '6_finish.rpt', '1.25   slack (MET)', '-0.42   slack (VIOLATED)')
    assert flow.read(run)['setup_slack_ns'] == pytest.approx(-0.42)


# MISSING OR MALFORMED

@pytest.mark.parametrize('name', sorted(NAMES))
def test_missing_report_raises(run, name):
    report(run, name).unlink()
    with pytest.raises(flow.FlowError, match='missing report'):
        flow.read(run)


def test_missing_hold_section_raises(run):
    edit(run, '6_finish.rpt', 'finish report_checks -path_delay min', 'finish report_checks -path_delay mid')
    with pytest.raises(flow.FlowError, match='-path_delay min'):
        flow.read(run)


def test_section_without_paths_raises(run):
    edit(run, '6_finish.rpt', 'Startpoint: regs.mode', 'Start: regs.mode')
    edit(run, '6_finish.rpt', 'Startpoint: counter.gate_tap', 'Start: counter.gate_tap')
    with pytest.raises(flow.FlowError, match='lists no path'):
        flow.read(run)


def test_garbled_slack_line_raises(run):
    edit(run, '6_finish.rpt', '4.57   slack (MET)', '4.57   slack')
    with pytest.raises(flow.FlowError, match='no slack line'):
        flow.read(run)


def test_path_of_another_corner_raises(run):
    edit(run, '6_finish.rpt', 'Corner: fast\n\nFanout', 'Corner: typical\n\nFanout')
    with pytest.raises(flow.FlowError, match='no corner'):
        flow.read(run)


def test_power_of_one_corner_raises(run):
    edit(run, '6_finish.rpt', 'Corner: fast\nGroup', 'Corner: slow\nGroup')
    with pytest.raises(flow.FlowError, match='no corner fast'):
        flow.read(run)


def test_unparsed_violation_count_raises(run):
    edit(run, '6_finish.rpt', 'max cap violation count 1', 'max cap violation count one')
    with pytest.raises(flow.FlowError, match='max cap violation count'):
        flow.read(run)


def test_route_log_without_count_raises(run):
    edit(run, '5_2_route.log', '[INFO DRT-0199]', '[INFO DRT-0000]')
    with pytest.raises(flow.FlowError, match='DRT-0199'):
        flow.read(run)


def test_antenna_check_only_before_last_pass_raises(run):
    path = report(run, '5_2_route.log')
    lines = path.read_text().splitlines()
    antenna = [line for line in lines if 'ANT-000' in line]
    rest = [line for line in lines if 'ANT-000' not in line]
    path.write_text('\n'.join(antenna + rest) + '\n')
    with pytest.raises(flow.FlowError, match='antenna check'):
        flow.read(run)


def test_drc_report_against_log_raises(run):
    edit(run, '5_2_route.log', 'Number of violations = 3.', 'Number of violations = 0.')
    with pytest.raises(flow.FlowError, match='disagree'):
        flow.read(run)


def test_missing_design_area_raises(run):
    edit(run, '6_report.log', 'Design area 8513 um^2', 'Design area 8513 mm^2')
    with pytest.raises(flow.FlowError, match='Design area'):
        flow.read(run)
