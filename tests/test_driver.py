import math

import pytest

from ratetrio import driver
from ratetrio.calibration import calibrate
from ratetrio.driver import BenchError

VDD = 1.8


def test_mid_error_known_answers():
    assert driver.mid_error_pct(1.35, 0.90, 0.45) == pytest.approx(0.0)
    assert driver.mid_error_pct(1.35, 0.945, 0.45) == pytest.approx(5.0)
    assert driver.mid_error_pct(1.35, 0.855, 0.45) == pytest.approx(5.0)
    assert driver.mid_error_pct(1.40, 0.90, 0.40) == pytest.approx(0.0)


def test_mid_error_needs_high_above_low():
    with pytest.raises(BenchError):
        driver.mid_error_pct(0.45, 0.9, 1.35)


def levels(z_up, z_down, v_high=1.35, v_low=0.45, v_mid=0.91):
    # 9 mA out of the high pad, 9 mA into the low pad; 1 mA pushed in, the driver takes 0.6 mA of it
    i_high, i_low = 9e-3, -9e-3
    return {
        'levels': [v_high, v_low, v_mid, i_high, i_low],
        'test_a': [v_high + 0.6e-3 * z_up, i_high - 0.6e-3],
        'test_b': [v_low + 0.6e-3 * z_down, i_low - 0.6e-3],
    }


def test_driver_figures_known_impedances_in_both_orders():
    figures = driver.driver_figures(levels(52.0, 47.0))
    assert figures['zout_up_ohm'] == pytest.approx(52.0)
    assert figures['zout_down_ohm'] == pytest.approx(47.0)
    figures = driver.driver_figures(levels(47.0, 52.0))
    assert figures['zout_up_ohm'] == pytest.approx(47.0)
    assert figures['zout_down_ohm'] == pytest.approx(52.0)
    assert figures['mid_error_pct'] == pytest.approx(100 * 0.01 / 0.9)


LOG = """
random ngspice chatter
levels 1.35 0.45 0.9 0.009 -0.009
test_a 1.38 0.0084
test_b 0.48 -0.0096
"""


def test_read_driver():
    found = driver.read_driver(LOG)
    assert found['levels'][2] == 0.9
    assert driver.driver_figures(found)['zout_up_ohm'] == pytest.approx(50.0)


@pytest.mark.parametrize('log', [
    LOG.replace('test_b 0.48 -0.0096', ''),
    LOG.replace('test_a 1.38 0.0084', 'test_a 1.38'),
    LOG.replace('0.0084', 'nan0.0084x'),
    '',
])
def test_read_driver_missing_or_garbled(log):
    with pytest.raises(BenchError):
        driver.read_driver(log)


def test_read_zcal_points_threshold_and_missing_codes():
    log = '\n'.join(f'zcal_point 0 {code} {VDD if code >= 3 else 0.2} 1.3 0.9 1.35 0.9' for code in range(5))
    points = driver.read_zcal_points(log, [0], range(5), VDD)
    assert [points[0][code]['reached'] for code in range(5)] == [0, 0, 0, 1, 1]
    assert points[0][4]['rext'] == 1.3 and points[0][4]['ref_50'] == 0.9
    with pytest.raises(BenchError, match='no zcal result'):
        driver.read_zcal_points(log, [0], range(6), VDD)
    with pytest.raises(BenchError, match='did not ask'):
        driver.read_zcal_points(log, [0], range(1, 5), VDD)
    with pytest.raises(BenchError, match='did not ask'):
        driver.read_zcal_points(log, [1], range(5), VDD)
    with pytest.raises(BenchError, match='garbled'):
        driver.read_zcal_points('zcal_point 0 3 1.8 x 0.9 1.35 0.9', [0], [3], VDD)
    with pytest.raises(BenchError, match='garbled'):
        driver.read_zcal_points('zcal_point 0 3.5 1.8 1.3 0.9 1.35 0.9', [0], [3], VDD)
    with pytest.raises(BenchError, match='garbled'):
        driver.read_zcal_points('zcal_point 3 1.8 1.3 0.9 1.35 0.9', [0], [3], VDD)


def test_read_zcal_points_keeps_the_swap_settings_apart():
    # swap 0 reaches from code 4, swap 1 from code 2, printed in both orders
    lines = [f'zcal_point {swap} {code} {VDD if code >= trip else 0} 1.3 0.9 1.35 0.9'
             for swap, trip in ((0, 4), (1, 2)) for code in range(6)]
    for log in ('\n'.join(lines), '\n'.join(reversed(lines))):
        points = driver.read_zcal_points(log, [0, 1], range(6), VDD)
        assert [points[0][code]['reached'] for code in range(6)] == [0, 0, 0, 0, 1, 1]
        assert [points[1][code]['reached'] for code in range(6)] == [0, 0, 1, 1, 1, 1]
    with pytest.raises(BenchError, match='with swap 1'):
        driver.read_zcal_points('\n'.join(lines[:6]), [0, 1], range(6), VDD)


def stepped_levels(deck, prefix, sweep_value):
    """Each stepped pin's level at one value of the swept source, from the deck's own expressions."""
    levels = []
    for bit in range(7):
        line = next(line for line in deck.splitlines() if line.startswith(f'B{prefix}{bit} '))
        expression = line.split(' V = ', 1)[1].replace('v(code)', repr(sweep_value))
        levels.append(eval(expression, {'floor': math.floor}))
    return levels


def test_zcal_deck_sets_the_fixed_code_and_steps_the_other():
    deck = driver.zcal_deck('h.spice', 'n.spice', VDD, 1, [1], 81, 0, 95)
    assert 'Vsel_pd sel_pd_s 0 1.8' in deck
    assert deck.count('dc vcode 0.5 95.5 1') == 1
    assert deck.index('alter vswap dc = 1.8') < deck.index('dc vcode')
    assert 'echo "zcal_point 1 $&code_now' in deck

    # 81 = 1010001b on the pull-up replica, the pull-down code stepped
    for bit, level in enumerate([1, 0, 0, 0, 1, 0, 1]):
        assert f'Vcode_pu{bit} code_pu{bit}_s 0 {VDD if level else 0}' in deck
    assert not any(line.startswith('Vcode_pd') for line in deck.splitlines())
    assert 'Rext rext 0 {300*rext_scale}' in deck

    straight = driver.zcal_deck('h.spice', 'n.spice', VDD, 0, [0], 0, 96, 127)
    assert 'Vsel_pd sel_pd_s 0 0' in straight and 'alter vswap dc = 0\n' in straight
    assert 'Vcode_pd6 code_pd6_s 0 0' in straight and 'Bcode_pu6 ' in straight
    assert 'dc vcode 96.5 127.5 1' in straight


def test_zcal_deck_sweeps_both_swap_settings_in_order():
    deck = driver.zcal_deck('h.spice', 'n.spice', VDD, 0, [0, 1], 0, 0, 95)
    assert deck.count('dc vcode 0.5 95.5 1') == 2
    order = [deck.index(text) for text in ('alter vswap dc = 0\n', 'zcal_point 0 ', 'alter vswap dc = 1.8',
                                           'zcal_point 1 ')]
    assert order == sorted(order)


@pytest.mark.parametrize('first, last, swaps', [(-1, 5, [0]), (5, 4, [0]), (0, 128, [0]), (0, 5, []),
                                                (0, 5, [2]), (0, 5, [0, 0])])
def test_zcal_deck_refuses_codes_or_swaps_out_of_range(first, last, swaps):
    with pytest.raises(BenchError, match='outside|swap'):
        driver.zcal_deck('h.spice', 'n.spice', VDD, 0, swaps, 0, first, last)


def test_zcal_deck_bits_follow_the_sweep():
    deck = driver.zcal_deck('h.spice', 'n.spice', VDD, 1, [0], 81, 0, 127)
    for code in range(128):
        assert stepped_levels(deck, 'code_pd', code + 0.5) == [VDD * bit for bit in driver._bits(code, 7)]
    assert stepped_levels(deck, 'code_pd', 6.5) == [0, VDD, VDD, 0, 0, 0, 0]
    assert stepped_levels(deck, 'code_pd', 96.5) == [0, 0, 0, 0, 0, VDD, VDD]


ZCAL_SUBCKT = """.subckt zcal rext code_pu0 code_pu1 code_pu2 code_pu3 code_pu4 code_pu5 code_pu6 code_pd0
+ code_pd1 code_pd2 code_pd3 code_pd4 code_pd5 code_pd6 sel_pd swap ibias out vdd vss
R1 rext vss 1k
.ends
"""


def test_zcal_pins_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(ZCAL_SUBCKT)
    driver.check_zcal_pins(netlist)
    assert driver.subckt_pins(netlist, 'zcal')[-3:] == ['out', 'vdd', 'vss']

    netlist.write_text('.subckt leg a b\n+ units=1\n.ends\n' + ZCAL_SUBCKT)
    assert driver.subckt_pins(netlist, 'leg') == ['a', 'b']


@pytest.mark.parametrize('text', [
    ZCAL_SUBCKT.replace('rext code_pu0', 'rext ck code_pu0'),
    ZCAL_SUBCKT.replace('sel_pd swap', 'swap sel_pd'),
    ZCAL_SUBCKT.replace(' vss\n', '\n', 1),
    ZCAL_SUBCKT.replace('.subckt zcal', '.subckt zcal_old'),
])
def test_zcal_pins_other_than_the_bench_fail(tmp_path, text):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(text)
    with pytest.raises(BenchError, match='zcal'):
        driver.check_zcal_pins(netlist)


def test_zcal_decks_wire_every_pin_in_order():
    nodes = ' '.join(pin if pin != 'vss' else '0' for pin in driver.ZCAL_PINS)
    for deck in (driver.zcal_deck('h.spice', 'n.spice', VDD, 0, [0], 0, 5, 5),
                 driver.settle_deck('h.spice', 'n.spice', VDD, 1, 0, 81, 95, 96, 100)):
        assert f'Xzcal {nodes} zcal' in deck
        assert ' ck ' not in deck and 'Vck' not in deck


def fake_search_run(trips, runs):
    """ngspice stand-in: out reads reached from each search's trip code on, blocks and swaps from the deck."""

    def fake_run(workdir, name, deck):
        runs.append(name)
        sel_pd = int('Vsel_pd sel_pd_s 0 1.8' in deck)
        swaps = [int(line.split()[-1] != '0') for line in deck.splitlines() if line.startswith('alter vswap')]
        sweep = next(line for line in deck.splitlines() if line.startswith('dc vcode')).split()
        first, last = int(float(sweep[2])), int(float(sweep[3]))
        return '\n'.join(f'zcal_point {swap} {code} {VDD if code >= trips[(sel_pd, swap)] else 0} 1 1 1.35 0.9'
                         for swap in swaps for code in range(first, last + 1))

    return fake_run


def calibrated_on_fake_runs(trips, monkeypatch, tmp_path):
    """The loop closed on fake zcal runs that trip at the given codes, with the decks it ran."""
    runs = []
    monkeypatch.setattr(driver, '_run', fake_search_run(trips, runs))
    plant = driver.TransistorZcal('h', 'n', tmp_path, VDD)
    return plant, calibrate(plant), runs


def test_transistor_zcal_runs_one_block_a_step(monkeypatch, tmp_path):
    trips = {(0, 0): 82, (0, 1): 80, (1, 0): 77, (1, 1): 75}
    plant, result, runs = calibrated_on_fake_runs(trips, monkeypatch, tmp_path)
    assert result.results == {(0, 0): 82, (0, 1): 80, (1, 0): 77, (1, 1): 75}
    assert (result.code_pu, result.code_pd) == (81, 76)
    assert runs == ['zcal_sel0_swap01_fixed0_from0.sp', 'zcal_sel1_swap01_fixed81_from0.sp']
    assert plant.runs == 2 and len(plant.asked) == result.decisions


def test_transistor_zcal_runs_another_block_past_the_first(monkeypatch, tmp_path):
    # 95 is the last code of the first block, so its confirming code 96 needs the second
    trips = {(0, 0): 95, (0, 1): 100, (1, 0): 94, (1, 1): 120}
    plant, result, runs = calibrated_on_fake_runs(trips, monkeypatch, tmp_path)
    assert result.done
    assert result.results == {(0, 0): 95, (0, 1): 100, (1, 0): 94, (1, 1): 120}
    assert runs == ['zcal_sel0_swap01_fixed0_from0.sp', 'zcal_sel0_swap0_fixed0_from96.sp',
                    'zcal_sel0_swap1_fixed0_from96.sp', 'zcal_sel1_swap01_fixed98_from0.sp',
                    'zcal_sel1_swap1_fixed98_from96.sp']
    assert plant.runs == 5 and len(plant.asked) == result.decisions

    # a trip code above 127 runs the last block and fails the range
    runs.clear()
    trips[(0, 0)] = 128
    result = calibrate(driver.TransistorZcal('h', 'n', tmp_path, VDD))
    assert not result.done and result.reason == 'range'
    assert runs == ['zcal_sel0_swap01_fixed0_from0.sp', 'zcal_sel0_swap0_fixed0_from96.sp']


def test_transistor_zcal_answers_each_swap_from_its_own_sweep(monkeypatch, tmp_path):
    # unequal trips in both orders, so a swapped pair of sweeps moves both results
    for trips in ({(0, 0): 85, (0, 1): 79, (1, 0): 88, (1, 1): 74},
                  {(0, 0): 79, (0, 1): 85, (1, 0): 74, (1, 1): 88}):
        monkeypatch.setattr(driver, '_run', fake_search_run(trips, []))
        result = calibrate(driver.TransistorZcal('h', 'n', tmp_path, VDD))
        assert result.results == trips
        assert (result.code_pu, result.code_pd) == (82, 81)


def test_subckt_text(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt a x y\nXM1 x y 0 0 nfet\n.ends\n.subckt b x\nR1 x 0 1\n.ends\n')
    assert driver.subckt_text(netlist, 'a').strip() == 'XM1 x y 0 0 nfet'
    assert driver._instances(driver.subckt_text(netlist, 'a')) == 1
    with pytest.raises(BenchError, match='no .subckt c'):
        driver.subckt_text(netlist, 'c')


def test_main_without_environment(monkeypatch, capsys):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_REXT_SCALE'):
        monkeypatch.delenv(name, raising=False)
    assert driver.main() == 2
    assert 'missing environment variable' in capsys.readouterr().err


def test_main_with_missing_files(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'none.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(tmp_path / 'none.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    monkeypatch.setenv('SIGNOFF_REXT_SCALE', '1.0')
    assert driver.main() == 1
    assert 'no such file' in capsys.readouterr().err


def test_transistor_zcal_refuses_runs_with_different_mismatch(monkeypatch, tmp_path):
    taps = iter(['1.35 0.9', '1.36 0.9'])

    def fake_run(workdir, name, deck):
        tap = next(taps)
        return '\n'.join(f'zcal_point {swap} {code} {VDD if code >= 80 else 0} 1 1 {tap}'
                         for swap in (0, 1) for code in range(96))

    monkeypatch.setattr(driver, '_run', fake_run)
    plant = driver.TransistorZcal('h', 'n', tmp_path, VDD)
    with pytest.raises(BenchError, match='different mismatch'):
        calibrate(plant)


@pytest.mark.parametrize('stream', ['stdout', 'stderr'])
@pytest.mark.parametrize('printed, code', [
    ('Error: no such vector v(out)\n', 0),
    ('warning, singular matrix:  check node xzcal.amp\n', 0),
    ('op simulation(s) aborted\n', 0),
    ('all fine\n', 1),
])
def test_run_stops_on_a_failed_simulation(monkeypatch, tmp_path, printed, code, stream):
    def fake_ngspice(command, cwd, stdout, stderr):
        (stdout if stream == 'stdout' else stderr).write(printed)
        return driver.subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(driver.subprocess, 'run', fake_ngspice)
    with pytest.raises(BenchError):
        driver._run(tmp_path, 'deck.sp', '* deck\n')


def test_run_passes_model_warnings(monkeypatch, tmp_path):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write('Warning: xwa.xpad.xd2:ndiode: IKR too small - model effect disabled!\nzcal_point 0 0 1 1 1 1\n')
        return driver.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(driver.subprocess, 'run', fake_ngspice)
    assert 'zcal_point' in driver._run(tmp_path, 'deck.sp', '* deck\n')


def test_run_keeps_messages_out_of_the_result_lines(monkeypatch, tmp_path):
    # a gmin stepping note written while a result line is half out must not split that line
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write('zcal_point 1 6')
        stderr.write('Note: Starting dynamic gmin stepping\n')
        stdout.write('1 1.8 1.3 0.9 1.35 0.9\n')
        return driver.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(driver.subprocess, 'run', fake_ngspice)
    log = driver._run(tmp_path, 'deck.sp', '* deck\n')
    assert driver.read_zcal_points(log, [1], [61], VDD)[1][61]['reached'] == 1
    assert 'gmin' in (tmp_path / 'deck.err').read_text()


def test_settle_deck_steps_only_the_changing_bits():
    # 95 = 1011111 to 96 = 1100000 on the pull-down replica, pull-up held at 81, back after 100 ns
    deck = driver.settle_deck('h.spice', 'n.spice', VDD, 1, 0, 81, 95, 96, 100)
    steps = [line for line in deck.splitlines() if 'PWL' in line]
    assert len(steps) == 6
    assert all(line.startswith('Vcode_pd') for line in steps)
    assert 'Vcode_pd5 code_pd5_s 0 PWL(0 0 5e-09 0 5.2e-09 1.8 1.05e-07 1.8 1.052e-07 0)' in deck
    assert 'Vcode_pd0 code_pd0_s 0 PWL(0 1.8 5e-09 1.8 5.2e-09 0 1.05e-07 0 1.052e-07 1.8)' in deck
    assert 'Vcode_pu0 code_pu0_s 0 1.8' in deck and 'Vcode_pu1 code_pu1_s 0 0' in deck
    assert 'Vsel_pd sel_pd_s 0 1.8' in deck and 'Vswap swap_s 0 0' in deck
    assert 'tran 100p 205n' in deck and 'td=105n' in deck

    long = driver.settle_deck('h.spice', 'n.spice', VDD, 0, 0, 0, 80, 81, 250)
    assert 'tran 100p 505n' in long and 'td=255n' in long and 'td=5n' in long


def test_read_settle_known_delays_and_failures():
    assert driver.read_settle('settle 3.0e-08 1.07e-07', 100) == pytest.approx((25.0, 2.0))
    assert driver.read_settle('settle 7.0e-09 2.80e-07', 250) == pytest.approx((2.0, 25.0))
    with pytest.raises(driver.NotFollowed, match='within 100 ns'):
        driver.read_settle('settle -1 1.07e-07', 100)
    with pytest.raises(driver.NotFollowed):
        driver.read_settle('settle 3.0e-08 -1', 100)

    # out rising only after the step back did not follow
    with pytest.raises(driver.NotFollowed):
        driver.read_settle('settle 1.1e-07 1.5e-07', 100)
    with pytest.raises(BenchError, match='garbled'):
        driver.read_settle('settle 4.5e-08', 100)
    with pytest.raises(BenchError, match='no result'):
        driver.read_settle('', 100)


def fake_settle_run(delays, runs):
    """ngspice stand-in: out follows each window's step after the given (reach, leave) in ns, None for never."""

    def fake_run(workdir, name, deck):
        runs.append(name)
        window = int(name.split('_')[-1].removesuffix('ns.sp'))
        reach, leave = delays[window]
        reach = -1 if reach is None else (driver.SETTLE_START_NS + reach) * 1e-9
        leave = -1 if leave is None else (driver.SETTLE_START_NS + window + leave) * 1e-9
        return f'settle {reach:.6g} {leave:.6g}\n'

    return fake_run


def test_settle_takes_the_short_window_when_it_holds_four_delays(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: (2.1, 5.1), 100: (9.9, 9.9), 250: (9.9, 9.9)}, runs))
    assert driver.settle(tmp_path, 'zcal_settle_pu', 'h', 'n', VDD, 0, 0, 81) == pytest.approx((2.1, 5.1))
    assert runs == ['zcal_settle_pu_50ns.sp']

    runs.clear()
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: (12.5, 3.0), 100: (9.9, 9.9), 250: (9.9, 9.9)}, runs))
    assert driver.settle(tmp_path, 'zcal_settle_pu', 'h', 'n', VDD, 0, 0, 81) == pytest.approx((12.5, 3.0))
    assert len(runs) == 1


@pytest.mark.parametrize('short', [(2.0, 13.0), (13.0, 2.0), (None, None), (3.0, None)])
def test_settle_moves_to_a_longer_window(monkeypatch, tmp_path, short):
    runs = []
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: short, 100: (13.5, 2.5), 250: (9.9, 9.9)}, runs))
    assert driver.settle(tmp_path, 'zcal_settle_pd', 'h', 'n', VDD, 1, 81, 83) == pytest.approx((13.5, 2.5))
    assert runs == ['zcal_settle_pd_50ns.sp', 'zcal_settle_pd_100ns.sp']

    runs.clear()
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: short, 100: (2.5, 26.0), 250: (2.6, 26.5)}, runs))
    assert driver.settle(tmp_path, 'zcal_settle_pd', 'h', 'n', VDD, 1, 81, 83) == pytest.approx((2.6, 26.5))
    assert runs == ['zcal_settle_pd_50ns.sp', 'zcal_settle_pd_100ns.sp', 'zcal_settle_pd_250ns.sp']


@pytest.mark.parametrize('long', [(None, None), (80.0, None), (None, 3.0)])
def test_settle_fails_when_out_never_follows(monkeypatch, tmp_path, long):
    runs = []
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: (None, None), 100: (None, None), 250: long}, runs))
    with pytest.raises(driver.NotFollowed, match='within 250 ns'):
        driver.settle(tmp_path, 'zcal_settle_pd', 'h', 'n', VDD, 1, 81, 83)
    assert len(runs) == 3


def test_settle_takes_a_slow_block_in_the_long_window(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(driver, '_run', fake_settle_run({50: (None, None), 100: (None, None), 250: (180.0, 4.0)}, runs))
    assert driver.settle(tmp_path, 'zcal_settle_pu', 'h', 'n', VDD, 0, 0, 81) == pytest.approx((180.0, 4.0))
