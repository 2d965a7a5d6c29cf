import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from ratetrio import calibration, spice

ROOT = Path(__file__).resolve().parent.parent
TAP_TOLERANCE_V = 1e-3
WIRE_DRV = ROOT / 'spice' / 'wire_drv.spice'
SOURCE_OHM = 500
TEST_CURRENT = 1e-3
IBIAS = 20e-6
TERMINATION_OHM = 50
PAD_FF = 200
BLOCK_CODES = 96
ZCAL_PINS = (['rext'] + [f'code_pu{bit}' for bit in range(7)] + [f'code_pd{bit}' for bit in range(7)]
             + ['sel_pd', 'swap', 'ibias', 'out', 'vdd', 'vss'])


class BenchError(Exception):
    pass


def _bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(workdir, deck_name, text):
    """Output of one ngspice run, which fails on an error in it or in the messages beside it."""
    workdir = Path(workdir)
    (workdir / deck_name).write_text(text)
    log_name = deck_name.replace('.sp', '.log')
    message_name = deck_name.replace('.sp', '.err')

    # ngspice buffers its output but not its messages, so one file would get notes in the middle of lines.
    with open(workdir / log_name, 'w') as log, open(workdir / message_name, 'w') as messages:
        done = subprocess.run(['ngspice', '-b', deck_name], cwd=workdir, stdout=log, stderr=messages)
    log_text = (workdir / log_name).read_text(errors='replace')
    message_text = (workdir / message_name).read_text(errors='replace')
    if done.returncode != 0:
        raise BenchError(f'ngspice exited with {done.returncode}, see {workdir / log_name}')
    for name, text in ((log_name, log_text), (message_name, message_text)):
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith('error') or any(sign in lowered for sign in ('singular matrix', 'no convergence',
                                                                             'aborted', 'timestep too small')):
                raise BenchError(f'{workdir / name}: {line.strip()}')
    return log_text


def _instances(netlist_text):
    return sum(1 for line in netlist_text.splitlines() if line[:1].upper() in ('X', 'M', 'R', 'D'))


def subckt_text(netlist, name):
    lines = Path(netlist).read_text().splitlines()
    inside = False
    body = []
    for line in lines:
        tokens = line.split()
        if tokens[:1] and tokens[0].lower() == '.subckt' and tokens[1] == name:
            inside = True
        elif inside and tokens[:1] and tokens[0].lower() == '.ends':
            return '\n'.join(body)
        elif inside:
            body.append(line)
    raise BenchError(f'{netlist}: no .subckt {name}')


def subckt_pins(netlist, name):
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == '.subckt' and tokens[1] == name:
            for more in lines[index + 1:]:
                if not more.startswith('+'):
                    break
                tokens += more[1:].split()
            return [token for token in tokens[2:] if '=' not in token]
    raise BenchError(f'{netlist}: no .subckt {name}')


def check_zcal_pins(netlist):
    pins = subckt_pins(netlist, 'zcal')
    if pins != ZCAL_PINS:
        raise BenchError(f'{netlist}: zcal pins {" ".join(pins)} are not the bench\'s {" ".join(ZCAL_PINS)}')


def _zcal_nodes():
    return ['0' if pin == 'vss' else pin for pin in ZCAL_PINS]


# zcal on transistors, one block of codes a run

def zcal_deck(header, netlist, vdd, sel_pd, swaps, fixed_code, first, last):
    """Codes first to last on the stepped replica as one DC sweep for each swap setting, the other at fixed_code."""
    if not 0 <= first <= last <= calibration.CODE_MAX:
        raise BenchError(f'zcal codes {first} to {last} outside 0..{calibration.CODE_MAX}')
    if not swaps or any(swap not in (0, 1) for swap in swaps) or len(set(swaps)) != len(swaps):
        raise BenchError(f'zcal swap settings {swaps!r} are not 0 and 1 at most once each')
    lines = [
        '* zcal search',
        f'.include {Path(header).resolve()}',
        f'.include {Path(netlist).resolve()}',
        'Vvdd vdd 0 {vdd}',
        f'Ibias vdd ibias {IBIAS}',
        'Rext rext 0 {300*rext_scale}',
        'Vcode code 0 0',
    ]

    # The sweep runs half a code above each code, so that floor() reads every bit cleanly.
    stepped, fixed = ('code_pd', 'code_pu') if sel_pd else ('code_pu', 'code_pd')
    levels = {'sel_pd': sel_pd, 'swap': 0}
    levels.update({f'{fixed}{bit}': level for bit, level in enumerate(_bits(fixed_code, 7))})
    for pin, level in levels.items():
        lines += [f'V{pin} {pin}_s 0 {vdd if level else 0}', f'R{pin} {pin}_s {pin} {SOURCE_OHM}']
    for bit in range(7):
        pin = f'{stepped}{bit}'
        lines += [f'B{pin} {pin}_s 0 V = {vdd} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))',
                  f'R{pin} {pin}_s {pin} {SOURCE_OHM}']
    lines += [f'Xzcal {" ".join(_zcal_nodes())} zcal', '.control', 'set num_threads=1']
    for swap in swaps:
        lines += [
            f'alter vswap dc = {vdd if swap else 0}',
            f'dc vcode {first + 0.5} {last + 0.5} 1',
            'let index = 0',
            'while index < length(v(out))',
            '  let code_now = floor(v(code)[index])',
            '  let out_now = v(out)[index]',
            '  let rext_now = v(rext)[index]',
            '  let mid_now = v(xzcal.stack_mid)[index]',
            '  let ref75_now = v(xzcal.ref_75)[index]',
            '  let ref50_now = v(xzcal.ref_50)[index]',
            f'  echo "zcal_point {swap} $&code_now $&out_now $&rext_now $&mid_now $&ref75_now $&ref50_now"',
            '  let index = index + 1',
            'end',
        ]
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def read_zcal_points(log_text, swaps, codes, vdd):
    """Points by swap setting and code, each with reached from out against vdd/2."""
    points = {swap: {} for swap in swaps}
    for line in log_text.splitlines():
        tokens = line.split()
        if tokens[:1] != ['zcal_point']:
            continue
        if len(tokens) != 8:
            raise BenchError(f'garbled zcal line {line!r}')
        try:
            swap, code = int(tokens[1]), int(tokens[2])
            values = [float(token) for token in tokens[3:]]
        except ValueError:
            raise BenchError(f'garbled zcal line {line!r}') from None
        if swap not in points or code not in codes:
            raise BenchError(f'zcal result for swap {swap} and code {code}, which the run did not ask for')
        points[swap][code] = dict(zip(('out', 'rext', 'mid', 'ref_75', 'ref_50'), values))
    for swap in swaps:
        missing = [code for code in codes if code not in points[swap]]
        if missing:
            raise BenchError(f'no zcal result with swap {swap} for codes {missing[:8]}')
        for code in codes:
            points[swap][code]['reached'] = int(points[swap][code]['out'] > vdd / 2)
    return points


class TransistorZcal:
    """reached() for the twin, from ngspice runs of the zcal block over blocks of codes."""

    def __init__(self, header, netlist, workdir, vdd):
        self.header = header
        self.netlist = netlist
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.points = {}
        self.asked = []
        self.runs = 0
        self.taps = None

    def __call__(self, sel_pd, swap, code_pu, code_pd):
        stepped_code, fixed_code = (code_pd, code_pu) if sel_pd else (code_pu, code_pd)
        search = (sel_pd, swap, fixed_code)
        if search not in self.points or stepped_code not in self.points[search]:
            self._simulate(search, stepped_code)
        self.asked.append((sel_pd, swap, code_pu, code_pd))
        return self.points[search][stepped_code]['reached']

    def _simulate(self, search, first_code):
        sel_pd, swap, fixed_code = search
        last_code = min(first_code + BLOCK_CODES - 1, calibration.CODE_MAX)
        codes = range(first_code, last_code + 1)

        # The swapped search starts from code 0 as well, so its first block shares the straight search's run.
        swaps = [swap]
        if swap == 0 and first_code == 0 and (sel_pd, 1, fixed_code) not in self.points:
            swaps.append(1)
        name = f'zcal_sel{sel_pd}_swap{"".join(map(str, swaps))}_fixed{fixed_code}_from{first_code}.sp'
        deck = zcal_deck(self.header, self.netlist, self.vdd, sel_pd, swaps, fixed_code, first_code, last_code)
        log = _run(self.workdir, name, deck)
        self.runs += 1
        points = read_zcal_points(log, swaps, codes, self.vdd)

        # Every run of a sample must draw the same mismatch, which the divider taps show. Leakage
        # moves them by up to 84 uV between runs at ff and 85 C, so the guard allows 1 mV.
        taps = (points[swap][first_code]['ref_75'], points[swap][first_code]['ref_50'])
        if self.taps is None:
            self.taps = taps
        elif max(abs(new - old) for new, old in zip(taps, self.taps)) > TAP_TOLERANCE_V:
            raise BenchError(f'divider taps {taps} differ from the first run {self.taps}: runs drew different mismatch')
        for swept in swaps:
            self.points.setdefault((sel_pd, swept, fixed_code), {}).update(points[swept])


SETTLE_START_NS = 5
SETTLE_WINDOWS_NS = (50, 100, 250)
SETTLE_MARGIN = 4
EDGE_PS = 200


class NotFollowed(BenchError):
    pass


def settle_deck(header, netlist, vdd, sel_pd, swap, fixed_code, before, after, window_ns):
    """Transient of zcal while the stepped code goes from before to after and back window_ns later."""
    start, back = SETTLE_START_NS, SETTLE_START_NS + window_ns
    lines = [
        '* zcal settling after one code step',
        f'.include {Path(header).resolve()}',
        f'.include {Path(netlist).resolve()}',
        'Vvdd vdd 0 {vdd}',
        f'Ibias vdd ibias {IBIAS}',
        'Rext rext 0 {300*rext_scale}',
        'Cpin rext 0 2p',
        'Cout out 0 10f',
    ]
    stepped, fixed = ('code_pd', 'code_pu') if sel_pd else ('code_pu', 'code_pd')
    levels = {'sel_pd': sel_pd, 'swap': swap}
    levels.update({f'{fixed}{bit}': level for bit, level in enumerate(_bits(fixed_code, 7))})
    for bit, (old, new) in enumerate(zip(_bits(before, 7), _bits(after, 7))):
        pin = f'{stepped}{bit}'
        if old == new:
            levels[pin] = old
            continue
        low, high = (0, vdd) if new else (vdd, 0)
        times = [start * 1e-9, start * 1e-9 + EDGE_PS * 1e-12, back * 1e-9, back * 1e-9 + EDGE_PS * 1e-12]
        lines.append(f'V{pin} {pin}_s 0 PWL(0 {low} {times[0]:.6g} {low} {times[1]:.6g} {high} '
                     f'{times[2]:.6g} {high} {times[3]:.6g} {low})')
        lines.append(f'R{pin} {pin}_s {pin} {SOURCE_OHM}')
    for pin, level in levels.items():
        lines += [f'V{pin} {pin}_s 0 {vdd if level else 0}', f'R{pin} {pin}_s {pin} {SOURCE_OHM}']
    half = vdd / 2
    lines += [
        f'Xzcal {" ".join(_zcal_nodes())} zcal',
        '.control',
        'set num_threads=1',
        f'tran 100p {back + window_ns}n',
        'let reach = -1',
        'let leave = -1',
        f'meas tran reach when v(out)={half} rise=1 td={start}n',
        f'meas tran leave when v(out)={half} fall=1 td={back}n',
        'echo "settle $&reach $&leave"',
        '.endc',
        '.end',
        '',
    ]
    return '\n'.join(lines)


def read_settle(log_text, window_ns):
    """Delays in ns from the code step to out reading reached, and from the step back to out clearing."""
    start, back = SETTLE_START_NS, SETTLE_START_NS + window_ns
    for line in log_text.splitlines():
        tokens = line.split()
        if tokens[:1] == ['settle']:
            try:
                reach, leave = (float(token) for token in tokens[1:])
            except ValueError:
                raise BenchError(f'garbled settle line {line!r}') from None
            reach, leave = reach * 1e9 - start, leave * 1e9 - back
            if not 0 < reach < window_ns or not 0 < leave < window_ns:
                raise NotFollowed(f'zcal out did not follow the code step both ways within {window_ns} ns')
            return reach, leave
    raise BenchError('settle run printed no result')


def settle(workdir, name, header, netlist, vdd, sel_pd, fixed_code, result_code):
    """Delays onto result_code from the code below and back, from the shortest window that holds them."""

    # A window must hold four times the longer delay, so that the step back starts from a settled block.
    for window_ns in SETTLE_WINDOWS_NS:
        deck = settle_deck(header, netlist, vdd, sel_pd, 0, fixed_code, result_code - 1, result_code, window_ns)
        try:
            reach, leave = read_settle(_run(workdir, f'{name}_{window_ns}ns.sp', deck), window_ns)
        except NotFollowed:
            if window_ns == SETTLE_WINDOWS_NS[-1]:
                raise
            continue
        if window_ns == SETTLE_WINDOWS_NS[-1] or SETTLE_MARGIN * max(reach, leave) <= window_ns:
            return reach, leave


# calibrated driver: three wires, A high, B low, C mid, far-end star

def driver_deck(header, netlist, code_pu, code_pd):
    lines = [
        '* calibrated driver, levels and output impedance',
        f'.include {Path(header).resolve()}',
        f'.include {Path(netlist).resolve()}',
        f'.include {WIRE_DRV}',
        'Vvdd_out vdd_out 0 {vdd}',
        'Vvdd_pre vdd_pre 0 {vdd}',
        'Vhi hi_s 0 {vdd}',
        'Vlo lo_s 0 0',
    ]

    # rails and codes through the source resistance, held at DC
    states = {'a': (1, 0), 'b': (0, 1), 'c': (0, 0)}
    for wire, (up, dn) in states.items():
        for rail, level in (('up_main', up), ('up_post', up), ('dn_main', dn), ('dn_post', dn)):
            lines.append(f'R{wire}_{rail} {"hi_s" if level else "lo_s"} {wire}_{rail} {SOURCE_OHM}')
    enables = []
    for prefix, code, count in (('mpu', code_pu, 7), ('mpd', code_pd, 7), ('ppu', 0, 5), ('ppd', 0, 5)):
        for bit, level in enumerate(_bits(code, count)):
            lines.append(f'R{prefix}{bit} {"hi_s" if level else "lo_s"} {prefix}{bit} {SOURCE_OHM}')
            enables.append(f'{prefix}{bit}')
    for wire in states:
        rails = ' '.join(f'{wire}_{rail}' for rail in ('up_main', 'up_post', 'dn_main', 'dn_post'))
        lines.append(f'Xw{wire} {rails} {" ".join(enables)} drv_{wire} vdd_pre vdd_out 0 wire_drv')
        lines += [
            f'Vsense_{wire} drv_{wire} pad_{wire} 0',
            f'Itest_{wire} 0 pad_{wire} 0',
            f'Cpad_{wire} pad_{wire} 0 {PAD_FF}f',
            f'Rt_{wire} pad_{wire} star {TERMINATION_OHM}',
        ]
    lines += [
        'Cstar star 0 1p',
        '.control',
        'set num_threads=1',
        'op',
        'echo "levels $&v(pad_a) $&v(pad_b) $&v(pad_c) $&i(vsense_a) $&i(vsense_b)"',
        f'alter itest_a dc = {TEST_CURRENT}',
        'op',
        'echo "test_a $&v(pad_a) $&i(vsense_a)"',
        'alter itest_a dc = 0',
        f'alter itest_b dc = {TEST_CURRENT}',
        'op',
        'echo "test_b $&v(pad_b) $&i(vsense_b)"',
        '.endc',
        '.end',
        '',
    ]
    return '\n'.join(lines)


def read_driver(log_text):
    found = {}
    for line in log_text.splitlines():
        tokens = line.split()
        if tokens[:1] in (['levels'], ['test_a'], ['test_b']):
            try:
                found[tokens[0]] = [float(token) for token in tokens[1:]]
            except ValueError:
                raise BenchError(f'garbled driver line {line!r}') from None
    for name, count in (('levels', 5), ('test_a', 2), ('test_b', 2)):
        if len(found.get(name, [])) != count:
            raise BenchError(f'driver run printed no {name} line')
    return found


def driver_figures(found):
    v_high, v_low, v_mid, i_high, i_low = found['levels']
    swing = v_high - v_low
    if swing <= 0:
        raise BenchError(f'high level {v_high:.4f} V is not above low level {v_low:.4f} V')

    # Vsense carries the driver's current out of the pad, so a pad pushed up takes less of it.
    zout_up = (found['test_a'][0] - v_high) / (i_high - found['test_a'][1])
    zout_down = (found['test_b'][0] - v_low) / (i_low - found['test_b'][1])
    return {
        'level_high_v': v_high,
        'level_low_v': v_low,
        'level_mid_v': v_mid,
        'zout_up_ohm': zout_up,
        'zout_down_ohm': zout_down,
        'mid_error_pct': mid_error_pct(v_high, v_mid, v_low),
    }


def mid_error_pct(v_high, v_mid, v_low):
    swing = v_high - v_low
    if not swing > 0:
        raise BenchError(f'no swing: high {v_high} V, low {v_low} V')
    return abs(v_mid - (v_high + v_low) / 2) / swing * 100


def main():
    names = ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_REXT_SCALE')
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f'driver: missing environment variable {", ".join(missing)}', file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ['SIGNOFF_VDD'])
        rext_scale = float(os.environ['SIGNOFF_REXT_SCALE'])
    except ValueError:
        print('driver: SIGNOFF_VDD and SIGNOFF_REXT_SCALE must be numbers', file=sys.stderr)
        return 2
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    workdir = Path(os.environ['SIGNOFF_DIR'])
    seed = os.environ.get('SIGNOFF_SEED', '')
    started = time.time()

    try:
        for name in (header, netlist, WIRE_DRV):
            if not Path(name).is_file():
                raise BenchError(f'{name}: no such file')
        check_zcal_pins(netlist)
        workdir.mkdir(parents=True, exist_ok=True)

        # impedance loop closed on the zcal block
        plant = TransistorZcal(header, netlist, workdir, vdd)
        result = calibration.calibrate(plant)
        print(f'zcal_decisions = {result.decisions}')
        print(f'zcal_runs = {plant.runs}')
        for (sel_pd, swap), code in sorted(result.results.items()):
            print(f'zcal_result_{"pd" if sel_pd else "pu"}_swap{swap} = {code}')
        if not result.done:
            raise BenchError(f'calibration failed in the {result.step} step: {result.reason}')
        print(f'zcode_pu = {result.code_pu}')
        print(f'zcode_pd = {result.code_pd}')

        # out after a one-code step onto the straight result of each step
        for sel_pd, step in ((0, 'pu'), (1, 'pd')):
            fixed_code = result.code_pu if sel_pd else 0
            reach, leave = settle(workdir, f'zcal_settle_{step}', header, netlist, vdd, sel_pd, fixed_code,
                                  result.results[(sel_pd, 0)])
            print(f'zcal_settle_{step}_ns = {max(reach, leave):.1f}')

        # driver at the stored codes
        deck = driver_deck(header, netlist, result.code_pu, result.code_pd)
        figures = driver_figures(read_driver(_run(workdir, 'driver_levels.sp', deck)))
    except (BenchError, calibration.CalibrationError) as error:
        print(f'driver: {error}', file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f'{name} = {value:.4f}')
    zcal_instances = _instances(subckt_text(netlist, 'zcal'))
    per_wire = sum(_instances(subckt_text(netlist, cell)) * _count(WIRE_DRV, cell) for cell in ('predrv', 'sst_seg', 'tx_pad'))
    print(f'rext_ohm = {300 * rext_scale:.2f}')
    print(f'zcal_instances = {zcal_instances}')
    print(f'driver_instances = {3 * per_wire}')
    print(f'mismatch_seed = {seed if seed else 0}')
    print(f'cpu_seconds = {_cpu_seconds():.1f}')
    print(f'peak_mb = {spice.children_usage()[1]:.0f}')
    print(f'wall_seconds = {time.time() - started:.1f}')
    return 0


def _count(path, cell):
    count = 0
    for line in Path(path).read_text().splitlines():
        tokens = [token for token in line.split() if '=' not in token]
        if line[:1] in ('X', 'x') and tokens[-1] == cell:
            count += 1
    return count


if __name__ == '__main__':
    sys.exit(main())
