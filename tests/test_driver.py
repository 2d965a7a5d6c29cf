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
    log = '\n'.join(f'zcal_point {code} {VDD if code >= 3 else 0.2} 1.3 0.9 1.35 0.9' for code in range(5))
    points = driver.read_zcal_points(log, range(5), VDD)
    assert [points[code]['reached'] for code in range(5)] == [0, 0, 0, 1, 1]
    with pytest.raises(BenchError, match='no zcal result'):
        driver.read_zcal_points(log, range(6), VDD)
    with pytest.raises(BenchError, match='garbled'):
        driver.read_zcal_points('zcal_point 3 1.8 x 0.9 1.35 0.9', [3], VDD)


def test_zcal_deck_sets_the_fixed_code_and_steps_the_other():
    deck = driver.zcal_deck('h.spice', 'n.spice', VDD, 1, 1, 81, [0, 1, 2])
    assert 'alter vsel_pd dc = 1.8' in deck and 'alter vswap dc = 1.8' in deck

    # 81 = 1010001b on the pull-up replica, the pull-down code stepped
    for bit, level in enumerate([1, 0, 0, 0, 1, 0, 1]):
        assert f'alter vcode_pu{bit} dc = {VDD if level else 0}' in deck
    assert deck.count('alter vcode_pd0 dc') == 3
    assert deck.count('\nop\n') == 3
    assert 'Rext rext 0 {300*rext_scale}' in deck

    straight = driver.zcal_deck('h.spice', 'n.spice', VDD, 0, 0, 0, [5])
    assert 'alter vsel_pd' not in straight and 'alter vswap' not in straight
    assert 'alter vcode_pu2 dc = 1.8' in straight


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
    for deck in (driver.zcal_deck('h.spice', 'n.spice', VDD, 0, 0, 0, [5]),
                 driver.settle_deck('h.spice', 'n.spice', VDD, 1, 0, 81, 95, 96)):
        assert f'Xzcal {nodes} zcal' in deck
        assert ' ck ' not in deck and 'Vck' not in deck


def test_transistor_zcal_runs_each_search_once(monkeypatch, tmp_path):
    runs = []

    def fake_run(workdir, name, deck):
        runs.append(name)
        sel_pd = int('alter vsel_pd' in deck)
        swap = int('alter vswap' in deck)
        codes = [int(line.split()[2]) for line in deck.splitlines() if line.startswith('echo "zcal_point')]
        trip = (77 if swap else 75) if sel_pd else (82 if swap else 80)
        return '\n'.join(f'zcal_point {code} {VDD if code >= trip else 0} 1 1 1 1' for code in codes)

    monkeypatch.setattr(driver, '_run', fake_run)
    monkeypatch.setattr(driver, 'zcal_deck', lambda header, netlist, vdd, sel_pd, swap, fixed, codes: '\n'.join(
        (['alter vsel_pd'] if sel_pd else []) + (['alter vswap'] if swap else [])
        + [f'echo "zcal_point {code} x"' for code in codes]))
    plant = driver.TransistorZcal('h', 'n', tmp_path, VDD)
    result = calibrate(plant)
    assert (result.code_pu, result.code_pd) == (81, 76)
    assert plant.runs == 4 and len(runs) == 4
    assert len(plant.asked) == result.decisions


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
        return '\n'.join(f'zcal_point {code} {VDD if code >= 80 else 0} 1 1 {tap}' for code in range(128))

    monkeypatch.setattr(driver, '_run', fake_run)
    plant = driver.TransistorZcal('h', 'n', tmp_path, VDD)
    with pytest.raises(BenchError, match='different mismatch'):
        calibrate(plant)


@pytest.mark.parametrize('printed, code', [
    ('Error: no such vector v(out)\n', 0),
    ('warning, singular matrix:  check node xzcal.amp\n', 0),
    ('op simulation(s) aborted\n', 0),
    ('all fine\n', 1),
])
def test_run_stops_on_a_failed_simulation(monkeypatch, tmp_path, printed, code):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(printed)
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


def test_settle_deck_steps_only_the_changing_bits():
    # 95 = 1011111 to 96 = 1100000 on the pull-down replica, pull-up held at 81
    deck = driver.settle_deck('h.spice', 'n.spice', VDD, 1, 0, 81, 95, 96)
    steps = [line for line in deck.splitlines() if 'PWL' in line]
    assert len(steps) == 6
    assert all(line.startswith('Vcode_pd') for line in steps)
    assert 'Vcode_pd5 code_pd5_s 0 PWL(0 0 2e-08 0 2.02e-08 1.8 ' in deck
    assert 'Vcode_pd0 code_pd0_s 0 PWL(0 1.8 2e-08 1.8 2.02e-08 0 ' in deck
    assert 'Vcode_pu0 code_pu0_s 0 1.8' in deck and 'Vcode_pu1 code_pu1_s 0 0' in deck
    assert 'Vsel_pd sel_pd_s 0 1.8' in deck and 'Vswap swap_s 0 0' in deck


def test_read_settle_known_delays_and_failures():
    assert driver.read_settle('settle 4.5e-08 2.72e-07') == pytest.approx((25.0, 2.0))
    with pytest.raises(BenchError, match='did not follow'):
        driver.read_settle('settle -1 2.72e-07')
    with pytest.raises(BenchError, match='did not follow'):
        driver.read_settle('settle 4.5e-08 -1')
    with pytest.raises(BenchError, match='garbled'):
        driver.read_settle('settle 4.5e-08')
    with pytest.raises(BenchError, match='no result'):
        driver.read_settle('')
