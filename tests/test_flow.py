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


# antenna exposure from route guides
GCELL = 1000
THICKNESS = {1: 0.35, 2: 0.35, 3: 0.8, 4: 0.8}


def pin(x):
    return (x - 100, 300, x + 100, 700)


def stack(x, top, bottom=1):
    return [(level, x, 0, x + GCELL, GCELL) for level in range(bottom, top + 1)]


def long_run(hop):
    """Gate at x = 0 to a met3-like run of 10 um, which climbs to the driver at x = 21 um on level 4.

    With hop set, the gate reaches the run through a level-4 box of that many gcells.
    """
    boxes = stack(20 * GCELL, 3) + [(4, 10 * GCELL, 0, 21 * GCELL, GCELL)]
    if hop:
        boxes += stack(0, 3) + [(4, 0, 0, (hop + 1) * GCELL, GCELL), (3, hop * GCELL, 0, 11 * GCELL, GCELL)]
    else:
        boxes += stack(0, 2) + [(3, 0, 0, 11 * GCELL, GCELL)]
    return boxes


def test_exposed_run_known_ratio():
    gates = [('g/A', pin(500), 0.04)]
    found = flow.exposed_gates(long_run(0), gates, [pin(20500)], GCELL, THICKNESS, 300)
    assert [(level, names) for level, _, names in found] == [(3, ['g/A'])]
    assert found[0][1] == pytest.approx(400.0)
    assert flow.exposed_gates(long_run(0), gates, [pin(20500)], GCELL, THICKNESS, 400) == []


def test_one_gcell_hop_joins_the_run():
    gates = [('g/A', pin(500), 0.04)]
    found = flow.exposed_gates(long_run(1), gates, [pin(20500)], GCELL, THICKNESS, 300)
    assert [(level, names) for level, _, names in found] == [(3, ['g/A'])]
    assert found[0][1] == pytest.approx(2 * 9 * 0.8 / 0.04)
    assert flow.exposed_gates(long_run(2), gates, [pin(20500)], GCELL, THICKNESS, 300) == []
    found = flow.exposed_gates(long_run(2), gates, [pin(20500)], GCELL, THICKNESS, 300, hop=2)
    assert found[0][1] == pytest.approx(2 * 8 * 0.8 / 0.04)
    assert flow.exposed_gates(long_run(3), gates, [pin(20500)], GCELL, THICKNESS, 300, hop=2) == []


@pytest.mark.parametrize('first, second', [(0.04, 0.06), (0.06, 0.04)])
def test_gates_of_a_group_share_the_metal(first, second):
    boxes = long_run(0) + stack(10 * GCELL, 2)
    gates = [('g/A', pin(500), first), ('h/B', pin(10500), second)]
    found = flow.exposed_gates(boxes, gates, [pin(20500)], GCELL, THICKNESS, 100)
    assert [(level, names) for level, _, names in found] == [(3, ['g/A', 'h/B'])]
    assert found[0][1] == pytest.approx(160.0)


def test_diode_or_driver_in_the_group_protects_it():
    gates = [('g/A', pin(500), 0.04)]
    assert flow.exposed_gates(long_run(0), gates, [pin(20500), pin(700)], GCELL, THICKNESS, 300) == []
    assert flow.exposed_gates(long_run(0), gates, [pin(20500), pin(1000)], GCELL, THICKNESS, 300) == []
    assert flow.exposed_gates(long_run(0), gates, [pin(10500)], GCELL, THICKNESS, 300) != []


@pytest.mark.parametrize('boxes, gates, gcell', [
    ([(3, 5000, 0, 1000, 1000)], [('g/A', pin(500), 0.04)], GCELL),
    ([(3, 0, 0, 5000)], [('g/A', pin(500), 0.04)], GCELL),
    (stack(0, 3), [('g/A', pin(500), 0)], GCELL),
    (stack(0, 3), [('g/A', 500, 500, 0.04)], GCELL),
    (stack(0, 5), [('g/A', pin(500), 0.04)], GCELL),
    (stack(0, 3), [('g/A', pin(500), 0.04)], 0),
])
def test_garbled_guides_or_gates_fail(boxes, gates, gcell):
    with pytest.raises(FlowError):
        flow.exposed_gates(boxes, gates, [], gcell, THICKNESS, 300)
