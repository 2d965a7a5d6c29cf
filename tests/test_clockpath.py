import re

import numpy as np
import pytest

from ratetrio.clockpath import (ClockPathError, PERIOD, deck, driver_lines, path_delays, read_waves,
                                trained_code)

VDD = 1.8
STEP = 1e-12
RAMP = 40e-12
CYCLES = 5

# delays of the synthetic path, ps: ck_in to ckd, ckd to main, main to the pre-driver output, then the slice
CKD_RISE, CKD_FALL = 1100.0, 1110.0
MAIN_FALL, MAIN_RISE = 130.0, 160.0
PREDRV_FALL, PREDRV_RISE = 300.0, 320.0
SLICE_FALL, SLICE_RISE = 60.0, 75.0


def wave(time, edges, start_high, low=0.0, high=VDD):
    """Linear ramps centred on the edge times, starting from the given level."""
    moments, levels = [0.0], [high if start_high else low]
    for when in sorted(edges):
        after = low if levels[-1] == high else high
        moments += [when - RAMP / 2, when + RAMP / 2]
        levels += [levels[-1], after]
    return np.interp(time, moments, levels)


def synthetic(ckd=(CKD_RISE, CKD_FALL), main=(MAIN_FALL, MAIN_RISE), predrv=(PREDRV_FALL, PREDRV_RISE),
              slice_=(SLICE_FALL, SLICE_RISE), invert_main=False, invert_drive=False, invert_out=False):
    time = np.arange(0.0, 6e-9, STEP)
    clock_rises = [100e-12 + cycle * PERIOD for cycle in range(CYCLES)]
    clock_falls = [when + PERIOD / 2 for when in clock_rises]
    ckd_rises = [when + ckd[0] * 1e-12 for when in clock_rises]
    ckd_falls = [when + ckd[1] * 1e-12 for when in clock_falls]

    # main falls after each ckd rise and rises after each ckd fall, and the next two stages follow it
    falls = [when + main[0] * 1e-12 for when in ckd_rises]
    rises = [when + main[1] * 1e-12 for when in ckd_falls]
    main_wave = wave(time, falls + rises, not invert_main)
    falls = [when + predrv[0] * 1e-12 for when in falls]
    rises = [when + predrv[1] * 1e-12 for when in rises]
    drive_wave = wave(time, falls + rises, invert_main == invert_drive)
    falls = [when + slice_[0] * 1e-12 for when in falls]
    rises = [when + slice_[1] * 1e-12 for when in rises]
    out_wave = wave(time, falls + rises, (invert_main != invert_drive) == invert_out, 0.64, 1.16)
    return time, [wave(time, clock_rises + clock_falls, False), wave(time, ckd_rises + ckd_falls, False),
                  main_wave, drive_wave, out_wave]


def expected():
    return {
        'path_rise_ps': CKD_FALL + MAIN_RISE + PREDRV_RISE + SLICE_RISE,
        'path_fall_ps': CKD_RISE + MAIN_FALL + PREDRV_FALL + SLICE_FALL,
        'ckd_rise_ps': CKD_RISE,
        'ckd_fall_ps': CKD_FALL,
        'main_rise_ps': MAIN_RISE,
        'main_fall_ps': MAIN_FALL,
        'predrv_rise_ps': PREDRV_RISE,
        'predrv_fall_ps': PREDRV_FALL,
        'slice_rise_ps': SLICE_RISE,
        'slice_fall_ps': SLICE_FALL,
    }


# known answer

def test_known_path():
    time, waves = synthetic()
    figures = path_delays(time, *waves, VDD)
    assert figures == pytest.approx(expected(), abs=0.05)


@pytest.mark.parametrize('cycle', [1, 2, 3])
def test_every_settled_cycle_gives_the_same(cycle):
    time, waves = synthetic()
    assert path_delays(time, *waves, VDD, cycle=cycle) == pytest.approx(expected(), abs=0.05)


# each output edge is taken from its own clock edge

@pytest.mark.parametrize('stage, values', [('slice', (SLICE_FALL, SLICE_RISE + 25)),
                                           ('predrv', (PREDRV_FALL, PREDRV_RISE + 25)),
                                           ('main', (MAIN_FALL, MAIN_RISE + 25))])
def test_rising_output_follows_the_falling_clock_edge(stage, values):
    time, waves = synthetic(**{'slice_' if stage == 'slice' else stage: values})
    figures = path_delays(time, *waves, VDD)
    assert figures['path_rise_ps'] == pytest.approx(expected()['path_rise_ps'] + 25, abs=0.05)
    assert figures[f'{stage}_rise_ps'] == pytest.approx(expected()[f'{stage}_rise_ps'] + 25, abs=0.05)
    assert figures['path_fall_ps'] == pytest.approx(expected()['path_fall_ps'], abs=0.05)


@pytest.mark.parametrize('stage, values', [('slice', (SLICE_FALL + 25, SLICE_RISE)),
                                           ('predrv', (PREDRV_FALL + 25, PREDRV_RISE)),
                                           ('main', (MAIN_FALL + 25, MAIN_RISE))])
def test_falling_output_follows_the_rising_clock_edge(stage, values):
    time, waves = synthetic(**{'slice_' if stage == 'slice' else stage: values})
    figures = path_delays(time, *waves, VDD)
    assert figures['path_fall_ps'] == pytest.approx(expected()['path_fall_ps'] + 25, abs=0.05)
    assert figures[f'{stage}_fall_ps'] == pytest.approx(expected()[f'{stage}_fall_ps'] + 25, abs=0.05)
    assert figures['path_rise_ps'] == pytest.approx(expected()['path_rise_ps'], abs=0.05)


@pytest.mark.parametrize('rise, fall', [(1100.0, 1130.0), (1130.0, 1100.0)])
def test_ckd_edges_apart(rise, fall):
    time, waves = synthetic(ckd=(rise, fall))
    figures = path_delays(time, *waves, VDD)
    assert (figures['ckd_rise_ps'], figures['ckd_fall_ps']) == pytest.approx((rise, fall), abs=0.05)
    assert figures['path_fall_ps'] - figures['path_rise_ps'] == pytest.approx(
        rise - fall + expected()['path_fall_ps'] - CKD_RISE - expected()['path_rise_ps'] + CKD_FALL, abs=0.05)


def test_path_longer_than_two_periods_is_not_folded():
    # a clock-to-ckd delay of two periods and more still pairs the n-th edges
    time, waves = synthetic(ckd=(1700.0, 1690.0))
    figures = path_delays(time, *waves, VDD)
    assert figures['ckd_rise_ps'] == pytest.approx(1700.0, abs=0.05)
    assert figures['path_rise_ps'] == pytest.approx(1690.0 + MAIN_RISE + PREDRV_RISE + SLICE_RISE, abs=0.05)


def test_stages_longer_than_half_a_period():
    # the pre-driver and the slice together take longer than half a period at ss
    time, waves = synthetic(main=(250.0, 280.0), predrv=(460.0, 500.0))
    figures = path_delays(time, *waves, VDD)
    assert (figures['main_fall_ps'], figures['main_rise_ps']) == pytest.approx((250.0, 280.0), abs=0.05)
    assert (figures['predrv_fall_ps'], figures['predrv_rise_ps']) == pytest.approx((460.0, 500.0), abs=0.05)


# sign swaps

def test_main_inverted_against_ckd_fails():
    time, waves = synthetic(invert_main=True)
    with pytest.raises(ClockPathError, match='main fell first after .* where it should rise'):
        path_delays(time, *waves, VDD)


def test_inverted_output_fails():
    time, waves = synthetic(invert_out=True)
    with pytest.raises(ClockPathError, match='slice output starts on the other side'):
        path_delays(time, *waves, VDD)


def test_inverted_pre_driver_fails():
    time, waves = synthetic(invert_drive=True)
    with pytest.raises(ClockPathError, match='pre-driver output starts on the other side'):
        path_delays(time, *waves, VDD)


def test_ckd_starting_high_fails():
    time, waves = synthetic()
    waves[1] = VDD - waves[1]
    with pytest.raises(ClockPathError, match='ckd starts high'):
        path_delays(time, *waves, VDD)


# missing or garbled input

def test_too_short_run_fails():
    time, waves = synthetic()
    keep = time < 2.5e-9
    with pytest.raises(ClockPathError, match='too few'):
        path_delays(time[keep], *(values[keep] for values in waves), VDD)


def test_output_that_never_moves_fails():
    time, waves = synthetic()
    waves[4] = np.full_like(time, 1.16)
    with pytest.raises(ClockPathError, match='slice output does not rise'):
        path_delays(time, *waves, VDD)


def test_nan_fails():
    time, waves = synthetic()
    waves[2][100] = np.nan
    with pytest.raises(ClockPathError, match='NaN'):
        path_delays(time, *waves, VDD)


def test_unequal_lengths_fail():
    time, waves = synthetic()
    waves[0] = waves[0][:-1]
    with pytest.raises(ClockPathError, match='points'):
        path_delays(time, *waves, VDD)


def write_waves(path, time, waves):
    rows = [' '.join(f'{value:.6e}' for value in (moment, *point)) for moment, *point in zip(time, *waves)]
    path.write_text('time v(ck_in) v(ckd) v(up_main) v(d_um) v(core)\n' + '\n'.join(rows) + '\n')


def test_waves_read_back(tmp_path):
    time, waves = synthetic()
    write_waves(tmp_path / 'clockpath.dat', time[::5], [values[::5] for values in waves])
    data = read_waves(tmp_path / 'clockpath.dat')
    assert path_delays(data['time'], *data['waves'], VDD) == pytest.approx(expected(), abs=0.5)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(ClockPathError, match='no such file'):
        read_waves(tmp_path / 'clockpath.dat')


def test_garbled_waves_fail(tmp_path):
    time, waves = synthetic()
    write_waves(tmp_path / 'clockpath.dat', time[:50], [values[:50] for values in waves])
    text = (tmp_path / 'clockpath.dat').read_text().splitlines()
    text[20] = text[20].replace('e', 'x', 1)
    (tmp_path / 'clockpath.dat').write_text('\n'.join(text) + '\n')
    with pytest.raises(ClockPathError, match='non-numeric'):
        read_waves(tmp_path / 'clockpath.dat')


def test_waves_with_a_column_short_fail(tmp_path):
    time, waves = synthetic()
    write_waves(tmp_path / 'clockpath.dat', time[:50], [values[:50] for values in waves[:4]])
    with pytest.raises(ClockPathError, match='columns|vectors|names'):
        read_waves(tmp_path / 'clockpath.dat')


# deck and driver lines

def test_driver_lines_are_the_lanes():
    lines = driver_lines()
    assert [line.split()[0] for line in lines] == ['Xpum', 'Xsum6', 'Cw_up_main', 'Cw_d_um', 'Cw_core']
    assert lines[0].split()[1:4] == ['up_main', 'vss', 'd_um']
    assert lines[1].split()[1:4] == ['d_um', 'mpu6', 'mpd6']


def test_driver_lines_missing_a_part_fail(tmp_path):
    from ratetrio.clockpath import WIRE_DRV
    text = WIRE_DRV.read_text().replace('Xsum6 ', 'Xother6 ')
    (tmp_path / 'wire_drv.spice').write_text(text)
    with pytest.raises(ClockPathError, match='no xsum6'):
        driver_lines(tmp_path / 'wire_drv.spice')


def test_deck_sets_the_code_bits(tmp_path):
    text = deck('header.spice', 'cells.spice', 25, tmp_path / 'clockpath.dat')
    sources = {line.split()[0]: line.split()[3] for line in text.splitlines() if re.match(r'Vc\d ', line)}
    # 25 is c0, c3 and c4
    assert sources == {'Vc0': '{vdd}', 'Vc1': '0', 'Vc2': '0', 'Vc3': '{vdd}', 'Vc4': '{vdd}', 'Vc5': '0'}


def test_deck_enables_the_64_unit_group_alone(tmp_path):
    text = deck('header.spice', 'cells.spice', 25, tmp_path / 'clockpath.dat')
    groups = [line.split() for line in text.splitlines() if line.split()[-2:-1] == ['sst_seg']]
    assert [words[:4] for words in groups] == [['Xsum6', 'd_um', 'mpu6', 'mpd6'], ['Xsum_off', 'd_um', 'vss', 'vss']]
    high = sorted(line.split()[0] for line in text.splitlines()
                  if line.startswith(('Vmpu', 'Vmpd')) and line.split()[3] == '{vdd}')
    assert high == ['Vmpd6', 'Vmpu6']


@pytest.mark.parametrize('code', [-1, 64])
def test_code_out_of_range_fails(tmp_path, code):
    with pytest.raises(ClockPathError, match='outside'):
        deck('header.spice', 'cells.spice', code, tmp_path / 'clockpath.dat')


def test_trained_codes():
    assert [trained_code(corner) for corner in ('tt', 'ss', 'ff')] == [25, 16, 43]
    with pytest.raises(ClockPathError, match='--code'):
        trained_code('ss_cold')
