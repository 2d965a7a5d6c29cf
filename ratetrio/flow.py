"""The control logic through the stock OpenROAD flow on sky130hd, and bench `flow`."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / 'flow' / 'config.mk'
CORNER_STA = ROOT / 'flow' / 'corner_sta.tcl'
DESIGN = 'trio_tx_ctrl'
PLATFORM = 'sky130hd'
CORNERS = ('slow', 'fast')
# One thread: the router's result is the same on one thread as on four, and on a shared machine the
# extra threads cost CPU time without shortening the sign-off run, whose length the transistor lanes set.
NUM_CORES = 1
FLOW_NICENESS = 19
TOOLS = ('make', 'yosys', 'openroad', 'klayout')
TARGETS = ('synth', 'floorplan', 'place', 'cts', 'route', 'finish')

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
SLACK_LINE = re.compile(rf'^corner (\S+) (setup|hold) (\S+) ({NUMBER})\s*$')


class FlowError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f'{what} is {value!r}, not a number')
    return value


def read_metrics(path):
    """The flow's metrics of one step, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f'no metrics file {path}')
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f'{path} is not JSON: {error}') from None
    if not isinstance(metrics, dict):
        raise FlowError(f'{path} holds no metrics table')
    return metrics


def _route_count(metrics, key):
    if key not in metrics:
        raise FlowError(f'the routing metrics have no {key}')
    count = _number(metrics[key], key)
    if count < 0 or count != int(count):
        raise FlowError(f'{key} is {count}')
    return int(count)


def route_violations(metrics):
    """Violations left by the detailed router, from the metrics of step 5_2_route."""
    return _route_count(metrics, 'detailedroute__route__drc_errors')


def antenna_nets(metrics):
    """Nets that still break an antenna rule after routing, from the metrics of step 5_2_route."""
    return _route_count(metrics, 'detailedroute__antenna__violating__nets')


def block_size(metrics):
    """Standard cells and their area in um2, from the metrics of step 6_report."""
    keys = ('finish__design__instance__count__stdcell', 'finish__design__instance__area__stdcell')
    for key in keys:
        if key not in metrics:
            raise FlowError(f'the final metrics have no {key}')
    cells = _number(metrics[keys[0]], keys[0])
    area = _number(metrics[keys[1]], keys[1])
    if cells <= 0 or area <= 0:
        raise FlowError(f'{cells} cells on {area} um2')
    return int(cells), float(area)


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns over every path group of one corner's timing log."""
    worst = {}
    for line in text.splitlines():
        if not line.startswith('corner '):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f'garbled slack line {line!r}')
        name, check, _, slack = match.groups()
        if name != corner:
            raise FlowError(f'a {name} corner line in the {corner} log')
        worst[check] = min(worst.get(check, float('inf')), float(slack))
    for check in ('setup', 'hold'):
        if check not in worst:
            raise FlowError(f'no {check} slack at the {corner} corner')
    return worst['setup'], worst['hold']


def exposed_gates(boxes, gates, protectors, gcell, thickness, limit, hop=1, dbu=1000):
    """Gates that a detailed route may leave over a side-area antenna ratio, from a net's route guides.

    boxes are (level, x0, y0, x1, y1) guides in database units, gates (name, (x0, y0, x1, y1), area in um2)
    with the pin's outline, protectors the outlines of the driver and diode pins, and thickness the metal
    thickness in um by routing level. A pin joins every guide that its outline touches on the levels up to
    the lowest one in thickness. A guide on a higher level that spans at most hop gcells is taken as part
    of the level below. Returns (level, ratio, gate names) for every group of gates whose metal on one
    level is over the limit.
    """
    if gcell <= 0 or dbu <= 0 or hop < 0 or not thickness:
        raise FlowError(f'gcell {gcell}, hop {hop}, dbu {dbu} and thickness {thickness!r} must be given')
    pin_level = min(thickness)
    for box in boxes:
        if len(box) != 5 or box[1] >= box[3] or box[2] >= box[4]:
            raise FlowError(f'garbled guide {box!r}')
    for gate in gates:
        if len(gate) != 3 or len(gate[1]) != 4 or not gate[2] > 0:
            raise FlowError(f'garbled gate {gate!r}')

    def span(box):
        return max(box[3] - box[1], box[4] - box[2]) - gcell

    def touch(first, second):
        return (abs(first[0] - second[0]) <= 1 and first[1] < second[3] and second[1] < first[3]
                and first[2] < second[4] and second[2] < first[4])

    def holds(box, pin):
        return (box[0] <= pin_level and box[1] <= pin[2] and pin[0] <= box[3]
                and box[2] <= pin[3] and pin[1] <= box[4])

    found = []
    for level in sorted({box[0] for box in boxes if box[0] >= pin_level}):
        if level not in thickness:
            raise FlowError(f'no metal thickness for level {level}')

        # The detailed router can leave out a short hop on a higher layer and stay on this one, so such
        # hops join the metal below them.
        usable = [box for box in boxes if box[0] <= level or span(box) <= hop * gcell]
        parent = list(range(len(usable)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(usable)):
            for second in range(first):
                if touch(usable[first], usable[second]):
                    parent[root(first)] = root(second)
        groups = {}
        for index, box in enumerate(usable):
            groups.setdefault(root(index), []).append(box)

        for members in groups.values():
            if any(holds(box, pin) for box in members for pin in protectors):
                continue
            names = [name for name, pin, _ in gates if any(holds(box, pin) for box in members)]
            if not names:
                continue
            area = sum(gate[2] for gate in gates if gate[0] in names)
            length = sum(span(box) for box in members if box[0] == level and span(box) > 0) / dbu
            ratio = 2 * length * thickness[level] / area
            if ratio > limit:
                found.append((level, ratio, names))
    return found


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _make(flow_home, work, *arguments, log):
    command = ['make', '-C', str(flow_home), f'DESIGN_CONFIG={CONFIG}', f'FLOW_HOME={flow_home}',
               f'WORK_HOME={work}', f'NUM_CORES={NUM_CORES}', *arguments]
    with open(log, 'w') as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = ''.join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f'{" ".join(arguments)} failed with code {done.returncode}, see {log}\n{tail}')


def run_flow(workdir):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f'{tool} is not on the PATH')
    flow_home = Path(os.environ.get('FLOW_HOME', '/opt/orfs/flow'))
    if not (flow_home / 'Makefile').is_file():
        raise FlowError(f'no flow Makefile in {flow_home} (set FLOW_HOME)')
    if not os.environ.get('PDK_ROOT'):
        raise FlowError('PDK_ROOT is not set')

    # a fresh run folder, so that make redoes every step
    work = Path(workdir).resolve() / 'orfs'
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    logs = work / 'logs' / PLATFORM / DESIGN / 'base'

    _make(flow_home, work, *TARGETS, log=work / 'make.log')

    slacks = {}
    for corner in CORNERS:
        os.environ['STA_CORNER'] = corner
        _make(flow_home, work, 'run', f'RUN_SCRIPT={CORNER_STA}', f'RUN_LOG_NAME_STEM=sta_{corner}',
              log=work / f'sta_{corner}.out')
        log = logs / f'sta_{corner}.log'
        if not log.is_file():
            raise FlowError(f'no timing log {log}')
        slacks[corner] = corner_slacks(log.read_text(), corner)

    routed = read_metrics(logs / '5_2_route.json')
    figures = {'route_violations': route_violations(routed), 'antenna_nets': antenna_nets(routed)}
    for corner in CORNERS:
        figures[f'setup_slack_{corner}_ns'] = round(slacks[corner][0], 4)
        figures[f'hold_slack_{corner}_ns'] = round(slacks[corner][1], 4)
    cells, area = block_size(read_metrics(logs / '6_report.json'))
    figures['cells'] = cells
    figures['area_um2'] = round(area, 1)
    return figures


def main():
    if len(sys.argv) > 1:
        print('usage: python3 -m ratetrio.flow', file=sys.stderr)
        return 2
    workdir = os.environ.get('SIGNOFF_DIR') or str(ROOT / 'build' / 'flow')

    # The flow yields the cores to the transistor lanes, which are a sign-off's longest runs.
    os.nice(FLOW_NICENESS)
    begun = time.time()
    started = _cpu_seconds()
    try:
        figures = run_flow(workdir)
    except (FlowError, OSError) as error:
        print(f'flow: {error}', file=sys.stderr)
        return 1
    figures['cpu_seconds'] = round(_cpu_seconds() - started, 1)
    figures['wall_seconds'] = round(time.time() - begun, 1)
    for name, value in figures.items():
        print(f'{name} = {value}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
