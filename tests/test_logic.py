import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ratetrio import calibration, logic, symbols
from ratetrio.plant import Plant, PlantError, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'logic'


def linear_table(path, step_ps=5.0, fall_extra_ps=0.0):
    lines = [f'{code} {(400 + step_ps * code) * 1e-12:.6e} {(400 + fall_extra_ps + step_ps * code) * 1e-12:.6e}'
             for code in range(64)]
    path.write_text('\n'.join(lines) + '\n')
    return path.name


def skew_plant(tmp_path, **skew):
    table = linear_table(tmp_path / 'linear.txt')
    return Plant({'skew': {'kind': 'table', 'delays': table, **skew}}, base=tmp_path)


# skew plant
def test_crossing_b_late_and_early(tmp_path):
    # 102 ps at 5 ps a code lies between codes 20 and 21, so the first code past it is 21
    assert skew_plant(tmp_path, b_offset_ps=102.0).crossing() == (0, 21)
    assert skew_plant(tmp_path, b_offset_ps=-102.0).crossing() == (1, 21)
    assert skew_plant(tmp_path, b_offset_ps=-52.0).crossing() == (1, 11)


def test_cal_res_sign(tmp_path):
    late = skew_plant(tmp_path, b_offset_ps=30.0)
    assert late.cal_res(0, 0) == 0
    assert late.cal_res(10, 0) == 1
    early = skew_plant(tmp_path, b_offset_ps=-30.0)
    assert early.cal_res(0, 0) == 1
    assert early.cal_res(0, 10) == 0


def test_mid_offset_cancels_only_when_averaged(tmp_path):
    # 6 % of a 200 ps edge moves each crossing 12 ps, 24 ps on the pair delay
    averaged = skew_plant(tmp_path, b_offset_ps=102.0, mid_offset=0.06, edge_ps=200.0)
    rising = skew_plant(tmp_path, b_offset_ps=100.0, mid_offset=0.06, edge_ps=200.0, detector='rising')
    falling_side = skew_plant(tmp_path, b_offset_ps=100.0, mid_offset=-0.06, edge_ps=200.0, detector='rising')
    assert averaged.crossing() == (0, 21)
    assert averaged.skew.delay_ps(0, 0) == pytest.approx(102.0)
    assert rising.skew.delay_ps(0, 0) == pytest.approx(124.0)
    assert falling_side.skew.delay_ps(0, 0) == pytest.approx(76.0)


def test_rise_fall_difference_averaged(tmp_path):
    table = linear_table(tmp_path / 'ac.txt')
    linear_table(tmp_path / 'b.txt', fall_extra_ps=20.0)
    plant = Plant({'skew': {'kind': 'table', 'delays_ac': table, 'delays_b': 'b.txt'}}, base=tmp_path)
    assert plant.skew.delay_ps(0, 0) == pytest.approx(10.0)
    assert plant.skew.residual_ps(2, 0) == pytest.approx(0.0)


def test_sample_errors(tmp_path):
    every = skew_plant(tmp_path, b_offset_ps=100.0, every=5)
    assert [every.cal_res(0, 0) for _ in range(10)] == [0, 0, 0, 0, 1, 0, 0, 0, 0, 1]
    stuck = skew_plant(tmp_path, b_offset_ps=100.0, stuck=1)
    assert {stuck.cal_res(0, 0) for _ in range(20)} == {1}
    noisy = skew_plant(tmp_path, b_offset_ps=100.0, error_rate=0.5, seed=3)
    wrong = sum(noisy.cal_res(0, 0) for _ in range(2000))
    assert 900 < wrong < 1100


def test_detector_noise_known_answer(tmp_path):
    # B 2 ps late against 2 ps rms reads "B early" with a probability of Phi(-1) = 15.9 %
    def early_fraction(**skew):
        plant = skew_plant(tmp_path, seed=4, **skew)
        return sum(plant.cal_res(0, 0) for _ in range(20000)) / 20000

    assert early_fraction(b_offset_ps=2.0, noise_ps=2.0) == pytest.approx(0.159, abs=0.01)
    # twice the rms gives Phi(-0.5) = 30.9 %, and B early reads the other way
    assert early_fraction(b_offset_ps=2.0, noise_ps=4.0) == pytest.approx(0.309, abs=0.01)
    assert early_fraction(b_offset_ps=-2.0, noise_ps=2.0) == pytest.approx(0.841, abs=0.01)
    # the noise sits on the delay at the codes: ten 5 ps codes on A put B 48 ps ahead
    plant = skew_plant(tmp_path, b_offset_ps=2.0, noise_ps=2.0, seed=4)
    assert all(plant.cal_res(10, 0) for _ in range(200))


def test_detector_noise_is_seeded(tmp_path):
    first = skew_plant(tmp_path, b_offset_ps=1.0, noise_ps=2.0, seed=9)
    again = skew_plant(tmp_path, b_offset_ps=1.0, noise_ps=2.0, seed=9)
    other = skew_plant(tmp_path, b_offset_ps=1.0, noise_ps=2.0, seed=10)
    samples = [first.cal_res(0, 0) for _ in range(200)]
    assert samples == [again.cal_res(0, 0) for _ in range(200)]
    assert samples != [other.cal_res(0, 0) for _ in range(200)]


@pytest.mark.parametrize('skew, message', [
    ({'noise_ps': 2.0}, 'needs a seed'),
    ({'noise_ps': 'two', 'seed': 1}, 'finite number'),
    ({'noise_ps': None, 'seed': 1}, 'finite number'),
    ({'noise_ps': float('nan'), 'seed': 1}, 'finite number'),
    ({'noise_ps': -1.0, 'seed': 1}, '0 or more'),
    ({'noise_ps': 2.0, 'seed': 'one'}, 'finite number'),
    ({'invert_first_decision': 'yes'}, 'true or false'),
])
def test_bad_detector_noise(tmp_path, skew, message):
    with pytest.raises(PlantError, match=message):
        skew_plant(tmp_path, b_offset_ps=2.0, **skew)


def test_first_decision_inverted(tmp_path):
    plant = skew_plant(tmp_path, b_offset_ps=100.0, invert_first_decision=True)
    assert [plant.cal_res(0, 0) for _ in range(5)] == [1] * 5
    assert plant.cal_res(0, 1) == 0
    # code 0 decided again after a step reads true
    assert [plant.cal_res(0, 0) for _ in range(5)] == [0] * 5


def test_plant_overrides(tmp_path):
    path = tmp_path / 'plant.json'
    linear_table(tmp_path / 'linear.txt')
    path.write_text('{"skew": {"kind": "table", "delays": "linear.txt", "b_offset_ps": 102.0}}')
    assert load(path).crossing() == (0, 21)
    assert load(path, {'b_offset_ps': -52.0}).crossing() == (1, 11)
    with pytest.raises(PlantError, match='needs a seed'):
        load(path, {'noise_ps': 2.0})
    path.write_text('{"impedance": {"kind": "table"}}')
    with pytest.raises(PlantError, match='no skew part'):
        load(path, {'seed': 3})


@pytest.mark.parametrize('name', ['mid_high', 'mid_low'])
def test_mid_level_cancels_in_the_averaged_detector(name):
    # C's mid level error moves a rising-only detector's crossing by more than a code, while the
    # averaged detector keeps the crossing of B 100 ps late without it
    path = CASES / f'{name}.json'
    plain = load(CASES / 'b_late_tt.json').crossing()
    rising = logic._plant_spec(path, skew={'detector': 'rising'}).crossing()
    assert load(path).crossing() == plain
    assert abs(rising[1] - plain[1]) > 1


# impedance plant
def test_impedance_trip():
    plant = Plant({'impedance': {'kind': 'table'}})
    assert plant.impedance.trip_pullup() == pytest.approx(80.0)
    assert plant.zcal_out(0, 0, 79, 0) == 0
    assert plant.zcal_out(0, 0, 81, 0) == 1
    # pull-down reached once its legs are at least as strong as the pull-up's
    assert plant.zcal_out(1, 0, 80, 79) == 0
    assert plant.zcal_out(1, 0, 80, 81) == 1


def test_comparator_offset_swaps():
    plant = Plant({'impedance': {'kind': 'table', 'offset_v': 0.03}})
    straight = min(code for code in range(128) if plant.zcal_out(0, 0, code, 0))
    swapped = min(code for code in range(128) if plant.zcal_out(0, 1, code, 0))
    assert straight < 80 < swapped
    assert swapped - straight > 10


def test_rext_open_and_short():
    open_plant = Plant({'impedance': {'kind': 'table', 'rext_ohm': 'open'}})
    assert [open_plant.zcal_out(0, 0, code, 0) for code in (0, 1, 2)] == [0, 1, 1]
    short = Plant({'impedance': {'kind': 'table', 'rext_ohm': 'short'}})
    assert not any(short.zcal_out(0, 0, code, 0) for code in range(128))


@pytest.mark.parametrize('text, message', [
    ('{', 'not JSON'),
    ('{"skew": {"kind": "nokit"}}', 'unknown kind'),
    ('{"impedance": {"kind": "table", "rext_ohm": -5}}', 'positive'),
    ('{"skew": {"kind": "table"}}', 'needs delays'),
    ('{"skew": {"kind": "table", "delays": "missing.txt"}}', 'no such file'),
    ('{"wires": 3}', 'unknown plant keys'),
])
def test_bad_plant_files(tmp_path, text, message):
    path = tmp_path / 'plant.json'
    path.write_text(text)
    with pytest.raises(PlantError, match=message):
        load(path)


def test_garbled_delay_table(tmp_path):
    (tmp_path / 'bad.txt').write_text('0 1e-10\n')
    with pytest.raises(PlantError, match='expected code, rise and fall'):
        Plant({'skew': {'kind': 'table', 'delays': 'bad.txt'}}, base=tmp_path)


def test_missing_plant_file(tmp_path):
    with pytest.raises(PlantError, match='no such plant file'):
        load(tmp_path / 'absent.json')


def test_committed_plants_load():
    for path in sorted(CASES.glob('*.json')):
        load(path)


# de-emphasis twin
def test_driver_codes():
    assert logic.driver_codes(80, 13) == (64, 16)
    assert logic.driver_codes(80, 6) == (72, 8)
    # N - 2P >= 11 at N = 50, and at most 31 post units at N = 80
    assert logic.driver_codes(50, 63) == (31, 19)
    assert logic.driver_codes(80, 63) == (49, 31)
    assert logic.driver_codes(10, 63) == (10, 0)
    # halves round up: 40 * 8 / 64 = 5, 36 * 8 / 64 = 4.5
    assert logic.driver_codes(36, 8) == (31, 5)


def test_check_rails_catches_swapped_rails():
    expected = logic.expected_rails(2, 4)
    assert logic.check_rails(expected, 2, 4)[0]
    swapped = dict(expected, a_up=expected['a_dn'], a_dn=expected['a_up'])
    assert not logic.check_rails(swapped, 2, 4)[0]


# RTL
def synthesise(rtl, workdir):
    if not shutil.which('yosys'):
        pytest.fail('yosys is not installed')
    sources = ' '.join(str(path) for path in sorted(Path(rtl).glob('*.sv')))
    # yosys-slang turns an incomplete always_comb into a logic loop rather than a latch cell
    script = (f'read_slang {sources}; synth -top trio_tx_ctrl; check -assert; '
              'select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_DLATCHSR*; stat')
    return subprocess.run(['yosys', '-p', script], capture_output=True, text=True, cwd=workdir,
                          env={**os.environ, 'TMPDIR': '/tmp'})


def test_synthesis_no_error_no_latch(tmp_path):
    done = synthesise(ROOT / 'rtl', tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert 'Latch inferred' not in done.stdout
    cells = re.search(r'=== trio_tx_ctrl ===.*?(\d+) cells', done.stdout, re.DOTALL)
    assert cells and int(cells.group(1)) > 1000


def test_synthesis_check_sees_an_incomplete_always_comb(tmp_path):
    copy = tmp_path / 'rtl'
    shutil.copytree(ROOT / 'rtl', copy)
    source = copy / 'trio_prbs.sv'
    text = source.read_text()
    assert '            default: bits = prbs7;\n' in text
    source.write_text(text.replace('            default: bits = prbs7;\n', '            3\'d0: bits = prbs7;\n'))
    assert synthesise(copy, tmp_path).returncode != 0


def test_prbs_reference():
    assert np.array_equal(logic.prbs(0, 400), symbols.prbs7(400))
    for select, period in ((0, 127), (1, 511), (2, 32767)):
        bits = logic.prbs(select, 2 * period)
        assert np.array_equal(bits[:period], bits[period:])
        assert not np.array_equal(bits[:period // 3], bits[1:period // 3 + 1])


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures['output_bits'] == 145
    assert all(value == 0 for name, value in figures.items() if name != 'output_bits')
    assert all(passed for _, passed, _ in logic.check_reset(figures))


def rtl_copy(tmp_path, monkeypatch, name, old, new):
    copy = tmp_path / 'rtl'
    shutil.copytree(ROOT / 'rtl', copy)
    source = copy / name
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    monkeypatch.setattr(logic, 'RTL', sorted(copy.glob('*.sv')))


def test_reset_test_sees_a_missing_reset(tmp_path, monkeypatch):
    # the stored pull-up code is loaded only by the loop or an override
    rtl_copy(tmp_path, monkeypatch, 'trio_zcal.sv', "            zcode_pu <= 7'd80;\n", '')
    figures = logic.reset_test(tmp_path / 'run')
    assert figures['unknown_outputs'] > 0 and figures['unknown_released'] > 0


def test_reset_test_sees_an_output_without_reset_while_held(tmp_path, monkeypatch):
    # main_pu stays unknown while held, and keeps its training value through the later reset
    rtl_copy(tmp_path, monkeypatch, 'trio_tx_ctrl.sv', "            main_pu <= '0;\n", '')
    figures = logic.reset_test(tmp_path / 'run')
    assert figures['unknown_held'] == 7 and figures['wrong_mid_held'] > 0
    assert figures['unknown_outputs'] == 7
    assert not logic.check_reset(figures)[0][1]


def test_reset_test_sees_a_reset_asserted_on_the_clock(tmp_path, monkeypatch):
    # a synchroniser that asserts on the next edge leaves training's codes out for part of a cycle
    rtl_copy(tmp_path, monkeypatch, 'trio_reset_sync.sv', 'always_ff @(posedge ck or negedge rst_n)',
             'always_ff @(posedge ck)')
    figures = logic.reset_test(tmp_path / 'run')
    assert figures['wrong_mid_held'] > 0 and figures['unknown_outputs'] == 0
    assert [passed for _, passed, _ in logic.check_reset(figures)] == [True, True, False]


RESET_PRINT = '''reset_output_bits = 145
reset_unknown_held = 0
reset_wrong_held = 0
reset_unknown_released = 2
reset_unknown_mid_held = 0
reset_wrong_mid_held = 0
reset_unknown_mid_released = 0
reset_training_errors = 1
reset_unknown_outputs = 2
'''


def test_reset_figures_read_and_judged():
    figures = logic.read_reset_figures(RESET_PRINT)
    assert figures['unknown_released'] == 2 and figures['training_errors'] == 1
    assert [passed for _, passed, _ in logic.check_reset(figures)] == [True, False, False]


@pytest.mark.parametrize('text, returncode', [
    (RESET_PRINT.replace('reset_training_errors = 1\n', ''), 0),
    (RESET_PRINT.replace('= 2\n', '= x\n', 1), 0),
    (RESET_PRINT + 'reset_unknown_held = 3\n', 0),
    (RESET_PRINT, 1),
])
def test_reset_figures_missing_garbled_or_failed(text, returncode):
    with pytest.raises(logic.LogicRunError):
        logic.read_reset_figures(text, returncode)


def test_train_both_signs(tmp_path):
    results = logic.train([CASES / 'b_late_tt.json', CASES / 'b_early_tt.json'], tmp_path)
    late, early = results
    _, crossing = load(CASES / 'b_late_tt.json').crossing()
    assert late['train_done'] == 1 and late['train_dir'] == 0 and late['dly_b'] == 0
    assert abs(late['dly_ac'] - crossing) <= 1
    assert early['train_done'] == 1 and early['train_dir'] == 1 and early['dly_ac'] == 0
    assert abs(early['dly_b'] - crossing) <= 1


def test_calibrate_nominal(tmp_path):
    result = logic.calibrate(CASES / 'zcal_nominal.json', tmp_path, preset='short')
    assert result['zcal_done'] == 1 and result['zcal_fail'] == 0
    assert abs(result['zcode_pu'] - 80.13) <= 1
    assert (result['main_pu'], result['post_pu']) == logic.driver_codes(result['zcode_pu'], 6)


def test_calibrate_rejects_unknown_preset(tmp_path):
    with pytest.raises(ValueError, match='unknown preset'):
        logic.calibrate(CASES / 'zcal_nominal.json', tmp_path, preset='nokit')


def test_record_rails_matches_symbols(tmp_path):
    rails = logic.record_rails(tmp_path, 2, 7)
    expected = logic.expected_rails(2, 7)
    assert set(rails) == set(expected)
    for name in rails:
        assert len(rails[name]) == 20 * 9
        assert np.array_equal(rails[name], expected[name])
    # toggle pattern: A and B opposite every symbol, C at mid
    assert list(rails['a_up'][:4]) == [1, 0, 1, 0] and list(rails['b_up'][:4]) == [0, 1, 0, 1]
    assert not rails['c_up'][:40].any() and not rails['c_dn'][:40].any()


def test_record_rails_prbs_only(tmp_path):
    rails = logic.record_rails(tmp_path, 0, 3)
    expected = logic.expected_rails(0, 3)
    assert all(np.array_equal(rails[name], expected[name]) for name in rails)


# twins
def scripted(decisions, default=0):
    def decide(dly_ac, dly_b):
        return decisions.get(max(dly_ac, dly_b), default)
    return decide


def visited(decisions, default=0):
    """A decision per visit of a code: the list's last entry holds for every later visit."""
    visits = {}

    def decide(dly_ac, dly_b):
        code = max(dly_ac, dly_b)
        visits[code] = visits.get(code, 0) + 1
        answers = decisions.get(code, [default])
        return answers[min(visits[code], len(answers)) - 1]
    return decide


def test_train_twin_confirms_and_counts_disagreements():
    # a lone flip at code 5 is refused at 6 and reads the old sign when decided again, and the real
    # flip at 10 is accepted at 11 and 12
    result = logic.train_twin(visited({5: [1, 0], 10: [1], 11: [1], 12: [1]}))
    assert result == {'train_done': 1, 'train_fail': 0, 'train_dir': 0, 'code': 10}
    lone_flips = {code: [1, 0] for code in (3, 7, 11, 15, 19)}
    assert logic.train_twin(visited(lone_flips))['train_fail'] == 1
    four = {code: [1, 0] for code in (3, 7, 11, 15)}
    assert logic.train_twin(visited(four | {30: [1], 31: [1], 32: [1]}))['code'] == 30
    # one code in the new sign after the flip is not enough
    assert logic.train_twin(visited({10: [1, 0], 11: [1, 0], 20: [1], 21: [1], 22: [1]}))['code'] == 20
    # a flip whose next code keeps reading the old sign is decided again until the disagreements run out
    assert logic.train_twin(scripted({5: 1}))['train_fail'] == 1


def test_train_twin_direction_and_range():
    # B early: the first decision is 1 and dly_b steps until a 0 is confirmed
    early = {0: 1} | {code: 1 for code in range(1, 20)}
    assert logic.train_twin(scripted(early)) == {'train_done': 1, 'train_fail': 0, 'train_dir': 1, 'code': 20}
    assert logic.train_twin(scripted({}, default=1))['train_fail'] == 1
    # a flip needs the two codes after it, so the last that can be kept is 61
    assert logic.train_twin(scripted({63: 1}))['train_fail'] == 1
    assert logic.train_twin(scripted({62: 1, 63: 1}))['train_fail'] == 1
    assert logic.train_twin(scripted({61: 1, 62: 1, 63: 1}))['code'] == 61


def zcal_votes(reached, samples=5):
    # decisions as the bench records them from the RTL: trial codes, then the samples, all agreeing
    votes = []

    def record(sel_pd, swap, code_pu, code_pd):
        value = reached(sel_pd, swap, code_pu, code_pd)
        votes.append([[sel_pd, swap, code_pu, code_pd], [value] * samples])
        return value
    calibration.calibrate(record)
    return votes


def zcal_result(done, pu=80, pd=80):
    return {'zcal_done': int(done), 'zcal_fail': int(not done), 'zcode_pu': pu, 'zcode_pd': pd}


def test_replay_calibration_on_rtl_samples():
    plant = Plant({'impedance': {'kind': 'table', 'unit_pu_ohm': 8030.0}})
    votes = zcal_votes(plant.clean_zcal_out)
    same, detail = logic.replay_calibration(votes, zcal_result(True, 81, 81))
    assert same and detail == f'81/81 after {len(votes)} of {len(votes)} decisions'
    # another result, one decision too few or too many, or a pull-down code swapped with the pull-up's
    assert not logic.replay_calibration(votes, zcal_result(True, 81, 80))[0]
    assert not logic.replay_calibration(votes, zcal_result(False))[0]
    assert not logic.replay_calibration(votes[:-1], zcal_result(True, 81, 81))[0]
    assert not logic.replay_calibration(votes + [votes[-1]], zcal_result(True, 81, 81))[0]
    wrong = [[list(codes), samples] for codes, samples in votes]
    wrong[-3][0] = [1, 1, wrong[-3][0][3], wrong[-3][0][2]]
    same, detail = logic.replay_calibration(wrong, zcal_result(True, 81, 81))
    assert not same and f'decision {len(votes) - 3} at' in detail


def test_replay_calibration_decides_by_majority():
    # every decision won 3 to 2 gives the same codes, every decision lost 2 to 3 fails the start check
    votes = [[codes, [1 - value] * 2 + [value] * 3] for codes, (value, *_) in
             zcal_votes(lambda sel_pd, swap, pu, pd: int((pd if sel_pd else pu) >= 60), samples=1)]
    assert logic.replay_calibration(votes, zcal_result(True, 60, 60))[0]
    flipped = [[codes, [1 - sample for sample in samples]] for codes, samples in votes]
    same, detail = logic.replay_calibration(flipped[:1], zcal_result(False))
    assert same and 'start' in detail


def test_replay_calibration_refuses_garbled_samples():
    votes = zcal_votes(lambda sel_pd, swap, pu, pd: int((pd if sel_pd else pu) >= 60))
    votes[4][1] = [0, 2, 0]
    same, detail = logic.replay_calibration(votes, zcal_result(True, 60, 60))
    assert not same and '0 or 1' in detail
    votes[4][1] = []
    assert not logic.replay_calibration(votes, zcal_result(True, 60, 60))[0]


# five samples: firm is 4 or 5 of them, close is 3 to 2
FIRM_0, CLOSE_0, CLOSE_1, FIRM_1 = [0, 0, 0, 1, 0], [0, 1, 0, 1, 0], [1, 0, 1, 0, 1], [1, 1, 0, 1, 1]


def run_script(script):
    """The training twin on (codes, samples) that it must ask for in exactly this order."""
    asked = []

    def decide(dly_ac, dly_b):
        assert len(asked) < len(script), f'decision {len(asked)} at {dly_ac}/{dly_b} past the script'
        codes, samples = script[len(asked)]
        assert (dly_ac, dly_b) == codes, f'decision {len(asked)} at {dly_ac}/{dly_b}, scripted at {codes}'
        asked.append(codes)
        return samples

    result = logic.train_twin(decide)
    assert len(asked) == len(script)
    return result


def late(codes_and_samples):
    # B late: the first decision reads 0 and dly_ac steps
    return [((0, 0), FIRM_0)] + [((code, 0), samples) for code, samples in codes_and_samples]


def test_twin_flip_refused_by_a_close_code_then_accepted():
    # the flip at 7 is refused because code 8 wins only 3 of 5, and accepted once 9 and 10 win
    # 4 of 5, with no code back in the old sign; code 6 decided again stays in the old sign, so 7 is kept
    script = late([(code, FIRM_0) for code in range(1, 7)] + [(7, CLOSE_1), (8, CLOSE_1), (9, FIRM_1), (10, FIRM_1),
                                                             (6, FIRM_0)])
    assert run_script(script) == {'train_done': 1, 'train_fail': 0, 'train_dir': 0, 'code': 7}
    # a close code between two firm ones starts the count again
    script = late([(code, FIRM_0) for code in range(1, 7)] + [(7, FIRM_1), (8, FIRM_1), (9, CLOSE_1), (10, FIRM_1),
                                                             (11, 1), (6, FIRM_0)])
    assert run_script(script)['code'] == 7


def test_twin_keeps_the_code_below_a_flip_only_when_firm():
    # the crossing hid at 7 behind a wrong vote: decided again after the flip at 8, it reads the new sign
    flip = late([(code, FIRM_0) for code in range(1, 8)] + [(8, FIRM_1), (9, FIRM_1), (10, FIRM_1)])
    assert run_script(flip + [((7, 0), FIRM_1)])['code'] == 7
    assert run_script(flip + [((7, 0), CLOSE_1)])['code'] == 8
    assert run_script(flip + [((7, 0), FIRM_0)])['code'] == 8


def test_twin_early_flip_needs_a_third_firm_code():
    # two decisions lie before the flip at 2, too few for the close-vote limit, so a third firm code is asked
    script = late([(1, FIRM_0), (2, FIRM_1), (3, FIRM_1), (4, FIRM_1), (5, FIRM_1)])
    assert run_script(script + [((1, 0), FIRM_0)])['code'] == 2
    with pytest.raises(AssertionError, match='past the script'):
        run_script(script[:-1])
    # six decisions before the flip at 6 are enough for two
    script = late([(code, FIRM_0) for code in range(1, 6)] + [(6, FIRM_1), (7, FIRM_1), (8, FIRM_1), (5, FIRM_0)])
    assert run_script(script)['code'] == 6
    # a close code between firm ones starts the count of three again
    script = late([(1, FIRM_0), (2, FIRM_1), (3, CLOSE_1), (4, FIRM_1), (5, FIRM_1), (6, 1), (1, FIRM_0)])
    assert run_script(script)['code'] == 2


def test_twin_flip_refused_by_the_old_sign():
    # code 6 reads the old sign: a disagreement, and code 5 is decided again, reads the old sign too,
    # and stepping goes on from 6
    script = late([(code, FIRM_0) for code in range(1, 5)] + [(5, FIRM_1), (6, CLOSE_0), (5, FIRM_0), (6, FIRM_0),
                                                             (7, FIRM_0), (8, FIRM_1), (9, FIRM_1), (10, FIRM_1),
                                                             (7, FIRM_0)])
    assert run_script(script)['code'] == 8
    # a wrong code after the flip sends training back to the flip, which is then kept
    script = late([(1, FIRM_0), (2, FIRM_1), (3, FIRM_1), (4, CLOSE_0), (2, FIRM_1), (3, FIRM_1), (4, 1), (5, 1),
                   (1, FIRM_0)])
    assert run_script(script)['code'] == 2


def test_twin_restart_after_a_flip_at_code_1():
    # The first decision is wrong, so dly_b steps and flips at once. Code 0 decided again reads the
    # other sign firmly, and training restarts on dly_ac, where it crosses at 4.
    script = [((0, 0), CLOSE_1), ((0, 1), FIRM_0), ((0, 2), FIRM_0), ((0, 3), 0), ((0, 4), 0), ((0, 0), FIRM_0),
              ((1, 0), 0), ((2, 0), 0), ((3, 0), CLOSE_0), ((4, 0), FIRM_1), ((5, 0), 1), ((6, 0), 1), ((7, 0), 1),
              ((3, 0), FIRM_0)]
    assert run_script(script) == {'train_done': 1, 'train_fail': 0, 'train_dir': 0, 'code': 4}
    # a close result at code 0 is decided once more, and a firm opposite one then restarts
    script = script[:5] + [((0, 0), CLOSE_0)] + script[5:]
    assert run_script(script)['code'] == 4
    # two close results keep the flip
    script = script[:5] + [((0, 0), CLOSE_0), ((0, 0), CLOSE_1)]
    assert run_script(script) == {'train_done': 1, 'train_fail': 0, 'train_dir': 1, 'code': 1}
    # and so does a firm one in the first direction
    script = script[:5] + [((0, 0), FIRM_1)]
    assert run_script(script) == {'train_done': 1, 'train_fail': 0, 'train_dir': 1, 'code': 1}


def test_twin_restarts_only_once():
    # a matched board: the flip at code 1 is found both ways, and the second is kept without a recheck
    script = [((0, 0), CLOSE_1), ((0, 1), CLOSE_0), ((0, 2), FIRM_0), ((0, 3), FIRM_0), ((0, 4), FIRM_0),
              ((0, 0), FIRM_0), ((1, 0), CLOSE_1), ((2, 0), FIRM_1), ((3, 0), FIRM_1), ((4, 0), FIRM_1)]
    assert run_script(script) == {'train_done': 1, 'train_fail': 0, 'train_dir': 0, 'code': 1}
    # a flip at code 2 is not rechecked at code 0, only at the code below it
    script = late([(1, CLOSE_0), (2, CLOSE_1), (3, FIRM_1), (4, FIRM_1), (5, FIRM_1), (1, FIRM_0)])
    assert run_script(script)['code'] == 2


def voted(decisions, close_codes, default=0):
    # five samples a decision, won 3 to 2 at the listed codes and 4 to 1 elsewhere
    visits = {}

    def decide(dly_ac, dly_b):
        code = max(dly_ac, dly_b)
        visits[code] = visits.get(code, 0) + 1
        decision = decisions.get(code, default)
        if isinstance(decision, list):
            decision = decision[min(visits[code], len(decision)) - 1]
        wrong = 2 if code in close_codes else 1
        return [decision] * (5 - wrong) + [1 - decision] * wrong
    return decide


def test_train_twin_close_vote_limit():
    # flip at 10: ten decisions before it, so 3 close votes pass and 4 (more than 3/8) fail
    flip = {10: 1, 11: 1, 12: 1}
    assert logic.train_twin(voted(flip, set(range(3))))['code'] == 10
    assert logic.train_twin(voted(flip, set(range(4))))['train_fail'] == 1
    # the votes at the crossing do not count
    assert logic.train_twin(voted(flip, set(range(3)) | {10}))['code'] == 10
    # six decisions before the crossing are judged, five are not
    assert logic.train_twin(voted({6: 1, 7: 1, 8: 1}, {0, 1}))['code'] == 6
    assert logic.train_twin(voted({6: 1, 7: 1, 8: 1}, {0, 1, 2}))['train_fail'] == 1
    assert logic.train_twin(voted({5: 1, 6: 1, 7: 1, 8: 1}, set(range(5))))['code'] == 5
    # a refused flip, its code decided again and the codes after it lie before a later crossing: with
    # code 3 decided twice, codes 0 to 9 give 11 close votes of 31 and codes 0 to 10 give 12
    lone = {3: [1, 0], 30: 1, 31: 1, 32: 1}
    assert logic.train_twin(voted(lone, set(range(10))))['code'] == 30
    assert logic.train_twin(voted(lone, set(range(11))))['train_fail'] == 1
    # 4 to 1 everywhere is not noise, 3 to 2 before the crossing is
    assert logic.train_twin(voted(flip, set()))['code'] == 10
    assert logic.train_twin(voted(flip, set(range(10))))['train_fail'] == 1
    # the samples of a decision must be bits
    with pytest.raises(ValueError, match='0 or 1'):
        logic.train_twin(lambda dly_ac, dly_b: [0, 2, 0])
    with pytest.raises(ValueError, match='0 or 1'):
        logic.train_twin(lambda dly_ac, dly_b: [])
    with pytest.raises(ValueError, match='0 or 1'):
        logic.train_twin(lambda dly_ac, dly_b: 3)


@pytest.mark.parametrize('samples, vote', [
    ([1, 1, 1, 0, 0], (1, 1, 0)), ([0, 0, 1, 1, 0], (0, 1, 0)), ([1, 1, 1, 1, 0], (1, 0, 1)),
    ([0, 0, 0, 0, 0], (0, 0, 1)), ([0, 1, 0, 0, 0], (0, 0, 1)), ([1, 0, 1], (1, 1, 1)), ([1, 1, 1], (1, 0, 1)),
    ([1, 1, 1, 1, 0, 0, 0], (1, 1, 0)), ([1, 1, 1, 1, 1, 0, 0], (1, 0, 0)), ([1, 1, 1, 1, 1, 1, 0], (1, 0, 1)),
    ([1], (1, 1, 1)), ([1, 1, 0, 0], (0, 0, 0)), ([1, 1, 1, 0], (1, 0, 1)), (1, (1, 0, 1)), (0, (0, 0, 1))])
def test_vote_close_and_firm(samples, vote):
    # close: won by one sample; firm: all but one sample agree
    assert logic._vote(samples) == vote


def rtl_votes(flip, close_codes, accepted=True):
    # decisions as the bench records them from the RTL, B late so dly_ac steps, with the code below an
    # accepted flip decided last
    decide = voted(flip, close_codes)
    votes = [[[code, 0], decide(code, 0)] for code in range(max(flip) + 1)]
    if accepted:
        votes.append([[min(flip) - 1, 0], decide(min(flip) - 1, 0)])
    return votes


def test_replay_twin_on_rtl_samples():
    flip = {10: 1, 11: 1, 12: 1}
    done = {'train_done': 1, 'train_fail': 0, 'train_dir': 0}
    failed = {'train_done': 0, 'train_fail': 1, 'train_dir': 0}
    assert logic.replay_twin(rtl_votes(flip, set(range(3))), done, 10)[0]
    assert logic.replay_twin(rtl_votes(flip, set(range(4)), accepted=False), failed, 0)[0]
    # an RTL that ignored the fourth close vote, or stopped one decision early, differs
    assert not logic.replay_twin(rtl_votes(flip, set(range(4)), accepted=False), done, 10)[0]
    assert not logic.replay_twin(rtl_votes(flip, set())[:-1], done, 10)[0]
    # an RTL that kept the flip after one code, or kept the wrong code, differs
    assert not logic.replay_twin(rtl_votes({10: 1, 11: 1}, set()), done, 10)[0]
    assert not logic.replay_twin(rtl_votes(flip, set()), done, 11)[0]
    # the RTL stepping the other code is caught, with the decision named
    wrong = rtl_votes(flip, set())
    wrong[5][0] = [0, 5]
    same, detail = logic.replay_twin(wrong, done, 10)
    assert not same and 'decision 5 at (0, 5)' in detail


def residual_plant(tmp_path, offset_ps):
    linear_table(tmp_path / 'linear.txt')
    path = tmp_path / 'plant.json'
    path.write_text(f'{{"skew": {{"kind": "table", "delays": "linear.txt", "b_offset_ps": {offset_ps}}}}}')
    return path


def trained(dly_ac, dly_b, direction):
    return {'train_done': 1, 'train_fail': 0, 'train_dir': direction, 'dly_ac': dly_ac, 'dly_b': dly_b,
            'dcode_ac': dly_ac, 'dcode_b': dly_b}


def test_residual_steps(tmp_path):
    # B 102 ps late on 5 ps steps: 3 ps left at dly_ac 21, 8 ps at 22, and 107 ps on the wrong line
    path = residual_plant(tmp_path, 102.0)
    assert logic.residual_steps(path, trained(21, 0, 0)) == pytest.approx(0.6)
    assert logic.residual_steps(path, trained(22, 0, 0)) == pytest.approx(1.6)
    assert logic.residual_steps(path, trained(0, 1, 1)) == pytest.approx(21.4)
    # B early trains dly_b, and the overrides of the case are taken
    assert logic.residual_steps(path, trained(0, 21, 1), {'b_offset_ps': -102.0}) == pytest.approx(0.6)
    with pytest.raises(ValueError, match='no trained code'):
        logic.residual_steps(path, trained(0, 0, 0))


def test_judge_train(tmp_path):
    path = residual_plant(tmp_path, 2.0)
    failed = {'train_done': 0, 'train_fail': 1, 'train_dir': 0, 'dly_ac': 0, 'dly_b': 0, 'dcode_ac': 0,
              'dcode_b': 0}
    assert logic.judge_train(path, failed) == 'fail'
    assert logic.judge_train(path, dict(failed, dcode_b=3)) == 'broken'
    # B 2 ps late crosses at dly_ac 1, and 2 is within one code
    assert logic.judge_train(path, trained(2, 0, 0)) == 'done'
    assert logic.judge_train(path, trained(3, 0, 0)) == 'off'
    # dly_b 1 leaves 7 ps, more than the 5 ps step, on either side or not
    assert logic.judge_train(path, trained(0, 1, 1), either_side=True) == 'off'
    # with B on A, dly_b 1 leaves one step and passes only on either side
    assert logic.judge_train(path, trained(0, 1, 1), {'b_offset_ps': 0.0}) == 'off'
    assert logic.judge_train(path, trained(0, 1, 1), {'b_offset_ps': 0.0}, either_side=True) == 'done'
    # both codes moved, or DCODE differing from the ports, is broken
    assert logic.judge_train(path, trained(1, 1, 0)) == 'broken'
    assert logic.judge_train(path, dict(trained(1, 0, 0), dcode_ac=2)) == 'broken'


def test_noise_statistics():
    clean = logic.noise_statistics(CASES / 'b_late_tt.json', 0.0, 5)
    assert clean == {'done_within_one_step': 5, 'train_fail': 0, 'false_successes': 0, 'wrong_line': 0}
    noisy = logic.noise_statistics(CASES / 'b_late_tt.json', 0.5, 50)
    assert noisy['train_fail'] > 40 and noisy['done_within_one_step'] == 0
    light = logic.noise_statistics(CASES / 'b_late_tt.json', 0.05, 50)
    assert light['done_within_one_step'] > 45


def test_plant_answers_every_sample(tmp_path):
    # One wrong sample in every two: the samples of each decision must alternate, at the default
    # TIMING and at the short one of the error-rate runs, which they would not if the plant's answer
    # were taken twice or came from the codes before.
    plant = str(CASES / 'b_late_tt.json')
    jobs = [{'job': 'train', 'plant': plant, 'skew': {'every': 2}},
            {'job': 'train', 'plant': plant, 'skew': {'every': 2}, 'timing': logic.ERROR_RATE_TIMING}]
    for result in logic.Simulator(tmp_path).run(jobs):
        assert len(result['votes']) > 5
        assert all(samples in ([0, 1, 0, 1, 0], [1, 0, 1, 0, 1]) for _, samples in result['votes'])


def test_model_and_replica_kinds_are_loaded_lazily(monkeypatch):
    import sys
    import types

    class Skew:
        @classmethod
        def from_spec(cls, spec):
            skew = cls()
            skew.offset = spec['offset']
            return skew

        def cal_res(self, dly_ac, dly_b):
            return int(dly_ac > self.offset)

    class Replica:
        @classmethod
        def from_spec(cls, spec):
            return cls()

        def zcal_out(self, sel_pd, swap, code_pu, code_pd):
            return int((code_pd if sel_pd else code_pu) >= 70)

    monkeypatch.setitem(sys.modules, 'ratetrio.model', types.SimpleNamespace(SkewModel=Skew))
    monkeypatch.setitem(sys.modules, 'ratetrio.calibration', types.SimpleNamespace(ReplicaModel=Replica))
    plant = Plant({'skew': {'kind': 'model', 'offset': 12, 'every': 3},
                   'impedance': {'kind': 'replica'}})
    assert plant.crossing() == (0, 13)
    assert [plant.cal_res(20, 0) for _ in range(3)] == [1, 1, 0]
    assert plant.zcal_out(0, 1, 70, 0) == 1 and plant.zcal_out(1, 0, 80, 69) == 0
    with pytest.raises(PlantError, match='gives the delay'):
        Plant({'skew': {'kind': 'model', 'offset': 12, 'noise_ps': 2.0, 'seed': 1}})


# mode changes
LONG = 13


def test_settled():
    old, new = logic.expected_codes(80, 80, LONG), logic.expected_codes(70, 90, LONG)
    assert logic.settled([old, old, new, new], new) == 2
    assert logic.settled([new, new], new) == 0
    assert logic.settled([new, old], new) is None
    with pytest.raises(ValueError, match='empty'):
        logic.settled([], new)


def zcode_result(trace, **changes):
    return {'before': logic.expected_codes(80, 80, LONG), 'trace': trace, 'zcode_pu': 70, 'zcode_pd': 90,
            'mode': 3, 'preset_sel': 1, 'alpha': [6, 13, 0], **changes}


def test_check_zcode_then_hs():
    job = {'zcode_pu': 70, 'zcode_pd': 90}
    old, new = logic.expected_codes(80, 80, LONG), logic.expected_codes(70, 90, LONG)
    passed, detail = logic.check_zcode_then_hs(job, zcode_result([old] * 3 + [new] * 37))
    assert passed and '3 cycles after' in detail
    # stale, late by two cycles past the drain, moving on afterwards, halves swapped, ZCODE read wrong
    for trace in ([old] * 40, [old] * 10 + [new] * 30, [old] * 3 + [new] * 36 + [old],
                  [logic.expected_codes(90, 70, LONG)] * 40):
        assert not logic.check_zcode_then_hs(job, zcode_result(trace))[0]
    assert not logic.check_zcode_then_hs(job, zcode_result([new] * 40, zcode_pd=80))[0]
    assert not logic.check_zcode_then_hs(job, zcode_result([new] * 40, preset_sel=0))[0]


def test_mode_check_refuses_a_case_that_cannot_tell():
    same = logic.expected_codes(80, 80, LONG)
    passed, detail = logic.check_zcode_then_hs({'zcode_pu': 80, 'zcode_pd': 80},
                                               zcode_result([same] * 40, zcode_pu=80, zcode_pd=80))
    assert not passed and 'cannot tell' in detail


def refused_result():
    # what the rule gives, step by step
    hs = logic.expected_codes(80, 80, LONG)
    reset_alpha = [6, 13, 0]
    seen = {'hs': {'codes': hs, 'mode': 3, 'preset_sel': 1, 'alpha': reset_alpha}}
    for name, mode in (('preset_in_hs', 3), ('ctrl_in_hs', 3), ('data_in_hs', 4), ('leave_hs', 0)):
        seen[name] = {'trace': [hs] * 40, 'mode': mode, 'preset_sel': 1, 'alpha': reset_alpha}
    short, long, register = logic.PRESET_WRITE
    for name, mode, preset_sel, alpha in (('preset_in_off', 0, 1, long), ('ctrl_in_off', 0, 0, short),
                                          ('enter_hs', 3, 2, register)):
        seen[name] = {'trace': [logic.expected_codes(80, 80, alpha)] * 40, 'mode': mode,
                      'preset_sel': preset_sel, 'alpha': list(logic.PRESET_WRITE)}
    return seen


def test_check_refused_in_hs():
    assert logic.check_refused_in_hs({}, refused_result())[0]
    # a PRESET write taken in HS, a preset_sel taken on the write that leaves HS, codes moving in HS
    taken = refused_result()
    taken['preset_in_hs']['alpha'] = list(logic.PRESET_WRITE)
    left = refused_result()
    left['leave_hs']['preset_sel'] = 0
    moved = refused_result()
    moved['data_in_hs']['trace'][20] = logic.expected_codes(80, 80, 6)
    late = refused_result()
    late['enter_hs']['trace'][:10] = [logic.expected_codes(80, 80, 6)] * 10
    for result in (taken, left, moved, late):
        assert not logic.check_refused_in_hs({}, result)[0]


def test_a_follow_window_one_cycle_short_is_caught(tmp_path, monkeypatch):
    # ZCODE reaches the codes a cycle before the preset does, so only the preset cases fail
    rtl_copy(tmp_path, monkeypatch, 'trio_tx_ctrl.sv', 'localparam int CODE_PIPELINE_DEPTH = 5;',
             'localparam int CODE_PIPELINE_DEPTH = 4;')
    cases = logic.mode_cases()
    results = logic.Simulator(tmp_path / 'sim').run([job for _, job, _ in cases])
    passed = {name: check(job, result)[0] for (name, job, check), result in zip(cases, results)}
    assert passed == {'mode_zcode_then_hs': True, 'mode_preset_with_mode': False, 'mode_hs_after_zcal': True,
                      'mode_refused_in_hs': False}
