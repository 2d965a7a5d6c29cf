"""Two clones of the project write the same decks, once their folder names are set aside."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from ratetrio import lane, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]

HEADER = '* tt\n.temp 27\n.param vdd=1.8\n'
CELLS = '.subckt delay_mux ck out vdd vss\n.ends\n.subckt ck_buf in a b c vdd vss\n.ends\n'
CHANNEL = '.subckt trio_channel a b c fa fb fc b_offset_ps=100\n.ends\n'

WRITE_DECKS = '''
import pathlib, sys
from ratetrio import delay, lane, pulses, symbols
run = pathlib.Path(sys.argv[1])
header, cells, channel = run / 'header.spice', run / 'cells.spice', run / 'channel.spice'
codes = {'ac': 25, 'b': 0, 'main_pu': 64, 'main_pd': 65, 'post_pu': 16, 'post_pd': 16, 'channel': channel}
states, _, _ = lane.symbol_stream()
levels = symbols.states_to_levels(states)
(run / 'lane.sp').write_text(lane.lane_deck(header, cells.read_text(), codes, levels, 70e-9, run / 'lane.dat', 1.8))
(run / 'pulse.sp').write_text(pulses.pulse_deck(header, cells, channel, 'a', pulses.DriverCodes(64, 65, 16, 16), 1.8,
                                                run / 'pulse.dat'))
(run / 'sweep.sp').write_text(delay.sweep_deck(header, cells, 1.8, range(32), 'part.txt', delay.MODEL_STEP_PS))
'''

DECKS = ('lane.sp', 'pulse.sp', 'sweep.sp')


def make_clone(folder):
    """The files that the deck generators read, where a clone would hold them, and a run folder with its inputs."""
    for part in ('ratetrio', 'spice', 'benches'):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns('__pycache__'))
    run = folder / 'build' / 'run'
    run.mkdir(parents=True)
    for name, text in (('header.spice', HEADER), ('cells.spice', CELLS), ('channel.spice', CHANNEL)):
        (run / name).write_text(text)
    return run


def write_decks(folder, run, hash_seed, threads):
    environment = {**os.environ, 'PYTHONPATH': str(folder), 'PYTHONHASHSEED': hash_seed,
                   'OPENBLAS_NUM_THREADS': threads, 'OMP_NUM_THREADS': threads}
    done = subprocess.run([sys.executable, '-c', WRITE_DECKS, str(run)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: (run / name).read_text().replace(str(run), '<run>').replace(str(folder), '<root>')
            for name in DECKS}


def test_two_clones_write_equal_decks(tmp_path):
    first, second = tmp_path / 'clone', tmp_path / 'another_clone_of_the_project'
    first_decks = write_decks(first, make_clone(first), '1', '1')
    second_decks = write_decks(second, make_clone(second), '2', '4')
    for name in DECKS:
        assert str(first) not in first_decks[name]
        assert first_decks[name] == second_decks[name], name


def test_lane_deck_follows_the_channel_text(tmp_path):
    run = make_clone(tmp_path)
    before = write_decks(tmp_path, run, '1', '1')['lane.sp']
    (run / 'channel.spice').write_text(CHANNEL.replace('b_offset_ps=100', 'b_offset_ps=101'))
    after = write_decks(tmp_path, run, '1', '1')['lane.sp']
    assert before != after
    changed = [line for line, other in zip(before.splitlines(), after.splitlines()) if line != other]
    assert len(changed) == 1 and changed[0].startswith('* sha256 ')


def test_include_of_a_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no such file'):
        spice.include(tmp_path / 'channel.spice')


def test_tolerance_reaches_only_the_lane_deck_asked_for(tmp_path):
    (tmp_path / 'header.spice').write_text(HEADER)
    (tmp_path / 'channel.spice').write_text(CHANNEL)
    codes = {'ac': 25, 'b': 0, 'main_pu': 64, 'main_pd': 65, 'post_pu': 16, 'post_pd': 16,
             'channel': tmp_path / 'channel.spice'}
    states, _, _ = lane.symbol_stream()
    levels = lane.symbols.states_to_levels(states)
    plain = lane.lane_deck(tmp_path / 'header.spice', CELLS, codes, levels, 70e-9, tmp_path / 'lane.dat', 1.8)
    tight = lane.lane_deck(tmp_path / 'header.spice', CELLS, codes, levels, 70e-9, tmp_path / 'lane.dat', 1.8,
                           trtol=1)
    assert 'trtol' not in plain
    assert [line for line in tight.splitlines() if line not in plain.splitlines()] == ['option trtol=1']
