"""Fixed relation of the 1.25 GHz clock to the phases, and the window in which ckr samples the ser5 bits."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from ratetrio import corners, measure, netlist, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ck_in rises this long after every ph0 rise, both at their sources and at half supply
CK_IN_DELAY_PS = 294.0

PERIOD = 800e-12
EDGE = 40e-12
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 500

# window deck timing: the first ser5 load at 4 ns, so that ckr runs evenly by then at every corner (the
# line drops its first clock pulse at ss and -20 C), each word launched 1.8 ns before its load
FIRST_LOAD = 4.0e-9
WORD = 5 * PERIOD
LAUNCH = FIRST_LOAD - 1.8e-9

# A rail word of alternate bits leaves every ser5 window with both polarities over two words, since a
# stream has five bits a word. The third word gives the first window a rise after the fall, and the
# run stops after its second bit.
WORDS = ((1, 0, 0, 1, 1, 0, 0, 1, 1, 0), (0, 1, 1, 0, 0, 1, 1, 0, 0, 1), (1, 0, 0, 1, 1, 0, 0, 1, 1, 0))
CHECKED_BITS = 11

# The edges of a corner's window are where a first retime takes a wrong bit or its clock-to-output
# grows by more than this over the same corner well inside the window.
PUSH_OUT = 20e-12
RESOLUTION_PS = 2.5
# The ser5 outputs drive the retimes' master nodes while those are open, so the data edges move by some
# tens of ps with the clock relation and the zero-margin edges of one run are only a guide.
SETUP_SEARCH_PS = (160.0, 40.0)
HOLD_SEARCH_PS = (80.0, 80.0)

STEP_LIMIT = 5e-12

CELLS = ('ser5', 'retime', 'ck_buf', 'ck_rep')
WAVES = ('v(ckr)', 'v(ser_e)', 'v(ser_o)', 'v(rt_e)', 'v(rt_o)')
CORNER_ORDER = ('tt', 'ss', 'ff', 'ss_cold', 'ff_hot', 'ss_rc_low', 'ff_rc_high')


class ClockError(Exception):
    pass


def source_delay(first_rise, delay_ps=CK_IN_DELAY_PS):
    """PULSE delay of the clock source whose rises come delay_ps after a ph0 rise at first_rise."""
    if not (math.isfinite(delay_ps) and 0 <= delay_ps < PERIOD * 1e12):
        raise ClockError(f'clock delay {delay_ps} ps is not within one period (0 to {PERIOD * 1e12:g} ps)')
    return (first_rise + delay_ps * 1e-12 - EDGE / 2) % PERIOD


def clock_source(node, first_rise, delay_ps=CK_IN_DELAY_PS):
    return (f'Vck {node}_src 0 PULSE(0 {{vdd}} {source_delay(first_rise, delay_ps):.6g} {EDGE:.3g} {EDGE:.3g} '
            f'{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})\n'
            f'Rck {node}_src {node} {CLOCK_SOURCE_OHM}')


def phase_sources(first_rise):
    """The five phases, each rising one period after the one before it and ph0 at first_rise. Every source
    starts within its first 4 ns, so some phases rise before ph0 does."""
    lines = []
    for phase in range(5):
        delay = (first_rise + phase * PERIOD - EDGE / 2) % (5 * PERIOD)
        lines.append(f'Vph{phase} ph{phase}_src 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} '
                     f'{PERIOD - EDGE:.6g} {5 * PERIOD:.6g})')
        lines.append(f'Rph{phase} ph{phase}_src ph{phase} {CLOCK_SOURCE_OHM}')
    return '\n'.join(lines)


# measurement

def _checked(t, *waveforms):
    try:
        return measure._check_waveforms(t, *waveforms)
    except measure.MeasureError as error:
        raise ClockError(str(error)) from None


def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated, and whether each one rises."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, above[index + 1]


def clock_rises(t, clock, level, start, stop):
    times, rising = crossings(t, clock, level)
    rises = times[rising & (times >= start) & (times <= stop)]
    if len(rises) < 3:
        raise ClockError(f'{len(rises)} clock rises between {start * 1e9:.3g} and {stop * 1e9:.3g} ns, '
                         'at least 3 needed')
    spacing = np.diff(rises)
    period = np.median(spacing)
    if np.abs(spacing - period).max() > 0.1 * period:
        raise ClockError(f'clock rises are not evenly spaced ({spacing.min() * 1e12:.1f} to '
                         f'{spacing.max() * 1e12:.1f} ps apart)')
    return rises


@dataclass
class Margins:
    setup: float
    hold: float
    changes: int
    setup_stream: str
    hold_stream: str
    setup_at: float
    hold_at: float


def sampling_margins(t, clock, streams, level, start, stop=None):
    """Smallest setup and hold of every data change against the clock rises after and before it.

    A change counts only with a clock rise on either side of it within the span, so the setup of a
    change is the time to the rise that samples the new bit, and its hold the time from the rise that
    sampled the old one.
    """
    if not streams:
        raise ClockError('no data stream given')
    names = list(streams)
    t, checked = _checked(t, clock, *(streams[name] for name in names))
    clock, data = checked[0], dict(zip(names, checked[1:]))
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise ClockError(f'span {start * 1e9:.4g} to {stop * 1e9:.4g} ns outside the waveform '
                         f'{t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns')
    rises = clock_rises(t, clock, level, start, stop)

    setup = hold = None
    changes = 0
    for name in names:
        times, _ = crossings(t, data[name], level)
        times = times[(times > rises[0]) & (times < rises[-1])]
        for change in times:
            after = rises[np.searchsorted(rises, change, side='right')]
            before = rises[np.searchsorted(rises, change, side='right') - 1]
            changes += 1
            if setup is None or after - change < setup[0]:
                setup = (after - change, name, change)
            if hold is None or change - before < hold[0]:
                hold = (change - before, name, change)
    if not changes:
        raise ClockError(f'no data change between clock rises in {", ".join(names)}')
    return Margins(setup=setup[0], hold=hold[0], changes=changes, setup_stream=setup[1],
                   hold_stream=hold[1], setup_at=setup[2], hold_at=hold[2])


@dataclass
class Capture:
    errors: int
    latency: int
    clock_to_q: dict
    first_sample: float = 0.0


def captured(t, clock, q, level, start, sent, max_latency=3):
    """The bits that a flip-flop on clock gave out, against those sent, and its slowest clock-to-output
    for a rising and a falling q."""
    t, (clock, q) = _checked(t, clock, q)
    sent = np.asarray(sent, dtype=int)
    if sent.ndim != 1 or len(sent) < 2 or not np.isin(sent, (0, 1)).all():
        raise ClockError('sent bits must be a sequence of at least two 0s and 1s')
    rises = clock_rises(t, clock, level, start, t[-1])
    period = float(np.median(np.diff(rises)))

    # q just before the next rise, so a late output still counts against its own clock edge
    held = (np.interp(rises[:-1] + 0.95 * period, t, q) > level).astype(int)
    best = None
    for latency in range(max_latency + 1):
        window = held[latency:latency + len(sent)]
        if len(window) < len(sent):
            break
        errors = int(np.count_nonzero(window != sent))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise ClockError(f'{len(held)} clock rises for {len(sent)} sent bits')

    times, rising = crossings(t, q, level)
    slowest = {'rise': None, 'fall': None}
    for time, up in zip(times, rising):
        index = np.searchsorted(rises, time, side='right') - 1
        if index < 0:
            continue
        delay = time - rises[index]
        key = 'rise' if up else 'fall'
        if slowest[key] is None or delay > slowest[key]:
            slowest[key] = delay
    return Capture(errors=best[0], latency=best[1], clock_to_q=slowest, first_sample=float(rises[best[1]]))


def push_out(capture, reference):
    """Largest growth of the slowest clock-to-output, rising or falling, against a reference run."""
    growth = []
    for key in ('rise', 'fall'):
        now, then = capture.clock_to_q[key], reference.clock_to_q[key]
        if now is None or then is None:
            raise ClockError(f'no {key} of q to compare')
        growth.append(now - then)
    return max(growth)


# window deck

def stream_bits(words, parity):
    return [bit for word in words for bit in word[parity::2]]


def rail_source(index, words):
    times = [LAUNCH + number * WORD for number in range(len(words))]
    times[0] = 0.0
    levels = ['{vdd}' if word[index] else '0' for word in words]
    points = [f'0 {levels[0]}']
    for level, before, at in zip(levels[1:], levels[:-1], times[1:]):
        if level != before:
            points.append(f'{at:.6g} {before} {at + EDGE:.6g} {level}')
    body = ' '.join(points)
    return (f'Vd{index} d{index}_src 0 PWL({body})\n'
            f'Rd{index} d{index}_src d{index} {DATA_SOURCE_OHM}')


def stop_time(words):
    return FIRST_LOAD + (len(words) - 1) * WORD + 3.5 * PERIOD


def first_ph0():
    return FIRST_LOAD + 2 * PERIOD


def window_deck(header, cells_path, delay_ps, data_path, words=WORDS, step=STEP_LIMIT):
    rails = '\n'.join(rail_source(index, words) for index in range(10))
    others = '\n'.join(f'Xrt{number} toggle ckr rt{number} vdd 0 retime\nCrt{number} rt{number} 0 6f'
                       for number in range(10))
    return f"""* ser5 bits against the ckr rise that samples them, ck_in {delay_ps:.2f} ps after ph0
.include {header}
.include {cells_path}

Vvdd vdd 0 {{vdd}}

{clock_source('ck_in', first_ph0(), delay_ps)}
{phase_sources(first_ph0())}

* phase inputs of the other ten ser5s of a lane, by their charge at tt
Cph0 ph0 0 40f
Cph1 ph1 0 40f
Cph2 ph2 0 40f
Cph3 ph3 0 80f
Cph4 ph4 0 40f

{rails}

Xser_e d0 d2 d4 d6 d8 ph0 ph1 ph2 ph3 ph4 ser_e vdd 0 ser5
Xser_o d1 d3 d5 d7 d9 ph0 ph1 ph2 ph3 ph4 ser_o vdd 0 ser5

* clock buffer and line replica, each branch with a delay_mux input and 15 fF of wire
Xck ck_in ck_a ck_b ck_c vdd 0 ck_buf
Xrep ck_b ckr vdd 0 ck_rep
Cck_a ck_a 0 25f
Cck_b ck_b 0 25f
Cck_c ck_c 0 25f
Cw_ckr ckr 0 45f

* first retimes, each output with a retime input on ckd and 3 fF of wire
Xrt_e ser_e ckr rt_e vdd 0 retime
Xrt_o ser_o ckr rt_o vdd 0 retime
Crt_e rt_e 0 6f
Crt_o rt_o 0 6f

* the lane's other ten first retimes, on toggling data
Vtoggle toggle_src 0 PULSE(0 {{vdd}} {FIRST_LOAD + 300e-12:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD - EDGE:.6g} {2 * PERIOD:.6g})
Rtoggle toggle_src toggle {DATA_SOURCE_OHM}
{others}

.control
set num_threads=1
set wr_singlescale
option noinit
save {' '.join(WAVES)}
tran 1p {stop_time(words):.6g} 0 {step:.3g}
wrdata {data_path} {' '.join(WAVES)}
.endc
.end
"""


def deck_instances(cells_path):
    text = pathlib.Path(cells_path).read_text()
    counts = {name: netlist.count_instances(text, name) for name in CELLS}
    return 2 * counts['ser5'] + 12 * counts['retime'] + counts['ck_buf'] + counts['ck_rep']


# runs

@dataclass
class Probe:
    delay_ps: float
    margins: Margins
    captures: dict
    cpu_s: float

    @property
    def errors(self):
        return sum(capture.errors for capture in self.captures.values())


def probe(folder, header, cells_path, vdd, delay_ps, step=STEP_LIMIT):
    """One run of the window deck with ck_in delay_ps after ph0."""
    source_ps = delay_ps % (PERIOD * 1e12)
    name = f'window_{source_ps:06.2f}'
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f'{name}.sp'
    data_path = folder / f'{name}.dat'
    deck.write_text(window_deck(header, cells_path, source_ps, data_path, step=step))
    run = spice.run(deck, folder / f'{name}.log')
    waves = measure.load_wrdata(data_path, WAVES)
    t, ckr, level = waves['time'], waves['v(ckr)'], vdd / 2
    margins = sampling_margins(t, ckr, {'even': waves['v(ser_e)'], 'odd': waves['v(ser_o)']}, level, FIRST_LOAD)
    captures = {parity: captured(t, ckr, waves[f'v(rt_{parity[0]})'], level, FIRST_LOAD,
                                 stream_bits(WORDS, index)[:CHECKED_BITS])
                for index, parity in enumerate(('even', 'odd'))}
    data_path.unlink()
    return Probe(delay_ps, margins, captures, run.cpu_s)


def samples(result, reference):
    """Every bit taken, by the clock edge that took it in the reference run, and in time.

    Past the edge of the window a retime takes the next or the previous bit, which reads as a clean
    stream one bit early or late, so the edge that samples the first bit must move with the clock.
    """
    moved = (result.delay_ps - reference.delay_ps) * 1e-12
    for key, capture in result.captures.items():
        expected = reference.captures[key].first_sample + moved
        if capture.errors or abs(capture.first_sample - expected) > PERIOD / 2:
            return False
        if push_out(capture, reference.captures[key]) > PUSH_OUT:
            return False
    return True


def edge(run, reference, inside, outside):
    """Bisection for the last relation, from inside towards outside, at which the corner still samples."""
    runs = []
    moved_in = moved_out = False
    while abs(inside - outside) > RESOLUTION_PS:
        middle = (inside + outside) / 2
        result = run(middle)
        runs.append(result)
        if samples(result, reference):
            inside, moved_in = middle, True
        else:
            outside, moved_out = middle, True
    if not moved_out:
        result = run(outside)
        runs.append(result)
        if samples(result, reference):
            raise ClockError(f'the ser5 bit is still sampled at {outside:.1f} ps, beyond the search')
    if not moved_in:
        result = run(inside)
        runs.append(result)
        if not samples(result, reference):
            raise ClockError(f'the ser5 bit is not sampled at {inside:.1f} ps, inside the search')
    return inside, runs


@dataclass
class CornerWindow:
    corner: str
    at: Probe
    early: float
    late: float
    runs: int
    cpu_s: float


def corner_window(corner, folder, cells_path, delay_ps, pdk_root, jobs=1):
    """Window of ck_in delays in which the corner's first retimes take every ser5 bit."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / 'header.spice'
    header.write_text(corners.header(corner, pdk_root))

    def run(delay):
        return probe(folder, header, cells_path, corner.vdd, delay)

    at = run(delay_ps)
    if at.errors:
        centre = delay_ps + PERIOD * 1e12 / 2
    else:
        centre = delay_ps + (at.margins.hold - at.margins.setup) * 1e12 / 2
    reference = at
    runs = [at]
    if at.errors or min(at.margins.setup, at.margins.hold) < 150e-12:
        reference = run(centre)
        runs.append(reference)
        if reference.errors:
            raise ClockError(f'{corner.name}: the first retimes lose bits at ck_in {centre % (PERIOD * 1e12):.1f} ps '
                             'after ph0, the centre of the bit')

    # zero-margin edges from the reference run, then the search inside them
    setup_zero = reference.delay_ps - reference.margins.setup * 1e12
    hold_zero = reference.delay_ps + reference.margins.hold * 1e12
    searches = ((setup_zero + SETUP_SEARCH_PS[0], setup_zero - SETUP_SEARCH_PS[1]),
                (hold_zero - HOLD_SEARCH_PS[0], hold_zero + HOLD_SEARCH_PS[1]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        found = [pool.submit(edge, run, reference, inside, outside) for inside, outside in searches]
        (early, early_runs), (late, late_runs) = (future.result() for future in found)
    runs += early_runs + late_runs
    return CornerWindow(corner.name, at, early, late, len(runs), sum(result.cpu_s for result in runs))


# the common window

def common_window(windows, period_ps=PERIOD * 1e12, grid_ps=0.1):
    """Largest arc of ck_in delays that lies inside every corner's window, on a circle of one period.

    Each window is (early, late) in ps, early before late and less than a period apart. Returns the
    arc's early and late ends, with the late end past the early one, and its centre, all taken into
    0 to one period at the early end.
    """
    if not windows:
        raise ClockError('no corner window given')
    points = int(round(period_ps / grid_ps))
    inside = np.ones(points, dtype=bool)
    grid = np.arange(points) * grid_ps
    for name, (early, late) in windows.items():
        if not (math.isfinite(early) and math.isfinite(late)) or not 0 < late - early < period_ps:
            raise ClockError(f'{name}: window {early:.1f} to {late:.1f} ps is not an arc of the period')
        inside &= (grid - early) % period_ps <= late - early
    if not inside.any():
        raise ClockError('no ck_in delay lies inside every corner\'s window')
    if inside.all():
        raise ClockError('every ck_in delay lies inside every window')

    # the longest run of feasible points, around the circle
    start = int(np.argmin(inside))
    rolled = np.roll(inside, -start)
    best = (0, 0)
    run_start = None
    for index, value in enumerate(np.append(rolled, False)):
        if value and run_start is None:
            run_start = index
        elif not value and run_start is not None:
            if index - run_start > best[1] - best[0]:
                best = (run_start, index)
            run_start = None
    early = ((best[0] + start) * grid_ps) % period_ps
    late = early + (best[1] - best[0] - 1) * grid_ps
    return early, late, ((early + late) / 2) % period_ps


def margins_at(window, delay_ps, period_ps=PERIOD * 1e12):
    """How far ck_in may move earlier and later from delay_ps before it leaves a corner's window."""
    early, late = window
    turns = math.floor((delay_ps - early) / period_ps)
    early, late = early + turns * period_ps, late + turns * period_ps
    return delay_ps - early, late - delay_ps


def report(found, delay_ps):
    period_ps = PERIOD * 1e12
    windows = {item.corner: (item.early, item.late) for item in found}
    early, late, centre = common_window(windows)
    lines = [f'ck_in delay under test: {delay_ps:.1f} ps after ph0',
             '',
             f'{"corner":<12}{"setup":>8}{"hold":>8}{"early":>9}{"late":>9}{"width":>8}'
             f'{"earlier":>9}{"later":>8}{"runs":>6}{"CPU s":>8}']
    for item in found:
        earlier, later = margins_at((item.early, item.late), delay_ps)
        lines.append(f'{item.corner:<12}{item.at.margins.setup * 1e12:8.1f}{item.at.margins.hold * 1e12:8.1f}'
                     f'{item.early % period_ps:9.1f}{item.late % period_ps:9.1f}{item.late - item.early:8.1f}'
                     f'{earlier:9.1f}{later:8.1f}{item.runs:6d}{item.cpu_s:8.0f}')
    lines += ['', f'common window {early:.1f} to {late % period_ps:.1f} ps, {late - early:.1f} ps wide, '
              f'centre {centre:.1f} ps (+-{(late - early) / 2:.1f} ps)']
    for item in found:
        earlier, later = margins_at((item.early, item.late), centre)
        lines.append(f'  at the centre, {item.corner} allows {earlier:.1f} ps earlier and {later:.1f} ps later')
    return '\n'.join(lines), {'window_early_ps': early, 'window_late_ps': late % period_ps,
                               'window_width_ps': late - early, 'window_centre_ps': centre}


def check(chosen, workdir, cells_path, delay_ps, pdk_root, jobs):
    """Setup, hold and bits taken at one delay, a run a corner."""
    def one(corner):
        folder = workdir / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / 'header.spice'
        header.write_text(corners.header(corner, pdk_root))
        return probe(folder, header, cells_path, corner.vdd, delay_ps)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        results = list(pool.map(one, chosen))
    lines = [f'ck_in delay under test: {delay_ps:.1f} ps after ph0', '',
             f'{"corner":<12}{"setup":>8}{"hold":>8}{"errors":>8}{"changes":>9}{"CPU s":>8}']
    for corner, result in zip(chosen, results):
        lines.append(f'{corner.name:<12}{result.margins.setup * 1e12:8.1f}{result.margins.hold * 1e12:8.1f}'
                     f'{result.errors:8d}{result.margins.changes:9d}{result.cpu_s:8.0f}')
    text = '\n'.join(lines)
    print(text)
    (workdir / 'check.txt').write_text(text + '\n')
    return 1 if any(result.errors for result in results) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--corners', nargs='+', default=list(CORNER_ORDER),
                        help='sign-off corners and crossings (default: all seven)')
    parser.add_argument('--delay', type=float, default=CK_IN_DELAY_PS,
                        help='ck_in delay after ph0 under test, ps (default: the fixed relation)')
    parser.add_argument('--workdir', default=str(ROOT / 'build/runs/clock'))
    parser.add_argument('--jobs', type=int, default=2, help='ngspice runs at once, 1 or 2')
    parser.add_argument('--no-search', action='store_true',
                        help='one run a corner at the delay under test, without the window\'s edges')
    args = parser.parse_args(argv)
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        parser.error('PDK_ROOT is not set')
    try:
        chosen = [corners.by_name(name) for name in args.corners]
    except KeyError as error:
        parser.error(str(error))

    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells_path = workdir / 'cells.spice'
    cells_path.write_text(corners.cells(CELLS, ROOT / 'build/xschem'))
    print(f'window deck: {deck_instances(cells_path)} kit device instances', flush=True)
    if args.no_search:
        return check(chosen, workdir, cells_path, args.delay, pdk_root, args.jobs)
    found = []
    for corner in chosen:
        item = corner_window(corner, workdir / corner.name, cells_path, args.delay, pdk_root, args.jobs)
        print(f'{corner.name}: setup {item.at.margins.setup * 1e12:.1f} ps, hold {item.at.margins.hold * 1e12:.1f} ps, '
              f'window {item.early % (PERIOD * 1e12):.1f} to {item.late % (PERIOD * 1e12):.1f} ps, {item.runs} runs, '
              f'{item.cpu_s:.0f} CPU s', flush=True)
        found.append(item)
    text, figures = report(found, args.delay)
    print()
    print(text)
    (workdir / 'window.txt').write_text(text + '\n')
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (ClockError, measure.MeasureError, spice.SpiceError, netlist.NetlistError,
            FileNotFoundError, ValueError) as error:
        print(f'clock: {error}', file=sys.stderr)
        sys.exit(1)
