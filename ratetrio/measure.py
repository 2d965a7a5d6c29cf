import math
from pathlib import Path

import numpy as np

from ratetrio.symbols import state_from_signs, states_to_levels


class MeasureError(Exception):
    pass


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f'{path}:{line_number}: non-numeric token {token!r}') from None
    if not math.isfinite(value):
        raise MeasureError(f'{path}:{line_number}: {token!r} is not a finite number')
    return value


def _read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f'{path}: no such file')
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f'{path}: empty file')

    header = None
    if lines[0][0] == 'time':
        header, lines = lines[0], lines[1:]
    if not lines:
        raise MeasureError(f'{path}: header but no data')

    width = len(lines[0])
    rows = []
    for line_number, tokens in enumerate(lines, start=2 if header else 1):
        if len(tokens) != width:
            raise MeasureError(f'{path}:{line_number}: {len(tokens)} columns, expected {width}')
        rows.append([_number(token, path, line_number) for token in tokens])
    if header is not None and len(header) != width:
        raise MeasureError(f'{path}: header has {len(header)} names for {width} columns')
    return np.array(rows), header


def _two_column_form(table, header):
    width = table.shape[1]
    if header is not None:
        return [index for index, name in enumerate(header) if name == 'time'] == list(range(0, width, 2))
    return width % 2 == 0 and all(np.array_equal(table[:, column], table[:, 0])
                                  for column in range(2, width, 2))


def load_wrdata(path, names):
    names = list(names)
    if not names or 'time' in names:
        raise MeasureError('names must be a non-empty list of vector names other than time')
    table, header = _read_table(path)

    # ngspice 45 writes time v1 time v2 ..., or time v1 v2 ... under wr_singlescale, wr_vecnames optional
    if _two_column_form(table, header):
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    if values.shape[1] != len(names):
        raise MeasureError(f'{path}: {values.shape[1]} vectors in the file, {len(names)} names given')

    time = table[:, 0]
    if len(time) < 2 or not (np.diff(time) > 0).all():
        raise MeasureError(f'{path}: time does not increase')
    result = {'time': time}
    for column, name in enumerate(names):
        result[name] = values[:, column].copy()
    return result


def _check_waveforms(t, *waveforms):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError('time must be a 1-D array of at least two points')
    if not np.isfinite(t).all() or not (np.diff(t) > 0).all():
        raise MeasureError('time must be finite and increasing')
    checked = []
    for waveform in waveforms:
        waveform = np.asarray(waveform, dtype=float)
        if waveform.shape != t.shape:
            raise MeasureError(f'waveform of shape {waveform.shape} does not match time {t.shape}')
        if not np.isfinite(waveform).all():
            raise MeasureError('waveform holds NaN or infinity')
        checked.append(waveform)
    return t, checked


def _check_times(t, times):
    if len(times) and (times[0] < t[0] or times[-1] > t[-1]):
        raise MeasureError(f'sample times {times[0]:.4g}..{times[-1]:.4g} s '
                           f'outside the waveform {t[0]:.4g}..{t[-1]:.4g} s')


def on_grid(t, v, dt):
    t, (v,) = _check_waveforms(t, v)
    if not dt > 0:
        raise MeasureError(f'grid step {dt} must be positive')
    count = int(math.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1
    grid = t[0] + dt * np.arange(count)
    return grid, np.interp(grid, t, v)


def pair_waveforms(va, vb, vc):
    va, vb, vc = (np.asarray(v, dtype=float) for v in (va, vb, vc))
    return {'ab': va - vb, 'bc': vb - vc, 'ca': vc - va}


def sent_pair_signs(states):
    levels = states_to_levels(states)
    pairs = pair_waveforms(levels[:, 0], levels[:, 1], levels[:, 2])
    return {name: np.sign(pair).astype(int) for name, pair in pairs.items()}


def sample_states(t, va, vb, vc, t_first, ui, count):
    t, (va, vb, vc) = _check_waveforms(t, va, vb, vc)
    if not ui > 0 or count < 1:
        raise MeasureError('ui must be positive and count at least 1')
    times = t_first + ui * np.arange(count)
    _check_times(t, times)

    pairs = pair_waveforms(*(np.interp(times, t, v) for v in (va, vb, vc)))
    return [state_from_signs(ab, bc, ca) for ab, bc, ca in zip(pairs['ab'], pairs['bc'], pairs['ca'])]


def eye_openings(t, v, sent_signs, t_first, ui, phases=64):
    t, (v,) = _check_waveforms(t, v)
    signs = np.asarray(sent_signs)
    if signs.ndim != 1 or not np.isin(signs, (-1, 1)).all():
        raise MeasureError('sent signs must be a 1-D array of -1 and +1')
    if not (signs == 1).any() or not (signs == -1).any():
        raise MeasureError('sent signs need both polarities to open an eye')
    if not ui > 0 or phases < 1:
        raise MeasureError('ui must be positive and phases at least 1')

    times = t_first + ui * (np.arange(len(signs))[None, :] + np.arange(phases)[:, None] / phases)
    _check_times(t, times.ravel())
    samples = np.interp(times, t, v)
    high = np.where(signs == 1, samples, np.inf).min(axis=1)
    low = np.where(signs == -1, samples, -np.inf).max(axis=1)
    return high - low


def inner_eye(t, v, sent_signs, t_first, ui, phases=64):
    openings = eye_openings(t, v, sent_signs, t_first, ui, phases)
    return float(openings.max()), float((openings > 0).mean())


def _check_pairs(pairs, sent_signs):
    if not pairs:
        raise MeasureError('no pairs given')
    missing = [name for name in pairs if name not in sent_signs]
    if missing:
        raise MeasureError(f'no sent signs for pair {missing[0]}')


def worst_pair_eye(t, pairs, sent_signs, t_first, ui, phases=64):
    _check_pairs(pairs, sent_signs)
    figures = {}
    for name, v in pairs.items():
        figures[name] = inner_eye(t, v, sent_signs[name], t_first, ui, phases)
    return worst_of_pairs(figures)


def worst_of_pairs(figures):
    """Lowest height and narrowest width over the pairs, each with its own pair."""
    if not figures:
        raise MeasureError('no pairs given')

    # a tie goes to the first name in alphabetical order, whatever the order of the pairs
    lowest = min(sorted(figures), key=lambda name: figures[name][0])
    narrowest = min(sorted(figures), key=lambda name: figures[name][1])
    return {'height': figures[lowest][0], 'height_pair': lowest,
            'width': figures[narrowest][1], 'width_pair': narrowest, 'pairs': dict(figures)}


def best_phase(t, pairs, sent_signs, t_first, ui, phases=64):
    _check_pairs(pairs, sent_signs)
    openings = np.array([eye_openings(t, v, sent_signs[name], t_first, ui, phases)
                         for name, v in pairs.items()])
    worst = openings.min(axis=0)
    best = int(np.argmax(worst))
    return best / phases, float(worst[best])


def align(sent, received, min_overlap, max_latency=None):
    if min_overlap < 1:
        raise MeasureError('min_overlap must be at least 1')
    if len(sent) < min_overlap or len(received) < min_overlap:
        raise MeasureError(f'{len(sent)} sent and {len(received)} received symbols '
                           f'cannot overlap by {min_overlap}')

    # symbols as integer codes, anything never sent gets -1
    codes = {}
    for item in sent:
        codes.setdefault(item, len(codes))
    sent_codes = np.array([codes[item] for item in sent])
    received_codes = np.array([codes.get(item, -1) for item in received])

    lowest = -(len(sent) - min_overlap)
    highest = len(received) - min_overlap
    if max_latency is not None:
        lowest, highest = max(lowest, -max_latency), min(highest, max_latency)

    best = None
    for latency in range(lowest, highest + 1):
        start = max(0, -latency)
        stop = min(len(sent), len(received) - latency)
        checked = stop - start
        errors = int((sent_codes[start:stop] != received_codes[start + latency:stop + latency]).sum())
        key = (errors / checked, -checked, abs(latency))
        if best is None or key < best[0]:
            best = (key, errors, checked, latency)
    if best is None:
        raise MeasureError(f'no latency within {max_latency} leaves {min_overlap} symbols overlapping')
    return best[1], best[2], best[3]


def _crossings(t, v):
    positive = v > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, positive[index + 1]


def _matched_differences(first, second):
    period = np.median(np.diff(first)) if len(first) > 1 else np.inf
    differences = []
    for time in first:
        if len(second):
            nearest = second[np.argmin(np.abs(second - time))]
            if abs(nearest - time) < period / 2:
                differences.append(time - nearest)
    return np.array(differences)


def skew_edges(t, vbc, vca, t_start, t_end):
    """BC-to-CA delay of the rising and of the falling crossings apart, in ps (negative: B early)."""
    t, (vbc, vca) = _check_waveforms(t, vbc, vca)
    inside = (t >= t_start) & (t <= t_end)
    if inside.sum() < 2:
        raise MeasureError(f'no samples in the window {t_start:.4g}..{t_end:.4g} s')
    bc_times, bc_rising = _crossings(t[inside], vbc[inside])
    ca_times, ca_rising = _crossings(t[inside], vca[inside])
    counts = {'bc': len(bc_times), 'ca': len(ca_times)}
    if min(counts.values()) < 4:
        raise MeasureError(f'too few crossings in the toggle window (BC {counts["bc"]}, CA {counts["ca"]})')

    skews = {}
    for direction, label in ((True, 'rising'), (False, 'falling')):
        differences = _matched_differences(bc_times[bc_rising == direction],
                                           ca_times[ca_rising == direction])
        counts[label] = len(differences)
        if not len(differences):
            raise MeasureError(f'no matched {label} crossings')
        skews[label] = float(differences.mean() * 1e12)
    return skews, counts


def skew_toggle(t, vbc, vca, t_start, t_end):
    """The phase detector's BC-to-CA delay: the mean of the rising and the falling delays, so that an offset of
    C's mid level, which moves the two in opposite directions, cancels."""
    skews, counts = skew_edges(t, vbc, vca, t_start, t_end)
    return (skews['rising'] + skews['falling']) / 2, counts


def worse_edge(skews):
    """The larger magnitude of the rising and the falling skew, and its edge (rising on a tie)."""
    if sorted(skews) != ['falling', 'rising']:
        raise MeasureError(f'skews must be given for the rising and the falling edge, not {sorted(skews)}')
    values = {edge: float(value) for edge, value in skews.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f'skews {values} are not finite numbers')
    edge = 'rising' if abs(values['rising']) >= abs(values['falling']) else 'falling'
    return abs(values[edge]), edge


WIRES = ('a', 'b', 'c')

# share of a wire's transitions that may go without a crossing, as a wrong symbol's do
MISSED_SHARE = 0.05


def _edge_offsets(t, v, sent, t_zero, ui, first, count, phase, wire):
    """Crossing times of one wire's transitions against their nominal edges, with direction and parity."""
    window = np.arange(first, first + count)
    samples = np.interp(t_zero + (window + phase) * ui, t, v)
    far = {}
    for level, name in ((-1, 'low'), (0, 'mid'), (1, 'high')):
        chosen = sent[window] == level
        if not chosen.any():
            raise MeasureError(f'wire {wire.upper()} never sends its {name} level in the window')
        far[level] = float(np.median(samples[chosen]))
    if not far[-1] < far[0] < far[1]:
        raise MeasureError(f'far-end levels of wire {wire.upper()} ({far[-1]:.4g}, {far[0]:.4g}, {far[1]:.4g} V) '
                           f'are not in the order low, mid, high')

    offsets, missed = [], []
    for n in window[1:]:
        before, after = sent[n - 1], sent[n]
        if before == after:
            continue
        edge = t_zero + n * ui
        start, stop = np.searchsorted(t, [edge - ui / 2, edge + ui / 2])
        times, rising = _crossings(t[start:stop], v[start:stop] - (far[before] + far[after]) / 2)
        times = times[rising == (after > before)]
        if not len(times):
            missed.append(int(n))
            continue
        offsets.append((times[np.argmin(np.abs(times - edge))] - edge, after > before, n % 2))
    if len(missed) > MISSED_SHARE * (len(offsets) + len(missed)):
        raise MeasureError(f'wire {wire.upper()} does not cross into {len(missed)} of its '
                           f'{len(offsets) + len(missed)} transitions within half a UI of the edge, '
                           f'the first into symbol {missed[0]}')
    return offsets, len(missed)


def wire_timing(t, wires, levels, t_zero, ui, first, count, phase=0.5):
    """Far-end timing of each wire over symbols first..first+count-1, in ps.

    A transition into symbol n is timed where the wire crosses halfway between its far-end levels of the two
    symbols, nearest to the nominal edge t_zero + n ui. Each level is the median of the wire at `phase` of the
    symbols that sent it, so that a wrong symbol does not move it. Every figure is a mean over transitions,
    taken against the mean of the three wires' rising and falling figures. A transition without such a
    crossing within half a UI is left out and counted as missed.
    """
    if len(wires) != len(WIRES):
        raise MeasureError(f'{len(wires)} wire waveforms given, three are needed')
    t, wires = _check_waveforms(t, *wires)
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] != 3 or not np.isin(levels, (-1, 0, 1)).all():
        raise MeasureError('levels must be an (n, 3) array of -1, 0 and +1')
    if not ui > 0 or not 0 <= phase < 1:
        raise MeasureError('ui must be positive and the phase within 0..1')
    if first < 0 or count < 2 or first + count > len(levels):
        raise MeasureError(f'symbols {first}..{first + count - 1} are not within the {len(levels)} sent')
    reach = [first + min(phase, 0.5), first + count - 1 + max(phase, 0.5)]
    _check_times(t, [t_zero + symbol * ui for symbol in reach])

    figures = {}
    for column, (wire, v) in enumerate(zip(WIRES, wires)):
        offsets, missed = _edge_offsets(t, v, levels[:, column], t_zero, ui, first, count, phase, wire)
        groups = {'rising': [time for time, rising, _ in offsets if rising],
                  'falling': [time for time, rising, _ in offsets if not rising],
                  'even': [time for time, _, odd in offsets if not odd],
                  'odd': [time for time, _, odd in offsets if odd]}
        empty = [name for name, times in groups.items() if not times]
        if empty:
            raise MeasureError(f'wire {wire.upper()} has no {empty[0]} transitions in the window')
        figures[wire] = {name: float(np.mean(times)) * 1e12 for name, times in groups.items()}
        figures[wire].update({'transitions': len(offsets), 'missed': missed})

    # common reference: each wire's rising and falling figures weigh the same
    centres = {wire: (figures[wire]['rising'] + figures[wire]['falling']) / 2 for wire in WIRES}
    reference = float(np.mean(list(centres.values())))
    for wire in WIRES:
        for name in ('rising', 'falling', 'even', 'odd'):
            figures[wire][name] -= reference
    figures['a_minus_c'] = float(centres['a'] - centres['c'])
    figures['b_minus_c'] = float(centres['b'] - centres['c'])
    return figures


def _window_integral(t, y, t_start, t_end):
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError(f'window {t_start:.4g}..{t_end:.4g} s outside the waveform '
                           f'{t[0]:.4g}..{t[-1]:.4g} s')
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.interp(times, t, y)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def mean_power(t, i_supply, vdd, t_start, t_end):
    t, (i_supply,) = _check_waveforms(t, i_supply)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.isfinite(vdd).all():
        raise MeasureError('vdd holds NaN or infinity')

    # ngspice counts source current into the + terminal, so a delivering source reads negative
    power = -vdd * i_supply
    watts = _window_integral(t, power, t_start, t_end) / (t_end - t_start)
    if watts < 0:
        raise MeasureError(f'supply absorbs {-watts * 1e3:.4g} mW on average, check the current sign')
    return watts * 1e3
