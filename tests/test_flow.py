import json
import shutil
from pathlib import Path

import pytest

from ratetrio import flow
from ratetrio.flow import FlowError

CASES = Path(__file__).resolve().parent / 'cases' / 'flow'


# slack of one corner
def test_slacks_from_a_corner_log():
    text = (CASES / 'sta_slow.log').read_text()
    assert flow.corner_slacks(text, 'slow') == (0.0123, 0.3021)


@pytest.mark.parametrize('first, second', [(0.25, -0.04), (-0.04, 0.25)])
def test_worst_slack_in_either_order(first, second):
    text = '\n'.join([f'corner fast setup ck125 {first}', f'corner fast setup ck250 {second}',
                      f'corner fast hold ck250 {second + 0.5}', f'corner fast hold ck125 {first + 0.5}'])
    assert flow.corner_slacks(text, 'fast') == (-0.04, 0.46)


def test_slack_lines_among_other_output():
    text = 'read_liberty done\ncorner slow setup ck250 1.5\nslack summary follows\ncorner slow hold ck125 -2e-3\n'
    assert flow.corner_slacks(text, 'slow') == (1.5, -0.002)


@pytest.mark.parametrize('text', [
    'corner slow setup ck250 0.5\n',
    'corner slow hold ck250 0.5\n',
    '',
    'corner slow setup ck250 0.5\ncorner slow hold ck250 INF\n',
    'corner slow setup ck250 0.5\ncorner slow hold ck250\n',
    'corner slow setup ck250 0.5\ncorner fast hold ck250 0.1\n',
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.corner_slacks(text, 'slow')


# router and size
def test_violations_and_size_from_metrics():
    assert flow.route_violations(flow.read_metrics(CASES / '5_2_route.json')) == 3
    assert flow.block_size(flow.read_metrics(CASES / '6_report.json')) == (7412, 61234.5)


@pytest.mark.parametrize('value', ['0', None, -1, 2.5, True])
def test_garbled_violation_count_fails(value):
    with pytest.raises(FlowError):
        flow.route_violations({'detailedroute__route__drc_errors': value})


def test_antenna_nets_from_metrics():
    assert flow.antenna_nets(flow.read_metrics(CASES / '5_2_route.json')) == 1
    assert flow.antenna_nets({'detailedroute__antenna__violating__nets': 0}) == 0


@pytest.mark.parametrize('metrics', [{}, {'detailedroute__antenna__violating__nets': '2'},
                                     {'detailedroute__antenna__violating__nets': -1}])
def test_missing_or_garbled_antenna_count_fails(metrics):
    with pytest.raises(FlowError):
        flow.antenna_nets(metrics)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match='no metrics file'):
        flow.read_metrics(tmp_path / '5_2_route.json')
    (tmp_path / 'cut.json').write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError, match='not JSON'):
        flow.read_metrics(tmp_path / 'cut.json')
    with pytest.raises(FlowError, match='drc_errors'):
        flow.route_violations({'globalroute__route__wirelength': 1000})
    with pytest.raises(FlowError, match='stdcell'):
        flow.block_size({'finish__design__instance__count__stdcell': 7412})
