import argparse
import hashlib
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ratetrio import netlist, spice

CODES = 64
PERIOD_PS = 800.0
RESULTS = 'delay_sweep.txt'
# The fifth edges are timed, and the fifth falling edge of ckd comes at about 6.2 ns for code 63 at ss on the
# drawn line.
SETTLED_EDGE = 5
TSTOP_NS = 6.8
SETTLED_FALL_PS = 4040
STOP_MARGIN_PS = 50
# ck_buf input before Rck: a first pulse a whole period wide, then a 50 % clock (ps, share of vdd)
CLOCK = ((0, 0), (20, 0), (60, 1), (820, 1), (860, 0), (1220, 0), (1260, 1), (1620, 1), (1660, 0),
         (2020, 0), (2060, 1), (2420, 1), (2460, 0), (2820, 0), (2860, 1), (3220, 1), (3260, 0),
         (3620, 0), (3660, 1), (4020, 1), (4060, 0))
# A 10 ps step limit moved the edge split of single codes by up to 0.4 ps at ff.
MAX_STEP_PS = 5
# The model's own sweep keeps 10 ps. At tt it moved both edges of every code by 1.8 ps alike, the steps by at
# most 0.23 ps and the edge split by at most 0.21 ps, in 199 CPU s against about 480 at 5 ps.
MODEL_STEP_PS = 10
# cells whose netlists a stored delay table comes from, and the script that draws delay_mux, so that a new
# layout asks for new tables too
TABLE_CELLS = ('ck_buf', 'delay_mux')
LAYOUT_SCRIPT = Path('layout/delay_mux.py')
LAYOUT_TAG = 'delay_mux_layout'
DIGEST_TAG = '# sha256'
# The range run's configuration lists delay_mux alone, so ck_buf comes from its schematic netlist.
CK_BUF_NETLIST = Path('build/xschem/ck_buf.spice')
# Code 63 runs first, so that code 0 after it stops in time without running again to the full stop.
RANGE_CODES = (CODES - 1, 0)
# A line that loses a pulse puts the timed edge a period later than the sweep's stop.
RANGE_TSTOP_NS = 7.8
FIRST_EDGES = 'first_edges.txt'


class DelaySweepError(Exception):
    pass


@dataclass
class Delays:
    rise: list
    fall: list


def clock_source():
    # Every corner must stay a breakpoint. A behavioural source of the same corners saved 5 % of the time points,
    # but at a 10 ps step limit it moved single delays by up to 1.2 ps at ff.
    points = ' '.join(f'{time_ps}p {"{vdd}" if level else 0}' for time_ps, level in CLOCK)
    return f'Vck ck_src 0 PWL({points})'


def sweep_deck(header, netlist, vdd, codes=range(CODES), results=RESULTS, max_step_ps=MAX_STEP_PS, includes=(),
               tstop_ns=TSTOP_NS, first_edges=None):
    half = vdd / 2
    lines = [
        '* delay_mux delay against code, driven by ck_buf',
        f'.include {Path(header).resolve()}',
        f'.include {Path(netlist).resolve()}',
        *(f'.include {Path(name).resolve()}' for name in includes),
        '',
        'Vvdd vdd 0 {vdd}',
        # The first pulse is a whole period wide. The first falling edge on a node with units switched off pumps
        # their floating plates and comes late, and at ss a narrow first pulse was lost on the way.
        clock_source(),
        'Rck ck_src ck_in 100',
        'Xbuf ck_in ck_a ck_b ck_c vdd 0 ck_buf',
    ]

    # codes set by alter between runs
    lines += [f'Vc{bit} c{bit} 0 0' for bit in range(6)]
    lines += [
        'Xline ck_a c0 c1 c2 c3 c4 c5 0 0 0 0 up_main up_post dn_main dn_post ckd vdd 0 delay_mux',
    ]

    # four predrv inputs and 40 fF of wire on main, one predrv input and 15 fF on post
    lines += [
        'Cup_main up_main 0 47f',
        'Cup_post up_post 0 17f',
        'Cdn_main dn_main 0 47f',
        'Cdn_post dn_post 0 17f',
    ]

    # Clock loads are lumped to keep the sweep near two CPU minutes. Four retime clock pins match 50 fF
    # within 1.5 ps on either edge of ckd. Each branch carries 15 fF of wire, a delay_mux ck_in adds about
    # 10 fF on wires B and C, and the line replica another 10 fF on wire B.
    lines += [
        'Cckd ckd 0 50f',
        'Cck_a ck_a 0 15f',
        'Cck_b ck_b 0 35f',
        'Cck_c ck_c 0 25f',
        '',
        '.control',
        'set num_threads=1',
        'save v(ck_in) v(ckd)',
    ]

    # One transient per code. The fifth edges are timed: after the wide first pulse a code's edges settle
    # over a few periods. On the schematic the second edges still split by 2 ps more than settled ones at ss,
    # and on the drawn line at ss the third rising edge of code 63 came 4.1 ps before the fifth, where the
    # fifth and the seventh agreed within 0.05 ps. Each transient
    # stops just after the falling edge that the code before it gave, because the delay grows by at most 8 ps a
    # step. A code later than that, such as one after a coarse bit swap, runs again to the full stop.
    measures = [
        'let rise = -1',
        'let fall = -1',
        f'meas tran rise trig v(ck_in) val={half} rise={SETTLED_EDGE} targ v(ckd) val={half} rise={SETTLED_EDGE}',
        f'meas tran fall trig v(ck_in) val={half} fall={SETTLED_EDGE} targ v(ckd) val={half} fall={SETTLED_EDGE}',
    ]
    lines.append(f'set tstop = {tstop_ns}n')
    for code in codes:
        for bit in range(6):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f'alter vc{bit} dc = {level}')
        lines += [f'tran 1p $tstop 0 {max_step_ps}p', *measures]
        lines += ['if (rise lt 0) or (fall lt 0)', 'destroy all', f'tran 1p {tstop_ns}n 0 {max_step_ps}p',
                  *measures, 'end']
        if first_edges:
            lines += [
                'let rise_first = -1',
                'let fall_first = -1',
                f'meas tran rise_first trig v(ck_in) val={half} rise=1 targ v(ckd) val={half} rise=1',
                f'meas tran fall_first trig v(ck_in) val={half} fall=1 targ v(ckd) val={half} fall=1',
                f'echo "{code} $&rise_first $&fall_first" >> {first_edges}',
            ]
        lines += [
            f'echo "{code} $&rise $&fall" >> {results}',
            f'let next = {SETTLED_FALL_PS}p + fall + {STOP_MARGIN_PS}p',
            'set tstop = "$&next"',
            'if fall lt 0',
            f'set tstop = {tstop_ns}n',
            'end',
            'destroy all',
        ]
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def read_results(path, codes=range(CODES)):
    """Delays of `codes` in that order, from the lines 'code rise fall' (s) that a sweep deck writes."""
    path = Path(path)
    if not path.is_file():
        raise DelaySweepError(f'{path}: no such file')
    place = {code: index for index, code in enumerate(codes)}
    rise = [None] * len(place)
    fall = [None] * len(place)
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith('#'):
            continue
        if len(tokens) != 3:
            raise DelaySweepError(f'{path}:{line_number}: expected code, rise and fall, got {line!r}')
        try:
            code = int(tokens[0])
            values = [float(token) for token in tokens[1:]]
        except ValueError:
            raise DelaySweepError(f'{path}:{line_number}: garbled line {line!r}') from None
        if code not in place:
            raise DelaySweepError(f'{path}:{line_number}: code {code} out of range')
        index = place[code]
        if rise[index] is not None:
            raise DelaySweepError(f'{path}:{line_number}: code {code} repeated')

        # A failed meas leaves the -1 set before it.
        for name, value in zip(('rise', 'fall'), values):
            if not math.isfinite(value) or value <= 0:
                raise DelaySweepError(f'{path}:{line_number}: no {name} edge found for code {code}')
        rise[index], fall[index] = (value * 1e12 for value in values)
    missing = [code for code, index in place.items() if rise[index] is None]
    if missing:
        raise DelaySweepError(f'{path}: no result for codes {missing[:8]}{"..." if len(missing) > 8 else ""}')
    return Delays(rise, fall)


def netlist_digest(path):
    """SHA-256 of a netlist, without xschem's line naming the folder it was netlisted from."""
    path = Path(path)
    if not path.is_file():
        raise DelaySweepError(f'{path}: no such netlist')
    lines = [line for line in path.read_text().splitlines() if not line.startswith('** sch_path:')]
    return hashlib.sha256('\n'.join(lines).encode()).hexdigest()


def layout_digest(path=LAYOUT_SCRIPT):
    path = Path(path)
    if not path.is_file():
        raise DelaySweepError(f'{path}: no such layout script')
    return hashlib.sha256(path.read_bytes()).hexdigest()


def table_digests(path):
    """Cell name to netlist digest, from the '# sha256 CELL HEX' lines of a stored table."""
    path = Path(path)
    if not path.is_file():
        raise DelaySweepError(f'{path}: no such file')
    digests = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(DIGEST_TAG):
            continue
        tokens = line.split()
        if len(tokens) != 4 or len(tokens[3]) != 64 or set(tokens[3]) - set('0123456789abcdef'):
            raise DelaySweepError(f'{path}:{line_number}: garbled digest line {line!r}')
        if tokens[2] in digests:
            raise DelaySweepError(f'{path}:{line_number}: digest of {tokens[2]} repeated')
        digests[tokens[2]] = tokens[3]
    missing = [cell for cell in TABLE_CELLS if cell not in digests]
    if missing:
        raise DelaySweepError(f'{path}: no digest of {", ".join(missing)}')
    return digests


def sweep(header, netlist, workdir, vdd, parts=2, max_step_ps=MAX_STEP_PS, codes=range(CODES), includes=(),
          tstop_ns=TSTOP_NS, first_edges=None):
    """The codes, all by default, split over `parts` ngspice processes that run at once; delays in code order."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist, *includes):
        if not Path(name).is_file():
            raise DelaySweepError(f'{name}: no such file')
    results = workdir / RESULTS
    if first_edges and (workdir / first_edges).exists():
        (workdir / first_edges).unlink()
    if results.exists():
        results.unlink()

    processes = []
    for part in range(parts):
        stem = f'delay_sweep_{part}'
        part_results = workdir / f'{stem}.txt'
        if part_results.exists():
            part_results.unlink()
        part_codes = codes[part * len(codes) // parts:(part + 1) * len(codes) // parts]
        (workdir / f'{stem}.sp').write_text(sweep_deck(header, netlist, vdd, part_codes, part_results.name,
                                                       max_step_ps, includes, tstop_ns, first_edges))
        log = open(workdir / f'{stem}.log', 'w')
        processes.append((subprocess.Popen(['ngspice', '-b', f'{stem}.sp'], cwd=workdir, stdout=log,
                                           stderr=subprocess.STDOUT), log, stem, part_results))
    failed = []
    for process, log, stem, _ in processes:
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f'ngspice exited with {process.returncode}, see {workdir / (stem + ".log")}')
    if failed:
        raise DelaySweepError('; '.join(failed))

    # one table of every code, read as a whole
    results.write_text(''.join(part.read_text() if part.is_file() else '' for *_, part in processes))
    return read_results(results, sorted(codes))


def sweep_instances(text):
    """Kit device instances of the sweep deck: ck_buf driving delay_mux."""
    return sum(netlist.count_instances(text, cell) for cell in ('ck_buf', 'delay_mux'))


def _edges(delays):
    for edge in (delays.rise, delays.fall):
        if len(edge) != CODES:
            raise ValueError(f'expected {CODES} delays per edge, got {len(edge)}')
    return delays.rise, delays.fall


def end_range_ps(delays):
    """Range of a table of two codes, the first and the last, on the shorter edge."""
    for edge in (delays.rise, delays.fall):
        if len(edge) != 2:
            raise ValueError(f'expected the delays of two codes per edge, got {len(edge)}')
    return min(last - first for first, last in (delays.rise, delays.fall))


def delay_range_ps(delays):
    return min(edge[-1] - edge[0] for edge in _edges(delays))


def delay_step_ps(delays):
    return max(edge[code + 1] - edge[code] for edge in _edges(delays) for code in range(CODES - 1))


def delay_reversals(delays):
    return sum(edge[code + 1] - edge[code] <= 0 for edge in _edges(delays) for code in range(CODES - 1))


def duty_cycle_pct(delays):
    # The ck_buf input is a 50 % clock, so ckd is high for half a period plus (fall - rise).
    rise, fall = _edges(delays)
    duties = [50 + 100 * (fall[code] - rise[code]) / PERIOD_PS for code in range(CODES)]
    return max(duties, key=lambda duty: abs(duty - 50))


def edge_split(delays):
    """Largest split of the two edges against code 0 and its code: (rise - rise[0]) - (fall - fall[0])."""
    rise, fall = _edges(delays)
    splits = [(rise[code] - rise[0]) - (fall[code] - fall[0]) for code in range(CODES)]
    worst = max(range(CODES), key=lambda code: (abs(splits[code]), -code))
    return splits[worst], worst


def code_nearest(delays, target_ps):
    rise, fall = _edges(delays)
    above = [(rise[code] + fall[code] - rise[0] - fall[0]) / 2 for code in range(CODES)]
    return min(range(CODES), key=lambda code: (abs(above[code] - target_ps), code))


def lost_edges(settled, first, limit_ps=PERIOD_PS / 4):
    """Codes whose settled edges lie a period or so away from their first ones: a clock pulse was lost."""
    lost = []
    for index, code in enumerate(sorted(RANGE_CODES)):
        for edge in ('rise', 'fall'):
            if abs(getattr(settled, edge)[index] - getattr(first, edge)[index]) > limit_ps:
                lost.append(f'{edge} of code {code}')
    return lost


def range_figures(delays):
    """Figures of a two-code run, code 0 and code 63, delays as the mean of the two edges."""
    return {
        'delay_range_ps': end_range_ps(delays),
        'delay_code0_ps': (delays.rise[0] + delays.fall[0]) / 2,
        f'delay_code{CODES - 1}_ps': (delays.rise[1] + delays.fall[1]) / 2,
    }


def main_range(header, netlist, workdir, vdd):
    ck_buf = CK_BUF_NETLIST.resolve()
    if not ck_buf.is_file():
        print(f'delay: {ck_buf}: no such file; the range run drives delay_mux from the ck_buf schematic netlist, '
              f'which make netlists writes', file=sys.stderr)
        return 2
    try:
        delays = sweep(header, netlist, workdir, vdd, parts=1, codes=RANGE_CODES, includes=(ck_buf,),
                       tstop_ns=RANGE_TSTOP_NS, first_edges=FIRST_EDGES)
        # A line that swallows a pulse moves the timed edges by a whole period from the first.
        lost = lost_edges(delays, read_results(Path(workdir) / FIRST_EDGES, sorted(RANGE_CODES)))
        if lost:
            raise DelaySweepError(f'ckd lost a clock pulse: the timed edge lies more than {PERIOD_PS / 4:.0f} ps '
                                  f'from the first for the {", ".join(lost)}')
        figures = range_figures(delays)
    except (DelaySweepError, ValueError) as error:
        print(f'delay: {error}', file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f'{name} = {value:.2f}')
    cpu, peak = spice.children_usage()
    print(f'cpu_s = {cpu:.1f}')
    print(f'peak_mb = {peak:.0f}')
    return 0


def main(argv=()):
    parser = argparse.ArgumentParser(prog='python3 -m ratetrio.delay')
    parser.add_argument('--range', action='store_true',
                        help=f'codes 0 and {CODES - 1} alone, with ck_buf from its schematic netlist')
    options = parser.parse_args(argv)

    names = ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD')
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f'delay: missing environment variable {", ".join(missing)}', file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ['SIGNOFF_VDD'])
    except ValueError:
        print(f'delay: SIGNOFF_VDD={os.environ["SIGNOFF_VDD"]!r} is not a number', file=sys.stderr)
        return 2
    if options.range:
        return main_range(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'], os.environ['SIGNOFF_DIR'], vdd)

    try:
        delays = sweep(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'],
                       os.environ['SIGNOFF_DIR'], vdd)
    except DelaySweepError as error:
        print(f'delay: {error}', file=sys.stderr)
        return 1

    print(f'delay_range_ps = {delay_range_ps(delays):.2f}')
    print(f'delay_step_ps = {delay_step_ps(delays):.2f}')
    print(f'delay_reversals = {delay_reversals(delays)}')
    print(f'duty_cycle_pct = {duty_cycle_pct(delays):.2f}')
    print(f'delay_code0_ps = {(delays.rise[0] + delays.fall[0]) / 2:.2f}')
    print(f'delay_code0_rise_ps = {delays.rise[0]:.2f}')
    print(f'delay_code0_fall_ps = {delays.fall[0]:.2f}')
    split, code = edge_split(delays)
    print(f'edge_split_ps = {abs(split):.2f}')
    print(f'edge_split_signed_ps = {split:.2f}')
    print(f'edge_split_code = {code}')

    cpu, peak = spice.children_usage()
    text = Path(os.environ['SIGNOFF_NETLIST']).read_text()
    print(f'sweep_instances = {sweep_instances(text)}')
    print(f'cpu_s = {cpu:.1f}')
    print(f'peak_mb = {peak:.0f}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
