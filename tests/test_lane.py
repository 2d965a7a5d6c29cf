import numpy as np
import pytest

from ratetrio import lane, measure, model, pulses, symbols

UI = lane.UI
STEP = 1e-12


def far_end(levels, latency, b_late=0.0, a_late=0.0, mid_offsets=(0.0, 0.0, 0.0), edge=30e-12, stop_margin=3e-9,
            rise_late=(0.0, 0.0, 0.0), fall_late=(0.0, 0.0, 0.0), odd_late=(0.0, 0.0, 0.0)):
    """Far-end pad waveforms of ideal wires with tanh edges, 0.45 V a level around 0.9 V, mid moved by an offset.
    Each wire's edges move by its rising or falling delay, and by its odd delay on odd symbols."""
    t = np.arange(0, lane.START + len(levels) * UI + latency + stop_margin, STEP)
    waves = []
    for column, delay, offset in zip(range(3), (a_late, b_late, 0.0), mid_offsets):
        volts = {-1: -0.45, 0: offset, 1: 0.45}
        v = np.full(t.shape, 0.9 + offset)
        previous = 0
        for index, level in enumerate(levels[:, column]):
            if level != previous:
                edge_time = lane.START + index * UI + latency + delay
                edge_time += rise_late[column] if level > previous else fall_late[column]
                edge_time += odd_late[column] if index % 2 else 0.0
                v += (volts[level] - volts[previous]) * 0.5 * (1 + np.tanh((t - edge_time) / edge))
                previous = level
        waves.append(v)
    return t, waves


def lane_data(b_late=0.0, plant=None, current=-10e-3, a_late=0.0, mid_offsets=(0.0, 0.0, 0.0), **edges):
    states, prbs_symbols, toggle_count = lane.symbol_stream()
    if plant is not None:
        states = list(states)
        states[plant] = next(state for state in symbols.STATES
                             if state not in (states[plant - 1], states[plant], states[plant + 1]))
    levels = symbols.states_to_levels(states)
    t, (va, vb, vc) = far_end(levels, latency=6.2e-9, b_late=b_late, a_late=a_late, mid_offsets=mid_offsets,
                              **edges)
    data = {'time': t, 'v(far_a)': va, 'v(far_b)': vb, 'v(far_c)': vc, 'v(cal_res)': np.zeros(t.shape)}
    for group in lane.SUPPLIES:
        data[f'i(vdd_{group})'] = np.full(t.shape, current / len(lane.SUPPLIES))
    clean_states, _, _ = lane.symbol_stream()
    return data, clean_states, prbs_symbols, toggle_count


def test_clean_stream_has_no_errors_and_full_eye():
    data, states, prbs_symbols, toggle_count = lane_data()
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['symbol_errors'] == 0
    assert figures['symbols_checked'] >= 127
    assert figures['eye_height_mv'] == pytest.approx(900, abs=5)
    assert figures['eye_width_ui'] > 0.7
    assert figures['power_mw'] == pytest.approx(18.0, rel=1e-6)
    assert abs(figures['skew_ps']) < 1
    for wire in 'abc':
        for label in ('rise', 'fall', 'even', 'odd'):
            assert abs(figures[f'wire_{wire}_{label}_ps']) < 0.5


@pytest.mark.parametrize('b_late', [23e-12, -23e-12])
def test_skew_sign_follows_wire_b(b_late):
    data, states, prbs_symbols, toggle_count = lane_data(b_late=b_late)
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['skew_bc_minus_ca_ps'] == pytest.approx(b_late * 1e12, abs=1)
    assert figures['skew_rise_ps'] == pytest.approx(b_late * 1e12, abs=1)
    assert figures['skew_fall_ps'] == pytest.approx(b_late * 1e12, abs=1)
    assert figures['skew_ps'] == pytest.approx(23, abs=1)
    assert figures['wire_b_minus_c_ps'] == pytest.approx(b_late * 1e12, abs=0.5)
    assert figures['wire_a_minus_c_ps'] == pytest.approx(0, abs=0.5)


# Wire B's rising edges 30 ps late and its falling ones 10 ps early, then the other way round: the toggle's
# rising BC crossings follow B's rising edges, and the row takes the worse of the two.
@pytest.mark.parametrize('rise_b, fall_b, edge', [(30e-12, -10e-12, 'rising'), (10e-12, -30e-12, 'falling')])
def test_skew_at_the_worse_edge(rise_b, fall_b, edge):
    data, states, prbs_symbols, toggle_count = lane_data(rise_late=(0.0, rise_b, 0.0), fall_late=(0.0, fall_b, 0.0))
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['skew_rise_ps'] == pytest.approx(rise_b * 1e12, abs=1)
    assert figures['skew_fall_ps'] == pytest.approx(fall_b * 1e12, abs=1)
    assert figures['skew_bc_minus_ca_ps'] == pytest.approx((rise_b + fall_b) / 2 * 1e12, abs=1)
    assert figures['skew_ps'] == pytest.approx(30, abs=1)
    assert figures['skew_worse_edge'] == edge
    assert figures['wire_b_rise_ps'] - figures['wire_b_fall_ps'] == pytest.approx(40, abs=0.5)
    assert figures['wire_a_rise_ps'] - figures['wire_a_fall_ps'] == pytest.approx(0, abs=0.5)


# A 20 ps late on every edge, C 12 ps late on odd symbols only
def test_each_wire_timed_from_prbs_edges():
    data, states, prbs_symbols, toggle_count = lane_data(a_late=20e-12)
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['wire_a_minus_c_ps'] == pytest.approx(20, abs=0.5)
    assert figures['wire_b_minus_c_ps'] == pytest.approx(0, abs=0.5)
    assert figures['wire_a_rise_ps'] == pytest.approx(20 * 2 / 3, abs=0.5)
    assert figures['wire_c_fall_ps'] == pytest.approx(-20 / 3, abs=0.5)

    data, states, prbs_symbols, toggle_count = lane_data(odd_late=(0.0, 0.0, 12e-12))
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['wire_c_odd_ps'] - figures['wire_c_even_ps'] == pytest.approx(12, abs=0.5)
    assert figures['wire_a_odd_ps'] - figures['wire_a_even_ps'] == pytest.approx(0, abs=0.5)


def test_a_wire_that_does_not_follow_its_levels_is_not_timed():
    data, states, prbs_symbols, toggle_count = lane_data()
    data['v(far_c)'] = np.full(data['time'].shape, 0.9)
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert any(failure.startswith('wire timing:') and 'wire C' in failure for failure in failures)
    assert not any(name.startswith('wire_') for name in figures)


# Mid levels moved up by 0.1 V on one wire and 0.05 V on another take that much off the inner eye of every
# pair that holds the wire, and a wire 100 ps late narrows both of its pairs, one more than the other.
@pytest.mark.parametrize('a_late, b_late, mid_offsets, lowest, narrowest', [
    (40e-12, 100e-12, (0.1, 0.0, 0.05), 'ca', 'bc'),
    (100e-12, 40e-12, (0.0, 0.1, 0.05), 'bc', 'ca'),
])
def test_eye_lowest_and_narrowest_pairs_apart(a_late, b_late, mid_offsets, lowest, narrowest):
    data, states, prbs_symbols, toggle_count = lane_data(b_late=b_late, a_late=a_late, mid_offsets=mid_offsets)
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['symbol_errors'] == 0
    (third,) = {'ab', 'bc', 'ca'} - {lowest, narrowest}
    assert (figures['eye_lowest_pair'], figures['eye_narrowest_pair']) == (lowest, narrowest)
    assert figures[f'eye_height_{lowest}_mv'] == pytest.approx(750, abs=1)
    assert figures[f'eye_height_{narrowest}_mv'] == pytest.approx(850, abs=1)
    assert figures[f'eye_height_{third}_mv'] == pytest.approx(800, abs=1)
    assert figures['eye_height_mv'] == figures[f'eye_height_{lowest}_mv']

    assert figures['eye_width_ui'] == figures[f'eye_width_{narrowest}_ui']
    assert figures['eye_width_ui'] == pytest.approx(48 / 64, abs=1.5 / 64)
    assert figures[f'eye_width_{lowest}_ui'] - figures['eye_width_ui'] > 4 / 64
    assert figures[f'eye_width_{third}_ui'] - figures['eye_width_ui'] > 4 / 64


def test_figures_print_pair_names_apart(capsys):
    lane.print_figures({'eye_width_ui': 0.75, 'eye_narrowest_pair': 'bc', 'symbol_errors': 0})
    assert capsys.readouterr().out.splitlines() == ['eye_width_ui = 0.75', 'eye_narrowest_pair: BC',
                                                    'symbol_errors = 0']


def test_one_wrong_state_gives_two_symbol_errors():
    _, prbs_symbols_clean, toggle_count = lane.symbol_stream()
    data, states, prbs_symbols, toggle_count = lane_data(plant=toggle_count + 40)
    figures, failures = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert not failures
    assert figures['symbol_errors'] == 2
    assert figures['eye_height_mv'] < 0


def rectangle_model():
    time = np.arange(0, 6e-9, pulses.STEP)
    pulse = np.where((time >= 2e-9) & (time < 2e-9 + UI), 0.1, 0.0)
    response = np.zeros((3, 3, len(time)))
    for wire in range(3):
        response[wire, wire] = pulse
    codes = np.arange(64)
    runs = pulses.BlockRuns(300 + 6.0 * codes, 305 + 6.0 * codes, time, response,
                            np.array([(1.2, 0.9, 0.5)] * 3), pulses.FIRST_CUT)
    return model.Model(runs, 0.0)


def model_lane_data(lane_model, scale):
    states, prbs_symbols, toggle_count = lane.symbol_stream()
    t, pads = lane_model.waveform(symbols.states_to_levels(states), 0, 0, start=lane.START)
    data = {'time': t, 'v(cal_res)': np.zeros(t.shape)}
    for wire, pad, factor in zip('abc', pads, scale):
        data[f'v(far_{wire})'] = 0.9 + factor * pad
    for group in lane.SUPPLIES:
        data[f'i(vdd_{group})'] = np.full(t.shape, -2e-3)
    return data, states, prbs_symbols, toggle_count


# Lane pads scaled by (1, 0.9, 0.8) against the model's own: on rectangular pulses the pair eyes are 190, 170
# and 180 mV against 200 mV.
def test_model_comparison_pair_by_pair():
    lane_model = rectangle_model()
    data, states, prbs_symbols, toggle_count = model_lane_data(lane_model, (1.0, 0.9, 0.8))
    figures, _ = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    assert lane.compare(lane_model, data, states, toggle_count, {'ac': 0, 'b': 0}, figures) == []
    for pair, height in (('ab', 190), ('bc', 170), ('ca', 180)):
        assert figures[f'eye_height_{pair}_mv'] == pytest.approx(height, abs=0.5)
        assert figures[f'model_eye_height_{pair}_mv'] == pytest.approx(200, abs=0.5)
        assert figures[f'model_height_error_{pair}_pct'] == pytest.approx(100 * (200 - height) / height, abs=0.2)
        assert figures[f'model_width_error_{pair}_pct'] == pytest.approx(0, abs=0.2)
    assert figures['model_height_error_pct'] == pytest.approx(100 * 30 / 170, abs=0.2)
    assert figures['model_height_error_pair'] == 'bc'


def test_model_comparison_of_a_closed_pair_is_a_failure():
    lane_model = rectangle_model()
    data, states, prbs_symbols, toggle_count = model_lane_data(lane_model, (1.0, 1.0, 0.0))
    figures, _ = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    failures = lane.compare(lane_model, data, states, toggle_count, {'ac': 0, 'b': 0}, figures)
    assert len(failures) == 1 and 'closed on BC' in failures[0]
    assert 'model_height_error_pct' not in figures and 'model_width_error_pct' not in figures


def test_pulse_cursors_one_ui_apart():
    t = np.arange(0, 10e-9, STEP)
    v = np.interp(t, [0, 4e-9, 4.4e-9, 4.8e-9, 5.2e-9, 10e-9], [0, 0.05, 0.4, -0.1, 0.0, 0])
    values, peak = lane.cursors(t, v, UI)
    assert peak == pytest.approx(4.4e-9, abs=2e-12)
    assert values == pytest.approx([0.05, 0.4, -0.1, 0.0], abs=1e-3)


def test_split_subckts_keeps_each_block():
    text = '* cells\n.subckt a x y\nR1 x y 1\n.ends a\n.subckt b x\nC1 x 0 1f\n.ends\n'
    blocks = lane.split_subckts(text)
    assert list(blocks) == ['a', 'b']
    assert blocks['b'].splitlines()[1] == 'C1 x 0 1f'


def test_split_subckts_refuses_an_open_block():
    with pytest.raises(lane.BenchError):
        lane.split_subckts('.subckt a x\nR1 x 0 1\n')


def test_missing_block_netlist_fails(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt ser5 a\n.ends\n')
    with pytest.raises(lane.BenchError, match='retime'):
        lane.cells_text(netlist, ())


def test_rails_follow_levels():
    levels = np.array([[1, -1, 0]] * 10 + [[0, 1, -1]] * 10)
    text = lane.rail_sources(levels, 1.8)
    assert 'Va_up0 a_up0_src 0 PWL(0 1.8 ' in text
    assert 'Vc_dn0 c_dn0_src 0 PWL(0 0 ' in text
    assert text.count('\nR') == 60


def test_unknown_standin_is_refused():
    with pytest.raises(SystemExit):
        lane.parse_args(['--header', 'h', '--workdir', 'w', '--vdd', '1.8', '--standin', 'nokit_block'])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / 'lane.dat'
    path.write_text('0 0.9 0.9\n1e-12 0.9 volts\n')
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(path, ['v(far_a)', 'v(far_b)'])


def python_rails():
    states, _, _ = lane.symbol_stream()
    return symbols.rails(symbols.states_to_levels(states))


def test_stream_from_rails_matches_the_python_stream():
    states, sent, toggle_count = lane.stream_from_rails(python_rails())
    reference_states, reference_sent, reference_count = lane.symbol_stream()
    assert states == reference_states
    assert toggle_count == reference_count
    assert sent[:len(reference_sent) - 1] == reference_sent[:len(reference_sent) - 1]


def test_stream_from_rails_rejects_a_missing_rail():
    rails = python_rails()
    del rails['b_dn']
    with pytest.raises(lane.BenchError, match='b_dn'):
        lane.stream_from_rails(rails)


def test_stream_from_rails_rejects_up_and_down_together():
    rails = python_rails()
    rails['c_up'][30] = 1
    rails['c_dn'][30] = 1
    with pytest.raises(lane.BenchError, match='symbol 30'):
        lane.stream_from_rails(rails)


def test_stream_from_rails_rejects_a_stream_without_toggle():
    rails = python_rails()
    for name in rails:
        rails[name] = np.roll(rails[name], -25)
    with pytest.raises(lane.BenchError, match='toggle'):
        lane.stream_from_rails(rails)


def test_stream_from_rails_rejects_a_short_record():
    rails = {name: bits[:100] for name, bits in python_rails().items()}
    with pytest.raises(lane.BenchError, match='fewer'):
        lane.stream_from_rails(rails)


# ser5 outputs against ckr

def ser5_data(late=None, early=None, stop=20e-9):
    """Every ser5 output changing 250 ps after each ph0-window edge, ckr rising 320 ps after it; one stream
    changes late and one early if named."""
    t = np.arange(0, stop, STEP)
    first_edge = lane.START
    ckr_first = first_edge + 570e-12
    phase = (t - ckr_first + 20e-12) % 800e-12
    data = {'time': t, lane.CKR_WAVE: 1.8 * (np.clip(phase / 40e-12, 0, 1) - np.clip((phase - 400e-12) / 40e-12, 0, 1))}
    for index, (name, vector) in enumerate(lane.SER5_WAVES.items()):
        shift = {late: 60e-12, early: -45e-12}.get(name, 0.0)
        v = np.zeros(t.shape)
        level = 0
        for k in range(int((stop - first_edge) / 800e-12) - 1):
            if (k + index) % 3:
                change = first_edge + 250e-12 + k * 800e-12 + shift
                ramp = np.clip((t - change + 20e-12) / 40e-12, 0, 1)
                v = v + (1 - 2 * level) * 1.8 * ramp
                level = 1 - level
        data[vector] = v
    return data


def test_ser5_timing_of_known_streams():
    figures = lane.ser5_timing(ser5_data(), 1.8)
    assert figures['ser5_setup_ps'] == pytest.approx(320, abs=0.5)
    assert figures['ser5_hold_ps'] == pytest.approx(480, abs=0.5)
    assert figures['ser5_changes'] > 100


@pytest.mark.parametrize('late,early', [('a_up_e', 'c_dn_o'), ('c_dn_o', 'a_up_e')])
def test_ser5_timing_names_the_worst_streams_in_either_order(late, early):
    figures = lane.ser5_timing(ser5_data(late, early), 1.8)
    assert figures['ser5_setup_ps'] == pytest.approx(260, abs=0.5)
    assert figures['ser5_hold_ps'] == pytest.approx(435, abs=0.5)
    assert figures['ser5_setup_stream'] == late
    assert figures['ser5_hold_stream'] == early


def test_ser5_timing_refuses_missing_vectors():
    data = ser5_data()
    del data['v(xlane.xb.dn_o1)']
    with pytest.raises(lane.clock.ClockError, match='xb.dn_o1'):
        lane.ser5_timing(data, 1.8)


def test_ser5_timing_refuses_a_stopped_replica_clock():
    data = ser5_data()
    data[lane.CKR_WAVE] = np.zeros(data['time'].shape)
    with pytest.raises(lane.clock.ClockError, match='clock rises'):
        lane.ser5_timing(data, 1.8)


def test_lane_saves_ckr_and_every_ser5_output():
    assert lane.CKR_WAVE in lane.WAVES
    assert len(lane.SER5_WAVES) == 12
    assert set(lane.SER5_WAVES.values()) <= set(lane.WAVES)
