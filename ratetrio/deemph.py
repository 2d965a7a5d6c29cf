"""De-emphasis bench: steady and transition levels of the wire driver at every post setting."""

import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from ratetrio import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ('predrv', 'sst_seg', 'tx_pad')
SOURCE_OHM = 500
TERMINATION_OHM = 50
PAD_CAP = '200f'

# lowest code the impedance loop may return, where the steps are coarsest, and the typical code
CODES = (56, 80)
MAIN_BITS = 7
POST_BITS = 5
POST_UNITS = 31
MIN_DIFFERENCE = 11

# rails (up_main, up_post, dn_main, dn_post); post rails carry the previous bit
RAILS = {
    ('high', 'steady'): (1, 1, 0, 0),
    ('high', 'transition'): (1, 0, 0, 1),
    ('low', 'steady'): (0, 0, 1, 1),
    ('low', 'transition'): (0, 1, 1, 0),
    ('mid', 'steady'): (0, 0, 0, 0),
    ('mid', 'transition'): (0, 0, 0, 0),
}
WIRE_LEVELS = {'a': 'high', 'b': 'low', 'c': 'mid'}
STATES = ('steady', 'transition')
RAIL_PORTS = ('up_main', 'up_post', 'dn_main', 'dn_post')
POINT = re.compile(r'^deemph_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$')
LEVEL = re.compile(r'^v\(pad_([abc])\)\s*=\s*(\S+)\s*$')


class DeemphError(Exception):
    pass


def post_settings(code):
    """Every post setting P from 0 up to the clamp (code - 2P >= 11, P <= 31)."""
    if code - MIN_DIFFERENCE < 0:
        raise DeemphError(f'code {code} leaves no post setting')
    top = min((code - MIN_DIFFERENCE) // 2, POST_UNITS)
    return list(range(top + 1))


def array_codes(code, post):
    main = code - post
    if not 0 <= main < 2 ** MAIN_BITS or not 0 <= post < 2 ** POST_BITS:
        raise DeemphError(f'code {code} with post {post} does not fit the arrays')
    return main, post


def parse_points(text):
    """Map (code, post, state) to the pad voltages (a, b, c) that follow each marker line."""
    points = {}
    key = None
    levels = {}
    for line in text.splitlines() + ['deemph_end']:
        if line.startswith('deemph_'):
            if key is not None:
                if sorted(levels) != ['a', 'b', 'c']:
                    raise DeemphError(f'point {key} has pad levels {sorted(levels)}, not a, b and c')
                points[key] = (levels['a'], levels['b'], levels['c'])
            key, levels = None, {}
            if line == 'deemph_end':
                break
            match = POINT.match(line)
            if not match:
                raise DeemphError(f'garbled line in the ngspice output: {line!r}')
            code, post, state = match.groups()
            if state not in STATES:
                raise DeemphError(f'unknown state {state!r} in {line!r}')
            try:
                key = (int(code), int(post), state)
            except ValueError as error:
                raise DeemphError(f'garbled line in the ngspice output: {line!r}') from error
            if key in points:
                raise DeemphError(f'point {key} printed twice')
            continue

        match = LEVEL.match(line.strip())
        if match and key is not None:
            wire, text_value = match.groups()
            try:
                value = float(text_value)
            except ValueError as error:
                raise DeemphError(f'garbled level in {line!r}') from error
            if not math.isfinite(value) or wire in levels:
                raise DeemphError(f'bad or repeated level in {line!r}')
            levels[wire] = value
    return points


def deemphasis_db(steady, transition):
    """De-emphasis of the high (a) and low (b) wire, swings taken from the mid wire (c)."""
    results = []
    for sign, wire in ((1, 0), (-1, 1)):
        steady_swing = sign * (steady[wire] - steady[2])
        transition_swing = sign * (transition[wire] - transition[2])
        if steady_swing <= 0 or transition_swing <= 0:
            raise DeemphError(f'no swing from mid: steady {steady}, transition {transition}')
        results.append(20 * math.log10(transition_swing / steady_swing))
    return tuple(results)


def largest_step(values):
    """Largest difference between adjacent settings, either direction."""
    if len(values) < 2:
        raise DeemphError('a step needs at least two settings')
    return max(abs(after - before) for before, after in zip(values, values[1:]))


def sweep(points, code):
    """De-emphasis of every setting at one code, and the figures over them."""
    table = []
    for post in post_settings(code):
        try:
            steady = points[(code, post, 'steady')]
            transition = points[(code, post, 'transition')]
        except KeyError as error:
            raise DeemphError(f'no operating point for code {code}, post {post}: {error}') from None
        high, low = deemphasis_db(steady, transition)
        table.append({'post': post, 'high_db': high, 'low_db': low,
                      'steady': steady, 'transition': transition})

    highs = [row['high_db'] for row in table]
    lows = [row['low_db'] for row in table]
    return table, {
        'off_db': max(abs(highs[0]), abs(lows[0])),
        'max_db': min(highs[-1], lows[-1]),
        'step_db': max(largest_step(highs), largest_step(lows)),
        'max_post': table[-1]['post'],
    }


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    return lines


def count_devices(text, top):
    """Kit device instances (sky130_fd_pr__*) under one subcircuit, flattened; m does not add any."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        keyword = words[0].lower()
        if keyword == '.subckt':
            current = words[1]
            subckts[current] = []
        elif keyword == '.ends':
            current = None
        elif current is not None and keyword.startswith('x'):
            positional = [word for word in words[1:] if '=' not in word]
            if not positional:
                raise DeemphError(f'instance without a cell: {line!r}')
            subckts[current].append(positional[-1])

    def count(name, path):
        if name in path:
            raise DeemphError(f'{name} contains itself')
        if name not in subckts:
            raise DeemphError(f'no .subckt {name}')
        total = 0
        for cell in subckts[name]:
            if cell.startswith('sky130_fd_pr__'):
                total += 1
            else:
                total += count(cell, path + (name,))
        return total

    return count(top, ())


def ideal_db(code, post):
    return -20 * math.log10(1 - 2 * post / code)


def bit_sources(prefix, width):
    lines = []
    for index in range(width):
        lines.append(f'V{prefix}{index} {prefix}{index}_src 0 0\n'
                     f'R{prefix}{index} {prefix}{index}_src {prefix}{index} {SOURCE_OHM}')
    return '\n'.join(lines)


def rail_sources():
    lines = []
    for wire in WIRE_LEVELS:
        for port in RAIL_PORTS:
            lines.append(f'V{wire}_{port} {wire}_{port}_src 0 0\n'
                         f'R{wire}_{port} {wire}_{port}_src {wire}_{port} {SOURCE_OHM}')
    return '\n'.join(lines)


def alter_lines(prefix, value, width, vdd):
    return [f'alter v{prefix}{index} dc = {vdd if (value >> index) & 1 else 0}' for index in range(width)]


def control(vdd, codes=CODES):
    lines = []
    for code in codes:
        for post in post_settings(code):
            main, post_code = array_codes(code, post)
            for side in ('pu', 'pd'):
                lines += alter_lines(f'm{side}', main, MAIN_BITS, vdd)
                lines += alter_lines(f'p{side}', post_code, POST_BITS, vdd)
            for state in STATES:
                for wire, level in WIRE_LEVELS.items():
                    for port, bit in zip(RAIL_PORTS, RAILS[(level, state)]):
                        lines.append(f'alter v{wire}_{port} dc = {vdd if bit else 0}')
                lines.append('op')
                lines.append(f'echo "deemph_point {code} {post} {state}"')
                lines.append('print v(pad_a) v(pad_b) v(pad_c)')
    return '\n'.join(lines)


def deck(header, cells, vdd, codes=CODES):
    code_pins = ' '.join([f'mpu{i}' for i in range(7)] + [f'mpd{i}' for i in range(7)] +
                     [f'ppu{i}' for i in range(5)] + [f'ppd{i}' for i in range(5)])
    wires = []
    for wire in WIRE_LEVELS:
        rails = ' '.join(f'{wire}_{port}' for port in RAIL_PORTS)
        wires.append(f'X{wire} {rails}\n+ {code_pins}\n+ pad_{wire} vdd_pre vdd_out 0 wire_drv\n'
                     f'Rt_{wire} pad_{wire} star {TERMINATION_OHM}\n'
                     f'Cpad_{wire} pad_{wire} 0 {PAD_CAP}')
    wire_text = '\n'.join(wires)
    return f"""* de-emphasis levels of three wire drivers into the far-end star
.include {header}
{cells}
.include {ROOT / 'spice/wire_drv.spice'}

Vvdd_pre vdd_pre 0 {{vdd}}
Vvdd_out vdd_out 0 {{vdd}}

{rail_sources()}

{bit_sources('mpu', MAIN_BITS)}
{bit_sources('mpd', MAIN_BITS)}
{bit_sources('ppu', POST_BITS)}
{bit_sources('ppd', POST_BITS)}

{wire_text}
Cstar star 0 1p

.control
set num_threads=1
set numdgt=10
{control(vdd, codes)}
.endc
.end
"""


def cells_text(netlist):
    from ratetrio.lane import split_subckts
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise DeemphError(f'cell netlist {path} not found')
    blocks = split_subckts(path.read_text())
    missing = [cell for cell in CELLS if cell not in blocks]
    if missing:
        raise DeemphError(f'no transistor netlist for {", ".join(missing)} in {path}')
    return '\n\n'.join(blocks[cell] for cell in CELLS)


def run(deck_path):
    # ngspice's notes (gmin stepping and the like) go to stderr and can land inside a printed line,
    # so the levels are read from stdout alone
    result = subprocess.run(['ngspice', '-b', str(deck_path)], cwd=deck_path.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log = result.stdout + '\n' + result.stderr
    deck_path.with_suffix('.log').write_text(log)
    failed = r'^\s*(Error|error:)|singular matrix|no convergence|simulation\(s\) aborted|iteration limit'
    if result.returncode != 0 or re.search(failed, log, re.MULTILINE | re.IGNORECASE):
        tail = '\n'.join(log.splitlines()[-15:])
        raise DeemphError(f'ngspice failed on {deck_path.name} (exit {result.returncode}):\n{tail}')
    return result.stdout


def write_table(path, tables):
    lines = ['code,post,main,high_db,low_db,ideal_db,a_steady_v,a_transition_v,'
             'b_steady_v,b_transition_v,c_steady_v,c_transition_v']
    for code, table in tables.items():
        for row in table:
            steady, transition = row['steady'], row['transition']
            lines.append(f"{code},{row['post']},{code - row['post']},{row['high_db']:.4f},"
                         f"{row['low_db']:.4f},{ideal_db(code, row['post']):.4f},"
                         f"{steady[0]:.5f},{transition[0]:.5f},{steady[1]:.5f},{transition[1]:.5f},"
                         f"{steady[2]:.5f},{transition[2]:.5f}")
    path.write_text('\n'.join(lines) + '\n')


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.corner_arguments(parser)
    args = parser.parse_args(argv)
    spice.require(parser, args)
    return args


def main(argv=None):
    args = parse_args(argv)
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(args.header).resolve()
    if not header.is_file():
        raise DeemphError(f'{header} not found')

    cells = cells_text(args.netlist)
    devices = count_devices(cells + '\n' + (ROOT / 'spice/wire_drv.spice').read_text(), 'wire_drv')

    # one ngspice process a code, run at once
    decks = []
    for code in CODES:
        deck_path = workdir / f'deemph_{code}.sp'
        deck_path.write_text(deck(header, cells, args.vdd, (code,)))
        decks.append(deck_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        outputs = list(pool.map(run, decks))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    points = parse_points('\n'.join(outputs))

    tables = {}
    figures = {}
    for code in CODES:
        table, summary = sweep(points, code)
        tables[code] = table
        suffix = '' if code == CODES[0] else f'_n{code}'
        for name in ('off_db', 'max_db', 'step_db', 'max_post'):
            figures[f'deemph_{name}{suffix}'] = summary[name]
    write_table(workdir / 'deemph_table.csv', tables)

    figures['deemph_code'] = CODES[0]
    figures['deemph_points'] = len(points)
    figures['wire_drv_devices'] = devices
    figures['deemph_cpu_s'] = cpu
    figures['deemph_instances'] = 3 * devices
    figures['peak_mb'] = spice.children_usage()[1]
    for name, value in figures.items():
        print(f'{name} = {value:.6g}' if isinstance(value, float) else f'{name} = {value}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except DeemphError as error:
        print(f'deemph: {error}', file=sys.stderr)
        sys.exit(1)
