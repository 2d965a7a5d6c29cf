import re

import numpy as np
import pytest

from ratetrio import clock, lane

ROOT = clock.ROOT
VDD = 1.8
STEP = 1e-12
PERIOD = 800e-12


def square(t, first_rise, period=PERIOD, edge=40e-12):
    """Clock of linear edges rising through half supply at first_rise + k * period, 50 % duty."""
    phase = (t - first_rise + edge / 2) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def stream(t, changes, start_level=0, edge=40e-12):
    """Data with linear edges crossing half supply at each change time."""
    v = np.full(t.shape, float(start_level) * VDD)
    level = start_level
    for time in changes:
        target = 1 - level
        ramp = np.clip((t - time + edge / 2) / edge, 0, 1)
        v = v + (target - level) * VDD * ramp
        level = target
    return v


def time_axis(stop=8e-9):
    return np.arange(0, stop, STEP)


# setup and hold against the sampling rises

def test_margins_of_a_known_stream():
    t = time_axis()
    ckr = square(t, 500e-12)
    data = stream(t, [1.0e-9 + k * PERIOD for k in range(6)])
    margins = clock.sampling_margins(t, ckr, {'even': data}, VDD / 2, 0.3e-9)
    assert margins.setup == pytest.approx(300e-12, abs=0.5e-12)
    assert margins.hold == pytest.approx(500e-12, abs=0.5e-12)
    assert margins.changes == 6


def test_falling_clock_edges_do_not_sample():
    # the same stream against an inverted clock gives the margins of the other edge
    t = time_axis()
    ckr = VDD - square(t, 500e-12)
    data = stream(t, [1.0e-9 + k * PERIOD for k in range(6)])
    margins = clock.sampling_margins(t, ckr, {'even': data}, VDD / 2, 0.3e-9)
    assert margins.setup == pytest.approx(700e-12, abs=0.5e-12)
    assert margins.hold == pytest.approx(100e-12, abs=0.5e-12)


@pytest.mark.parametrize('late_first', [True, False])
def test_the_worst_change_counts_in_either_order(late_first):
    t = time_axis()
    ckr = square(t, 500e-12)
    changes = [1.0e-9 + k * PERIOD for k in range(6)]
    late, early = (1, 4) if late_first else (4, 1)
    changes[late] += 90e-12
    changes[early] -= 40e-12
    margins = clock.sampling_margins(t, ckr, {'odd': stream(t, changes)}, VDD / 2, 0.3e-9)
    assert margins.setup == pytest.approx(210e-12, abs=0.5e-12)
    assert margins.hold == pytest.approx(460e-12, abs=0.5e-12)
    assert margins.setup_at == pytest.approx(changes[late], abs=0.5e-12)
    assert margins.hold_at == pytest.approx(changes[early], abs=0.5e-12)


@pytest.mark.parametrize('names', [('even', 'odd'), ('odd', 'even')])
def test_the_worst_stream_counts_in_either_order(names):
    t = time_axis()
    ckr = square(t, 500e-12)
    waves = {'even': stream(t, [1.0e-9 + k * PERIOD + 50e-12 for k in range(6)]),
             'odd': stream(t, [1.0e-9 + k * PERIOD - 30e-12 for k in range(6)])}
    margins = clock.sampling_margins(t, ckr, {name: waves[name] for name in names}, VDD / 2, 0.3e-9)
    assert margins.setup == pytest.approx(250e-12, abs=0.5e-12)
    assert margins.setup_stream == 'even'
    assert margins.hold == pytest.approx(470e-12, abs=0.5e-12)
    assert margins.hold_stream == 'odd'


def test_changes_outside_the_clock_rises_are_left_out():
    t = time_axis(4e-9)
    ckr = square(t, 500e-12)
    data = stream(t, [0.2e-9, 1.1e-9, 2.5e-9, 3.95e-9])
    margins = clock.sampling_margins(t, ckr, {'even': data}, VDD / 2, 0.0)
    assert margins.changes == 2
    assert margins.setup == pytest.approx(200e-12, abs=0.5e-12)
    assert margins.hold == pytest.approx(400e-12, abs=0.5e-12)


def bad_inputs():
    t = time_axis()
    ckr = square(t, 500e-12)
    data = stream(t, [1.2e-9, 2.0e-9, 2.8e-9])
    nan = data.copy()
    nan[100] = np.nan
    uneven = ckr * (t < 3e-9) + square(t, 650e-12) * (t >= 3e-9)
    return [
        ('no data stream', t, ckr, {}),
        ('not match', t, ckr, {'even': data[:-5]}),
        ('NaN', t, ckr, {'even': nan}),
        ('increasing', t[::-1], ckr, {'even': data}),
        ('clock rises', t, np.zeros(t.shape), {'even': data}),
        ('evenly', t, uneven, {'even': data}),
        ('no data change', t, ckr, {'even': np.zeros(t.shape)}),
    ]


@pytest.mark.parametrize('match,t,ckr,streams', bad_inputs())
def test_margins_refuse_bad_input(match, t, ckr, streams):
    with pytest.raises(clock.ClockError, match=match):
        clock.sampling_margins(t, ckr, streams, VDD / 2, 0.3e-9)


def test_margins_refuse_a_span_outside_the_run():
    t = time_axis()
    with pytest.raises(clock.ClockError, match='outside'):
        clock.sampling_margins(t, square(t, 500e-12), {'even': stream(t, [1.2e-9])}, VDD / 2, 0.3e-9, 9e-9)


# bits a flip-flop gave out

def flop_output(t, ckr_first, bits, rise_delay, fall_delay, latency=1):
    changes = []
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            rise = ckr_first + (index + latency) * PERIOD
            changes.append(rise + (rise_delay if bit else fall_delay))
            level = bit
    return stream(t, changes)


def test_captured_bits_and_clock_to_output():
    t = time_axis(12e-9)
    sent = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    q = flop_output(t, 500e-12, sent, 90e-12, 105e-12)
    result = clock.captured(t, square(t, 500e-12), q, VDD / 2, 0.0, sent)
    assert result.errors == 0
    assert result.latency == 1
    assert result.clock_to_q['rise'] == pytest.approx(90e-12, abs=0.5e-12)
    assert result.clock_to_q['fall'] == pytest.approx(105e-12, abs=0.5e-12)
    assert result.first_sample == pytest.approx(1.3e-9, abs=0.5e-12)


def test_a_wrong_bit_is_counted():
    t = time_axis(12e-9)
    sent = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    wrong = list(sent)
    wrong[4] = 1
    q = flop_output(t, 500e-12, wrong, 90e-12, 105e-12)
    assert clock.captured(t, square(t, 500e-12), q, VDD / 2, 0.0, sent).errors == 1


def test_a_late_output_counts_against_its_own_edge():
    t = time_axis(12e-9)
    sent = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    q = flop_output(t, 500e-12, sent, 600e-12, 105e-12)
    result = clock.captured(t, square(t, 500e-12), q, VDD / 2, 0.0, sent)
    assert result.errors == 0
    assert result.clock_to_q['rise'] == pytest.approx(600e-12, abs=0.5e-12)


@pytest.mark.parametrize('sent', [[1], [0, 2, 1], []])
def test_captured_refuses_bad_sent_bits(sent):
    t = time_axis()
    with pytest.raises(clock.ClockError, match='sent bits'):
        clock.captured(t, square(t, 500e-12), np.zeros(t.shape), VDD / 2, 0.0, sent)


def test_push_out_takes_the_worse_edge_in_either_order():
    reference = clock.Capture(0, 0, {'rise': 90e-12, 'fall': 100e-12})
    assert clock.push_out(clock.Capture(0, 0, {'rise': 125e-12, 'fall': 104e-12}), reference) == \
        pytest.approx(35e-12)
    assert clock.push_out(clock.Capture(0, 0, {'rise': 94e-12, 'fall': 135e-12}), reference) == \
        pytest.approx(35e-12)
    with pytest.raises(clock.ClockError, match='no fall'):
        clock.push_out(clock.Capture(0, 0, {'rise': 94e-12, 'fall': None}), reference)


def probe_at(delay_ps, first_sample, rise=90e-12, fall=100e-12, errors=0):
    capture = clock.Capture(errors, 0, {'rise': rise, 'fall': fall}, first_sample)
    return clock.Probe(delay_ps, None, {'even': capture, 'odd': capture}, 0.0)


def test_a_probe_samples_when_its_edges_move_with_the_clock():
    reference = probe_at(500.0, 4.0e-9)
    assert clock.samples(probe_at(560.0, 4.06e-9, rise=105e-12), reference)
    assert clock.samples(probe_at(440.0, 3.94e-9, fall=118e-12), reference)


@pytest.mark.parametrize('result', [
    probe_at(560.0, 4.06e-9 + 800e-12),
    probe_at(440.0, 3.94e-9 - 800e-12),
    probe_at(560.0, 4.06e-9, errors=1),
    probe_at(560.0, 4.06e-9, rise=115e-12),
    probe_at(440.0, 3.94e-9, fall=125e-12),
])
def test_a_probe_fails_on_a_bit_slip_an_error_or_a_late_output(result):
    assert not clock.samples(result, probe_at(500.0, 4.0e-9))


# the window over the corners

def test_common_window_of_three_corners():
    windows = {'tt': (365.6, 1045.6), 'ss': (130.9, 787.9), 'ff': (-241.3, 458.7)}
    early, late, centre = clock.common_window(windows)
    assert early == pytest.approx(558.7, abs=0.2)
    assert late == pytest.approx(787.9, abs=0.2)
    assert centre == pytest.approx(673.3, abs=0.2)


def test_common_window_does_not_depend_on_the_order():
    windows = [('a', (100.0, 500.0)), ('b', (300.0, 900.0)), ('c', (-400.0, 350.0))]
    first = clock.common_window(dict(windows))
    second = clock.common_window(dict(reversed(windows)))
    assert first == pytest.approx(second)
    assert first[:2] == pytest.approx((400.0, 500.0), abs=0.2)


def test_common_window_across_the_period_end():
    early, late, centre = clock.common_window({'a': (700.0, 1000.0), 'b': (-50.0, 150.0)})
    assert early == pytest.approx(750.0, abs=0.2)
    assert late == pytest.approx(950.0, abs=0.2)
    assert centre == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize('windows,match', [
    ({}, 'no corner'),
    ({'a': (100.0, 300.0), 'b': (400.0, 600.0)}, 'no ck_in delay'),
    ({'a': (300.0, 100.0)}, 'not an arc'),
    ({'a': (0.0, 900.0)}, 'not an arc'),
    ({'a': (float('nan'), 300.0)}, 'not an arc'),
])
def test_common_window_refuses(windows, match):
    with pytest.raises(clock.ClockError, match=match):
        clock.common_window(windows)


def test_margins_at_a_delay_in_either_turn():
    assert clock.margins_at((558.7, 1258.7), 673.3) == pytest.approx((114.6, 585.4))
    assert clock.margins_at((-241.3, 458.7), 673.3) == pytest.approx((114.6, 585.4))


# the relation in every deck

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def spice_number(token):
    match = re.fullmatch(r'([-+0-9.eE]+)([fpnum]?)', token)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def first_rise(text, name):
    """Time at which a PULSE source from 0 first crosses half way."""
    line = next(line for line in text.splitlines() if line.startswith(f'V{name} '))
    fields = re.search(r'PULSE\(([^)]*)\)', line).group(1).split()
    return spice_number(fields[2]) + spice_number(fields[3]) / 2


def wrapped(seconds):
    return (seconds + PERIOD / 2) % PERIOD - PERIOD / 2


@pytest.mark.parametrize('delay', [0.0, 20.0, 473.0, 799.0])
def test_source_delay_puts_the_clock_after_ph0(delay):
    rise = clock.source_delay(4e-9, delay) + clock.EDGE / 2
    assert wrapped(rise - 4e-9 - delay * 1e-12) == pytest.approx(0, abs=1e-16)
    assert 0 <= clock.source_delay(4e-9, delay) < PERIOD


@pytest.mark.parametrize('delay', [800.0, -1.0, float('nan')])
def test_source_delay_refuses_a_delay_outside_the_period(delay):
    with pytest.raises(clock.ClockError, match='within one period'):
        clock.source_delay(4e-9, delay)


def test_window_deck_gives_ck_in_its_delay_after_ph0():
    deck = clock.window_deck('header', 'cells', 473.0, 'out.dat')
    assert wrapped(first_rise(deck, 'ck') - first_rise(deck, 'ph0') - 473e-12) == pytest.approx(0, abs=1e-16)
    assert first_rise(deck, 'ph3') == pytest.approx(clock.FIRST_LOAD)


def test_lane_gives_ck_in_the_fixed_delay_after_ph0():
    sources = lane.clock_sources()
    delay = first_rise(sources, 'ck') - first_rise(sources, 'ph0')
    assert wrapped(delay - clock.CK_IN_DELAY_PS * 1e-12) == pytest.approx(0, abs=1e-16)
    assert 0 <= first_rise(sources, 'ck') < first_rise(sources, 'ph0')


BENCH_DECKS = ['benches/dr1_chain.sp', 'benches/retime_margin.sp', 'benches/delay_mux_order.sp']


@pytest.mark.parametrize('deck', BENCH_DECKS)
def test_bench_decks_carry_the_fixed_relation(deck):
    found = re.findall(r'^\.param .*\bck_in_delay=([0-9.]+)p\b', (ROOT / deck).read_text(), re.M)
    assert len(found) == 1, f'{deck} must give ck_in_delay once as a .param in ps'
    assert float(found[0]) == pytest.approx(clock.CK_IN_DELAY_PS, abs=0.005)


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.startswith('.param '):
            for name, value in re.findall(r'(\w+)=(\S+)', line):
                params[name] = deck_value(value, params)
    return params


def deck_value(token, params):
    """A number or a braced expression of a deck, with SPICE scale suffixes."""
    expression = re.sub(r'(?<![\w.])([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum])\b',
                        lambda match: f'({match.group(1)}*{SCALE[match.group(2)]!r})', token.strip('{}'))
    if not re.fullmatch(r'[\w\s.+\-*/()]+', expression):
        raise ValueError(f'not a plain expression: {token}')
    try:
        return eval(expression, {'__builtins__': {}}, dict(params))
    except NameError as error:
        raise ValueError(f'{token}: {error}') from None


def deck_rise(text, name, params):
    """First half-way crossing and period of a deck's PULSE source, from the deck's own parameters."""
    lines = [line for line in text.splitlines() if line.startswith(f'V{name} ')]
    assert len(lines) == 1, f'no single source V{name}'
    fields = re.search(r'PULSE\(([^)]*)\)', lines[0]).group(1).split()
    values = [deck_value(field, params) for field in fields]
    assert values[0] == 0 and values[2] >= 0
    return values[2] + values[3] / 2, values[6]


@pytest.mark.parametrize('deck', BENCH_DECKS)
def test_bench_decks_time_the_clock_from_ph0(deck):
    text = (ROOT / deck).read_text()
    params = deck_params(text)
    clock_rise, clock_period = deck_rise(text, 'ck', params)
    phase_rise, phase_period = deck_rise(text, 'ph0', params)
    assert clock_period == pytest.approx(PERIOD) and phase_period == pytest.approx(5 * PERIOD)
    delay = clock_rise - phase_rise - clock.CK_IN_DELAY_PS * 1e-12
    assert wrapped(delay) == pytest.approx(0, abs=1e-15)


def test_deck_rise_follows_the_parameters():
    text = '.param t0=1.6n ui=800p edge=40p ck_in_delay=300p\nVck a 0 PULSE(0 {vdd} {t0-ui+ck_in_delay-edge/2} ' \
           '{edge} {edge} {ui/2-edge} {ui})\n'
    params = deck_params(text) | {'vdd': 1.8}
    assert deck_rise(text, 'ck', params) == pytest.approx((1.1e-9, 800e-12), abs=1e-18)
    with pytest.raises(ValueError, match='plain expression'):
        deck_value('{t0 % 2}', params)
    with pytest.raises(ValueError, match='not defined'):
        deck_value('{tck/2}', params)
