import pathlib
import subprocess

import numpy as np
import pytest

from ratetrio import logic, measure, model, pulses, symbols

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = model.UI
STEP = model.STEP


def smooth_pulse(time, peak, centre=2e-9, width=UI, edge=120e-12):
    """One UI of a smoothed rectangle."""
    rise = 0.5 * (1 + np.tanh((time - (centre - width / 2)) / (edge / 2)))
    fall = 0.5 * (1 + np.tanh((time - (centre + width / 2)) / (edge / 2)))
    return peak * (rise - fall)


def synthetic_runs(peak=0.1, coupling=0.0, step_ps=6.0, levels=(1.2, 0.9, 0.6), amplitudes=(1, 1, 1),
                   shape=None, fall_step_ps=None):
    time = np.arange(0, 6e-9, STEP)
    pulse = smooth_pulse(time, peak) if shape is None else shape(time)
    response = np.zeros((3, 3, len(time)))
    for wire in range(3):
        for pad in range(3):
            response[wire, pad] = amplitudes[wire] * pulse * (1.0 if wire == pad else -coupling)
    codes = np.arange(64)
    rise = 300 + step_ps * codes
    fall = 305 + (step_ps if fall_step_ps is None else fall_step_ps) * codes
    return pulses.BlockRuns(rise, fall, time, response, np.array([levels] * 3, dtype=float),
                             pulses.FIRST_CUT)


# delays and the phase detector

def test_pure_delay_moves_residual_by_that_delay():
    runs = synthetic_runs()
    assert model.Model(runs, 0.0).toggle_skew_ps(0, 0) == pytest.approx(0.0, abs=0.05)
    assert model.Model(runs, 7.0).toggle_skew_ps(0, 0) == pytest.approx(7.0, abs=0.05)
    assert model.Model(runs, -13.0).toggle_skew_ps(0, 0) == pytest.approx(-13.0, abs=0.05)

    # five codes of 6 ps on A and C take 30 ps off B's lateness
    late = model.Model(runs, 40.0)
    assert late.residual_ps(5, 0) == pytest.approx(10.0, abs=0.05)
    assert late.residual_ps(0, 2) == pytest.approx(52.0, abs=0.05)


def test_cal_res_sign_for_b_early_and_late():
    runs = synthetic_runs(coupling=0.05)
    assert model.Model(runs, -20.0).cal_res(0, 0) == 1
    assert model.Model(runs, 20.0).cal_res(0, 0) == 0

    early = logic.train_twin(model.Model(runs, -100.0).cal_res)
    late = logic.train_twin(model.Model(runs, 100.0).cal_res)
    assert (early['train_dir'], early['code'], early['train_done']) == (1, 17, 1)
    assert (late['train_dir'], late['code'], late['train_done']) == (0, 17, 1)


def rising_only_ps(skew_model, dly_ac, dly_b):
    levels = symbols.states_to_levels(symbols.toggle_states(model.TOGGLE_SYMBOLS))
    t, pads = skew_model.waveform(levels, dly_ac, dly_b)
    pairs = measure.pair_waveforms(*pads)
    end = skew_model.latency + (model.TOGGLE_SYMBOLS - 1) * UI
    inside = (t > end - model.TOGGLE_READ * UI) & (t < end)
    bc, bc_rising = measure._crossings(t[inside], pairs['bc'][inside])
    ca, ca_rising = measure._crossings(t[inside], pairs['ca'][inside])
    return 1e12 * np.mean(bc[bc_rising][:4] - ca[ca_rising][:4])


def test_mid_offset_cancels_in_averaged_detector():
    runs = synthetic_runs(coupling=0.05)
    for offset_ps in (-3.0, 3.0):
        plain = model.Model(runs, offset_ps)
        for mid in (-6.0, 6.0):
            shifted = model.Model(runs, offset_ps, mid_offset_pct=mid)
            assert shifted.toggle_skew_ps(0, 0) == pytest.approx(plain.toggle_skew_ps(0, 0), abs=0.1)
            assert shifted.cal_res(0, 0) == plain.cal_res(0, 0)
            # the rising crossings alone move by more than the skew
            assert abs(rising_only_ps(shifted, 0, 0) - rising_only_ps(plain, 0, 0)) > 6.0


# A and C 6 ps a code on the rising clock edge and 5 ps on the falling one. Odd symbols leave on the rising
# edge, and the toggle's rising BC crossings are B's rises on odd symbols, so five codes against B 40 ps late
# leave 40 - 30 ps on the rising crossings and 40 - 25 ps on the falling ones; with B 20 ps late, -10 and -5 ps.
@pytest.mark.parametrize('b_offset_ps, rising, falling, worse', [(40.0, 10.0, 15.0, 15.0), (20.0, -10.0, -5.0, 10.0)])
def test_rising_and_falling_skews_from_edge_delays(b_offset_ps, rising, falling, worse):
    skew_model = model.Model(synthetic_runs(fall_step_ps=5.0), b_offset_ps)
    skews = skew_model.toggle_skews_ps(5, 0)
    assert skews['rising'] == pytest.approx(rising, abs=0.1)
    assert skews['falling'] == pytest.approx(falling, abs=0.1)
    assert skew_model.residual_ps(5, 0) == pytest.approx(worse, abs=0.1)
    assert skew_model.toggle_skew_ps(5, 0) == pytest.approx((rising + falling) / 2, abs=0.1)
    assert skew_model.cal_res(5, 0) == int(rising + falling < 0)


def test_mid_offset_splits_the_edges_but_not_the_detector():
    runs = synthetic_runs(coupling=0.05)
    plain = model.Model(runs, 3.0)
    for mid in (6.0, -6.0):
        shifted = model.Model(runs, 3.0, mid_offset_pct=mid)
        skews = shifted.toggle_skews_ps(0, 0)
        assert shifted.toggle_skew_ps(0, 0) == pytest.approx(plain.toggle_skew_ps(0, 0), abs=0.1)
        assert np.sign(skews['rising'] - skews['falling']) == np.sign(mid)
        assert shifted.residual_ps(0, 0) > plain.residual_ps(0, 0) + 6.0


# A lone symbol of wire A starts on the edge that launches it and ends on the next one: at code 10 with 6 ps a
# code rising and 5 ps falling, an even symbol moves its rise by 50 ps and its fall by 60 ps, an odd one the
# other way round.
@pytest.mark.parametrize('symbol, rise_ps, fall_ps', [(2, 50.0, 60.0), (3, 60.0, 50.0)])
def test_each_edge_of_a_symbol_on_its_own_clock_edge(symbol, rise_ps, fall_ps):
    skew_model = model.Model(synthetic_runs(fall_step_ps=5.0), 0.0)
    levels = np.zeros((6, 3), dtype=int)
    levels[symbol, 0] = 1
    t, base = skew_model.waveform(levels, 0, 0)
    _, moved = skew_model.waveform(levels, 10, 0)
    half = base[0].max() / 2
    for wave in (base, moved):
        assert wave[0].max() == pytest.approx(0.1, abs=1e-3)
    edges = [measure._crossings(t, wave[0] - half)[0] for wave in (base, moved)]
    assert len(edges[0]) == len(edges[1]) == 2
    assert 1e12 * (edges[1][0] - edges[0][0]) == pytest.approx(rise_ps, abs=0.2)
    assert 1e12 * (edges[1][1] - edges[0][1]) == pytest.approx(fall_ps, abs=0.2)


def test_symbol_with_unequal_edges_leaves_no_tail():
    # a pulse that rises slower than it falls, as the driver's does, summed over UIs leaves a ripple
    def lopsided(time):
        rise = 0.5 * (1 + np.tanh((time - 1.8e-9) / 80e-12))
        fall = 0.5 * (1 + np.tanh((time - 1.8e-9 - UI) / 30e-12))
        return 0.1 * (rise - fall)

    skew_model = model.Model(synthetic_runs(shape=lopsided, fall_step_ps=5.0), 0.0)
    shapes = skew_model.symbol_responses(10, 0)
    after = skew_model.time > 1.8e-9 + 3 * UI
    assert np.abs(shapes[:, :, :, after]).max() < 1e-6
    assert shapes[0, 0, 0].sum() * STEP == pytest.approx((UI + 10e-12) * 0.1, rel=0.01)
    assert shapes[1, 0, 0].sum() * STEP == pytest.approx((UI - 10e-12) * 0.1, rel=0.01)


def test_asymmetric_low_level_cancels_too():
    runs = synthetic_runs(levels=(1.2, 0.9, 0.5))
    assert model.Model(runs, 5.0).toggle_skew_ps(0, 0) == pytest.approx(5.0, abs=0.1)


# superposition

def test_superposition_of_a_known_pulse():
    runs = synthetic_runs(coupling=0.1, levels=(1.2, 0.9, 0.5))
    skew_model = model.Model(runs, 0.0)
    levels = np.array([[1, 0, 0], [0, 0, 0], [-1, 0, 0]])
    t, pads = skew_model.waveform(levels, 0, 0)
    pulse = smooth_pulse(t, 0.1)
    later = smooth_pulse(t, 0.1, centre=2e-9 + 2 * UI)
    expected_a = pulse - (0.4 / 0.3) * later
    assert np.abs(pads[0] - expected_a).max() < 1e-6
    assert np.abs(pads[1] + 0.1 * expected_a).max() < 1e-6
    assert np.abs(pads[2] + 0.1 * expected_a).max() < 1e-6


def test_code_delay_moves_waveform():
    runs = synthetic_runs(step_ps=6.0)
    skew_model = model.Model(runs, 0.0)
    levels = np.array([[1, 0, 0], [0, 0, 0]])
    t, base = skew_model.waveform(levels, 0, 0)
    _, moved = skew_model.waveform(levels, 10, 0)
    assert t[np.argmax(moved[0])] - t[np.argmax(base[0])] == pytest.approx(60e-12, abs=1.5e-12)
    with pytest.raises(model.ModelError):
        skew_model.waveform(levels, 64, 0)
    with pytest.raises(model.ModelError):
        skew_model.waveform(np.array([[2, 0, 0]]), 0, 0)


# statistical eye

def rectangle(time, peak=0.1):
    return np.where((time >= 2e-9) & (time < 2e-9 + UI), peak, 0.0)


def test_statistical_eye_without_isi_is_the_noise_margin():
    runs = synthetic_runs(shape=rectangle)
    eye = model.Model(runs, 0.0).statistical_eye(0, 0, rj_rms=0.0, noise_rms=1e-3, ber=1e-12)
    q = 7.0345
    assert eye['height'] == pytest.approx(0.2 - 2 * q * 1e-3, abs=0.5e-3)
    assert eye['width'] > 0.95


def test_statistical_eye_sees_isi_and_noise():
    runs = synthetic_runs(coupling=0.05)
    skew_model = model.Model(runs, 0.0)
    quiet = skew_model.statistical_eye(0, 0, rj_rms=0.0, noise_rms=0.2e-3)
    noisy = skew_model.statistical_eye(0, 0, rj_rms=2e-12, noise_rms=3e-3)
    assert 0 < noisy['height'] < quiet['height'] - 2 * 7 * 2.5e-3
    assert noisy['width'] < quiet['width']


@pytest.mark.parametrize('amplitudes', [(0.7, 1, 1), (1, 1, 0.7)])
def test_statistical_eye_picks_worst_pair(amplitudes):
    runs = synthetic_runs(coupling=0.05, amplitudes=amplitudes)
    eye = model.Model(runs, 0.0).statistical_eye(0, 0)
    heights = {name: value[0] for name, value in eye['pairs'].items()}
    widths = {name: value[1] for name, value in eye['pairs'].items()}
    assert eye['height_pair'] == min(heights, key=heights.get)
    assert eye['width_pair'] == min(widths, key=widths.get)
    assert eye['height'] == min(heights.values())
    assert eye['width'] == min(widths.values())
    assert len(set(np.round(list(heights.values()), 6))) > 1
    # a weak wire closes a pair it is in; BC when C is weak, CA or AB when A is
    assert eye['height_pair'] in (('ab', 'ca') if amplitudes[0] < 1 else ('bc', 'ca'))


def test_each_row_moves_by_its_own_offset():
    rows = np.arange(1.0, 13.0).reshape(3, 4)
    shifted = model._shift_rows(rows, np.array([2, -1, 0]))
    assert shifted.tolist() == [[0, 0, 1, 2], [6, 7, 8, 0], [9, 10, 11, 12]]
    assert model._shift_rows(rows, np.array([-4, 4, 0])).tolist() == [[0] * 4, [0] * 4, [9, 10, 11, 12]]


def test_sequence_distributions_of_two_states_by_hand():
    # Two states that alternate, cursors +1 and -1 bin in state 0 and 1, the second cursor sampled. With
    # two states each step moves all of the other state's weight, so the sum is 0 after two cursors.
    bins = np.array([[1, -1], [1, -1]])
    plus, minus = model._sequence_distributions(bins, 1, np.array([1, -1]), 5, 2)
    assert plus.tolist() == [0, 0, 0.5, 0, 0]
    assert minus.tolist() == [0, 0, 0.5, 0, 0]
    # a larger second cursor in state 0 moves the "+" side only
    plus, minus = model._sequence_distributions(np.array([[1, -1], [2, -1]]), 1, np.array([1, -1]), 7, 3)
    assert np.nonzero(plus)[0].tolist() == [3 - 1 + 2] and np.nonzero(minus)[0].tolist() == [3 + 1 - 1]


# comparison with the transistor lane

def lane_like(skew_model, states, start, scale=1.0, delays=(0.0, 0.0, 0.0)):
    t, pads = skew_model.waveform(symbols.states_to_levels(states), 0, 0, start=start)
    scales = np.broadcast_to(scale, 3)
    return t, [factor * np.interp(t - delay, t, pad) for pad, factor, delay in zip(pads, scales, delays)]


def comparison_case():
    prbs = symbols.fold_symbols(symbols.prbs7(3 * 60))
    return symbols.toggle_states(10) + symbols.encode(prbs, start='-x')


def test_comparison_of_identical_waveforms_is_zero():
    runs = synthetic_runs(coupling=0.05)
    skew_model = model.Model(runs, 0.0)
    prbs = symbols.fold_symbols(symbols.prbs7(3 * 60))
    states = symbols.toggle_states(10) + symbols.encode(prbs, start='-x')
    t, far = lane_like(skew_model, states, start=4e-9)
    figures = model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)
    assert figures['model_height_error_pct'] == pytest.approx(0.0, abs=0.5)
    assert figures['model_width_error_pct'] == pytest.approx(0.0, abs=0.5)


def test_comparison_catches_a_smaller_lane_eye():
    runs = synthetic_runs(coupling=0.05)
    skew_model = model.Model(runs, 0.0)
    prbs = symbols.fold_symbols(symbols.prbs7(3 * 60))
    states = symbols.toggle_states(10) + symbols.encode(prbs, start='-x')
    t, far = lane_like(skew_model, states, start=4e-9, scale=0.8)
    figures = model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)
    assert figures['model_height_error_pct'] == pytest.approx(25.0, abs=0.5)
    assert figures['model_width_error_pct'] == pytest.approx(0.0, abs=0.5)

    t, far = lane_like(skew_model, states, start=4e-9, scale=0.0)
    with pytest.raises(model.ModelError, match='closed'):
        model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)


# Rectangular pulses without ISI, with the driver's low level 4/3 as far from mid as its high level. A pair's inner
# eye is then 0.1 V times min(g_i, 4/3 g_j) + min(4/3 g_i, g_j) for wire gains g, 0.2 V in the model, and a pair
# whose wires are skewed closes by about the skew.
@pytest.mark.parametrize('scale, delays, height_errors, worst', [
    ((1.0, 0.9, 0.8), (25e-12, 0.0, -50e-12), {'ab': 0.1 / 1.9, 'bc': 0.3 / 1.7, 'ca': 0.2 / 1.8}, ('bc', 'ca')),
    ((0.9, 1.0, 0.8), (0.0, 25e-12, -50e-12), {'ab': 0.1 / 1.9, 'bc': 0.2 / 1.8, 'ca': 0.3 / 1.7}, ('ca', 'bc')),
])
def test_comparison_pair_by_pair(scale, delays, height_errors, worst):
    skew_model = model.Model(synthetic_runs(shape=rectangle, levels=(1.2, 0.9, 0.5)), 0.0)
    states = comparison_case()
    t, far = lane_like(skew_model, states, 4e-9, scale, delays)
    figures = model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)

    for pair, error in height_errors.items():
        assert figures['errors'][pair][0] == pytest.approx(100 * error, abs=0.1)
    assert (figures['height_error_pair'], figures['width_error_pair']) == worst
    assert figures['model_height_error_pct'] == pytest.approx(100 * 0.3 / 1.7, abs=0.1)

    # the narrowest lane pair is open 52 of 64 phases and the next 53, against 64 in the model
    assert figures['model_width_error_pct'] == pytest.approx(100 * 12 / 52, abs=0.1)
    assert figures['errors'][worst[0]][1] == pytest.approx(100 * 11 / 53, abs=0.1)
    assert figures['errors']['ab'][1] == pytest.approx(100 * 4 / 60, abs=0.1)
    assert figures['lane']['pairs'][worst[1]][1] == 52 / 64


def test_comparison_takes_each_pair_against_its_own():
    # model with C at 0.8, lane with A at 0.85: the lowest pairs differ, and the largest error (BC, 10 %)
    # is not the 2.7 % between the two lowest eyes
    skew_model = model.Model(synthetic_runs(shape=rectangle, levels=(1.2, 0.9, 0.5), amplitudes=(1, 1, 0.8)), 0.0)
    states = comparison_case()
    t, far = lane_like(skew_model, states, 4e-9, scale=(0.85, 1.0, 1.25))
    figures = model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)
    assert figures['lane']['height'] == pytest.approx(0.185, abs=1e-4)
    assert figures['model']['height'] == pytest.approx(0.18, abs=1e-4)
    assert figures['model_height_error_pct'] == pytest.approx(10.0, abs=0.1)
    assert figures['height_error_pair'] == 'bc'
    assert figures['errors']['ab'][0] == pytest.approx(100 * 0.15 / 1.85, abs=0.1)
    assert figures['errors']['ca'][0] == pytest.approx(100 * 0.05 / 1.85, abs=0.1)


@pytest.mark.parametrize('scale, pair', [((0.0, 1.0, 1.0), 'AB'), ((1.0, 1.0, 0.0), 'BC')])
def test_comparison_refuses_a_closed_pair(scale, pair):
    skew_model = model.Model(synthetic_runs(shape=rectangle, levels=(1.2, 0.9, 0.5)), 0.0)
    states = comparison_case()
    t, far = lane_like(skew_model, states, 4e-9, scale)
    with pytest.raises(model.ModelError, match=f'closed on {pair}'):
        model.compare_with_lane(skew_model, t, far, states, 10, 50, 4e-9, 0, 0)


def test_comparison_refuses_missing_and_garbled_waveforms():
    skew_model = model.Model(synthetic_runs(coupling=0.05), 0.0)
    states = comparison_case()
    t, far = lane_like(skew_model, states, 4e-9)
    with pytest.raises(model.ModelError, match='three'):
        model.compare_with_lane(skew_model, t, far[:2], states, 10, 50, 4e-9, 0, 0)
    garbled = [far[0], far[1].copy(), far[2]]
    garbled[1][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        model.compare_with_lane(skew_model, t, garbled, states, 10, 50, 4e-9, 0, 0)
    with pytest.raises(model.ModelError, match='do not match'):
        model.compare_with_lane(skew_model, t, [far[0], far[1][:-1], far[2]], states, 10, 50, 4e-9, 0, 0)


# skew model for the plant

def test_skew_model_spec_round_trip(tmp_path):
    runs = synthetic_runs(coupling=0.05)
    npz = tmp_path / 'blocks.npz'
    pulses.save(runs, npz)
    skew = model.SkewModel.from_spec({'kind': 'model', 'npz': str(npz), 'b_offset_ps': 100.0})
    again = model.SkewModel.from_spec(skew.to_spec())
    assert again.cal_res(0, 0) == skew.cal_res(0, 0) == 0
    assert again.residual_ps(10, 0) == pytest.approx(skew.residual_ps(10, 0))
    assert skew.residual_ps(10, 0) == pytest.approx(40.0, abs=1.0)
    with pytest.raises(model.ModelError):
        model.SkewModel.from_spec({'kind': 'table'})
    with pytest.raises(model.ModelError):
        model.SkewModel.from_spec({'kind': 'model'})


# missing and garbled block runs

def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(pulses.BlockRunError, match='no block runs'):
        pulses.load(tmp_path / 'none.npz')
    (tmp_path / 'text.npz').write_text('not numpy\n')
    with pytest.raises(pulses.BlockRunError, match='not a block-run file'):
        pulses.load(tmp_path / 'text.npz')


def garbled(**change):
    runs = synthetic_runs()
    for name, value in change.items():
        setattr(runs, name, value)
    return runs


@pytest.mark.parametrize('change, message', [
    (dict(delay_rise=np.arange(63) + 300.0), 'delay_rise holds 63 codes'),
    (dict(delay_fall=np.r_[np.arange(63) + 300.0, -1.0]), 'not a positive number'),
    (dict(response=np.zeros((3, 3, 6000))), 'no peak'),
    (dict(response=np.ones((3, 3, 6000))), 'no peak'),
    (dict(levels=np.array([[0.6, 0.9, 1.2]] * 3)), 'order high, mid, low'),
])
def test_garbled_block_runs_fail(change, message):
    with pytest.raises(pulses.BlockRunError, match=message):
        model.Model(garbled(**change))


def test_unsettled_response_fails():
    step = synthetic_runs(shape=lambda time: 0.1 * (time > 2e-9))
    with pytest.raises(pulses.BlockRunError, match='not settled'):
        model.Model(step)


def test_garbled_pulse_data_fails(tmp_path):
    path = tmp_path / 'pulse.dat'
    path.write_text('0 0.1 0.2\n1e-12 nan 0.2\n')
    with pytest.raises(pulses.BlockRunError):
        pulses.read_pulse(path, 0)
    with pytest.raises(pulses.BlockRunError, match='no such file'):
        pulses.read_pulse(tmp_path / 'missing.dat', 0)


def test_bad_driver_codes_fail():
    with pytest.raises(pulses.BlockRunError):
        pulses.check_codes(pulses.DriverCodes(0, 64, 16, 16))
    with pytest.raises(pulses.BlockRunError):
        pulses.check_codes(pulses.DriverCodes(64, 64, 16, 32))


# far-end phase detector deck

def test_far_end_detector_ignores_mid_offset():
    done = subprocess.run(['ngspice', '-b', 'far_end_pd.sp'], cwd=ROOT / 'benches', capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith('cal_res_'):
            name, values = line.split(' = ')
            rows[name] = [float(value) > 0.9 for value in values.split()]
    # cases: B early with C at -6, 0, +6 % of swing, then B late likewise
    assert rows['cal_res_averaged'] == [True, True, True, False, False, False]
    assert rows['cal_res_rising'] != rows['cal_res_averaged']
    assert rows['cal_res_rising'][1] and not rows['cal_res_rising'][4]


# block-run readers

def test_post_rail_follows_main_by_one_ui():
    steps = pulses.rail_steps('b', 'b')
    main_up = [step[0] for step in steps[1:3]]
    assert steps[1] == (pulses.PULSE_AT, 1, 0, 0, 0)
    assert steps[2] == (pulses.PULSE_AT + UI, 0, 1, 0, 0)
    assert main_up[1] - main_up[0] == pytest.approx(UI)
    assert pulses.rail_steps('a', 'b') == [(0.0, 0, 0, 0, 0)]


def test_read_pulse_known_answer(tmp_path):
    t = np.arange(0, pulses.PULSE_AT + pulses.RESPONSE + 2 * pulses.HOLD + 1e-10, 5e-12)
    high_at = pulses.PULSE_AT + pulses.RESPONSE
    near = np.where(t < high_at, 0.9, np.where(t < high_at + pulses.HOLD, 1.2, 0.65))
    bump = smooth_pulse(t, 0.25, centre=pulses.PULSE_AT + 2.5e-9)
    far = [0.5 + bump, 0.45 + 0.3 * bump, 0.45 + 0.2 * bump]
    columns = [t, near, near, near] + far
    np.savetxt(tmp_path / 'pulse.dat', np.column_stack(columns))
    time, response, levels = pulses.read_pulse(tmp_path / 'pulse.dat', 1)
    assert levels == pytest.approx((1.2, 0.9, 0.65), abs=1e-9)
    assert response[0].max() == pytest.approx(bump.max(), rel=1e-4)
    assert response[2].max() == pytest.approx(0.2 * bump.max(), rel=1e-4)
    assert time[np.argmax(response[1])] == pytest.approx(2.5e-9, abs=2e-12)


def mirror_case(gap=0.0):
    """Runs of wires A and B: A reaches its own pad most, then B's, then C's; B reaches A and C alike."""
    time = np.arange(0, 6e-9, STEP)
    pulse = smooth_pulse(time, 0.2)
    a_run = np.array([pulse, 0.3 * pulse, 0.1 * pulse])
    b_run = np.array([0.25 * pulse, pulse, (0.25 + gap) * pulse])
    return [a_run, b_run], [(1.2, 0.9, 0.6), (1.21, 0.9, 0.61)]


def test_wire_c_is_wire_a_with_pads_a_and_c_swapped():
    responses, levels = mirror_case()
    peak = responses[0][0].max()
    c_run, c_levels = pulses.mirrored(responses, levels, 'case')
    assert c_run[0].max() == pytest.approx(0.1 * peak)
    assert c_run[1].max() == pytest.approx(0.3 * peak)
    assert c_run[2].max() == pytest.approx(peak)
    assert c_levels == (1.2, 0.9, 0.6)


@pytest.mark.parametrize('gap', [0.01, -0.01])
def test_mirror_refused_when_b_reaches_a_and_c_apart(gap):
    responses, levels = mirror_case(gap)
    with pytest.raises(pulses.BlockRunError, match='not symmetric'):
        pulses.mirrored(responses, levels, 'case')
    responses, levels = mirror_case(gap / 4)
    pulses.mirrored(responses, levels, 'case')


def test_statistical_eye_window_follows_trained_delays():
    runs = synthetic_runs(coupling=0.05)
    aligned = model.Model(runs, 0.0).statistical_eye(0, 0)
    # 120 ps of B lateness taken up by 20 codes of 6 ps on A and C moves every wire by 120 ps
    moved = model.Model(runs, 120.0).statistical_eye(20, 0)
    assert moved['height'] == pytest.approx(aligned['height'], abs=0.5e-3)
    assert moved['width'] == pytest.approx(aligned['width'], abs=0.01)
    assert 0.3 < moved['width'] < 0.99


def test_model_bench_prints_both_edges(capsys):
    from ratetrio import modelbench
    skew = model.SkewModel(model.Model(synthetic_runs(fall_step_ps=5.0), 40.0), 'blocks.npz')
    modelbench.show_skew('skew_b_late', skew, (5, 0))
    lines = dict(line.split(' = ') for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ['skew_b_late_ps', 'skew_b_late_rise_ps', 'skew_b_late_fall_ps']
    assert float(lines['skew_b_late_ps']) == pytest.approx(15.0, abs=0.1)
    assert float(lines['skew_b_late_rise_ps']) == pytest.approx(10.0, abs=0.1)
    assert float(lines['skew_b_late_fall_ps']) == pytest.approx(15.0, abs=0.1)
