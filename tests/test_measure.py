import numpy as np
import pytest

from ratetrio.measure import (MeasureError, align, best_phase, inner_eye, load_wrdata, mean_power,
                              on_grid, pair_waveforms, sample_states, sent_pair_signs, skew_edges, skew_toggle,
                              wire_timing, worse_edge, worst_pair_eye)
from ratetrio.symbols import encode, fold_symbols, prbs7, states_to_levels, toggle_states

UI = 400e-12


def wire_waveform(t, levels, delay=0.0, swing=0.2, offset=0.0, tau=25e-12, rise=0.0, fall=0.0, odd=0.0,
                  volts=None):
    """Tanh edges between levels, each moved by its direction and by the parity of the symbol it starts."""
    volts = volts or {level: level * swing for level in (-1, 0, 1)}
    v = np.full_like(t, volts[levels[0]] + offset)
    for index in range(1, len(levels)):
        step = volts[levels[index]] - volts[levels[index - 1]]
        at = index * UI + delay + (rise if step > 0 else fall) + (odd if index % 2 else 0.0)
        v += step * (1 + np.tanh((t - at) / tau)) / 2
    return v


def toggle_wires(delay_a=0.0, delay_b=0.0, offset_c=0.0, count=30, rise_b=0.0, fall_b=0.0):
    t = np.arange(0, count * UI, 1e-12)
    levels = states_to_levels(toggle_states(count))
    va = wire_waveform(t, levels[:, 0], delay_a)
    vb = wire_waveform(t, levels[:, 1], delay_b, rise=rise_b, fall=fall_b)
    vc = wire_waveform(t, levels[:, 2], offset=offset_c)
    return t, pair_waveforms(va, vb, vc)


def rising_crossings(t, v):
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def isi_pair(t, signs, isi, centre, level=0.45):
    knots = (np.arange(len(signs)) + centre) * UI
    values = level * signs + isi * np.roll(signs, 1)
    return np.interp(t, knots, values)


# wrdata files

PLAIN = """\
 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00
 1.00000000e-12  1.50000000e+00  1.00000000e-12  2.50000000e+00
 2.00000000e-12  1.75000000e+00  2.00000000e-12 -3.00000000e-03
"""

SINGLE = """\
 time            v(a)            v(b)
 0.00000000e+00  1.00000000e+00  2.00000000e+00
 1.00000000e-12  1.50000000e+00  2.50000000e+00
 2.00000000e-12  1.75000000e+00 -3.00000000e-03
"""


def write(tmp_path, text):
    path = tmp_path / 'wave.txt'
    path.write_text(text)
    return path


@pytest.mark.parametrize('text', [
    PLAIN,
    ' time            v(a)            time            v(b)\n' + PLAIN,
    SINGLE,
    SINGLE.split('\n', 1)[1],
])
def test_load_wrdata_forms(tmp_path, text):
    data = load_wrdata(write(tmp_path, text), ['a', 'b'])
    assert data['time'].tolist() == [0.0, 1e-12, 2e-12]
    assert data['a'].tolist() == [1.0, 1.5, 1.75]
    assert data['b'].tolist() == [2.0, 2.5, -3e-3]


@pytest.mark.parametrize('text', [
    '',
    '\n\n',
    PLAIN.replace('1.50000000e+00', 'abc'),
    PLAIN.replace('1.50000000e+00', 'nan'),
    PLAIN.replace(' 1.00000000e-12  2.50000000e+00\n', '\n'),
    PLAIN.replace('2.00000000e-12', '0.50000000e-12'),
    PLAIN.replace('1.00000000e-12  2.50000000e+00', '1.10000000e-12  2.50000000e+00'),
    SINGLE.split('\n', 1)[0] + '\n',
    ' time v(a)\n' + SINGLE.split('\n', 1)[1],
])
def test_load_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        load_wrdata(write(tmp_path, text), ['a', 'b'])


def test_load_wrdata_missing_file_and_wrong_names(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / 'absent.txt', ['a', 'b'])
    with pytest.raises(MeasureError):
        load_wrdata(write(tmp_path, PLAIN), ['a', 'b', 'c'])


# resampling and pairs

def test_on_grid_is_linear():
    t = np.array([0.0, 0.3, 1.0, 2.05]) * 1e-9
    grid, values = on_grid(t, 3e9 * t + 1, 0.25e-9)
    assert grid.tolist() == pytest.approx(np.arange(9) * 0.25e-9, abs=1e-21)
    assert values == pytest.approx(3e9 * grid + 1, abs=1e-12)
    with pytest.raises(MeasureError):
        on_grid(t, t, 0.0)
    with pytest.raises(MeasureError):
        on_grid(t[::-1], t, 1e-12)


def test_pair_waveforms():
    pairs = pair_waveforms([0.4], [0.1], [0.25])
    assert pairs['ab'][0] == pytest.approx(0.3)
    assert pairs['bc'][0] == pytest.approx(-0.15)
    assert pairs['ca'][0] == pytest.approx(-0.15)


def test_sample_states_recovers_prbs():
    states = encode(fold_symbols(prbs7(3 * 127)), start='+y')
    levels = states_to_levels(states)
    t = np.arange(0, len(states) * UI, 2e-12)
    wires = [wire_waveform(t, levels[:, column], delay=60e-12) for column in range(3)]

    found = sample_states(t, *wires, t_first=60e-12 + UI / 2, ui=UI, count=len(states) - 1)
    assert found == states[:-1]
    found = sample_states(t, *wires, t_first=60e-12 + 1.5 * UI, ui=UI, count=3)
    assert found == states[1:4]
    with pytest.raises(MeasureError):
        sample_states(t, *wires, t_first=60e-12 + UI / 2, ui=UI, count=len(states) + 1)


# eye

def eye_case():
    signs = 2 * prbs7(3 * 127) - 1
    t = np.arange(0, len(signs) * UI, 25e-12)
    return t, signs


def test_inner_eye_known_opening():
    t, signs = eye_case()
    sent = signs[127:254]

    # ISI 0.1 V on 0.45 V levels, centre at mid UI
    height, width = inner_eye(t, isi_pair(t, signs, 0.1, 0.5), sent, 127 * UI, UI)
    assert height == pytest.approx(0.7, abs=1e-6)
    assert width == pytest.approx(56 / 64)

    height, width = inner_eye(t, isi_pair(t, signs, 0.0, 0.5), sent, 127 * UI, UI)
    assert height == pytest.approx(0.9, abs=1e-6)
    assert width == pytest.approx(63 / 64)

    height, width = inner_eye(t, -isi_pair(t, signs, 0.1, 0.5), sent, 127 * UI, UI)
    assert height < 0
    assert width == 0


def test_inner_eye_bad_input():
    t, signs = eye_case()
    v = isi_pair(t, signs, 0.1, 0.5)
    with pytest.raises(MeasureError):
        inner_eye(t, v, signs[127:254], 300 * UI, UI)
    with pytest.raises(MeasureError):
        inner_eye(t, v, np.ones(127, dtype=int), 127 * UI, UI)
    with pytest.raises(MeasureError):
        inner_eye(t, v, np.zeros(127, dtype=int), 127 * UI, UI)


@pytest.mark.parametrize('order', [('bc', 'ab', 'ca'), ('ab', 'ca', 'bc')])
def test_worst_pair_eye_both_orders(order):
    t, signs = eye_case()
    isi = {'ab': 0.1, 'bc': 0.2, 'ca': 0.05}
    pairs = {name: isi_pair(t, signs, isi[name], 0.5) for name in order}
    sent = {name: signs[127:254] for name in order}

    result = worst_pair_eye(t, pairs, sent, 127 * UI, UI)
    assert result['height_pair'] == result['width_pair'] == 'bc'
    assert result['height'] == pytest.approx(0.5, abs=1e-6)
    assert result['pairs']['ab'][0] == pytest.approx(0.7, abs=1e-6)
    assert result['pairs']['ca'][0] == pytest.approx(0.8, abs=1e-6)
    assert result['width'] < result['pairs']['ab'][1] < result['pairs']['ca'][1]


# The lowest pair has 0.25 V levels and no ISI, so 0.5 V and 63/64 UI. The narrowest has 0.45 V levels and 0.15 V
# of ISI, so 0.6 V and 53/64 UI. The third has 0.05 V of ISI, so 0.8 V and 60/64 UI.
@pytest.mark.parametrize('lowest, narrowest, order', [
    ('ab', 'ca', ('ab', 'bc', 'ca')),
    ('ca', 'ab', ('ab', 'bc', 'ca')),
    ('ca', 'ab', ('ca', 'bc', 'ab')),
    ('bc', 'ab', ('ab', 'bc', 'ca')),
])
def test_worst_pair_eye_lowest_and_narrowest_apart(lowest, narrowest, order):
    t, signs = eye_case()
    (third,) = set(order) - {lowest, narrowest}
    shapes = {lowest: (0.0, 0.25), narrowest: (0.15, 0.45), third: (0.05, 0.45)}
    pairs = {}
    for name in order:
        isi, level = shapes[name]
        pairs[name] = isi_pair(t, signs, isi, 0.5, level)
    sent = {name: signs[127:254] for name in order}

    result = worst_pair_eye(t, pairs, sent, 127 * UI, UI)
    assert result['height_pair'] == lowest
    assert result['width_pair'] == narrowest
    assert result['height'] == pytest.approx(0.5, abs=1e-6)
    assert result['width'] == 53 / 64
    assert result['pairs'][lowest] == pytest.approx((0.5, 63 / 64), abs=1e-6)
    assert result['pairs'][narrowest] == pytest.approx((0.6, 53 / 64), abs=1e-6)
    assert result['pairs'][third] == pytest.approx((0.8, 60 / 64), abs=1e-6)


def test_worst_pair_eye_bad_input():
    t, signs = eye_case()
    pairs = {'ab': isi_pair(t, signs, 0.1, 0.5), 'bc': isi_pair(t, signs, 0.0, 0.5)}
    with pytest.raises(MeasureError):
        worst_pair_eye(t, {}, {}, 127 * UI, UI)
    with pytest.raises(MeasureError, match='bc'):
        worst_pair_eye(t, pairs, {'ab': signs[127:254]}, 127 * UI, UI)
    with pytest.raises(MeasureError):
        worst_pair_eye(t, {'ab': pairs['ab'][:-1]}, {'ab': signs[127:254]}, 127 * UI, UI)
    garbled = pairs['ab'].copy()
    garbled[4000] = np.nan
    with pytest.raises(MeasureError):
        worst_pair_eye(t, {'ab': garbled}, {'ab': signs[127:254]}, 127 * UI, UI)


def test_best_phase_between_two_pairs():
    t, signs = eye_case()
    pairs = {'ab': isi_pair(t, signs, 0.1, 0.5), 'bc': isi_pair(t, signs, 0.0, 0.75)}
    sent = {'ab': signs[127:254], 'bc': signs[127:254]}

    phase, opening = best_phase(t, pairs, sent, 127 * UI, UI)
    assert phase == 37 / 64
    assert opening == pytest.approx(0.590625, abs=1e-6)


def test_sent_pair_signs():
    signs = sent_pair_signs(['+x', '-y'])
    assert signs['ab'].tolist() == [1, 1]
    assert signs['bc'].tolist() == [-1, -1]
    assert signs['ca'].tolist() == [-1, 1]


# alignment

def test_align_latency_and_planted_errors():
    sent = list(fold_symbols(prbs7(3 * 127)))
    received = [3, 1, 4, 1, 0] + list(fold_symbols(prbs7(6 * 127)))
    assert align(sent, received, 100) == (0, 127, 5)

    received = [3, 1, 4, 1, 0] + sent + [2, 2]

    for index in (7, 50, 131):
        received[index] = (received[index] + 1) % 5
    received[90] = -1
    assert align(sent, received, 100) == (4, 127, 5)

    assert align(sent, sent[9:], 100) == (0, 118, -9)


def test_align_poor_link_keeps_every_error():
    sent = list(fold_symbols(prbs7(3 * 127)))
    received = [3, 1, 4, 1, 0] + sent
    for index in range(5, len(received), 4):
        received[index] = (received[index] + 1) % 5
    assert align(sent, received, 20) == (32, 127, 5)


def test_align_reports_a_bad_match():
    sent = list(fold_symbols(prbs7(3 * 127)))
    received = [4 - symbol for symbol in sent]
    errors, checked, _ = align(sent, received, 120)
    assert checked >= 120
    assert errors > 0
    assert align(sent, [-1] * 127, 127) == (127, 127, 0)


def test_align_too_short():
    sent = list(fold_symbols(prbs7(3 * 127)))
    with pytest.raises(MeasureError):
        align(sent, sent[:50], 100)
    with pytest.raises(MeasureError):
        align(sent, sent, 100, max_latency=-1)


# skew

def test_skew_toggle_known_delay():
    t, pairs = toggle_wires(delay_b=37e-12)
    skew, counts = skew_toggle(t, pairs['bc'], pairs['ca'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    assert skew == pytest.approx(37.0, abs=1.0)
    assert counts == {'bc': 18, 'ca': 18, 'rising': 9, 'falling': 9}

    skew, _ = skew_toggle(t, pairs['ca'], pairs['bc'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    assert skew == pytest.approx(-37.0, abs=1.0)

    t, pairs = toggle_wires(delay_a=37e-12)
    skew, _ = skew_toggle(t, pairs['bc'], pairs['ca'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    assert skew == pytest.approx(-37.0, abs=1.0)


def test_skew_toggle_cancels_mid_offset():
    t, pairs = toggle_wires(delay_b=37e-12, offset_c=0.06)
    bc_rising = rising_crossings(t, pairs['bc'])
    ca_rising = rising_crossings(t, pairs['ca'])
    assert np.mean(bc_rising - ca_rising) * 1e12 > 50

    # five rising and four falling crossings, so a pooled mean would miss by about 2 ps
    skew, counts = skew_toggle(t, pairs['bc'], pairs['ca'], 2.5 * UI, 11.5 * UI)
    assert counts['rising'] == 5 and counts['falling'] == 4
    assert skew == pytest.approx(37.0, abs=1.0)


def test_skew_toggle_too_few_crossings():
    t, pairs = toggle_wires(delay_b=37e-12)
    with pytest.raises(MeasureError):
        skew_toggle(t, pairs['bc'], pairs['ca'], 2.5 * UI, 5.5 * UI)
    with pytest.raises(MeasureError):
        skew_toggle(t, pairs['bc'], np.zeros_like(t) + 0.1, 2.5 * UI, 20.5 * UI)


# B's rising edges 30 ps late and its falling ones 10 ps early, then the other way round
@pytest.mark.parametrize('rise_b, fall_b, edge', [(30e-12, -10e-12, 'rising'), (10e-12, -30e-12, 'falling')])
def test_skew_edges_apart(rise_b, fall_b, edge):
    t, pairs = toggle_wires(rise_b=rise_b, fall_b=fall_b)
    skews, counts = skew_edges(t, pairs['bc'], pairs['ca'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    assert skews['rising'] == pytest.approx(rise_b * 1e12, abs=0.3)
    assert skews['falling'] == pytest.approx(fall_b * 1e12, abs=0.3)
    assert (counts['rising'], counts['falling']) == (9, 9)
    assert worse_edge(skews) == pytest.approx((30.0, edge), abs=0.3)

    average, _ = skew_toggle(t, pairs['bc'], pairs['ca'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    assert average == pytest.approx((rise_b + fall_b) / 2 * 1e12, abs=0.3)


# C 60 mV off mid on 0.2 V levels with 25 ps tanh edges: each pair crosses 25 ps * atanh(0.3) = 7.74 ps off its
# edge, later for BC and earlier for CA on a rising crossing and the other way on a falling one.
@pytest.mark.parametrize('offset_c, edge', [(0.06, 'rising'), (-0.06, 'falling')])
def test_skew_edges_split_by_mid_offset(offset_c, edge):
    t, pairs = toggle_wires(delay_b=37e-12, offset_c=offset_c)
    skews, _ = skew_edges(t, pairs['bc'], pairs['ca'], 2 * UI + 100e-12, 20 * UI + 100e-12)
    split = 2 * 25 * np.arctanh(0.3) * np.sign(offset_c)
    assert skews['rising'] == pytest.approx(37 + split, abs=0.3)
    assert skews['falling'] == pytest.approx(37 - split, abs=0.3)
    assert worse_edge(skews) == pytest.approx((37 + abs(split), edge), abs=0.3)


def test_worse_edge_picks_the_larger_magnitude():
    assert worse_edge({'rising': -12.0, 'falling': 5.0}) == (12.0, 'rising')
    assert worse_edge({'rising': 5.0, 'falling': -12.0}) == (12.0, 'falling')
    assert worse_edge({'falling': 7.0, 'rising': -7.0}) == (7.0, 'rising')


@pytest.mark.parametrize('skews', [{}, {'rising': 1.0}, {'rising': 1.0, 'falling': 2.0, 'both': 3.0},
                                   {'rising': float('nan'), 'falling': 2.0}])
def test_worse_edge_bad_input(skews):
    with pytest.raises(MeasureError):
        worse_edge(skews)


# wire timing from PRBS edges

def timing_case(delays=((0, 0, 0), (0, 0, 0), (0, 0, 0)), common=60e-12, volts=None):
    """PRBS trio states on three wires, each with its (rising, falling, odd) delays in ps."""
    states = encode(fold_symbols(prbs7(3 * 127)), start='+y')
    levels = states_to_levels(states)
    t = np.arange(0, (len(states) + 1) * UI, 1e-12)
    wires = [wire_waveform(t, levels[:, column], common, rise=rise * 1e-12, fall=fall * 1e-12, odd=odd * 1e-12,
                           volts=volts)
             for column, (rise, fall, odd) in enumerate(delays)]
    return t, wires, levels


def test_wire_timing_known_delays():
    # rising and falling means of 4, 0 and 2 ps put the reference at 2 ps, whatever the common delay
    volts = {-1: -0.25, 0: 0.0, 1: 0.18}
    t, wires, levels = timing_case(((12, -4, 0), (0, 0, 0), (6, -2, 0)), volts=volts)
    figures = wire_timing(t, wires, levels, 0.0, UI, 10, 110)
    expected = {'a': (10, -6), 'b': (-2, -2), 'c': (4, -4)}
    for wire, (rising, falling) in expected.items():
        assert figures[wire]['rising'] == pytest.approx(rising, abs=0.2)
        assert figures[wire]['falling'] == pytest.approx(falling, abs=0.2)
        assert 60 < figures[wire]['transitions'] < 110
    assert figures['a_minus_c'] == pytest.approx(2.0, abs=0.2)
    assert figures['b_minus_c'] == pytest.approx(-2.0, abs=0.2)


def test_wire_timing_even_and_odd_symbols():
    t, wires, levels = timing_case(((0, 0, 0), (0, 0, 8), (0, 0, -5)))
    figures = wire_timing(t, wires, levels, 0.0, UI, 10, 110, phase=0.6)
    assert figures['a']['odd'] - figures['a']['even'] == pytest.approx(0.0, abs=0.2)
    assert figures['b']['odd'] - figures['b']['even'] == pytest.approx(8.0, abs=0.2)
    assert figures['c']['odd'] - figures['c']['even'] == pytest.approx(-5.0, abs=0.2)
    assert figures['a']['rising'] - figures['a']['falling'] == pytest.approx(0.0, abs=0.2)


def test_wire_timing_bad_input():
    t, wires, levels = timing_case()
    with pytest.raises(MeasureError, match='three'):
        wire_timing(t, wires[:2], levels, 0.0, UI, 10, 110)
    with pytest.raises(MeasureError):
        wire_timing(t, wires, levels[:, :2], 0.0, UI, 10, 110)
    with pytest.raises(MeasureError):
        wire_timing(t, wires, 2 * levels, 0.0, UI, 10, 110)
    with pytest.raises(MeasureError):
        wire_timing(t, wires, levels, 0.0, UI, 10, 200)
    with pytest.raises(MeasureError):
        wire_timing(t, wires, levels, 20e-9, UI, 10, 110)
    garbled = [wires[0], wires[1].copy(), wires[2]]
    garbled[1][3000] = np.nan
    with pytest.raises(MeasureError):
        wire_timing(t, garbled, levels, 0.0, UI, 10, 110)


def test_wire_timing_refuses_wires_that_do_not_follow_their_levels():
    t, wires, levels = timing_case()
    with pytest.raises(MeasureError, match='wire B .* order'):
        wire_timing(t, [wires[0], -wires[1], wires[2]], levels, 0.0, UI, 10, 110)
    with pytest.raises(MeasureError, match='wire C'):
        wire_timing(t, [wires[0], wires[1], np.zeros_like(t)], levels, 0.0, UI, 10, 110)



# Wire A sent otherwise than its waveform shows, in one symbol and then in one of every ten: a single wrong
# symbol leaves its two transitions out, while a wire that often misses its edges is refused.
def test_wire_timing_leaves_out_a_wrong_symbol():
    t, wires, levels = timing_case(((12, -4, 0), (0, 0, 0), (0, 0, 0)))
    lone = [n for n in range(20, 110) if levels[n - 1, 0] == levels[n + 1, 0] == 0 and levels[n, 0] != 0]
    changed = levels.copy()
    changed[lone[0], 0] = -levels[lone[0], 0]
    figures = wire_timing(t, wires, changed, 0.0, UI, 10, 110)
    assert figures['a']['missed'] == 2
    assert figures['b']['missed'] == figures['c']['missed'] == 0
    assert figures['a']['rising'] - figures['a']['falling'] == pytest.approx(16.0, abs=0.2)

    for index in lone[::2]:
        changed[index, 0] = -levels[index, 0]
    with pytest.raises(MeasureError, match=f'wire A does not cross into [0-9]+ of .* symbol {lone[0]}'):
        wire_timing(t, wires, changed, 0.0, UI, 10, 110)


# power

def test_mean_power_known_current():
    t = np.linspace(0, 5e-9, 501)
    current = -(10e-3 + 2e-3 * t / 1e-9)
    assert mean_power(t, current, 1.8, 1.25e-9, 3.75e-9) == pytest.approx(27.0, rel=1e-9)
    assert mean_power(t, current, np.full_like(t, 1.71), 0, 5e-9) == pytest.approx(25.65, rel=1e-9)

    with pytest.raises(MeasureError):
        mean_power(t, -current, 1.8, 1.25e-9, 3.75e-9)
    with pytest.raises(MeasureError):
        mean_power(t, current, 1.8, 1.25e-9, 6e-9)
    with pytest.raises(MeasureError):
        mean_power(t, current[:-1], 1.8, 1.25e-9, 3.75e-9)
