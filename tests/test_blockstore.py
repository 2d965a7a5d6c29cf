import numpy as np
import pytest

from ratetrio import delay, netlist, pulses
from test_model import synthetic_runs

CELLS = """* cells
.subckt predrv in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
.ends
.subckt sst_seg in pad vdd vss
Xr in pad sky130_fd_pr__res_generic_po w=1 l=2
.ends
.subckt tx_pad pad vss
Xd vss pad sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
.subckt ck_buf in a b c vdd vss
Xp a in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt delay_mux ck c0 out vdd vss
Xn out ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt ser5 d q vdd vss
Xn q d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / 'corner'
    folder.mkdir()
    (folder / 'header.spice').write_text('* tt\n.temp 27\n.param vdd=1.8\n')
    (folder / 'cells.spice').write_text(CELLS)
    (folder / 'channel.spice').write_text('.subckt trio_channel a b c fa fb fc\n.ends\n')
    return folder


def key(folder, cells=None, tops=('wire_drv',), call=(1.8, [64, 64, 16, 16], 'trio_channel')):
    return pulses.store_key(folder / 'header.spice', cells or folder / 'cells.spice', list(tops),
                            [folder / 'channel.spice'], call)


def fake_sweep(header, cells, workdir, vdd, max_step_ps):
    return delay.Delays([300.0 + 5 * code for code in range(64)], [305.0 + 5 * code for code in range(64)])


def fake_pulses(header, cells, workdir, vdd, codes, channel, subckt):
    runs = synthetic_runs(step_ps=5.0)
    return {'time_s': runs.time, 'response_v': runs.response, 'levels_v': runs.levels}


def test_used_subcircuits_follow_the_hierarchy():
    text = CELLS + (pulses.ROOT / 'spice/wire_drv.spice').read_text()
    used = netlist.used_subcircuits(text, ['wire_drv'])
    assert set(used) == {'', 'wire_drv', 'predrv', 'sst_seg', 'tx_pad'}
    assert used['predrv'][0].startswith('.subckt predrv') and used['predrv'][-1] == '.ends'
    with pytest.raises(netlist.NetlistError, match='no .subckt delay_mux'):
        netlist.used_subcircuits(CELLS.replace('delay_mux', 'other'), ['delay_mux'])


def test_key_leaves_out_folders_and_unused_cells(inputs, tmp_path):
    other = tmp_path / 'lane_corner'
    other.mkdir()
    for name in ('header.spice', 'channel.spice'):
        (other / name).write_text((inputs / name).read_text())
    # the lane's cells come in another order and carry a ser5 of their own
    blocks = CELLS.split('.subckt ')
    reordered = '.subckt '.join([blocks[0]] + blocks[:0:-1])
    (other / 'cells.spice').write_text(reordered.replace('Xn q d vss vss', 'Xn q d d vss'))
    assert key(inputs) == key(other)


@pytest.mark.parametrize('change', [
    lambda folder: (folder / 'cells.spice').write_text(CELLS.replace('w=0.53', 'w=0.42')),
    lambda folder: (folder / 'cells.spice').write_text(CELLS.replace('.subckt predrv in out', '.subckt predrv out in')),
    lambda folder: (folder / 'header.spice').write_text('* ss\n.temp 27\n.param vdd=1.62\n'),
    lambda folder: (folder / 'channel.spice').write_text('.subckt trio_channel a b c fa fb fc\nR1 a fa 1\n.ends\n'),
])
def test_key_follows_every_input(inputs, change):
    before = key(inputs)
    change(inputs)
    assert key(inputs) != before


def test_each_part_reads_its_own_cells(inputs):
    pulses_key = key(inputs)
    sweep_key = key(inputs, tops=('ck_buf', 'delay_mux'))
    (inputs / 'cells.spice').write_text(CELLS.replace('w=2 l=0.15', 'w=3 l=0.15'))
    assert key(inputs) == pulses_key
    assert key(inputs, tops=('ck_buf', 'delay_mux')) != sweep_key


def test_key_follows_the_call(inputs):
    base = key(inputs)
    assert key(inputs, call=(1.62, [64, 64, 16, 16], 'trio_channel')) != base
    assert key(inputs, call=(1.8, [64, 65, 16, 16], 'trio_channel')) != base
    assert key(inputs, call=(1.8, [64, 64, 16, 16], 'trio_channel_flex12')) != base


def test_key_fails_on_a_missing_cell(inputs):
    (inputs / 'cells.spice').write_text(CELLS.replace('.subckt predrv', '.subckt other'))
    with pytest.raises(pulses.BlockRunError, match='no .subckt predrv'):
        key(inputs)


def run(inputs, folder, store, **options):
    return pulses.run(inputs / 'header.spice', inputs / 'cells.spice', folder, 1.8, channel=inputs / 'channel.spice',
                      store=store, **options)


def test_second_run_reads_the_store(inputs, tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(delay, 'sweep', lambda *args, **options: made.append('sweep') or fake_sweep(*args, **options))
    monkeypatch.setattr(pulses, 'pulse_runs', lambda *args: made.append('pulses') or fake_pulses(*args))
    store = tmp_path / 'store'
    first = run(inputs, tmp_path / 'model', store)
    second = run(inputs, tmp_path / 'lane', store)
    assert sorted(made) == ['pulses', 'sweep']
    assert first[2] == {'sweep': False, 'pulses': False} and second[2] == {'sweep': True, 'pulses': True}
    assert second[1] == 0.0
    assert np.array_equal(first[0].delay_fall, second[0].delay_fall)
    assert second[0].delay_fall[1] - second[0].delay_rise[1] == 5.0
    assert np.array_equal(first[0].response, second[0].response)

    # a changed line makes the sweep again and reads the pulses
    (inputs / 'cells.spice').write_text(CELLS.replace('w=2 l=0.15', 'w=3 l=0.15'))
    third = run(inputs, tmp_path / 'fault', store)
    assert third[2] == {'sweep': False, 'pulses': True} and made.count('sweep') == 2

    # other codes make the pulses again; a given table needs no sweep
    table = fake_sweep(None, None, None, None, 10)
    fourth = run(inputs, tmp_path / 'other', store, codes=pulses.DriverCodes(64, 65, 16, 16), delays=table)
    assert fourth[2] == {'pulses': False} and made.count('pulses') == 2


def test_failed_part_stores_nothing(inputs, tmp_path, monkeypatch):
    monkeypatch.setattr(delay, 'sweep', fake_sweep)

    def broken(*args):
        raise pulses.BlockRunError('ngspice failed')

    monkeypatch.setattr(pulses, 'pulse_runs', broken)
    store = tmp_path / 'store'
    with pytest.raises(pulses.BlockRunError, match='ngspice failed'):
        run(inputs, tmp_path / 'run', store)
    assert len(list(store.glob('*.npz'))) == 1


def test_garbled_store_fails(inputs, tmp_path, monkeypatch):
    monkeypatch.setattr(delay, 'sweep', fake_sweep)
    monkeypatch.setattr(pulses, 'pulse_runs', lambda *args: pytest.fail('made afresh'))
    store = tmp_path / 'store'
    store.mkdir()
    pulse_key = pulses.store_key(inputs / 'header.spice', inputs / 'cells.spice', ['wire_drv'],
                                 [pulses.ROOT / name for name in pulses.PULSE_FILES] + [inputs / 'channel.spice'],
                                 (1.8, pulses.FIRST_CUT.as_list(), 'trio_channel'))
    (store / f'{pulse_key}.npz').write_text('not an archive')
    with pytest.raises(pulses.BlockRunError, match='not a block-run file'):
        run(inputs, tmp_path / 'run', store)


def test_missing_input_fails(inputs, tmp_path):
    (inputs / 'cells.spice').unlink()
    with pytest.raises(pulses.BlockRunError, match='no such file'):
        run(inputs, tmp_path / 'run', tmp_path / 'store')
