"""Block runs for the model: delay of every code and pulse responses of every wire into the far-end pads."""

import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ratetrio import delay, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIRES = ('a', 'b', 'c')

# The pulse deck is the same seen from A as from C, so wire C's run is wire A's with pads A and C swapped.
PULSED = ('a', 'b')
MIRROR = (2, 1, 0)

UI = 400e-12


@dataclass(frozen=True)
class DriverCodes:
    """Units of the main and post arrays, pull-up and pull-down enables apart."""
    main_pu: int
    main_pd: int
    post_pu: int
    post_pd: int

    def as_list(self):
        return [self.main_pu, self.main_pd, self.post_pu, self.post_pd]


# first-cut driver codes, 64 main and 16 post units a half, for design runs
FIRST_CUT = DriverCodes(64, 64, 16, 16)

# rail timing of each run: mid, one UI high, mid until the response has died, then steady high and low
PULSE_AT = 0.8e-9
RESPONSE = 11e-9
HOLD = 1.2e-9
EDGE = 40e-12
RAIL_SOURCE_OHM = 100
CODE_SOURCE_OHM = 500
STEP = 1e-12

# a response whose own far-end peak is below this is taken as no pulse at all
SMALLEST_PEAK = 5e-3
SETTLED_SHARE = 0.05
# B's responses at pads A and C may differ by this share of its own peak before the mirror is refused
MIRROR_SHARE = 0.005

NEAR = [f'v(pad_{wire})' for wire in WIRES]
FAR = [f'v(far_{wire})' for wire in WIRES]


class BlockRunError(Exception):
    pass


@dataclass
class BlockRuns:
    """Delay tables in ps against code, pulse responses response[wire, pad, sample] on time (s)
    after the rail edge, and driver levels[wire] = (high, mid, low) at the wire's own pad."""
    delay_rise: np.ndarray
    delay_fall: np.ndarray
    time: np.ndarray
    response: np.ndarray
    levels: np.ndarray
    codes: DriverCodes

    def arrays(self):
        return {'delay_rise_ps': self.delay_rise, 'delay_fall_ps': self.delay_fall,
                'time_s': self.time, 'response_v': self.response, 'levels_v': self.levels,
                'codes': np.array(self.codes.as_list())}


def check(runs):
    """Stop on a block run that is missing or garbled."""
    for name in ('delay_rise', 'delay_fall'):
        table = np.asarray(getattr(runs, name), dtype=float)
        if table.shape != (delay.CODES,):
            raise BlockRunError(f'{name} holds {table.size} codes, expected {delay.CODES}')
        if not np.isfinite(table).all() or (table <= 0).any():
            raise BlockRunError(f'{name} holds a delay that is not a positive number')

    time = np.asarray(runs.time, dtype=float)
    response = np.asarray(runs.response, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not (np.diff(time) > 0).all():
        raise BlockRunError('pulse response time axis is missing or not increasing')
    if response.shape != (3, 3, len(time)):
        raise BlockRunError(f'pulse responses have shape {response.shape}, expected (3, 3, {len(time)})')
    if not np.isfinite(response).all():
        raise BlockRunError('pulse responses hold NaN or infinity')
    for k, wire in enumerate(WIRES):
        own = response[k, k]
        peak = int(np.argmax(own))
        if own[peak] < SMALLEST_PEAK or peak in (0, len(own) - 1):
            raise BlockRunError(f'pulse response of wire {wire.upper()} has no peak at its own pad')
        if np.abs(own[-len(own) // 20:]).max() > SETTLED_SHARE * own[peak]:
            raise BlockRunError(f'pulse response of wire {wire.upper()} has not settled by the end of its run')

    check_codes(runs.codes)
    levels = np.asarray(runs.levels, dtype=float)
    if levels.shape != (3, 3) or not np.isfinite(levels).all():
        raise BlockRunError('driver levels must be three (high, mid, low) rows')
    if not (levels[:, 0] > levels[:, 1]).all() or not (levels[:, 1] > levels[:, 2]).all():
        raise BlockRunError('driver levels are not in the order high, mid, low')
    return runs


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockRunError(f'{path}: no block runs there')
    try:
        data = np.load(path)
        arrays = {name: data[name] for name in ('delay_rise_ps', 'delay_fall_ps', 'time_s',
                                                'response_v', 'levels_v', 'codes')}
    except (KeyError, ValueError, OSError) as error:
        raise BlockRunError(f'{path}: not a block-run file ({error})') from None
    return check(BlockRuns(arrays['delay_rise_ps'], arrays['delay_fall_ps'], arrays['time_s'],
                           arrays['response_v'], arrays['levels_v'],
                           DriverCodes(*(int(code) for code in arrays['codes']))))


def save(runs, path):
    np.savez(path, **runs.arrays())


# rail waveforms

def rail_steps(wire, pulsed):
    """Rail levels (0/1) of one wire as a list of (time, up_main, up_post, dn_main, dn_post)."""
    if wire != pulsed:
        return [(0.0, 0, 0, 0, 0)]
    high_at = PULSE_AT + RESPONSE
    low_at = high_at + HOLD
    # post carries main one UI later
    return [(0.0, 0, 0, 0, 0),
            (PULSE_AT, 1, 0, 0, 0),
            (PULSE_AT + UI, 0, 1, 0, 0),
            (PULSE_AT + 2 * UI, 0, 0, 0, 0),
            (high_at, 1, 0, 0, 0),
            (high_at + UI, 1, 1, 0, 0),
            (low_at, 0, 1, 1, 0),
            (low_at + UI, 0, 0, 1, 1)]


def rail_sources(wire, pulsed, vdd):
    steps = rail_steps(wire, pulsed)
    lines = []
    for column, rail in enumerate(('up_main', 'up_post', 'dn_main', 'dn_post'), start=1):
        points = [f'0 {steps[0][column] * vdd:g}']
        for before, after in zip(steps[:-1], steps[1:]):
            if after[column] != before[column]:
                at = after[0]
                points.append(f'{at:.6g} {before[column] * vdd:g} {at + EDGE:.6g} {after[column] * vdd:g}')
        node = f'{wire}_{rail}'
        lines.append(f'V{node} {node}_src 0 PWL({" ".join(points)})')
        lines.append(f'R{node} {node}_src {node} {RAIL_SOURCE_OHM}')
    return '\n'.join(lines)


def code_sources(codes, vdd):
    lines = []
    for prefix, value, width in (('mpu', codes.main_pu, 7), ('mpd', codes.main_pd, 7),
                                 ('ppu', codes.post_pu, 5), ('ppd', codes.post_pd, 5)):
        for bit in range(width):
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append(f'V{prefix}{bit} {prefix}{bit}_src 0 {level:g}')
            lines.append(f'R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {CODE_SOURCE_OHM}')
    return '\n'.join(lines)


def check_codes(codes):
    if not isinstance(codes, DriverCodes):
        raise BlockRunError(f'driver codes must be DriverCodes, not {codes!r}')
    mains, posts = (codes.main_pu, codes.main_pd), (codes.post_pu, codes.post_pd)
    if not all(0 < code <= 127 for code in mains) or not all(0 <= code <= 31 for code in posts):
        raise BlockRunError(f'driver codes main {mains}, post {posts} outside 1..127 and 0..31')


def pulse_deck(header, netlist, channel, pulsed, codes, vdd, data_path, subckt='trio_channel'):
    check_codes(codes)
    pins = (' '.join(f'mpu{k}' for k in range(7)) + ' ' + ' '.join(f'mpd{k}' for k in range(7)) + ' '
             + ' '.join(f'ppu{k}' for k in range(5)) + ' ' + ' '.join(f'ppd{k}' for k in range(5)))
    drivers = '\n'.join(f'X{wire} {wire}_up_main {wire}_up_post {wire}_dn_main {wire}_dn_post\n'
                        f'+ {pins}\n+ pad_{wire} vdd_pre vdd_out 0 wire_drv' for wire in WIRES)
    rails = '\n'.join(rail_sources(wire, pulsed, vdd) for wire in WIRES)
    stop = PULSE_AT + RESPONSE + 2 * HOLD
    return f"""* wire {pulsed.upper()} pulse response, three wire drivers into the channel and far end
.include {header}
.include {netlist}
.include {ROOT / 'spice/wire_drv.spice'}
.include {channel}
.include {ROOT / 'benches/far_end.spice'}

* supply nets are not called vdd, which ngspice would read as the parameter in B lines
Vdd_pre vdd_pre 0 {vdd:g}
Vdd_out vdd_out 0 {vdd:g}
Vfar vfar 0 {vdd:g}

* rails of the three wires
{rails}

* driver codes
{code_sources(codes, vdd)}

{drivers}

Xch pad_a pad_b pad_c far_a far_b far_c {subckt} b_offset_ps=0
Xfe far_a far_b far_c rx_ab rx_bc rx_ca cal_res vfar far_end

.control
set num_threads=1
set wr_singlescale
option noinit
option klu
save {' '.join(NEAR + FAR)}
tran 5p {stop:.6g} 0 {spice.STEP_LIMIT:g}
wrdata {data_path} {' '.join(NEAR + FAR)}
.endc
.end
"""


def run_ngspice(deck_path):
    log_path = deck_path.with_suffix('.log')
    spice.prepare(deck_path.parent)
    with open(log_path, 'w') as log:
        done = subprocess.run(['ngspice', '-b', deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if done.returncode != 0 or re.search(r'^\s*(Error|error:)|Transient solution failed|timestep too small',
                                         text, re.MULTILINE | re.IGNORECASE):
        tail = '\n'.join(text.splitlines()[-15:])
        raise BlockRunError(f'ngspice failed on {deck_path} (exit {done.returncode}):\n{tail}')


def mean_between(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise BlockRunError(f'no samples between {start:.4g} and {stop:.4g} s')
    return float(v[inside].mean())


def read_pulse(data_path, pulsed_index):
    """Responses of one run into the three far-end pads, and the wire's own (high, mid, low)."""
    try:
        data = measure.load_wrdata(data_path, NEAR + FAR)
    except measure.MeasureError as error:
        raise BlockRunError(str(error)) from None
    t = data['time']
    if t[-1] < PULSE_AT + RESPONSE + 2 * HOLD - 1e-11:
        raise BlockRunError(f'{data_path}: run stops at {t[-1]:.4g} s, short of its levels')

    grid = np.arange(0.0, RESPONSE, STEP)
    responses = []
    for name in FAR:
        baseline = mean_between(t, data[name], PULSE_AT - 0.3e-9, PULSE_AT)
        responses.append(np.interp(PULSE_AT + grid, t, data[name]) - baseline)

    near = data[NEAR[pulsed_index]]
    high_at = PULSE_AT + RESPONSE
    low_at = high_at + HOLD
    mid = mean_between(t, near, PULSE_AT - 0.3e-9, PULSE_AT)
    high = mean_between(t, near, low_at - 0.3e-9, low_at)
    low = mean_between(t, near, low_at + HOLD - 0.3e-9, low_at + HOLD)
    return grid, np.array(responses), (high, mid, low)


def mirrored(responses, levels, what):
    """Wire C's responses and levels from wire A's, once B's own run has shown the deck to be symmetric."""
    b_to_a, b_to_b, b_to_c = responses[1]
    gap = float(np.abs(b_to_a - b_to_c).max())
    if gap > MIRROR_SHARE * b_to_b.max():
        raise BlockRunError(f'{what}: wire B reaches pads A and C {1e3 * gap:.3g} mV apart, so the deck is not '
                            f'symmetric and wire C needs a run of its own')
    return responses[0][list(MIRROR)], levels[0]


def run(header, netlist, workdir, vdd, codes=FIRST_CUT, channel=None, subckt='trio_channel', delays=None):
    """Delay sweep (unless `delays` is given) and the pulse runs of wires A and B, all in `workdir` and at once,
    one ngspice thread each. Returns the runs and the CPU seconds of their ngspice processes."""
    check_codes(codes)
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    channel = pathlib.Path(channel or ROOT / 'build/channel/trio_channel.spice').resolve()
    for path in (header, netlist, channel):
        if not pathlib.Path(path).is_file():
            raise BlockRunError(f'{path}: no such file')
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()

    before = spice.children_usage()[0]
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_job = None if delays is not None else pool.submit(
            delay.sweep, header, netlist, workdir / 'delay', vdd, max_step_ps=delay.MODEL_STEP_PS)
        pulse = pulse_runs(header, netlist, workdir, vdd, codes, channel, subckt)
        try:
            table = delays if sweep_job is None else sweep_job.result()
        except delay.DelaySweepError as error:
            raise BlockRunError(f'delay sweep: {error}') from None
    cpu = spice.children_usage()[0] - before
    runs = BlockRuns(np.array(table.rise, dtype=float), np.array(table.fall, dtype=float),
                     pulse['time_s'], pulse['response_v'], pulse['levels_v'], codes)
    return check(runs), cpu


def pulse_runs(header, netlist, workdir, vdd, codes, channel, subckt):
    """The pulse runs of wires A and B at once, and wire C's from A's."""
    decks = []
    for wire in PULSED:
        folder = workdir / f'pulse_{wire}'
        folder.mkdir(exist_ok=True)
        data_path = folder / 'pulse.dat'
        if data_path.exists():
            data_path.unlink()
        deck = folder / 'pulse.sp'
        deck.write_text(pulse_deck(header, netlist, channel, wire, codes, vdd, data_path, subckt))
        decks.append((deck, data_path))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for job in [pool.submit(run_ngspice, deck) for deck, _ in decks]:
            job.result()

    responses, levels = [], []
    for index, (_, data_path) in enumerate(decks):
        time, response, level = read_pulse(data_path, index)
        responses.append(response)
        levels.append(level)
    response, level = mirrored(responses, levels, workdir)
    responses.append(response)
    levels.append(level)
    return {'time_s': time, 'response_v': np.array(responses), 'levels_v': np.array(levels)}
