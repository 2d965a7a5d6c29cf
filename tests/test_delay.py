import os
import shutil
from pathlib import Path

import pytest

from ratetrio.delay import (CODES, RANGE_CODES, TABLE_CELLS, Delays, DelaySweepError, code_nearest, delay_range_ps,
                            delay_reversals, delay_step_ps, duty_cycle_pct, edge_split, end_range_ps, netlist_digest,
                            range_figures, read_results, table_digests)


def synthetic():
    # 3.5 ps fine steps, 60 ps per c4 step, 120 ps per c5 step, fall 8 ps later than rise
    rise = [300.0 + 3.5 * (code % 16) + 60.0 * ((code >> 4) & 1) + 120.0 * (code >> 5) for code in range(CODES)]
    fall = [delay + 8.0 for delay in rise]
    return Delays(rise, fall)


def write_table(path, delays, scale=1e-12):
    lines = [f'{code} {rise * scale:.6e} {fall * scale:.6e}'
             for code, (rise, fall) in enumerate(zip(delays.rise, delays.fall))]
    path.write_text('\n'.join(lines) + '\n')


# figures of a known table

def test_range_of_synthetic_table():
    assert delay_range_ps(synthetic()) == pytest.approx(3.5 * 15 + 60 + 120)


def test_range_takes_the_shorter_edge():
    delays = synthetic()
    delays.fall[-1] -= 20
    assert delay_range_ps(delays) == pytest.approx(3.5 * 15 + 180 - 20)


def test_largest_step_is_the_coarse_boundary():
    # code 15 to 16 is 60 - 52.5, code 31 to 32 is 120 - 60 - 52.5
    assert delay_step_ps(synthetic()) == pytest.approx(7.5)


def test_monotonic_table_has_no_reversal():
    assert delay_reversals(synthetic()) == 0


def test_duty_cycle_from_fall_minus_rise():
    # 8 ps of 800 ps is 1 %
    assert duty_cycle_pct(synthetic()) == pytest.approx(51.0)


def test_duty_cycle_reports_worst_code():
    delays = synthetic()
    delays.rise[40] += 24
    assert duty_cycle_pct(delays) == pytest.approx(50 - 16 / 8)


def test_swapped_edges_flip_duty_cycle():
    delays = synthetic()
    swapped = Delays(delays.fall, delays.rise)
    assert duty_cycle_pct(swapped) == pytest.approx(49.0)


def test_code_nearest():
    delays = synthetic()
    assert code_nearest(delays, 0) == 0
    assert code_nearest(delays, 60) == 16
    assert code_nearest(delays, 100) == 27
    assert code_nearest(delays, 1000) == 63


# split of the two edges against code 0

def test_equal_edges_do_not_split():
    # synthetic() has fall 8 ps after rise at every code, which code 0 takes out
    assert edge_split(synthetic()) == (pytest.approx(0.0), 0)


def test_split_of_a_slow_rising_edge():
    # rise gains 0.1 ps a code over fall, 6.3 ps at code 63
    delays = synthetic()
    delays = Delays([delay + 0.1 * code for code, delay in enumerate(delays.rise)], delays.fall)
    assert edge_split(delays) == (pytest.approx(6.3), 63)


def test_split_is_rise_minus_fall():
    delays = synthetic()
    delays.fall[20] += 1.5
    assert edge_split(delays) == (pytest.approx(-1.5), 20)
    assert edge_split(Delays(delays.fall, delays.rise)) == (pytest.approx(1.5), 20)


def test_split_is_taken_against_code_0():
    # a later code 0 fall moves every other code's split by the same amount
    delays = synthetic()
    delays.fall[0] += 2
    assert edge_split(delays) == (pytest.approx(2.0), 1)


@pytest.mark.parametrize('first, second', [(1.2, -1.9), (-1.9, 1.2), (1.9, -1.2), (-1.2, 1.9)])
def test_split_takes_the_larger_magnitude_in_either_order(first, second):
    delays = synthetic()
    delays.rise[10] += first
    delays.rise[50] += second
    worst = (first, 10) if abs(first) > abs(second) else (second, 50)
    assert edge_split(delays) == (pytest.approx(worst[0]), worst[1])


def test_split_of_a_short_table_is_refused():
    delays = synthetic()
    with pytest.raises(ValueError):
        edge_split(Delays(delays.rise, delays.fall[:62]))


def test_split_from_a_garbled_file_is_refused(tmp_path):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    lines = path.read_text().splitlines()
    lines[30] = '30 4.1E-10'
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(DelaySweepError):
        edge_split(read_results(path))


# reversals on one edge only

@pytest.mark.parametrize('edge', ['rise', 'fall'])
def test_reversal_on_one_edge(edge):
    delays = synthetic()
    getattr(delays, edge)[16] -= 10
    assert delay_reversals(delays) == 1
    assert delay_step_ps(delays) == pytest.approx(3.5 + 10)


@pytest.mark.parametrize('first, second', [('rise', 'fall'), ('fall', 'rise')])
def test_reversals_on_both_edges_count_apart(first, second):
    delays = synthetic()
    getattr(delays, first)[16] -= 10
    getattr(delays, second)[48] -= 10
    assert delay_reversals(delays) == 2


def test_flat_step_counts_as_reversal():
    delays = synthetic()
    delays.fall[5] = delays.fall[4]
    assert delay_reversals(delays) == 1


def test_short_table_is_refused():
    delays = synthetic()
    with pytest.raises(ValueError):
        delay_range_ps(Delays(delays.rise[:63], delays.fall))


# ngspice result files

def test_read_back(tmp_path):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    delays = read_results(path)
    assert delays.rise[17] == pytest.approx(synthetic().rise[17])
    assert delays.fall[63] == pytest.approx(synthetic().fall[63])


def test_missing_file(tmp_path):
    with pytest.raises(DelaySweepError, match='no such file'):
        read_results(tmp_path / 'absent.txt')


def test_missing_codes(tmp_path):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    path.write_text('\n'.join(path.read_text().splitlines()[:40]) + '\n')
    with pytest.raises(DelaySweepError, match='no result for codes'):
        read_results(path)


def test_failed_measure(tmp_path):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    lines = path.read_text().splitlines()
    lines[12] = '12 -1 4.1E-10'
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(DelaySweepError, match='no rise edge'):
        read_results(path)


@pytest.mark.parametrize('line', ['7 4.1E-10', '7 4.1E-10 abc', '7 4.1E-10 nan', 'x 4.1E-10 4.2E-10',
                                  '7 4.1E-10 4.2E-10 9'])
def test_garbled_line(tmp_path, line):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    lines = path.read_text().splitlines()
    lines[7] = line
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(DelaySweepError):
        read_results(path)


def test_repeated_code(tmp_path):
    path = tmp_path / 'sweep.txt'
    write_table(path, synthetic())
    path.write_text(path.read_text() + '5 4.1E-10 4.2E-10\n')
    with pytest.raises(DelaySweepError, match='repeated'):
        read_results(path)


# sign-off command

def test_main_needs_its_environment(monkeypatch, capsys):
    from ratetrio.delay import main
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD'):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    assert main() != 0
    assert 'SIGNOFF_HEADER' in capsys.readouterr().err


def test_missing_netlist_raises(tmp_path):
    from ratetrio.delay import sweep
    header = tmp_path / 'header.spice'
    header.write_text('* empty\n')
    with pytest.raises(DelaySweepError, match='no such file'):
        sweep(header, tmp_path / 'absent.spice', tmp_path / 'work', 1.8)


def test_sweep_deck_holds_only_its_codes():
    from ratetrio.delay import sweep_deck
    deck = sweep_deck('header.spice', 'cells.spice', 1.8, range(32, 64), 'part.txt')
    assert deck.count('tran 1p $tstop ') == 32
    assert 'echo "32 ' in deck and 'echo "63 ' in deck
    assert 'echo "31 ' not in deck
    assert '>> part.txt' in deck


def test_sweep_deck_stops_each_code_after_the_last_edge():
    from ratetrio.delay import STOP_MARGIN_PS, TSTOP_NS, sweep_deck
    deck = sweep_deck('header.spice', 'cells.spice', 1.8, range(4))
    # the first code runs to the full stop
    assert deck.split('tran 1p')[0].count(f'set tstop = {TSTOP_NS}n') == 1
    assert deck.count('tran 1p $tstop ') == 4
    assert deck.count(f'+ fall + {STOP_MARGIN_PS}p') == 4
    # settled edges: the fifth of each, after the wide first pulse, in the run and in its retry
    assert deck.count('rise=5 targ v(ckd) val=0.9 rise=5') == 2 * 4
    assert deck.count('fall=5 targ v(ckd) val=0.9 fall=5') == 2 * 4
    # the next stop is set after the code's own result is written
    assert deck.index('echo "0 ') < deck.index('set tstop = "$&next"')


def test_sweep_deck_runs_a_late_code_again_to_the_full_stop():
    from ratetrio.delay import TSTOP_NS, sweep_deck
    deck = sweep_deck('header.spice', 'cells.spice', 1.8, range(3))
    assert deck.count('if (rise lt 0) or (fall lt 0)') == 3
    assert deck.count(f'tran 1p {TSTOP_NS}n 0 ') == 3
    # the retry comes before the result is written, and a code without an edge leaves the full stop
    first = deck.split('echo "1 ')[0]
    assert first.index(f'tran 1p {TSTOP_NS}n') < first.index('echo "0 ')
    assert deck.count(f'if fall lt 0\nset tstop = {TSTOP_NS}n\nend') == 3


# clock of the sweep

def crossings(points, level, rising):
    """Times (ps) at which a piecewise-linear clock crosses `level` (share of vdd) in one direction."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def test_clock_settled_edges():
    from ratetrio.delay import CLOCK, SETTLED_EDGE, SETTLED_FALL_PS
    rises, falls = crossings(CLOCK, 0.5, True), crossings(CLOCK, 0.5, False)
    assert rises == [40, 1240, 2040, 2840, 3640]
    assert falls == [840, 1640, 2440, 3240, 4040]
    assert falls[SETTLED_EDGE - 1] == SETTLED_FALL_PS
    # a wide first pulse, then 400 ps high in every 800 ps
    assert falls[0] - rises[0] == 800
    assert falls[1] - rises[1] == falls[2] - rises[2] == 400
    assert rises[2] - rises[1] == 800


def test_clock_source_has_every_corner():
    from ratetrio.delay import CLOCK, clock_source
    source = clock_source()
    assert source.startswith('Vck ck_src 0 PWL(')
    values = source.split('PWL(')[1].rstrip(')').split()
    assert len(values) == 2 * len(CLOCK)
    assert values[:6] == ['0p', '0', '20p', '0', '60p', '{vdd}']
    times = [int(value.rstrip('p')) for value in values[::2]]
    assert times == sorted(times)


# whole sweep on a stand-in line of ideal delays

def shifted_clock(name, delay_ps):
    """B source that repeats the sweep's clock `delay_ps` later."""
    from ratetrio.delay import CLOCK
    points = ', '.join(f'{time_ps + delay_ps}p, {"{vdd}" if level else 0}' for time_ps, level in CLOCK)
    return f'{name} {name.lower()}_out vss V = pwl(time, 0, 0, {points})'


def stand_in_cells():
    # ck_buf without load, delay_mux the clock again 1 ns later (1.5 ns with c5 set), its rising edges 100 ps later
    return '\n'.join([
        '* stand-in cells',
        '.subckt ck_buf ck_in ck_a ck_b ck_c vdd vss',
        'Ra ck_a vss 1k',
        'Rb ck_b vss 1k',
        'Rc ck_c vss 1k',
        '.ends',
        '.subckt delay_mux ck_in c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vdd vss',
        shifted_clock('Bshort', 1000),
        shifted_clock('Blong', 1500),
        shifted_clock('Bshortlate', 1100),
        shifted_clock('Blonglate', 1600),
        'Bout ckd vss V = v(c5) > 0.9 ? min(v(blong_out), v(blonglate_out)) : min(v(bshort_out), v(bshortlate_out))',
        *[f'R{name} {name} vss 1k' for name in ('up_main', 'up_post', 'dn_main', 'dn_post')],
        '.ends',
        '',
    ])


@pytest.mark.skipif(shutil.which('ngspice') is None, reason='needs ngspice')
@pytest.mark.parametrize('parts', [1, 2])
def test_sweep_of_a_stand_in_line(tmp_path, parts):
    from ratetrio.delay import sweep
    header = tmp_path / 'header.spice'
    header.write_text('* stand-in header\n.param vdd=1.8\n')
    cells = tmp_path / 'cells.spice'
    cells.write_text(stand_in_cells())
    # In one part, code 32 comes 500 ps after code 31 and needs the run to the full stop.
    delays = sweep(header, cells, tmp_path / 'work', 1.8, parts=parts)
    for code in range(CODES):
        line = 1000 if code < 32 else 1500
        assert delays.rise[code] == pytest.approx(line + 100, abs=1)
        assert delays.fall[code] == pytest.approx(line, abs=1)


# stored tables of the logic bench and the netlists they came from

TABLES = Path(__file__).resolve().parent / 'cases' / 'delay_tables'
NETLISTS = Path(__file__).resolve().parents[1] / 'build' / 'xschem'


def netlist_file(path, width='4.15', folder='/a'):
    path.write_text(f'** sch_path: {folder}/xschem/delay_mux.sch\n.subckt delay_mux ck_in ckd vdd vss\n'
                    f'XM1 ckd ck_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={width}\n.ends\n')
    return path


def test_digest_ignores_the_netlisting_folder(tmp_path):
    first = netlist_digest(netlist_file(tmp_path / 'one.spice', folder='/work/main'))
    second = netlist_digest(netlist_file(tmp_path / 'two.spice', folder='/tmp/clone'))
    assert first == second


def test_digest_follows_a_device_change(tmp_path):
    assert netlist_digest(netlist_file(tmp_path / 'one.spice')) != \
        netlist_digest(netlist_file(tmp_path / 'two.spice', width='4'))


def test_digest_of_missing_netlist(tmp_path):
    with pytest.raises(DelaySweepError, match='no such netlist'):
        netlist_digest(tmp_path / 'absent.spice')


def digest_table(path, lines):
    write_table(path, synthetic())
    path.write_text('\n'.join(lines) + '\n' + path.read_text())
    return path


def test_table_digests_read_back(tmp_path):
    path = digest_table(tmp_path / 't.txt', ['# sha256 ck_buf ' + '0' * 64, '# sha256 delay_mux ' + 'a' * 64])
    assert table_digests(path) == {'ck_buf': '0' * 64, 'delay_mux': 'a' * 64}
    assert read_results(path).rise[3] == pytest.approx(synthetic().rise[3])


@pytest.mark.parametrize('lines, message', [
    (['# sha256 ck_buf ' + '0' * 64], 'no digest of delay_mux'),
    ([], 'no digest of ck_buf, delay_mux'),
    (['# sha256 ck_buf ' + '0' * 63, '# sha256 delay_mux ' + 'a' * 64], 'garbled digest'),
    (['# sha256 ck_buf ' + 'g' * 64, '# sha256 delay_mux ' + 'a' * 64], 'garbled digest'),
    (['# sha256 ck_buf ' + '0' * 64, '# sha256 ck_buf ' + '1' * 64, '# sha256 delay_mux ' + 'a' * 64],
     'repeated'),
])
def test_table_digests_missing_or_garbled(tmp_path, lines, message):
    with pytest.raises(DelaySweepError, match=message):
        table_digests(digest_table(tmp_path / 't.txt', lines))


@pytest.mark.parametrize('corner', ['tt', 'ss', 'ff'])
def test_stored_tables_come_from_todays_netlists(corner):
    # a changed delay line, drawn or not, needs new tables: python3 tests/cases/delay_tables/generate.py
    from ratetrio.delay import LAYOUT_TAG, layout_digest
    stored = table_digests(TABLES / f'{corner}.txt')
    today = {cell: netlist_digest(NETLISTS / f'{cell}.spice') for cell in TABLE_CELLS}
    today[LAYOUT_TAG] = layout_digest(Path(__file__).resolve().parents[1] / 'layout' / 'delay_mux.py')
    assert stored == today
    read_results(TABLES / f'{corner}.txt')


def test_sweep_deck_step_limit_bench_and_model():
    from ratetrio.delay import MAX_STEP_PS, MODEL_STEP_PS, sweep_deck
    bench = sweep_deck('header.spice', 'cells.spice', 1.8, range(2))
    model = sweep_deck('header.spice', 'cells.spice', 1.8, range(2), max_step_ps=MODEL_STEP_PS)
    assert bench.count(f'tran 1p $tstop 0 {MAX_STEP_PS}p') == 2
    assert model.count(f'tran 1p $tstop 0 {MODEL_STEP_PS}p') == 2
    assert MAX_STEP_PS < MODEL_STEP_PS


# range run of codes 0 and 63

def ends():
    # Each edge's range and each cross-edge difference differ: rise 220, fall 230, 238 and 212 across.
    return Delays([300.0, 520.0], [308.0, 538.0])


def test_end_range_known_answer():
    assert end_range_ps(ends()) == pytest.approx(220.0)


def test_range_figures_known_answer():
    figures = range_figures(ends())
    assert figures == {'delay_range_ps': pytest.approx(220.0), 'delay_code0_ps': pytest.approx(304.0),
                       'delay_code63_ps': pytest.approx(529.0)}


@pytest.mark.parametrize('rise, fall, worse', [((300, 470), (308, 498), 170), ((300, 530), (308, 498), 190)])
def test_end_range_takes_the_worse_edge_in_either_order(rise, fall, worse):
    assert end_range_ps(Delays(list(rise), list(fall))) == pytest.approx(worse)
    assert end_range_ps(Delays(list(fall), list(rise))) == pytest.approx(worse)


def test_end_range_agrees_with_the_full_table():
    delays = synthetic()
    delays.fall[-1] -= 20
    ends_only = Delays([delays.rise[0], delays.rise[-1]], [delays.fall[0], delays.fall[-1]])
    assert end_range_ps(ends_only) == pytest.approx(delay_range_ps(delays))


def test_end_range_of_a_full_table_is_refused():
    with pytest.raises(ValueError):
        end_range_ps(synthetic())


def range_table(path, lines):
    path.write_text('\n'.join(lines) + '\n')
    return path


def test_range_table_read_back(tmp_path):
    path = range_table(tmp_path / 'range.txt', ['63 5.2e-10 5.38e-10', '0 3.0e-10 3.08e-10'])
    delays = read_results(path, (0, 63))
    assert delays.rise == [pytest.approx(300.0), pytest.approx(520.0)]
    assert delays.fall == [pytest.approx(308.0), pytest.approx(538.0)]


@pytest.mark.parametrize('lines, message', [
    (['0 3.0e-10 3.08e-10'], 'no result for codes'),
    ([], 'no result for codes'),
    (['0 3.0e-10 3.08e-10', '63 5.2e-10 -1'], 'no fall edge'),
    (['0 3.0e-10 3.08e-10', '63 5.2e-10'], 'expected code, rise and fall'),
    (['0 3.0e-10 3.08e-10', '63 5.2e-10 5.3e-10x'], 'garbled'),
    (['0 3.0e-10 3.08e-10', '32 4.1e-10 4.2e-10', '63 5.2e-10 5.38e-10'], 'code 32 out of range'),
    (['0 3.0e-10 3.08e-10', '0 3.0e-10 3.08e-10', '63 5.2e-10 5.38e-10'], 'repeated'),
])
def test_range_table_missing_or_garbled(tmp_path, lines, message):
    with pytest.raises(DelaySweepError, match=message):
        read_results(range_table(tmp_path / 'range.txt', lines), (0, 63))


def test_range_deck_includes_ck_buf_and_only_its_codes():
    from ratetrio.delay import sweep_deck
    deck = sweep_deck('header.spice', 'cells.spice', 1.8, RANGE_CODES, includes=['ck_buf.spice'])
    includes = [line for line in deck.splitlines() if line.startswith('.include')]
    assert [Path(line.split()[1]).name for line in includes] == ['header.spice', 'cells.spice', 'ck_buf.spice']
    assert deck.count('tran 1p $tstop ') == 2
    assert 'echo "1 ' not in deck
    # code 63 first, so that code 0 needs no second run
    assert deck.index('echo "63 ') < deck.index('echo "0 ')


def test_range_deck_has_its_own_stop():
    from ratetrio.delay import RANGE_TSTOP_NS, TSTOP_NS, sweep_deck
    deck = sweep_deck('header.spice', 'cells.spice', 1.8, RANGE_CODES, tstop_ns=RANGE_TSTOP_NS)
    assert deck.count(f'set tstop = {RANGE_TSTOP_NS}n') == 3
    assert deck.count(f'tran 1p {RANGE_TSTOP_NS}n 0 ') == 2
    assert f'{TSTOP_NS}n' not in deck


def range_environment(monkeypatch, tmp_path, ngspice):
    """Signoff's variables and an ngspice stand-in that runs the given shell lines in the deck's folder."""
    header = tmp_path / 'header.spice'
    header.write_text('* header\n')
    cells = tmp_path / 'cells.spice'
    cells.write_text('* cells\n')
    ck_buf = tmp_path / 'ck_buf.spice'
    ck_buf.write_text('* ck_buf\n')
    program = tmp_path / 'bin' / 'ngspice'
    program.parent.mkdir()
    program.write_text('#!/bin/sh\n' + ngspice + '\n')
    program.chmod(0o755)
    monkeypatch.setenv('PATH', f'{program.parent}:{os.environ["PATH"]}')
    monkeypatch.setenv('SIGNOFF_HEADER', str(header))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(cells))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path / 'work'))
    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    monkeypatch.setattr('ratetrio.delay.CK_BUF_NETLIST', ck_buf)
    return tmp_path / 'work'


def test_range_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    from ratetrio.delay import main
    workdir = range_environment(monkeypatch, tmp_path,
                                'echo "63 5.2e-10 5.38e-10" >> delay_sweep_0.txt\n'
                                'echo "0 3.0e-10 3.08e-10" >> delay_sweep_0.txt\n'
                                'echo "63 5.3e-10 5.5e-10" >> first_edges.txt\n'
                                'echo "0 3.1e-10 3.2e-10" >> first_edges.txt')
    assert main(['--range']) == 0
    printed = capsys.readouterr().out
    assert 'delay_range_ps = 220.00' in printed
    assert 'delay_code0_ps = 304.00' in printed
    assert 'delay_code63_ps = 529.00' in printed
    assert 'cpu_s = ' in printed and 'peak_mb = ' in printed
    deck = (workdir / 'delay_sweep_0.sp').read_text()
    assert 'ck_buf.spice' in deck
    assert deck.index('echo "63 ') < deck.index('echo "0 ')
    assert not (workdir / 'delay_sweep_1.sp').exists()


@pytest.mark.parametrize('ngspice', [
    'echo "0 3.0e-10 3.08e-10" >> delay_sweep_0.txt',
    'echo "0 3.0e-10 3.08e-10" >> delay_sweep_0.txt\necho "63 -1 5.38e-10" >> delay_sweep_0.txt',
    'echo "0 3.0e-10 3.08e-10" >> delay_sweep_0.txt\necho "63 5.2e-10 5.38e-10" >> delay_sweep_0.txt\nexit 1',
])
def test_range_run_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys, ngspice):
    from ratetrio.delay import main
    range_environment(monkeypatch, tmp_path, ngspice)
    assert main(['--range']) != 0
    printed = capsys.readouterr()
    assert 'delay_range_ps' not in printed.out
    assert printed.err.startswith('delay: ')


@pytest.mark.parametrize('first', ['63 13.2e-10 5.5e-10\n0 3.1e-10 3.2e-10', '63 5.3e-10 5.5e-10\n0 3.1e-10 -2.0e-10',
                                   '63 5.3e-10 5.5e-10'])
def test_range_run_fails_on_a_lost_pulse(monkeypatch, tmp_path, capsys, first):
    # code 63's first rising edge a period before its timed one, then a first edge before the input, then none
    from ratetrio.delay import main
    lines = ''.join(f'\necho "{line}" >> first_edges.txt' for line in first.split('\n'))
    range_environment(monkeypatch, tmp_path, 'echo "63 5.2e-10 5.38e-10" >> delay_sweep_0.txt\n'
                                             'echo "0 3.0e-10 3.08e-10" >> delay_sweep_0.txt' + lines)
    assert main(['--range']) != 0
    assert 'delay_range_ps' not in capsys.readouterr().out


def test_lost_edges_known_answer():
    from ratetrio.delay import Delays, lost_edges
    settled = Delays([300.0, 1320.0], [308.0, 538.0])
    first = Delays([302.0, 520.0], [310.0, 540.0])
    assert lost_edges(settled, first) == ['rise of code 63']
    assert lost_edges(first, settled) == ['rise of code 63']
    assert lost_edges(Delays([300.0, 520.0], [308.0, 538.0]), first) == []
    assert lost_edges(Delays([300.0, 520.0], [308.0, 338.0 + 800.0]), first) == ['fall of code 63']


def test_range_run_needs_the_ck_buf_netlist(monkeypatch, tmp_path, capsys):
    from ratetrio.delay import main
    range_environment(monkeypatch, tmp_path, 'exit 0')
    monkeypatch.setattr('ratetrio.delay.CK_BUF_NETLIST', tmp_path / 'absent.spice')
    assert main(['--range']) != 0
    assert 'absent.spice: no such file' in capsys.readouterr().err
