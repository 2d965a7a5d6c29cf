"""Rising against falling transitions of one wire, from ck_in to its near-end and far-end pads."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from ratetrio import clockpath, corners, measure, netlist, pulses, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ('ck_buf', 'delay_mux', 'retime', 'predrv', 'sst_seg', 'tx_pad')
WIRE_DRV = ROOT / 'spice/wire_drv.spice'
FAR_END = ROOT / 'benches/far_end.spice'

PERIOD = 800e-12
UI = PERIOD / 2
START = 100e-12
EDGE = 40e-12
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 500
CODE_SOURCE_OHM = 500
STEP_LIMIT = 5e-12
CHANNEL_OFFSET_PS = 100

# sign-off corners as the locked limits give them
CORNERS = {
    'tt': corners.Crossing('tt', 'tt', 1.8, 27, 'typical', 'typical', 1.0, 'sign-off corner tt'),
    'ss': corners.Crossing('ss', 'ss', 1.71, 85, 'high', 'high', 1.01, 'sign-off corner ss'),
    'ff': corners.Crossing('ff', 'ff', 1.89, -20, 'low', 'low', 0.99, 'sign-off corner ff'),
}

# driver codes that the logic's impedance loop found on the replica model in the clean-clone run of commit 0aa20bb
DRIVER_CODES = {
    'tt': pulses.DriverCodes(64, 65, 16, 16),
    'ss': pulses.DriverCodes(73, 77, 19, 20),
    'ff': pulses.DriverCodes(56, 54, 14, 14),
}

# Retime inputs (up_e, up_o, dn_e, dn_o) of each stretch. A wire is high with up set, low with dn set and at
# mid with neither. With the even and odd bits held, the wire toggles on every ckd edge.
PATTERNS = (
    ('mid', (0, 0, 0, 0)),
    ('full_even', (1, 0, 0, 1)),
    ('full_odd', (0, 1, 1, 0)),
    ('upper', (1, 0, 0, 0)),
    ('lower', (0, 0, 0, 1)),
)
FULL = ('full_even', 'full_odd')
STRETCH = 5 * PERIOD

# Each node's latency is taken from its first move, which can come half a period after the stretch reached it
# when the first bit it carries is the one it already had. The far end settles within a picosecond after the
# first toggle of a stretch. So the first period of every stretch is left out, and the last period and a
# quarter, in which the next stretch can already have begun.
SETTLE = PERIOD
TAIL = 1.25 * PERIOD

# from the start of a stretch to the far-end pad, pipeline included: 3.4 ns at tt, 3.9 ns at ss
LATENCY_ALLOWANCE = 4.8e-9

NODES = ['v(ckd)', 'v(up_main)', 'v(dn_main)', 'v(xa.d_um)', 'v(xa.d_dm)', 'v(pad_a)', 'v(far_a)', 'v(far_b)',
         'v(far_c)', 'i(vvdd_pre)']

# The lane's toggle sends A high on the even symbols, which the even retimes carry.
TRAINING = 'full_even'

# B's delay code in the toggle, as trained on the model at every corner in the clean-clone run of commit 0aa20bb
TOGGLE_CODE = 0

# stage nodes of the full toggle, with the sense in which each follows the wire
STAGES = (('up_main', 'v(up_main)', 1), ('dn_main', 'v(dn_main)', -1), ('d_um', 'v(xa.d_um)', 1),
          ('d_dm', 'v(xa.d_dm)', 1), ('near', 'v(pad_a)', 1))


class EdgeBenchError(Exception):
    pass


def header_text(corner, pdk_root):
    """Model lines of a sign-off corner, as signoff writes them for its own runs."""
    if corner not in CORNERS:
        raise EdgeBenchError(f'no corner {corner!r}, known: {", ".join(CORNERS)}')
    if corner != 'tt':
        return corners.header(CORNERS[corner], pdk_root)

    # tt names its parameter files nom and its rescap file typical
    kit = pathlib.Path(pdk_root) / 'sky130A/libs.tech/combined'
    lines = ['* tt: sign-off corner tt', '.param MC_MM_SWITCH=0', '.param MC_PR_SWITCH=0', '.param corner_factor=1',
             '.param process_mc_factor=1', '.param mismatch_factor=1',
             f'.include {kit}/continuous/parameters_fet_tt.spice',
             f'.include {kit}/continuous/parameters_res_nom.spice',
             f'.include {kit}/continuous/parameters_cap_nom.spice']
    lines += [f'.include {kit}/continuous/{name}.spice' for name in corners.MODEL_FILES]
    lines += [f'.include {kit}/corners/tt.spice', f'.include {kit}/corners/tt/specialized_cells.spice',
              f'.include {kit}/rescap/res_typical__cap_typical.spice',
              f'.include {kit}/rescap/res_typical__cap_typical__lin.spice',
              '.option seed=1 ', '.temp 27', '.param vdd=1.8', '.param rext_scale=1']
    missing = [line.split()[1] for line in lines if line.startswith('.include') and not pathlib.Path(line.split()[1]).is_file()]
    if missing:
        raise EdgeBenchError(f'kit model files not found: {", ".join(missing)}')
    return '\n'.join(lines) + '\n'


def stop_time():
    return START + len(PATTERNS) * STRETCH + LATENCY_ALLOWANCE


def level(bit):
    return '{vdd}' if bit else '0'


def data_source(name, node, bits):
    """PWL source through the data source resistor, one bit a stretch."""
    points = [f'0 {level(bits[0])}']
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = START + index * STRETCH
            points.append(f'{at:.6g} {level(bits[index - 1])} {at + EDGE:.6g} {level(bits[index])}')
    return [f'V{name} {name}_src 0 PWL({" ".join(points)})', f'R{name} {name}_src {node} {DATA_SOURCE_OHM}']


def code_lines(codes):
    lines = []
    for prefix, value, width in (('mpu', codes.main_pu, 7), ('mpd', codes.main_pd, 7),
                                 ('ppu', codes.post_pu, 5), ('ppd', codes.post_pd, 5)):
        for bit in range(width):
            lines += [f'V{prefix}{bit} {prefix}{bit}_src 0 {level((value >> bit) & 1)}',
                      f'R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {CODE_SOURCE_OHM}']
    return lines


def toggle_bits(bits):
    """Retime inputs of wire B that send the opposite of A, up and dn swapped."""
    up_e, up_o, dn_e, dn_o = bits
    return dn_e, dn_o, up_e, up_o


def deck(header, cells, code, codes, data_path, toggle_code=None):
    """The bench's deck. With a toggle code, B runs on its own delay line at that code and sends the
    opposite of A in the full stretches, as in the training toggle, and sits at mid in the others."""
    for value in (code, toggle_code):
        if value is not None and not 0 <= value < 64:
            raise EdgeBenchError(f'delay code {value} is outside 0 to 63')
    pulses.check_codes(codes)
    pins = ' '.join([f'mpu{k}' for k in range(7)] + [f'mpd{k}' for k in range(7)]
                    + [f'ppu{k}' for k in range(5)] + [f'ppd{k}' for k in range(5)])
    lines = [
        '* one wire from ck_in to its far-end pad, rising against falling transitions',
        f'.include {pathlib.Path(header).resolve()}',
        f'.include {pathlib.Path(cells).resolve()}',
        f'.include {WIRE_DRV}',
        f'.include {ROOT / "build/channel/trio_channel.spice"}',
        f'.include {FAR_END}',
        '',
        'Vvdd vdd 0 {vdd}',
        'Vvdd_pre vdd_pre 0 {vdd}',
        'Vvdd_pre_b vdd_pre_b 0 {vdd}',
        'Vvdd_out vdd_out 0 {vdd}',
        'Vvss vss 0 0',
        '',
        f'Vck ck_src 0 PULSE(0 {{vdd}} {START:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})',
        f'Rck ck_src ck_in {CLOCK_SOURCE_OHM}',
        'Xck ck_in ck_a ck_b ck_c vdd vss ck_buf',
        'Cw_ck_a ck_a vss 15f',
        '',
        '* wires B and C: a delay_mux input and 15 fF of wire each, the line replica on B',
        'Cck_b ck_b vss 35f' if toggle_code is None else 'Cck_b ck_b vss 25f',
        'Cck_c ck_c vss 25f',
        '',
        *[f'Vc{bit} c{bit} 0 {level((code >> bit) & 1)}' for bit in range(6)],
        'Xdm ck_a c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vdd vss delay_mux',
        'Cw_ckd ckd vss 10f',
        '',
        '* retimes on ckd with the data of each stretch',
    ]
    for column, rail in enumerate(('up_e', 'up_o', 'dn_e', 'dn_o')):
        lines += data_source(rail, f'{rail}2', [bits[column] for _, bits in PATTERNS])
        lines += [f'Cw_{rail}2 {rail}2 vss 3f', f'Xrt_{rail} {rail}2 ckd {rail} vdd vss retime']
    lines += [
        '',
        '* driver codes of the corner',
        *code_lines(codes),
        '',
        'Xa up_main up_post dn_main dn_post',
        f'+ {pins}',
        '+ pad_a vdd_pre vdd_out vss wire_drv',
        '',
    ]
    mid_wires = ('b', 'c')
    if toggle_code is not None:
        mid_wires = ('c',)
        lines += [
            '* wire B on its own line, opposite A in the full stretches',
            *[f'Vb_c{bit} b_c{bit} 0 {level((toggle_code >> bit) & 1)}' for bit in range(6)],
            'Xdm_b ck_b b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 b_up_e b_up_o b_dn_e b_dn_o',
            '+ b_up_main b_up_post b_dn_main b_dn_post b_ckd vdd vss delay_mux',
            'Cw_b_ckd b_ckd vss 10f',
        ]
        for column, rail in enumerate(('up_e', 'up_o', 'dn_e', 'dn_o')):
            bits = [toggle_bits(values)[column] if name in FULL else 0 for name, values in PATTERNS]
            lines += data_source(f'b_{rail}', f'b_{rail}2', bits)
            lines += [f'Cw_b_{rail}2 b_{rail}2 vss 3f', f'Xrt_b_{rail} b_{rail}2 b_ckd b_{rail} vdd vss retime']
        lines += ['Xb b_up_main b_up_post b_dn_main b_dn_post', f'+ {pins}',
                  '+ pad_b vdd_pre_b vdd_out vss wire_drv', '']
    lines.append('* wires B and C at mid' if len(mid_wires) == 2 else '* wire C at mid')
    for wire in mid_wires:
        lines += [f'R{wire}_{rail} vss {wire}_{rail} {DATA_SOURCE_OHM}'
                  for rail in ('up_main', 'up_post', 'dn_main', 'dn_post')]
        lines += [f'X{wire} {wire}_up_main {wire}_up_post {wire}_dn_main {wire}_dn_post',
                  f'+ {pins}',
                  f'+ pad_{wire} vdd_pre_b vdd_out vss wire_drv']
    lines += [
        '',
        f'Xch pad_a pad_b pad_c far_a far_b far_c trio_channel b_offset_ps={CHANNEL_OFFSET_PS}',
        '',
        '* far-end pads, terminations and star, without the receivers and the phase detector: with B and C',
        '* both at mid the BC receiver sits at its threshold, where the detector\'s 1 mV slicers make ngspice crawl',
        'Xfar far_a far_b far_c far_end_pads',
        '',
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'option noinit',
        'option klu',
        f'save {" ".join(NODES)}',
        f'tran 1p {stop_time():.6g} 0 {STEP_LIMIT:.3g}',
        f'wrdata {data_path} {" ".join(NODES)}',
        'rusage traniter',
        '.endc',
        '.end',
        '',
    ]
    return '\n'.join(lines)


# measurement

def crossings(time, values, threshold):
    """Times and directions (True rising) of every crossing of a threshold, by linear interpolation."""
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), above[index + 1]


def _check(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.isfinite(time).all() or not (np.diff(time) > 0).all():
        raise EdgeBenchError('time is missing or does not increase')
    if values.shape != time.shape:
        raise EdgeBenchError(f'{what} has {values.size} points against {time.size} times')
    if not np.isfinite(values).all():
        raise EdgeBenchError(f'{what} holds NaN or infinity')
    return time, values


def transitions(time, values, start, stop, what='the wave'):
    """Crossings of a toggling wave between start and stop, each taken half way between the extremes of the
    half periods on either side of it, so that a slow drift of the levels does not move it. Returns the
    times and the directions."""
    time, values = _check(time, values, what)
    inside = (time >= start - UI) & (time <= stop + UI)
    if inside.sum() < 4:
        raise EdgeBenchError(f'{what} has no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns')
    window_t, window_v = time[inside], values[inside]
    first, rising = crossings(window_t, window_v, (window_v.max() + window_v.min()) / 2)

    # a ringing edge crosses the first threshold more than once within a short time
    if len(first):
        keep = np.concatenate(([True], np.diff(first) > UI / 4))
        first, rising = first[keep], rising[keep]
    if len(first) < 3 or (rising[1:] == rising[:-1]).any():
        raise EdgeBenchError(f'{what} does not toggle between {start * 1e9:.3f} and {stop * 1e9:.3f} ns')

    times, directions = [], []
    for index in range(1, len(first) - 1):
        if not start <= first[index] <= stop:
            continue
        before = (window_t > first[index - 1]) & (window_t < first[index])
        after = (window_t > first[index]) & (window_t < first[index + 1])
        if rising[index]:
            threshold = (window_v[before].min() + window_v[after].max()) / 2
        else:
            threshold = (window_v[before].max() + window_v[after].min()) / 2
        near = (window_t > first[index] - UI / 2) & (window_t < first[index] + UI / 2)
        found, found_rising = crossings(window_t[near], window_v[near], threshold)
        found = found[found_rising == rising[index]]
        if not len(found):
            raise EdgeBenchError(f'{what} does not cross its own midpoint near {first[index] * 1e9:.3f} ns')
        times.append(found[np.argmin(np.abs(found - first[index]))])
        directions.append(bool(rising[index]))
    if sum(directions) < 2 or len(directions) - sum(directions) < 2:
        raise EdgeBenchError(f'{what} has fewer than two rising and two falling transitions between '
                             f'{start * 1e9:.3f} and {stop * 1e9:.3f} ns')
    return np.array(times), np.array(directions)


def phase(times, reference, period=PERIOD):
    """Mean phase in ps of edges that repeat every period, against a reference time, within one period."""
    offsets = (np.asarray(times, dtype=float) - reference) % period
    centred = (offsets - offsets[0] + period / 2) % period - period / 2 + offsets[0]
    return float(centred.mean() * 1e12) % (period * 1e12)


def wrap(value_ps, period=PERIOD):
    """A difference of phases brought within half a period of 0."""
    full = period * 1e12
    return (value_ps + full / 2) % full - full / 2


def split(times, directions, reference, period=PERIOD):
    """Rising minus falling arrival in ps, less the toggle's half period."""
    directions = np.asarray(directions, dtype=bool)
    rise = phase(np.asarray(times)[directions], reference, period)
    fall = phase(np.asarray(times)[~directions], reference, period)
    return wrap(rise - fall - period * 1e12 / 2, period)


def first_move(time, values, start, threshold, what):
    """How long after start the wave first moves by more than threshold from where it was at start."""
    time, values = _check(time, values, what)
    base = float(np.interp(start, time, values))
    moved = np.flatnonzero((time > start) & (np.abs(values - base) > threshold))
    if not len(moved):
        raise EdgeBenchError(f'{what} never moves after {start * 1e9:.3f} ns')
    return time[moved[0]] - start


def pair_skews(time, bc, ca, start, stop):
    """Mean delay in ps of the BC pair's zero crossings behind CA's of the same direction, rising and falling
    apart, as the far end's receivers see them (negative: B early)."""
    time, bc = _check(time, bc, 'the BC pair')
    _, ca = _check(time, ca, 'the CA pair')
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise EdgeBenchError(f'no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns')
    bc_times, bc_rising = crossings(time[inside], bc[inside], 0.0)
    ca_times, ca_rising = crossings(time[inside], ca[inside], 0.0)
    skews = {}
    for edge, rising in (('rise', True), ('fall', False)):
        first, second = bc_times[bc_rising == rising], ca_times[ca_rising == rising]
        if len(first) < 2 or len(second) < 2:
            raise EdgeBenchError(f'fewer than two {edge} crossings of BC ({len(first)}) or CA ({len(second)}) '
                                 f'between {start * 1e9:.3f} and {stop * 1e9:.3f} ns')
        differences = np.array([when - second[np.argmin(np.abs(second - when))] for when in first])
        if (np.abs(differences) >= UI / 2).any():
            raise EdgeBenchError(f'a {edge} crossing of BC has no CA crossing within half a UI')
        skews[edge] = float(differences.mean() * 1e12)
    return skews


def figures(data, vdd, toggle=False):
    """Rising minus falling of every stretch at both pads, the full toggle's stages, pre-driver power."""
    time = data['time']
    for name in NODES:
        if name not in data:
            raise EdgeBenchError(f'no vector {name} in the data')
    first = START + STRETCH
    lags = {name: first_move(time, data[name], first, 0.05, name) for name in NODES if name.startswith('v(x')
            or name in ('v(up_main)', 'v(dn_main)', 'v(pad_a)', 'v(far_a)')}
    result = {'latency_near_ns': lags['v(pad_a)'] * 1e9, 'latency_far_ns': lags['v(far_a)'] * 1e9}
    if time[-1] < START + len(PATTERNS) * STRETCH + lags['v(far_a)']:
        raise EdgeBenchError(f'the run stops at {time[-1] * 1e9:.2f} ns, before the far end has shown every stretch')

    stages = {}
    for index, (name, _) in enumerate(PATTERNS):
        if name == 'mid':
            continue
        begin = START + index * STRETCH + SETTLE
        end = START + (index + 1) * STRETCH - TAIL
        for pad, node in (('near', 'v(pad_a)'), ('far', 'v(far_a)')):
            shift = lags[node]
            times, directions = transitions(time, data[node], begin + shift, end + shift, node)
            result[f'{name}_{pad}_ps'] = split(times, directions, START)
        if name not in FULL:
            continue

        # every stage node in the wire's sense
        for stage, node, sense in STAGES:
            times, directions = transitions(time, data[node], begin + lags[node], end + lags[node], node)
            stages.setdefault(stage, []).append(split(times, directions if sense > 0 else ~directions, START))
        times, directions = transitions(time, data['v(ckd)'], begin, end, 'v(ckd)')
        stages.setdefault('ckd', []).append(split(times, directions, START))

    for pad in ('near', 'far'):
        result[f'split_{pad}_ps'] = float(np.mean([result[f'{name}_{pad}_ps'] for name in FULL]))

    # Both full stretches together, so that the ckd edge that launches a rising wire drops out. A difference
    # of splits is the stage's own rising minus falling delay. The rails' parity term is what ckd and the mux
    # add to the even toggle and take from the odd one.
    mean = {stage: np.array(values) for stage, values in stages.items()}
    result['ckd_split_ps'] = float(np.mean(mean['ckd']))
    rails = (mean['up_main'] + mean['dn_main']) / 2
    result['rail_parity_ps'] = float(wrap(rails[0] - rails[1]) / 2)
    result['predrv_u_split_ps'] = float(np.mean(wrap(mean['d_um'] - mean['up_main'])))
    result['predrv_d_split_ps'] = float(np.mean(wrap(mean['d_dm'] - mean['dn_main'])))
    result['slice_split_ps'] = float(np.mean(wrap(mean['near'] - (mean['d_um'] + mean['d_dm']) / 2)))
    result['channel_split_ps'] = result['split_far_ps'] - result['split_near_ps']

    # Training has brought B's far-end edges within a few ps of A's, so B is read in A's windows. B's own first
    # move would be A's, through the star.
    if toggle:
        for index, (name, _) in enumerate(PATTERNS):
            if name not in FULL:
                continue
            begin = START + index * STRETCH + SETTLE + lags['v(far_a)']
            end = START + (index + 1) * STRETCH - TAIL + lags['v(far_a)']
            skews = pair_skews(time, data['v(far_b)'] - data['v(far_c)'], data['v(far_c)'] - data['v(far_a)'],
                               begin, end)
            result[f'{name}_skew_rise_ps'] = skews['rise']
            result[f'{name}_skew_fall_ps'] = skews['fall']
            times, directions = transitions(time, data['v(far_b)'], begin, end, 'v(far_b)')
            result[f'{name}_far_b_ps'] = split(times, directions, START)
        rise, fall = result[f'{TRAINING}_skew_rise_ps'], result[f'{TRAINING}_skew_fall_ps']
        result['skew_worse_ps'] = max(abs(rise), abs(fall))
        result['skew_mean_ps'] = (rise + fall) / 2

    # two whole periods of each full stretch
    charge = 0.0
    for index in (1, 2):
        begin = START + index * STRETCH + SETTLE + lags['v(pad_a)'] - UI
        inside = (time >= begin) & (time <= begin + 2 * PERIOD)
        charge += np.trapezoid(data['i(vvdd_pre)'][inside], time[inside])
    result['predrv_power_mw'] = -charge / (4 * PERIOD) * vdd * 1e3
    return result


def run(header, cells, workdir, code, codes, toggle_code=None):
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    data_path = workdir / 'edges.dat'
    if data_path.exists():
        data_path.unlink()
    deck_path = workdir / 'edges.sp'
    text = deck(header, cells, code, codes, data_path, toggle_code=toggle_code)
    deck_path.write_text(text)
    result = spice.run(deck_path, workdir / 'edges.log', stop=stop_time(), label='edges')
    try:
        data = measure.load_wrdata(data_path, NODES)
    except measure.MeasureError as error:
        raise EdgeBenchError(str(error)) from None
    values = {'dly_code': code}
    if toggle_code is not None:
        values['dly_code_b'] = toggle_code
    vdd = float(re.search(r'^\.param vdd=(\S+)', pathlib.Path(header).read_text(), re.MULTILINE).group(1))
    values.update(figures(data, vdd, toggle=toggle_code is not None))
    iterations = re.search(r'^Transient iterations\s*=\s*(\d+)', result.log, re.MULTILINE)
    if iterations:
        values['tran_iterations'] = int(iterations.group(1))
    values['edges_instances'] = instances(text, cells)
    values.update({'cpu_s': result.cpu_s, 'peak_mb': result.peak_mb})
    return values


def instances(deck_text, cells):
    """Kit device instances of the deck's subcircuit calls."""
    text = '\n'.join([pathlib.Path(cells).read_text(), WIRE_DRV.read_text()])
    total = 0
    for line in netlist._logical_lines(deck_text.split('.control')[0]):
        words = line.split()
        if words[0][0] in 'xX' and words[0].lower() not in ('xch', 'xfar'):
            total += netlist.count_instances(text, [word for word in words if '=' not in word][-1])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--corner', required=True, choices=sorted(CORNERS))
    parser.add_argument('--workdir', required=True)
    parser.add_argument('--code', type=int, help='delay code in place of the one trained at the corner')
    parser.add_argument('--toggle', action='store_true',
                        help=f'B on its own line at code {TOGGLE_CODE}, opposite A in the full stretches')
    args = parser.parse_args(argv)
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        parser.error('PDK_ROOT is not set')

    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / 'header.spice'
    header.write_text(header_text(args.corner, pdk_root))
    cells = workdir / 'cells.spice'
    cells.write_text(corners.cells(CELLS, ROOT / 'build/xschem'))
    code = args.code if args.code is not None else clockpath.trained_code(args.corner)
    values = run(header, cells, workdir, code, DRIVER_CODES[args.corner],
                 toggle_code=TOGGLE_CODE if args.toggle else None)
    for name, value in values.items():
        print(f'{name} = {value:.3f}' if isinstance(value, float) else f'{name} = {value}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (EdgeBenchError, spice.SpiceError, netlist.NetlistError, clockpath.ClockPathError,
            pulses.BlockRunError, FileNotFoundError) as error:
        print(f'edges: {error}', file=sys.stderr)
        sys.exit(1)
