"""Transistor lane bench: PRBS7 through pads and channel, figures at the far-end pads."""

import argparse
import pathlib
import sys

import numpy as np

from ratetrio import (calibration, clock, delay, detector, logic, measure, model, modelbench, netlist, pulses, spice,
                      symbols)

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ('ser5', 'retime', 'delay_mux', 'predrv', 'sst_seg', 'tx_pad', 'ck_buf', 'ck_rep')

UI = 400e-12
WORD = 4e-9
START = 2e-9
LAUNCH = 0.6e-9
EDGE = 40e-12
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 500

# first-cut driver codes before calibration: 80 units a half, 16 on the post tap (4.4 dB)
MAIN_CODE = 80
POST_CODE = 16

# stream: warm-up, toggle for skew, PRBS7, tail; each pair a 20-symbol word of the logic
WARMUP_WORDS = 1
TOGGLE_WORDS = 1
PRBS_WORDS = 13
TAIL_WORDS = 1
CHANNEL_OFFSET_PS = 100

# pulse response: one UI high on wire A, the rest at mid
PULSE_WORDS = 5
PULSE_SYMBOL = 25

# supply groups of the power split
SUPPLIES = ('ser', 'dly', 'pre', 'out', 'ck')

# ser5 outputs and the replica clock, for the first retimes' setup and hold
CKR_WAVE = 'v(xlane.ckr)'
SER5_WAVES = {f'{wire}_{rail}_{parity}': f'v(xlane.x{wire}.{rail}_{parity}1)'
              for wire in 'abc' for rail in ('up', 'dn') for parity in 'eo'}

# Only these vectors are saved. Every node, the devices' internal ones too, took about 0.7 GB of the lane's peak.
# CAL_RES comes from the far end's detector, run afterwards on the far-end pads.
WAVES = ['v(far_a)', 'v(far_b)', 'v(far_c)', 'v(pad_a)', 'v(pad_b)', 'v(pad_c)'] + \
    [f'i(vdd_{group})' for group in SUPPLIES] + [CKR_WAVE] + list(SER5_WAVES.values())

# pipeline and channel, from the first rail word to the far-end pads
MAX_LATENCY = 16e-9


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def split_subckts(text):
    """Map each .subckt name to its text, keeping the order."""
    blocks = {}
    current = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == '.subckt':
            current = words[1]
            lines = [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == '.ends':
                blocks[current] = '\n'.join(lines)
                current = None
    if current is not None:
        raise BenchError(f'.subckt {current} has no .ends')
    return blocks


def cells_text(netlist_path, standins):
    blocks = {}
    if netlist_path:
        path = pathlib.Path(netlist_path)
        if not path.is_file():
            raise BenchError(f'cell netlist {path} not found')
        blocks = split_subckts(path.read_text())

    parts = []
    if standins:
        parts.append((ROOT / 'benches/standins/common.spice').read_text())
    for block in BLOCKS:
        if block in standins:
            parts.append((ROOT / f'benches/standins/{block}.spice').read_text())
        elif block in blocks:
            parts.append(blocks[block])
        else:
            raise BenchError(f'no transistor netlist for {block} in {netlist_path}')
    return '\n\n'.join(parts)


def symbol_stream():
    """The stream encoded in Python, for design runs and tests."""
    toggle_count = (WARMUP_WORDS + TOGGLE_WORDS) * 10
    prbs_count = (PRBS_WORDS + TAIL_WORDS) * 10
    toggle = symbols.toggle_states(toggle_count)
    prbs_symbols = symbols.fold_symbols(symbols.prbs7(3 * prbs_count))
    prbs_states = symbols.encode(prbs_symbols, start=toggle[-1])
    return toggle + prbs_states, [int(value) for value in prbs_symbols], toggle_count


def stream_from_rails(rails):
    """States and sent symbols of rails recorded from the logic, toggle words first."""
    missing = [name for name in symbols.RAIL_NAMES if name not in rails]
    if missing:
        raise BenchError(f'recorded rails lack {", ".join(missing)}')
    length = {len(rails[name]) for name in symbols.RAIL_NAMES}
    if len(length) != 1:
        raise BenchError(f'recorded rails differ in length: {sorted(length)}')
    for wire in 'abc':
        both = np.flatnonzero(np.asarray(rails[f'{wire}_up']) & np.asarray(rails[f'{wire}_dn']))
        if len(both):
            raise BenchError(f'recorded rails drive wire {wire} up and down at symbol {both[0]}')
    levels = np.stack([np.asarray(rails[f'{wire}_up'], dtype=int) - np.asarray(rails[f'{wire}_dn'], dtype=int)
                       for wire in 'abc'], axis=1)
    names = {value: name for name, value in symbols.STATES.items()}
    states = []
    for index, row in enumerate(levels):
        state = names.get(tuple(int(value) for value in row))
        if state is None:
            raise BenchError(f'recorded rails give no wire state at symbol {index}: levels {tuple(row)}')
        states.append(state)
    toggle_count = (WARMUP_WORDS + TOGGLE_WORDS) * 10
    if len(states) < (WARMUP_WORDS + TOGGLE_WORDS + PRBS_WORDS + TAIL_WORDS) * 10:
        raise BenchError(f'recorded rails hold {len(states)} symbols, fewer than the stream needs')
    toggle = symbols.toggle_states(toggle_count)
    if [state[1] for state in states[:toggle_count]] != [state[1] for state in toggle]:
        raise BenchError('recorded rails do not start with the toggle pattern')
    sent = symbols.decode(states)[toggle_count - 1:]
    if -1 in sent:
        raise BenchError(f'recorded rails repeat a wire state at symbol {toggle_count + sent.index(-1)}')
    return states, sent, toggle_count


def pulse_levels():
    """All wires mid, wire A high for one UI."""
    levels = np.zeros((PULSE_WORDS * 10, 3), dtype=int)
    levels[PULSE_SYMBOL, 0] = 1
    return levels


def cursors(t, v, step):
    """Values one UI apart around the peak of a pulse response."""
    peak = int(np.argmax(np.abs(v)))
    return [float(np.interp(t[peak] + k * step, t, v)) for k in range(-1, 3)], t[peak]


def pulse_figures(data):
    t = data['time']
    figures = {}
    for end, name in (('near', 'v(pad_a)'), ('far', 'v(far_a)')):
        v = data[name]
        before = START + PULSE_SYMBOL * UI
        baseline = float(np.interp(before, t, v))
        values, peak_time = cursors(t, v - baseline, UI)
        for label, value in zip(('pre', 'main', 'post1', 'post2'), values):
            figures[f'pulse_{end}_{label}_mv'] = value * 1e3
        figures[f'pulse_{end}_peak_ns'] = peak_time * 1e9
    return figures


def pwl(name, node, values, times, high):
    """PWL source through a series resistor, one level per interval."""
    points = [f'0 {values[0] * high:g}']
    for value, before, at in zip(values[1:], values[:-1], times[1:]):
        if value != before:
            points.append(f'{at:.6g} {before * high:g} {at + EDGE:.6g} {value * high:g}')
    body = ' '.join(points)
    return (f'V{name} {name}_src 0 PWL({body})\n'
            f'R{name} {name}_src {node} {DATA_SOURCE_OHM}')


def rail_sources(levels, vdd):
    rail_bits = symbols.rails(levels)
    word_count = len(levels) // 10
    launch = [START + word * WORD + LAUNCH for word in range(word_count)]
    launch[0] = 0.0

    lines = []
    for name in symbols.RAIL_NAMES:
        words = rail_bits[name][:word_count * 10].reshape(word_count, 10)
        for index in range(10):
            lines.append(pwl(f'{name}{index}', f'{name}{index}', list(words[:, index]), launch, vdd))
    return '\n'.join(lines)


def static_sources(prefix, value, width):
    lines = []
    for index, bit in enumerate(bits(value, width)):
        level = '{vdd}' if bit else '0'
        lines.append(f'V{prefix}{index} {prefix}{index}_src 0 {level}\n'
                     f'R{prefix}{index} {prefix}{index}_src {prefix}{index} {DATA_SOURCE_OHM}')
    return '\n'.join(lines)


def clock_sources():
    lines = [clock.clock_source('ck_in', START)]
    for phase in range(5):
        delay = START + phase * 800e-12 - EDGE / 2
        lines.append(f'Vph{phase} ph{phase}_src 0 PULSE(0 {{vdd}} {delay:.6g} 40p 40p 760p 4n)')
        lines.append(f'Rph{phase} ph{phase}_src ph{phase} {CLOCK_SOURCE_OHM}')
    return '\n'.join(lines)


def ser5_timing(data, vdd):
    """Smallest setup and hold of every ser5 output against the ckr rises that sample it, from the first load."""
    missing = [vector for vector in [CKR_WAVE, *SER5_WAVES.values()] if vector not in data]
    if missing:
        raise clock.ClockError(f'lane data lacks {", ".join(missing)}')
    streams = {name: data[vector] for name, vector in SER5_WAVES.items()}
    margins = clock.sampling_margins(data['time'], data[CKR_WAVE], streams, vdd / 2, START + 3 * clock.PERIOD)
    return {'ser5_setup_ps': margins.setup * 1e12, 'ser5_hold_ps': margins.hold * 1e12,
            'ser5_changes': margins.changes, 'ser5_setup_stream': margins.setup_stream,
            'ser5_hold_stream': margins.hold_stream}


def port_list(prefix, width):
    return ' '.join(f'{prefix}{index}' for index in range(width))


def lane_deck(header, cells, codes, levels, stop, data_path, vdd, trtol=None):
    rails = ' '.join(port_list(name, 10) for name in symbols.RAIL_NAMES)
    supplies = '\n'.join(f'Vdd_{group} vdd_{group} 0 {{vdd}}' for group in SUPPLIES)
    supply_ports = ' '.join(f'vdd_{group}' for group in SUPPLIES)
    tolerance = '' if trtol is None else f'option trtol={trtol:g}\n'
    return f"""* ratetrio-tx lane, PRBS7 through pads and channel
{spice.include(header)}
{cells}
.include {ROOT / 'spice/wire_drv.spice'}
.include {ROOT / 'spice/wire_tx.spice'}
.include {ROOT / 'spice/trio_tx_lane.spice'}
{spice.include(codes['channel'])}
.include {ROOT / 'benches/far_end.spice'}

* top-level supply nets are not called vdd, which ngspice would read as the parameter in B lines
{supplies}
Vvss vss_lane 0 0

{clock_sources()}

{rail_sources(levels, vdd)}

{static_sources('dly_ac', codes['ac'], 6)}
{static_sources('dly_b', codes['b'], 6)}
{static_sources('main_pu', codes['main_pu'], 7)}
{static_sources('main_pd', codes['main_pd'], 7)}
{static_sources('post_pu', codes['post_pu'], 5)}
{static_sources('post_pd', codes['post_pd'], 5)}

Xlane ck_in ph0 ph1 ph2 ph3 ph4 {rails}
+ {port_list('dly_ac', 6)} {port_list('dly_b', 6)}
+ {port_list('main_pu', 7)} {port_list('main_pd', 7)}
+ {port_list('post_pu', 5)} {port_list('post_pd', 5)}
+ pad_a pad_b pad_c {supply_ports} vss_lane trio_tx_lane

Xch pad_a pad_b pad_c far_a far_b far_c trio_channel b_offset_ps={CHANNEL_OFFSET_PS}
Xfe far_a far_b far_c far_end_pads

.control
set num_threads=1
set wr_singlescale
option noinit
option klu
{tolerance}save {' '.join(WAVES)}
tran 5p {stop:.6g} 0 {spice.STEP_LIMIT:.3g}
wrdata {data_path} {' '.join(WAVES)}
.endc
.end
"""


def lane_instances(cells):
    """Kit device instances of the whole lane deck."""
    text = '\n'.join([cells] + [(ROOT / f'spice/{name}.spice').read_text()
                                for name in ('wire_drv', 'wire_tx', 'trio_tx_lane')])
    return netlist.count_instances(text, 'trio_tx_lane')


def design_codes(args):
    """Codes given on the command line, first-cut driver codes (design runs only)."""
    ac, b = (int(text) for text in args.codes.split(','))
    main = MAIN_CODE - args.post
    return {'ac': ac, 'b': b, 'main_pu': main, 'main_pd': main, 'post_pu': args.post, 'post_pd': args.post}


def trained_codes(header, netlist, workdir, vdd, channel):
    """The lane's own block runs, as bench model makes them at the corner: the logic calibrates the driver and
    trains the delay codes on this corner's model, B late."""
    before = spice.children_usage()[0]
    driver, zcal = modelbench.calibrated_codes(header, netlist, workdir, vdd)
    runs, _ = pulses.run(header, netlist, workdir / 'blocks', vdd, driver, channel)
    npz = workdir / 'model_blocks.npz'
    pulses.save(runs, npz)
    skew = model.SkewModel(model.Model(runs, CHANNEL_OFFSET_PS), npz)
    ac, b = modelbench.trained(skew, modelbench.train([skew], workdir)[0])
    codes = {'ac': ac, 'b': b, 'main_pu': driver.main_pu, 'main_pd': driver.main_pd,
             'post_pu': driver.post_pu, 'post_pd': driver.post_pd}
    edges = skew.toggle_skews_ps(ac, b)
    figures = {'zcode_pu': zcal['zcode_pu'], 'zcode_pd': zcal['zcode_pd'],
               'model_skew_ps': skew.residual_ps(ac, b), 'model_skew_rise_ps': edges['rising'],
               'model_skew_fall_ps': edges['falling'], 'block_runs_cpu_s': spice.children_usage()[0] - before}
    return codes, skew.model, figures


def analyse(data, states, prbs_symbols, toggle_count, vdd):
    t = data['time']
    pairs = measure.pair_waveforms(data['v(far_a)'], data['v(far_b)'], data['v(far_c)'])
    signs = measure.sent_pair_signs(states)

    # coarse latency from the AB pair against its sent levels, by FFT correlation on a 2 ps grid
    step = 2e-12
    grid, ab = measure.on_grid(t, pairs['ab'], step)
    sent_ab = symbols.states_to_levels(states) @ np.array([1, -1, 0])
    index = np.clip(((grid - START) / UI).astype(int), 0, len(states) - 1)
    ideal = np.where(grid >= START, sent_ab[index], 0.0)
    size = 2 * len(grid)
    scores = np.fft.irfft(np.fft.rfft(ab, size) * np.conj(np.fft.rfft(ideal, size)), size)
    lags = int(MAX_LATENCY / step)
    lag = int(np.argmax(scores[:lags])) * step

    # PRBS window at the far end, fine phase from the worst pair
    first_prbs = toggle_count
    t_first = START + lag + first_prbs * UI
    count = min(len(states) - first_prbs, int((t[-1] - t_first) / UI) - 1)
    window = {name: sign[first_prbs:first_prbs + count] for name, sign in signs.items()}
    phase, _ = measure.best_phase(t, pairs, window, t_first, UI)
    eye = measure.worst_pair_eye(t, pairs, window, t_first, UI)

    # states at the best phase, decoded and aligned with the sent symbols
    t_sample = t_first + phase * UI
    received = measure.sample_states(t, data['v(far_a)'], data['v(far_b)'], data['v(far_c)'],
                                     t_sample - UI, UI, count + 1)
    decoded = symbols.decode(received)
    errors, checked, latency = measure.align(prbs_symbols[:count], decoded, min_overlap=count - 4,
                                             max_latency=3)

    figures = {
        'prbs_window': count,
        'symbol_errors': errors,
        'symbols_checked': checked,
        'eye_height_mv': eye['height'] * 1e3,
        'eye_width_ui': eye['width'],
        'eye_lowest_pair': eye['height_pair'],
        'eye_narrowest_pair': eye['width_pair'],
        'latency_ns': (lag + phase * UI) * 1e9,
        'symbol_latency': latency,
    }
    for pair, (height, width) in eye['pairs'].items():
        figures[f'eye_height_{pair}_mv'] = height * 1e3
        figures[f'eye_width_{pair}_ui'] = width
    failures = []

    # skew over the toggle words, after the warm-up, at the worse edge
    toggle_start = START + lag + WARMUP_WORDS * WORD
    toggle_end = START + lag + (WARMUP_WORDS + TOGGLE_WORDS) * WORD - UI
    try:
        skews, _ = measure.skew_edges(t, pairs['bc'], pairs['ca'], toggle_start, toggle_end)
        worse, edge = measure.worse_edge(skews)
        figures.update({'skew_ps': worse, 'skew_worse_edge': edge, 'skew_rise_ps': skews['rising'],
                        'skew_fall_ps': skews['falling'],
                        'skew_bc_minus_ca_ps': (skews['rising'] + skews['falling']) / 2})
        figures['cal_res_toggle'] = float(np.interp(toggle_end, t, data['v(cal_res)']) > vdd / 2)
    except measure.MeasureError as error:
        failures.append(f'skew: {error}')

    # each wire's timing from the PRBS edges
    try:
        timing = measure.wire_timing(t, [data[f'v(far_{wire})'] for wire in 'abc'],
                                     symbols.states_to_levels(states), START + lag, UI, first_prbs, count, phase)
        for wire in 'abc':
            for name, label in (('rising', 'rise'), ('falling', 'fall'), ('even', 'even'), ('odd', 'odd')):
                figures[f'wire_{wire}_{label}_ps'] = timing[wire][name]
        figures['wire_a_minus_c_ps'] = timing['a_minus_c']
        figures['wire_b_minus_c_ps'] = timing['b_minus_c']
    except measure.MeasureError as error:
        failures.append(f'wire timing: {error}')

    power_start = START + lag + (WARMUP_WORDS + TOGGLE_WORDS) * WORD
    try:
        total = 0.0
        for group in SUPPLIES:
            power = measure.mean_power(t, data[f'i(vdd_{group})'], vdd, power_start,
                                       power_start + (PRBS_WORDS - 1) * WORD)
            figures[f'power_{group}_mw'] = power
            total += power
        figures['power_mw'] = total
    except measure.MeasureError as error:
        failures.append(f'power: {error}')
    return figures, failures


def compare(lane_model, data, states, toggle_count, codes, figures):
    """Model eye against the transistor eye on the same PRBS symbols."""
    far = [data[f'v(far_{wire})'] for wire in 'abc']
    try:
        result = model.compare_with_lane(lane_model, data['time'], far, states, toggle_count,
                                         figures['prbs_window'], START, codes['ac'], codes['b'])
    except model.ModelError as error:
        return [f'model comparison: {error}']
    figures.update({'model_height_error_pct': result['model_height_error_pct'],
                    'model_width_error_pct': result['model_width_error_pct'],
                    'model_height_error_pair': result['height_error_pair'],
                    'model_width_error_pair': result['width_error_pair'],
                    'model_eye_height_mv': result['model']['height'] * 1e3,
                    'model_eye_width_ui': result['model']['width']})
    for pair, (height, width) in result['model']['pairs'].items():
        height_error, width_error = result['errors'][pair]
        figures.update({f'model_eye_height_{pair}_mv': height * 1e3, f'model_eye_width_{pair}_ui': width,
                        f'model_height_error_{pair}_pct': height_error,
                        f'model_width_error_{pair}_pct': width_error})
    return []


def print_figures(figures):
    # Pair names go out as "name: pair", because sign-off reads every "name = value" line as a number.
    for name, value in figures.items():
        if isinstance(value, str):
            print(f'{name}: {value.upper()}')
        else:
            print(f'{name} = {value:.6g}' if isinstance(value, float) else f'{name} = {value}')


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.corner_arguments(parser)
    parser.add_argument('--channel', default=str(ROOT / 'build/channel/trio_channel.spice'))
    parser.add_argument('--standin', default='',
                        help='comma-separated blocks to replace by benches/standins, or "all"')
    parser.add_argument('--codes', help='AC,B delay codes with first-cut driver codes, instead of calibration '
                        'and training on the model (design runs only)')
    parser.add_argument('--post', type=int, default=POST_CODE, help='post array units')
    parser.add_argument('--pulse', action='store_true', help='pulse response of wire A instead of PRBS')
    parser.add_argument('--python-rails', action='store_true',
                        help='rails encoded in Python instead of recorded from the logic (design runs only)')
    parser.add_argument('--trtol', type=float,
                        help="ngspice's trtol for the transistor lane instead of its default of 7 (design runs only)")
    args = parser.parse_args(argv)
    spice.require(parser, args, ('header', 'workdir', 'vdd'))
    standins = BLOCKS if args.standin == 'all' else tuple(filter(None, args.standin.split(',')))
    unknown = [block for block in standins if block not in BLOCKS]
    if unknown:
        parser.error(f'unknown block {unknown[0]!r}; blocks are {", ".join(BLOCKS)}')
    args.standins = standins
    if not args.netlist and len(standins) < len(BLOCKS):
        parser.error('--netlist or SIGNOFF_NETLIST is needed for transistor blocks')
    return args


def main(argv=None):
    args = parse_args(argv)
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(args.header).resolve()
    channel = pathlib.Path(args.channel).resolve()
    for path in (header, channel):
        if not path.is_file():
            raise BenchError(f'{path} not found (build the channel with make channel)')

    cells = cells_text(args.netlist, args.standins)
    lane_model, setup = None, {}
    if args.codes:
        codes = design_codes(args)
    else:
        codes, lane_model, setup = trained_codes(header, args.netlist, workdir, args.vdd, channel)
    codes['channel'] = channel
    if args.pulse:
        levels = pulse_levels()
    else:
        if args.python_rails:
            states, prbs_symbols, toggle_count = symbol_stream()
        else:
            from ratetrio import logic
            # the logic counts words of 20 symbols at 125 MHz, the lane words of 10 at 250 MHz
            rails = logic.record_rails(workdir / 'logic', (WARMUP_WORDS + TOGGLE_WORDS) // 2,
                                       (PRBS_WORDS + TAIL_WORDS) // 2)
            states, prbs_symbols, toggle_count = stream_from_rails(rails)
        levels = symbols.states_to_levels(states)
    stop = START + len(levels) / 10 * WORD + 4e-9

    name = 'pulse' if args.pulse else 'lane'
    deck = workdir / f'{name}.sp'
    data_path = workdir / f'{name}.dat'
    deck.write_text(lane_deck(header, cells, codes, levels, stop, data_path, args.vdd, args.trtol))
    instances = lane_instances(cells)
    print(f'lane: {instances} kit device instances, {stop * 1e9:.1f} ns to simulate', file=sys.stderr, flush=True)
    run = spice.run(deck, workdir / f'{name}.log', stop=stop, label='lane')

    data = measure.load_wrdata(data_path, WAVES)
    failures = []
    if args.pulse:
        figures = pulse_figures(data)
    else:
        far = [data[f'v(far_{wire})'] for wire in 'abc']
        data['v(cal_res)'], detector_cpu = detector.cal_res(workdir / 'detector', data['time'], far, args.vdd)
        figures, failures = analyse(data, states, prbs_symbols, toggle_count, args.vdd)
        figures['detector_cpu_s'] = detector_cpu
        if lane_model is not None:
            failures += compare(lane_model, data, states, toggle_count, codes, figures)
    try:
        figures.update(ser5_timing(data, args.vdd))
    except clock.ClockError as error:
        failures.append(f'ser5 timing: {error}')
    figures.update(setup)
    figures.update({'dly_ac_code': codes['ac'], 'dly_b_code': codes['b'],
                    'main_pu_code': codes['main_pu'], 'main_pd_code': codes['main_pd'],
                    'post_pu_code': codes['post_pu'], 'post_pd_code': codes['post_pd'],
                    'lane_cpu_s': run.cpu_s, 'lane_peak_mb': run.peak_mb,
                    'lane_instances': instances, 'standin_blocks': len(args.standins),
                    'ck_in_delay_ps': clock.CK_IN_DELAY_PS})
    if args.trtol is not None:
        figures['trtol'] = args.trtol
    print_figures(figures)

    # a figure that could not be measured is left unprinted, so its row fails
    for failure in failures:
        print(f'lane: not measured, {failure}', file=sys.stderr)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, delay.DelaySweepError, spice.SpiceError, netlist.NetlistError,
            pulses.BlockRunError, model.ModelError, calibration.CalibrationError, logic.LogicRunError,
            detector.DetectorError, ValueError) as error:
        print(f'lane: {error}', file=sys.stderr)
        sys.exit(1)
