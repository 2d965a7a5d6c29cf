import math

import pytest

from ratetrio import calibration
from ratetrio.calibration import Calibration, CalibrationError, ReplicaModel, calibrate
from ratetrio.plant import Plant

VDD = 1.8


def ideal_leg(ohms):
    volts = [VDD * index / 36 for index in range(37)]
    return {'volts': volts, 'amps': [volt / ohms for volt in volts]}


def ideal_model(up_ohms=8050, down_ohms=8300, **options):
    return ReplicaModel(VDD, ideal_leg(up_ohms), ideal_leg(down_ohms), **options)


def pullup_only(reached_code):
    """A plant whose pull-up search reads reached from reached_code on and whose pull-down search
    reads reached once code_pd is at code_pu or more."""
    def reached(sel_pd, swap, code_pu, code_pd):
        if sel_pd:
            return int(code_pd >= code_pu)
        return int(reached_code(code_pu))
    return reached


# ideal legs: the pull-up trips at N >= 3 R_leg / R_ext, the pull-down at N_pd >= N_pu R_down / R_up

def test_ideal_legs_give_the_hand_computed_codes():
    result = calibrate(ideal_model().zcal_out)
    assert result.done and result.reason is None
    assert (result.code_pu, result.code_pd) == (81, 84)
    assert result.results == {(0, 0): 81, (0, 1): 81, (1, 0): 84, (1, 1): 84}


def test_weaker_pulldown_legs_need_more_pulldown_units():
    result = calibrate(ideal_model(up_ohms=8050, down_ohms=7700).zcal_out)
    assert (result.code_pu, result.code_pd) == (81, 78)


def test_rext_scale_moves_the_pullup_code():
    low = calibrate(ideal_model(rext_ohm=297).zcal_out)
    high = calibrate(ideal_model(rext_ohm=303).zcal_out)
    assert low.code_pu == math.ceil(3 * 8050 / 297)
    assert high.code_pu == math.ceil(3 * 8050 / 303)
    assert low.code_pu > high.code_pu


@pytest.mark.parametrize('offset', [0.005, -0.005])
def test_comparator_offset_is_cancelled_by_the_swap(offset):
    result = calibrate(ideal_model(offset_v=offset).zcal_out)
    assert result.done
    straight, swapped = result.results[(0, 0)], result.results[(0, 1)]
    if offset > 0:
        assert straight > swapped
    else:
        assert straight < swapped
    assert abs(straight - swapped) >= 2
    assert abs(result.code_pu - 81) <= 1
    assert abs(result.code_pd - 84) <= 1


def test_open_rext_fails_the_window():
    result = calibrate(ideal_model(rext_ohm=math.inf).zcal_out)
    assert not result.done
    assert (result.step, result.reason) == ('pull-up', 'window')
    assert result.results[(0, 0)] == 1


def test_open_rext_from_spec():
    spec = ideal_model().to_spec()
    spec['rext_ohm'] = 'open'
    result = calibrate(ReplicaModel.from_spec(spec).zcal_out)
    assert (result.step, result.reason) == ('pull-up', 'window')


def test_shorted_rext_runs_out_of_codes():
    result = calibrate(ideal_model(rext_ohm=0).zcal_out)
    assert (result.step, result.reason) == ('pull-up', 'range')
    assert result.decisions == 128


def test_window_edges():
    inside = calibrate(pullup_only(lambda code: code >= 40))
    outside = calibrate(pullup_only(lambda code: code >= 39))
    assert inside.done and inside.code_pu == 40
    assert (outside.reason, outside.step) == ('window', 'pull-up')


def test_logic_bench_table_plant():
    # the impedance plant of the logic bench: 8030 Ohm pull-up legs trip at 80.3 units
    plant = Plant({'impedance': {'kind': 'table', 'unit_pu_ohm': 8030.0}})
    result = calibrate(plant.clean_zcal_out)
    assert result.done and (result.code_pu, result.code_pd) == (81, 81)
    assert (calibrate(lambda *args: 1).reason, calibrate(lambda *args: 0).reason) == ('start', 'range')
    # a loop that reaches at code 30 every time stores 30, below the window
    low = calibrate(lambda sel_pd, swap, code_pu, code_pd: int((code_pd if sel_pd else code_pu) >= 30))
    assert (low.reason, low.step, low.results) == ('window', 'pull-up', {(0, 0): 30, (0, 1): 30})


def test_start_check():
    result = calibrate(lambda sel_pd, swap, code_pu, code_pd: 1)
    assert (result.reason, result.step, result.decisions) == ('start', 'pull-up', 1)


def test_pulldown_start_check():
    result = calibrate(lambda sel_pd, swap, code_pu, code_pd: 1 if sel_pd else int(code_pu >= 70))
    assert (result.reason, result.step) == ('start', 'pull-down')


def test_reached_only_at_127_cannot_be_confirmed():
    result = calibrate(pullup_only(lambda code: code == 127))
    assert (result.reason, result.step) == ('range', 'pull-up')


def test_four_disagreements_are_tolerated_and_a_fifth_fails():
    four = calibrate(pullup_only(lambda code: code >= 90 or code in (50, 52, 54, 56)))
    five = calibrate(pullup_only(lambda code: code >= 90 or code in (50, 52, 54, 56, 58)))
    assert four.done and four.code_pu == 90
    assert (five.reason, five.step) == ('disagreements', 'pull-up')


def test_disagreement_skips_the_code_after_the_glitch():
    asked = []

    def reached(sel_pd, swap, code_pu, code_pd):
        if not sel_pd and swap == 0:
            asked.append(code_pu)
        return int(code_pd >= code_pu) if sel_pd else int(code_pu >= 60 or code_pu == 50)
    calibrate(reached)
    assert asked[50:54] == [50, 51, 52, 53]
    assert asked.count(51) == 1


def test_pulldown_search_holds_the_stored_pullup_code():
    seen = set()

    def reached(sel_pd, swap, code_pu, code_pd):
        if sel_pd:
            seen.add(code_pu)
            return int(code_pd >= 77)
        assert code_pd == 0
        return int(code_pu >= (70 if swap else 73))
    result = calibrate(reached)
    assert seen == {72}
    assert (result.code_pu, result.code_pd) == (72, 77)


@pytest.mark.parametrize('value', [2, 0.5, None, 'yes'])
def test_garbled_decision_is_an_error(value):
    with pytest.raises(CalibrationError):
        calibrate(lambda sel_pd, swap, code_pu, code_pd: value)


def test_result_type():
    assert isinstance(calibrate(ideal_model().zcal_out), Calibration)


def test_spec_round_trip():
    model = ideal_model(offset_v=0.002)
    again = ReplicaModel.from_spec(model.to_spec())
    assert again.to_spec() == model.to_spec()
    for args in ((0, 0, 81, 0), (0, 1, 80, 0), (1, 0, 81, 84), (1, 1, 81, 83)):
        assert again.zcal_out(*args) == model.zcal_out(*args)


def test_pullup_node_and_stack_midpoint():
    model = ideal_model(up_ohms=8000, down_ohms=8000)
    assert model.rext_node(80) == pytest.approx(0.75 * VDD, abs=1e-6)
    assert model.rext_node(40) == pytest.approx(VDD * 300 / 500, abs=1e-6)
    assert model.stack_mid(80, 80) == pytest.approx(VDD / 2, abs=1e-6)

    # more pull-down units pull the midpoint below vdd/2
    assert model.stack_mid(80, 127) < VDD / 2
    assert model.stack_mid(80, 40) > VDD / 2


@pytest.mark.parametrize('spec, message', [
    ({'vdd': 1.8, 'leg_up': ideal_leg(8000)}, 'missing leg_down'),
    ({'kind': 'table', 'vdd': 1.8, 'leg_up': ideal_leg(8000), 'leg_down': ideal_leg(8000)}, 'not replica'),
    ({'vdd': 1.8, 'leg_up': {'volts': [0, 1], 'amps': [0, 1]}, 'leg_down': ideal_leg(8000)}, 'at least 3'),
    ({'vdd': 1.8, 'leg_up': {'volts': [0, 2, 1], 'amps': [0, 1, 2]}, 'leg_down': ideal_leg(8000)}, 'volts must rise'),
    ({'vdd': 1.8, 'leg_up': {'volts': [0, 1, 2], 'amps': [0, 2, 1]}, 'leg_down': ideal_leg(8000)}, 'must rise'),
    ({'vdd': 1.8, 'leg_up': {'volts': [0, 1, 2], 'amps': [0, float('nan'), 1]}, 'leg_down': ideal_leg(8000)},
     'not finite'),
    ({'vdd': 1.8, 'leg_up': [1, 2, 3], 'leg_down': ideal_leg(8000)}, 'volts and amps'),
    ('replica', 'must be a dict'),
])
def test_bad_spec(spec, message):
    with pytest.raises(CalibrationError, match=message):
        ReplicaModel.from_spec(spec)


@pytest.mark.parametrize('args', [(2, 0, 80, 0), (0, -1, 80, 0), (0, 0, 128, 0), (0, 0, 80.0, 0)])
def test_zcal_out_rejects_bad_arguments(args):
    with pytest.raises(CalibrationError):
        ideal_model().zcal_out(*args)


# unit leg deck and its printed tables


@pytest.mark.parametrize('ports, up_line, down_line', [
    ('g_pu g_pd out vdd vss', 'Xup lo lo up_out vdd 0 sst_seg', 'Xdown hi hi down_out vdd 0 sst_seg'),
    ('d en_pu en_pd out vdd vss', 'Xup hi hi hi up_out vdd 0 sst_seg', 'Xdown lo hi hi down_out vdd 0 sst_seg'),
    ('d en_pu\n+ en_pd out vdd vss\n+ units=1', 'Xup hi hi hi up_out vdd 0 sst_seg',
     'Xdown lo hi hi down_out vdd 0 sst_seg'),
])
def test_leg_deck_drives_either_slice(tmp_path, ports, up_line, down_line):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(f'.subckt sst_seg {ports}\n.ends\n')
    deck = calibration.leg_deck(tmp_path / 'h.spice', netlist, 1.8)
    assert up_line in deck and down_line in deck
    assert 'set num_threads=1' in deck


def test_leg_deck_refuses_an_unknown_slice(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt sst_seg a b out vdd vss\n.ends\n')
    with pytest.raises(CalibrationError, match='pin a unknown'):
        calibration.leg_deck(tmp_path / 'h.spice', netlist, 1.8)
    netlist.write_text('.subckt other a\n.ends\n')
    with pytest.raises(CalibrationError, match='no .subckt sst_seg'):
        calibration.leg_deck(tmp_path / 'h.spice', netlist, 1.8)


PRINTED = """                      * unit leg i-v for the replica model
--------------------------------------------------------------------------------
Index   v-sweep         across          leg_up
--------------------------------------------------------------------------------
0\t0.000000e+00\t1.800000e+00\t2.2e-04\t
1\t9.000000e-01\t9.000000e-01\t1.1e-04\t
2\t1.800000e+00\t0.000000e+00\t0.0e+00\t
"""


def test_read_print_sorts_by_voltage(tmp_path):
    path = tmp_path / 'leg_up.txt'
    path.write_text(PRINTED)
    table = calibration._read_print(path, 3)
    assert table == {'volts': [0.0, 0.9, 1.8], 'amps': [0.0, 1.1e-4, 2.2e-4]}


def test_read_print_missing_or_garbled(tmp_path):
    path = tmp_path / 'leg_up.txt'
    with pytest.raises(CalibrationError, match='no such file'):
        calibration._read_print(path, 3)
    path.write_text(PRINTED.replace('1.1e-04', '1.1e-0x'))
    with pytest.raises(CalibrationError, match='garbled'):
        calibration._read_print(path, 3)
    path.write_text(PRINTED)
    with pytest.raises(CalibrationError, match='expected 37 points, read 3'):
        calibration._read_print(path, 37)


def test_measure_needs_its_files(tmp_path):
    with pytest.raises(CalibrationError, match='no such file'):
        calibration.measure(tmp_path / 'h.spice', tmp_path / 'n.spice', tmp_path, 1.8)


def test_command_fails_on_a_missing_header(tmp_path, capsys):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt sst_seg d en_pu en_pd out vdd vss\n.ends\n')
    code = calibration.main(['--header', str(tmp_path / 'none.spice'), '--netlist', str(netlist), '--vdd', '1.8',
                             '--workdir', str(tmp_path), '--out', str(tmp_path / 'plant.json')])
    assert code == 1
    assert 'no such file' in capsys.readouterr().err
    assert not (tmp_path / 'plant.json').exists()
