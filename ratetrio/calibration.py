import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

CODE_MAX = 127
WINDOW = (40, 127)
DISAGREEMENT_LIMIT = 4
REXT_OHM = 300.0
STACK_OHM = 200.0
LEG_POINTS = 37


class CalibrationError(Exception):
    pass


@dataclass
class Calibration:
    done: bool
    code_pu: int = None
    code_pd: int = None
    reason: str = None
    step: str = None
    results: dict = field(default_factory=dict)
    decisions: int = 0


def _decide(reached, sel_pd, swap, code_pu, code_pd):
    value = reached(sel_pd, swap, code_pu, code_pd)
    if value not in (0, 1) or isinstance(value, float):
        raise CalibrationError(f'reached({sel_pd}, {swap}, {code_pu}, {code_pd}) gave {value!r}, not 0 or 1')
    return int(value)


def calibrate(reached):
    """Impedance loop as the RTL decides it. reached(sel_pd, swap, code_pu, code_pd) -> 0/1."""
    calibration = Calibration(done=False)
    stored = {}
    for sel_pd, step in ((0, 'pull-up'), (1, 'pull-down')):
        calibration.step = step

        def trial(swap, code):
            calibration.decisions += 1
            if sel_pd:
                return _decide(reached, 1, swap, stored[0], code)
            return _decide(reached, 0, swap, code, 0)

        for swap in (0, 1):
            if trial(swap, 0):
                calibration.reason = 'start'
                return calibration

            code = 0
            disagreements = 0
            result = None
            while result is None:
                if code == CODE_MAX:
                    calibration.reason = 'range'
                    return calibration
                code += 1
                if not trial(swap, code):
                    continue
                if code == CODE_MAX:
                    calibration.reason = 'range'
                    return calibration
                code += 1
                if trial(swap, code):
                    result = code - 1
                elif disagreements == DISAGREEMENT_LIMIT:
                    calibration.reason = 'disagreements'
                    return calibration
                else:
                    disagreements += 1
            calibration.results[(sel_pd, swap)] = result

        mean = (calibration.results[(sel_pd, 0)] + calibration.results[(sel_pd, 1)] + 1) >> 1
        if not WINDOW[0] <= mean <= WINDOW[1]:
            calibration.reason = 'window'
            return calibration
        stored[sel_pd] = mean

    calibration.done = True
    calibration.step = None
    calibration.code_pu = stored[0]
    calibration.code_pd = stored[1]
    return calibration


def _interpolate(volts, amps, volt):
    if volt <= volts[0]:
        return amps[0] + (volt - volts[0]) * (amps[1] - amps[0]) / (volts[1] - volts[0])
    for index in range(1, len(volts)):
        if volt <= volts[index]:
            share = (volt - volts[index - 1]) / (volts[index] - volts[index - 1])
            return amps[index - 1] + share * (amps[index] - amps[index - 1])
    return amps[-1] + (volt - volts[-1]) * (amps[-1] - amps[-2]) / (volts[-1] - volts[-2])


def _bisect(function, low, high, steps=80):
    f_low = function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def _check_leg(name, leg):
    if not isinstance(leg, dict) or 'volts' not in leg or 'amps' not in leg:
        raise CalibrationError(f'replica spec: {name} needs volts and amps')
    volts = [float(value) for value in leg['volts']]
    amps = [float(value) for value in leg['amps']]
    if len(volts) != len(amps) or len(volts) < 3:
        raise CalibrationError(f'replica spec: {name} needs at least 3 points, volts and amps of equal length')
    if any(not math.isfinite(value) for value in volts + amps):
        raise CalibrationError(f'replica spec: {name} holds a value that is not finite')
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise CalibrationError(f'replica spec: {name} volts must rise')
    if any(later < earlier for earlier, later in zip(amps, amps[1:])) or amps[-1] <= 0:
        raise CalibrationError(f'replica spec: {name} current must rise with voltage')
    return volts, amps


class ReplicaModel:
    """zcal from the I-V of one unit leg: legs in parallel, R_ext and the stack resistor ideal."""

    def __init__(self, vdd, leg_up, leg_down, rext_ohm=REXT_OHM, stack_ohm=STACK_OHM, offset_v=0.0, corner=None):
        self.vdd = float(vdd)
        self.up_volts, self.up_amps = _check_leg('leg_up', leg_up)
        self.down_volts, self.down_amps = _check_leg('leg_down', leg_down)
        self.rext_ohm = float(rext_ohm)
        self.stack_ohm = float(stack_ohm)
        self.offset_v = float(offset_v)
        self.corner = corner
        if not self.vdd > 0 or not self.rext_ohm >= 0 or not self.stack_ohm > 0:
            raise CalibrationError('replica spec: vdd and stack_ohm must be positive, rext_ohm not negative')

    @classmethod
    def from_spec(cls, spec):
        if not isinstance(spec, dict):
            raise CalibrationError('replica spec must be a dict')
        if spec.get('kind', 'replica') != 'replica':
            raise CalibrationError(f'replica spec: kind {spec.get("kind")!r} is not replica')
        missing = [key for key in ('vdd', 'leg_up', 'leg_down') if key not in spec]
        if missing:
            raise CalibrationError(f'replica spec: missing {", ".join(missing)}')
        rext = spec.get('rext_ohm', REXT_OHM)
        rext = math.inf if rext in (None, 'open') else float(rext)
        return cls(spec['vdd'], spec['leg_up'], spec['leg_down'], rext, spec.get('stack_ohm', STACK_OHM),
                   spec.get('offset_v', 0.0), spec.get('corner'))

    def to_spec(self):
        return {
            'kind': 'replica',
            'corner': self.corner,
            'vdd': self.vdd,
            'rext_ohm': 'open' if math.isinf(self.rext_ohm) else self.rext_ohm,
            'stack_ohm': self.stack_ohm,
            'offset_v': self.offset_v,
            'leg_up': {'volts': list(self.up_volts), 'amps': list(self.up_amps)},
            'leg_down': {'volts': list(self.down_volts), 'amps': list(self.down_amps)},
        }

    def up_current(self, units, volts):
        return units * _interpolate(self.up_volts, self.up_amps, volts)

    def down_current(self, units, volts):
        return units * _interpolate(self.down_volts, self.down_amps, volts)

    def rext_node(self, code_pu):
        if code_pu == 0:
            return 0.0
        if self.rext_ohm == 0:
            return 0.0
        if math.isinf(self.rext_ohm):
            return self.vdd
        return _bisect(lambda v: self.up_current(code_pu, self.vdd - v) - v / self.rext_ohm, 0.0, self.vdd)

    def stack_mid(self, code_pu, code_pd):
        if code_pd == 0:
            return self.vdd if code_pu else self.vdd / 2
        if code_pu == 0:
            return 0.0

        # current through the stack, then the midpoint from the pull-down end
        def surplus(volts_down):
            current = self.down_current(code_pd, volts_down)
            volts_up = self.vdd - volts_down - current * self.stack_ohm
            if volts_up <= 0:
                return -current
            return self.up_current(code_pu, volts_up) - current

        volts_down = _bisect(surplus, 0.0, self.vdd)
        return volts_down + self.down_current(code_pd, volts_down) * self.stack_ohm / 2

    def zcal_out(self, sel_pd, swap, code_pu, code_pd):
        for name, value, top in (('sel_pd', sel_pd, 1), ('swap', swap, 1), ('code_pu', code_pu, CODE_MAX),
                                 ('code_pd', code_pd, CODE_MAX)):
            if not isinstance(value, int) or not 0 <= value <= top:
                raise CalibrationError(f'zcal_out: {name} = {value!r} out of 0..{top}')
        if sel_pd:
            difference = self.vdd / 2 - self.stack_mid(code_pu, code_pd)
        else:
            difference = self.rext_node(code_pu) - 0.75 * self.vdd
        seen = -difference if swap else difference
        return int((seen > self.offset_v) != bool(swap))


def _sst_seg_pins(netlist):
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == '.subckt' and words[1].lower() == 'sst_seg':
            for more in lines[index + 1:]:
                if not more.startswith('+'):
                    break
                words += more[1:].split()
            return [word for word in words[2:] if '=' not in word]
    raise CalibrationError(f'{netlist}: no .subckt sst_seg')


def leg_deck(header, netlist, vdd):
    pins = _sst_seg_pins(netlist)

    # enables on, data set for each side, whatever generation of the slice the netlist holds
    up_drive = {'d': 'hi', 'en_pu': 'hi', 'en_pd': 'hi', 'g_pu': 'lo', 'g_pd': 'lo'}
    down_drive = {'d': 'lo', 'en_pu': 'hi', 'en_pd': 'hi', 'g_pu': 'hi', 'g_pd': 'hi'}
    for pin in pins:
        if pin not in up_drive and pin not in ('out', 'vdd', 'vss'):
            raise CalibrationError(f'sst_seg pin {pin} unknown')

    def instance(name, drive, out):
        nodes = [drive.get(pin, {'out': out, 'vdd': 'vdd', 'vss': '0'}.get(pin)) for pin in pins]
        return f'{name} {" ".join(nodes)} sst_seg'

    step = vdd / (LEG_POINTS - 1)
    return '\n'.join([
        '* unit leg I-V for the replica model',
        f'.include {Path(header).resolve()}',
        f'.include {Path(netlist).resolve()}',
        'Vvdd vdd 0 {vdd}',
        'Vhi hi_s 0 {vdd}',
        'Vlo lo_s 0 0',
        'Rhi hi_s hi 500',
        'Rlo lo_s lo 500',
        'Vup up_out 0 0',
        'Vdown down_out 0 0',
        instance('Xup', up_drive, 'up_out'),
        instance('Xdown', down_drive, 'down_out'),
        '.control',
        'set num_threads=1',
        f'dc vup 0 {vdd:.6g} {step:.6g} vdown 0 0 1',
        'let across = v(vdd) - v(up_out)',
        'let leg_up = i(vup)',
        'print across leg_up > leg_up.txt',
        f'dc vdown 0 {vdd:.6g} {step:.6g}',
        'let across = v(down_out)',
        'let leg_down = -i(vdown)',
        'print across leg_down > leg_down.txt',
        '.endc',
        '.end',
        '',
    ])


def _read_print(path, count):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f'{path}: no such file')
    rows = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].isdigit():
            try:
                rows.append((float(tokens[2]), float(tokens[3])))
            except ValueError:
                raise CalibrationError(f'{path}: garbled line {line!r}') from None
    if len(rows) != count:
        raise CalibrationError(f'{path}: expected {count} points, read {len(rows)}')
    rows.sort()
    return {'volts': [row[0] for row in rows], 'amps': [row[1] for row in rows]}


def measure(header, netlist, workdir, vdd, rext_ohm=REXT_OHM, corner=None):
    """ReplicaModel from one ngspice run of the slice's pull-up and pull-down sides."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist):
        if not Path(name).is_file():
            raise CalibrationError(f'{name}: no such file')
    for name in ('leg_up.txt', 'leg_down.txt'):
        (workdir / name).unlink(missing_ok=True)
    (workdir / 'leg.sp').write_text(leg_deck(header, netlist, vdd))
    with open(workdir / 'leg.log', 'w') as log:
        done = subprocess.run(['ngspice', '-b', 'leg.sp'], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CalibrationError(f'ngspice exited with {done.returncode}, see {workdir / "leg.log"}')
    leg_up = _read_print(workdir / 'leg_up.txt', LEG_POINTS)
    leg_down = _read_print(workdir / 'leg_down.txt', LEG_POINTS)
    return ReplicaModel(vdd, leg_up, leg_down, rext_ohm, corner=corner)


def main(argv=None):
    import argparse
    import json
    import sys

    parser = argparse.ArgumentParser(prog='python3 -m ratetrio.calibration',
                                     description='write a replica impedance plant for the logic bench')
    parser.add_argument('--header', required=True, help='corner header with the kit models')
    parser.add_argument('--netlist', required=True, help='cell netlists holding sst_seg')
    parser.add_argument('--vdd', type=float, required=True)
    parser.add_argument('--rext-ohm', type=float, default=REXT_OHM)
    parser.add_argument('--corner')
    parser.add_argument('--workdir', default='build/runs/replica')
    parser.add_argument('--out', required=True, help='plant JSON file')
    options = parser.parse_args(argv)
    try:
        model = measure(options.header, options.netlist, options.workdir, options.vdd, options.rext_ohm,
                        options.corner)
    except CalibrationError as error:
        print(f'calibration: {error}', file=sys.stderr)
        return 1
    Path(options.out).write_text(json.dumps({'impedance': model.to_spec()}, indent=1) + '\n')
    result = calibrate(model.zcal_out)
    print(f'replica_code_pu = {result.code_pu}')
    print(f'replica_code_pd = {result.code_pd}')
    return 0


if __name__ == '__main__':
    raise SystemExit(main())
