import numpy as np
import pytest

from ratetrio import edges
from ratetrio.edges import (FULL, NODES, PATTERNS, PERIOD, START, STRETCH, UI, EdgeBenchError, deck, figures,
                            phase, split, transitions)

VDD = 1.8
STEP = 1e-12
PIPELINE = 1.3e-9

# ck_in to ckd, ps
CKD_RISE, CKD_FALL = 1120.0, 1110.0

# mux output delays, ps, by output edge and the ckd edge that launches it
MUX = {('rise', 'fall'): 163.0, ('rise', 'rise'): 148.0, ('fall', 'rise'): 122.0, ('fall', 'fall'): 149.0}

# pre-driver, slice and channel delays, ps
PREDRV_U = {'rise': 310.0, 'fall': 280.0}
PREDRV_D = {'rise': 306.0, 'fall': 284.0}
SLICE = {'rise': 90.0, 'fall': 104.0}
CHANNEL = {'rise': 1500.0, 'fall': 1497.0}

# In the toggle B crosses mid this much after A crosses it the other way, ps
B_DELAY = {'rise': 12.0, 'fall': -5.0}


def ramps(time, changes, start_level, ramp):
    """Linear ramps centred on each (time, level) change."""
    moments, levels = [0.0], [start_level]
    for when, after in sorted(changes):
        moments += [when - ramp / 2, when + ramp / 2]
        levels += [levels[-1], after]
    return np.interp(time, moments, levels)


def synthetic(mux=MUX, predrv_u=PREDRV_U, predrv_d=PREDRV_D, slice_=SLICE, channel=CHANNEL, wander=0.0,
              b_delay=B_DELAY):
    time = np.arange(0.0, edges.stop_time(), STEP)
    ps = 1e-12
    clock = []
    for cycle in range(int(edges.stop_time() / PERIOD) + 1):
        clock.append((START + cycle * PERIOD + CKD_RISE * ps, 'rise'))
        clock.append((START + cycle * PERIOD + PERIOD / 2 + CKD_FALL * ps, 'fall'))
    clock.sort()

    # E leaves the mux while ckd is low and O while it is high
    rails = {'up': [], 'dn': []}
    for when, edge in clock:
        stretch = int((when - START - PIPELINE) // STRETCH) if when > START + PIPELINE else 0
        bits = PATTERNS[min(max(stretch, 0), len(PATTERNS) - 1)][1]
        up_e, up_o, dn_e, dn_o = bits
        rails['up'].append((when, edge, up_e if edge == 'fall' else up_o))
        rails['dn'].append((when, edge, dn_e if edge == 'fall' else dn_o))

    waves = {'v(ckd)': ramps(time, [(when, VDD if edge == 'rise' else 0.0) for when, edge in clock], 0.0, 40 * ps)}
    changes = {name: [] for name in ('up_main', 'dn_main', 'd_um', 'd_dm')}
    moves = []
    for rail, node, drive, table, invert in (('up', 'up_main', 'd_um', predrv_u, False),
                                             ('dn', 'dn_main', 'd_dm', predrv_d, True)):
        value = 0
        for when, edge, bit in rails[rail]:
            if bit == value:
                continue
            direction = 'rise' if bit else 'fall'
            at = when + mux[(direction, edge)] * ps
            changes[node].append((at, bit * VDD))
            drive_direction = direction if not invert else ('fall' if bit else 'rise')
            drive_at = at + table[drive_direction] * ps
            changes[drive].append((drive_at, (1 - bit if invert else bit) * VDD))
            moves.append((when, rail, drive_at, drive_direction))
            value = bit
    waves['v(up_main)'] = ramps(time, changes['up_main'], 0.0, 40 * ps)
    waves['v(dn_main)'] = ramps(time, changes['dn_main'], 0.0, 40 * ps)
    waves['v(xa.d_um)'] = ramps(time, changes['d_um'], 0.0, 120 * ps)
    waves['v(xa.d_dm)'] = ramps(time, changes['d_dm'], VDD, 120 * ps)

    # the wire's level is up minus dn, and a move of both halves on one ckd edge lands at their mean
    by_edge = {}
    for when, rail, drive_at, direction in moves:
        by_edge.setdefault(when, []).append((drive_at, direction))
    level = 0
    near, far, far_b = [], [], []
    b_level = 0
    for when in sorted(by_edge):
        up = [bit for at, _, bit in rails['up'] if at == when][0]
        dn = [bit for at, _, bit in rails['dn'] if at == when][0]
        new_level = up - dn
        direction = by_edge[when][0][1]
        at = np.mean([drive_at for drive_at, _ in by_edge[when]]) + slice_[direction] * ps
        near.append((at, 0.9 + 0.45 * new_level))
        far.append((at + channel[direction] * ps, 0.9 + 0.15 * new_level))
        level = new_level

        # B sends the opposite of A in the full stretches and mid in the others
        stretch = PATTERNS[min(int((when - START - PIPELINE) // STRETCH), len(PATTERNS) - 1)][0]
        new_b = -new_level if stretch in FULL else 0
        if new_b != b_level:
            b_direction = 'rise' if new_b > b_level else 'fall'
            far_b.append((at + channel[direction] * ps + b_delay[b_direction] * ps, 0.9 + 0.15 * new_b))
            b_level = new_b
    waves['v(pad_a)'] = ramps(time, near, 0.9, 80 * ps)
    # a slow wander of the far end's levels once the wire toggles, 10 ns a cycle
    moving = np.clip(time - far[0][0], 0.0, None)
    waves['v(far_a)'] = ramps(time, far, 0.9, 200 * ps) + wander * np.sin(2 * np.pi * moving / 10e-9)
    waves['v(far_b)'] = ramps(time, far_b, 0.9, 200 * ps)
    waves['v(far_c)'] = np.full_like(time, 0.9)
    waves['i(vvdd_pre)'] = np.full_like(time, -5e-3)
    assert level is not None
    return {'time': time, **waves}


def driver_split():
    return ((PREDRV_U['rise'] - PREDRV_U['fall'] + PREDRV_D['rise'] - PREDRV_D['fall']) / 2
            + SLICE['rise'] - SLICE['fall'])


def test_known_splits():
    result = figures(synthetic(), VDD)
    parity = (CKD_FALL - CKD_RISE) + (MUX[('rise', 'fall')] + MUX[('fall', 'fall')]
                                      - MUX[('fall', 'rise')] - MUX[('rise', 'rise')]) / 2
    channel = CHANNEL['rise'] - CHANNEL['fall']
    slice_split = SLICE['rise'] - SLICE['fall']
    assert result['split_near_ps'] == pytest.approx(driver_split(), abs=0.3)
    assert result['split_far_ps'] == pytest.approx(driver_split() + channel, abs=0.3)
    assert result['full_even_near_ps'] == pytest.approx(driver_split() + parity, abs=0.3)
    assert result['full_odd_near_ps'] == pytest.approx(driver_split() - parity, abs=0.3)
    assert result['upper_near_ps'] == pytest.approx(
        CKD_FALL - CKD_RISE + MUX[('rise', 'fall')] - MUX[('fall', 'rise')]
        + PREDRV_U['rise'] - PREDRV_U['fall'] + slice_split, abs=0.3)
    assert result['lower_near_ps'] == pytest.approx(
        CKD_FALL - CKD_RISE + MUX[('fall', 'fall')] - MUX[('rise', 'rise')]
        + PREDRV_D['rise'] - PREDRV_D['fall'] + slice_split, abs=0.3)
    assert result['lower_far_ps'] == pytest.approx(result['lower_near_ps'] + channel, abs=0.3)
    assert result['ckd_split_ps'] == pytest.approx(CKD_RISE - CKD_FALL, abs=0.3)
    assert result['rail_parity_ps'] == pytest.approx(parity, abs=0.3)
    assert result['predrv_u_split_ps'] == pytest.approx(PREDRV_U['rise'] - PREDRV_U['fall'], abs=0.3)
    assert result['predrv_d_split_ps'] == pytest.approx(PREDRV_D['rise'] - PREDRV_D['fall'], abs=0.3)
    assert result['slice_split_ps'] == pytest.approx(slice_split, abs=0.3)
    assert result['channel_split_ps'] == pytest.approx(channel, abs=0.3)
    assert result['predrv_power_mw'] == pytest.approx(5e-3 * VDD * 1e3, rel=1e-3)


def test_swapped_edges_change_sign():
    swapped = figures(synthetic(predrv_u={'rise': 280.0, 'fall': 310.0}, predrv_d={'rise': 284.0, 'fall': 306.0},
                                slice_={'rise': 104.0, 'fall': 90.0}), VDD)
    assert swapped['split_near_ps'] == pytest.approx(-driver_split(), abs=0.3)
    assert swapped['predrv_u_split_ps'] == pytest.approx(-30.0, abs=0.3)
    assert swapped['slice_split_ps'] == pytest.approx(14.0, abs=0.3)


def test_halves_apart():
    # only half U's pre-driver is slow to rise, so the upper stretch and half U carry it alone
    result = figures(synthetic(predrv_u={'rise': 340.0, 'fall': 280.0}, predrv_d={'rise': 290.0, 'fall': 290.0},
                               slice_={'rise': 100.0, 'fall': 100.0}), VDD)
    assert result['predrv_u_split_ps'] == pytest.approx(60.0, abs=0.3)
    assert result['predrv_d_split_ps'] == pytest.approx(0.0, abs=0.3)
    assert result['split_near_ps'] == pytest.approx(30.0, abs=0.3)


def test_wander_of_the_far_end_does_not_move_it():
    # 10 mV at up to 6 mV a nanosecond, more than the channel leaves after a stretch changes; taken at one
    # threshold it would move the half-swing edges by up to 13 ps
    still = figures(synthetic(), VDD)
    wandering = figures(synthetic(wander=0.01), VDD)
    for name in ('split_far_ps', 'upper_far_ps', 'lower_far_ps'):
        assert wandering[name] == pytest.approx(still[name], abs=0.5)


def square(rise_ps, fall_ps, count=8, low=0.0, high=1.0):
    time = np.arange(0.0, count * PERIOD, STEP)
    changes = []
    for cycle in range(count):
        changes.append((cycle * PERIOD + rise_ps * 1e-12, high))
        changes.append((cycle * PERIOD + UI + fall_ps * 1e-12, low))
    return time, ramps(time, changes, low, 60e-12)


def test_split_of_a_square_wave_both_ways():
    time, wave = square(130.0, 100.0)
    times, directions = transitions(time, wave, 1e-9, 5e-9)
    assert split(times, directions, 0.0) == pytest.approx(30.0, abs=0.1)
    time, wave = square(100.0, 130.0)
    times, directions = transitions(time, wave, 1e-9, 5e-9)
    assert split(times, directions, 0.0) == pytest.approx(-30.0, abs=0.1)


def test_split_across_the_period_boundary():
    time, wave = square(790.0, 800.0)
    times, directions = transitions(time, wave, 1e-9, 5e-9)
    assert split(times, directions, 0.0) == pytest.approx(-10.0, abs=0.1)
    assert phase([PERIOD - 2e-12, 2 * PERIOD + 2e-12], 0.0) == pytest.approx(0.0, abs=1e-6)


def test_garbled_waves_fail():
    time, wave = square(130.0, 100.0)
    broken = wave.copy()
    broken[1000] = np.nan
    with pytest.raises(EdgeBenchError, match='NaN'):
        transitions(time, broken, 1e-9, 5e-9)
    with pytest.raises(EdgeBenchError, match='points'):
        transitions(time, wave[:-3], 1e-9, 5e-9)
    with pytest.raises(EdgeBenchError, match='toggle'):
        transitions(time, np.full_like(time, 0.5), 1e-9, 5e-9)
    with pytest.raises(EdgeBenchError, match='increase'):
        transitions(time[::-1], wave, 1e-9, 5e-9)


def test_missing_vector_and_short_run_fail():
    data = synthetic()
    del data['v(far_a)']
    with pytest.raises(EdgeBenchError, match='far_a'):
        figures(data, VDD)
    data = synthetic()
    cut = data['time'] < edges.stop_time() - 3e-9
    with pytest.raises(EdgeBenchError, match='stops'):
        figures({name: values[cut] for name, values in data.items()}, VDD)


def test_stuck_wire_fails():
    data = synthetic()
    data['v(far_a)'] = np.full_like(data['time'], 0.9)
    with pytest.raises(EdgeBenchError, match='far_a'):
        figures(data, VDD)


def test_deck_holds_the_lane_parts(tmp_path):
    text = deck(tmp_path / 'header.spice', tmp_path / 'cells.spice', 25, edges.DRIVER_CODES['tt'],
                tmp_path / 'edges.dat')
    assert 'trio_channel b_offset_ps=100' in text
    assert len([line for line in text.splitlines() if line.endswith(' wire_drv')]) == 3
    assert 'Xfar far_a far_b far_c far_end_pads' in text
    assert 'Bpd' not in text
    # code 25 and main pull-up 64
    assert 'Vc0 c0 0 {vdd}' in text and 'Vc1 c1 0 0' in text and 'Vc3 c3 0 {vdd}' in text
    assert 'Vmpu6 mpu6_src 0 {vdd}' in text and 'Vmpu0 mpu0_src 0 0' in text
    with pytest.raises(EdgeBenchError, match='outside'):
        deck(tmp_path / 'h', tmp_path / 'c', 64, edges.DRIVER_CODES['tt'], tmp_path / 'd')


def test_full_stretches_are_the_toggle_both_ways():
    bits = dict(PATTERNS)
    assert [bits[name] for name in FULL] == [(1, 0, 0, 1), (0, 1, 1, 0)]
    assert set(NODES) >= {'v(pad_a)', 'v(far_a)', 'i(vvdd_pre)'}


def test_toggle_skews_known_both_ways():
    result = figures(synthetic(), VDD, toggle=True)
    assert result['full_even_skew_rise_ps'] == pytest.approx(12.0, abs=0.3)
    assert result['full_even_skew_fall_ps'] == pytest.approx(-5.0, abs=0.3)
    assert result['full_odd_skew_rise_ps'] == pytest.approx(12.0, abs=0.3)
    assert result['skew_worse_ps'] == pytest.approx(12.0, abs=0.3)
    assert result['skew_mean_ps'] == pytest.approx(3.5, abs=0.3)
    # B rises 12 ps after A falls and falls 5 ps before A rises
    assert result['full_even_far_b_ps'] == pytest.approx(17.0 - result['full_even_far_ps'], abs=0.3)
    other = figures(synthetic(b_delay={'rise': 3.0, 'fall': -9.0}), VDD, toggle=True)
    assert other['skew_worse_ps'] == pytest.approx(9.0, abs=0.3)
    assert other['skew_mean_ps'] == pytest.approx(-3.0, abs=0.3)


def test_toggle_needs_b_to_move():
    data = synthetic()
    data['v(far_b)'] = np.full_like(data['time'], 0.9)
    assert 'skew_worse_ps' not in figures(data, VDD)
    with pytest.raises(EdgeBenchError, match='crossings of BC'):
        figures(data, VDD, toggle=True)


def test_toggle_deck_puts_b_on_its_own_line(tmp_path):
    text = deck(tmp_path / 'header.spice', tmp_path / 'cells.spice', 25, edges.DRIVER_CODES['tt'],
                tmp_path / 'edges.dat', toggle_code=0)
    assert 'Xdm_b ck_b b_c0' in text and 'Vb_c5 b_c5 0 0' in text
    assert 'Rb_up_main' not in text and 'Rc_up_main vss c_up_main 500' in text
    assert len([line for line in text.splitlines() if line.endswith(' wire_drv')]) == 3
    # B's even retimes carry dn in the even toggle, so B is low while A is high
    assert edges.toggle_bits(dict(PATTERNS)['full_even']) == (0, 1, 1, 0)
    with pytest.raises(EdgeBenchError, match='outside'):
        deck(tmp_path / 'h', tmp_path / 'c', 25, edges.DRIVER_CODES['tt'], tmp_path / 'd', toggle_code=70)
