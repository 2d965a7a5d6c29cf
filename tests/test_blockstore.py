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


def key(folder, cells=None, vdd=1.8, codes=pulses.FIRST_CUT, delays=None):
    return pulses.store_key(folder / 'header.spice', cells or folder / 'cells.spice', folder / 'channel.spice',
                            vdd, codes, 'trio_channel', delays)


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
    lambda folder: (folder / 'cells.spice').write_text(CELLS.replace('w=2 l=0.15', 'w=3 l=0.15')),
    lambda folder: (folder / 'cells.spice').write_text(CELLS.replace('.subckt predrv in out', '.subckt predrv out in')),
    lambda folder: (folder / 'header.spice').write_text('* ss\n.temp 27\n.param vdd=1.62\n'),
    lambda folder: (folder / 'channel.spice').write_text('.subckt trio_channel a b c fa fb fc\nR1 a fa 1\n.ends\n'),
])
def test_key_follows_every_input(inputs, change):
    before = key(inputs)
    change(inputs)
    assert key(inputs) != before


def test_key_follows_the_call(inputs):
    base = key(inputs)
    assert key(inputs, vdd=1.62) != base
    assert key(inputs, codes=pulses.DriverCodes(64, 65, 16, 16)) != base
    table = delay.Delays([300.0 + code for code in range(64)], [301.0 + code for code in range(64)])
    assert key(inputs, delays=table) != base
    # with a table given, the line's cells are not read
    (inputs / 'cells.spice').write_text(CELLS.replace('w=2 l=0.15', 'w=3 l=0.15'))
    assert key(inputs, delays=table) == key(inputs, delays=table)


def test_key_fails_on_a_missing_cell(inputs):
    (inputs / 'cells.spice').write_text(CELLS.replace('.subckt predrv', '.subckt other'))
    with pytest.raises(pulses.BlockRunError, match='no .subckt predrv'):
        key(inputs)


def test_second_run_reads_the_store(inputs, tmp_path, monkeypatch):
    made = []

    def simulate(header, cells, workdir, vdd, codes, channel, subckt, delays, parallel):
        made.append(workdir)
        return synthetic_runs(step_ps=5.0), 123.0

    monkeypatch.setattr(pulses, 'simulate', simulate)
    store = tmp_path / 'store'
    args = (inputs / 'header.spice', inputs / 'cells.spice')
    first = pulses.run(*args, tmp_path / 'model', 1.8, channel=inputs / 'channel.spice', store=store)
    second = pulses.run(*args, tmp_path / 'lane', 1.8, channel=inputs / 'channel.spice', store=store)
    assert made == [tmp_path / 'model']
    assert first[1:] == (123.0, False) and second[1:] == (0.0, True)
    assert np.array_equal(first[0].delay_rise, second[0].delay_rise)
    assert np.array_equal(first[0].response, second[0].response)

    # other codes are made afresh
    pulses.run(*args, tmp_path / 'other', 1.8, pulses.DriverCodes(64, 65, 16, 16), inputs / 'channel.spice',
               store=store)
    assert len(made) == 2


def test_failed_runs_store_nothing(inputs, tmp_path, monkeypatch):
    def simulate(*args):
        raise pulses.BlockRunError('ngspice failed')

    monkeypatch.setattr(pulses, 'simulate', simulate)
    store = tmp_path / 'store'
    with pytest.raises(pulses.BlockRunError, match='ngspice failed'):
        pulses.run(inputs / 'header.spice', inputs / 'cells.spice', tmp_path / 'run', 1.8,
                   channel=inputs / 'channel.spice', store=store)
    assert not list(store.glob('*.npz'))


def test_garbled_store_fails(inputs, tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, 'simulate', lambda *args: pytest.fail('made afresh'))
    store = tmp_path / 'store'
    store.mkdir()
    (store / f'{key(inputs)}.npz').write_text('not an archive')
    with pytest.raises(pulses.BlockRunError, match='not a block-run file'):
        pulses.run(inputs / 'header.spice', inputs / 'cells.spice', tmp_path / 'run', 1.8,
                   channel=inputs / 'channel.spice', store=store)


def test_missing_input_fails(inputs, tmp_path):
    (inputs / 'cells.spice').unlink()
    with pytest.raises(pulses.BlockRunError, match='no such file'):
        pulses.run(inputs / 'header.spice', inputs / 'cells.spice', tmp_path / 'run', 1.8,
                   channel=inputs / 'channel.spice', store=tmp_path / 'store')
