import math

import pytest

from ratetrio.deemph import (DeemphError, array_codes, cells_text, count_devices, deemphasis_db, largest_step,
                             parse_points, post_settings, sweep)

VDD = 1.8


def ideal_levels(code, post, state):
    # ideal legs into a matched star: the high wire swings vdd/4 from mid, scaled by (N - 2P) / N when steady
    mid = VDD / 2
    scale = 1.0 if state == 'transition' else (code - 2 * post) / code
    return mid + VDD / 4 * scale, mid - VDD / 4 * scale, mid


def output(code, levels=ideal_levels, skip=()):
    lines = ['Circuit: * de-emphasis levels', 'Doing analysis at TEMP = 27.000000']
    for post in post_settings(code):
        for state in ('steady', 'transition'):
            if (post, state) in skip:
                continue
            a, b, c = levels(code, post, state)
            lines += [f'deemph_point {code} {post} {state}',
                      f'v(pad_a) = {a:.10e}', f'v(pad_b) = {b:.10e}', f'v(pad_c) = {c:.10e}']
    return '\n'.join(lines) + '\n'


# settings up to the clamp

def test_settings_stop_at_eleven_units_apart():
    assert post_settings(56) == list(range(23))
    assert post_settings(40) == list(range(15))


def test_settings_stop_at_the_post_array():
    assert post_settings(80) == list(range(32))
    assert post_settings(112) == list(range(32))


def test_array_codes_split_the_units():
    assert array_codes(80, 31) == (49, 31)
    with pytest.raises(DeemphError):
        array_codes(140, 0)
    with pytest.raises(DeemphError):
        array_codes(80, 32)


# known answers

def test_ideal_levels_give_the_ideal_deemphasis():
    points = parse_points(output(56))
    table, figures = sweep(points, 56)
    assert figures['off_db'] == pytest.approx(0, abs=1e-9)
    assert figures['max_db'] == pytest.approx(20 * math.log10(56 / 12))
    assert figures['step_db'] == pytest.approx(20 * math.log10(14 / 12))
    assert figures['max_post'] == 22
    assert table[10]['high_db'] == pytest.approx(-20 * math.log10(1 - 20 / 56))


def test_half_the_steady_swing_is_six_db():
    high, low = deemphasis_db((1.125, 0.675, 0.9), (1.35, 0.45, 0.9))
    assert high == pytest.approx(6.0206)
    assert low == pytest.approx(6.0206)


def test_swings_are_taken_from_the_mid_wire():
    # the same pads with the mid wire 0.1 V higher: the high side shrinks, the low side grows
    high, low = deemphasis_db((1.125, 0.675, 1.0), (1.35, 0.45, 1.0))
    assert high == pytest.approx(20 * math.log10(0.35 / 0.125))
    assert low == pytest.approx(20 * math.log10(0.55 / 0.325))


def test_swapped_states_give_negative_deemphasis():
    high, low = deemphasis_db((1.35, 0.45, 0.9), (1.125, 0.675, 0.9))
    assert high == pytest.approx(-6.0206)
    assert low == pytest.approx(-6.0206)


def test_level_on_the_wrong_side_of_mid_fails():
    with pytest.raises(DeemphError):
        deemphasis_db((0.8, 0.675, 0.9), (1.35, 0.45, 0.9))


# worst cases, in both orders

def test_largest_step_either_direction():
    assert largest_step([0.0, 1.0, 3.0, 3.5]) == pytest.approx(2.0)
    assert largest_step([3.5, 3.0, 1.0, 0.0]) == pytest.approx(2.0)
    assert largest_step([0.0, 0.5, 2.5, 3.0]) == pytest.approx(2.0)
    assert largest_step([0.0, 0.4, 0.8, 2.8]) == pytest.approx(2.0)


def test_largest_step_needs_two_settings():
    with pytest.raises(DeemphError):
        largest_step([1.0])


def lopsided(high_scale, low_scale):
    def levels(code, post, state):
        a, b, c = ideal_levels(code, post, state)
        if state == 'steady' and post == 5:
            a = c + (a - c) * high_scale
            b = c - (c - b) * low_scale
        return a, b, c
    return levels


@pytest.mark.parametrize('high_scale, low_scale', [(0.8, 1.0), (1.0, 0.8)])
def test_worst_step_taken_from_either_wire(high_scale, low_scale):
    _, figures = sweep(parse_points(output(56, lopsided(high_scale, low_scale))), 56)
    table, _ = sweep(parse_points(output(56)), 56)
    expected = table[5]['high_db'] - 20 * math.log10(0.8) - table[4]['high_db']
    assert figures['step_db'] == pytest.approx(expected)


@pytest.mark.parametrize('wire', [0, 1])
def test_smallest_top_setting_taken_from_either_wire(wire):
    def levels(code, post, state):
        values = list(ideal_levels(code, post, state))
        if state == 'steady' and post == 22:
            values[wire] = values[2] + (values[wire] - values[2]) * 2
        return tuple(values)

    _, figures = sweep(parse_points(output(56, levels)), 56)
    assert figures['max_db'] == pytest.approx(20 * math.log10(56 / 24))


@pytest.mark.parametrize('wire', [0, 1])
def test_off_setting_taken_from_either_wire(wire):
    def levels(code, post, state):
        values = list(ideal_levels(code, post, state))
        if state == 'steady' and post == 0:
            values[wire] = values[2] + (values[wire] - values[2]) * 0.9
        return tuple(values)

    _, figures = sweep(parse_points(output(56, levels)), 56)
    assert figures['off_db'] == pytest.approx(-20 * math.log10(0.9))


# missing and garbled input

def test_missing_point_fails():
    points = parse_points(output(56, skip={(7, 'transition')}))
    with pytest.raises(DeemphError, match='post 7'):
        sweep(points, 56)


def test_other_code_is_missing():
    with pytest.raises(DeemphError):
        sweep(parse_points(output(56)), 80)


def test_empty_output_has_no_points():
    assert parse_points('') == {}
    with pytest.raises(DeemphError):
        sweep(parse_points(''), 56)


def test_missing_pad_level_fails():
    text = output(56).replace('v(pad_b) = ', 'v(pad_x) = ', 1)
    with pytest.raises(DeemphError, match='pad levels'):
        parse_points(text)


def test_garbled_marker_fails():
    text = output(56).replace('deemph_point 56 3 steady', 'deemph_point 56 3', 1)
    with pytest.raises(DeemphError, match='garbled'):
        parse_points(text)


def test_unknown_state_fails():
    text = output(56).replace('deemph_point 56 3 steady', 'deemph_point 56 3 settled', 1)
    with pytest.raises(DeemphError, match='unknown state'):
        parse_points(text)


def test_garbled_level_fails():
    text = output(56).replace('v(pad_a) = ', 'v(pad_a) = 1.2x', 1)
    with pytest.raises(DeemphError):
        parse_points(text)


def test_non_finite_level_fails():
    lines = output(56).splitlines()
    lines[3] = 'v(pad_a) = nan'
    with pytest.raises(DeemphError):
        parse_points('\n'.join(lines))


def test_repeated_point_fails():
    text = output(56)
    with pytest.raises(DeemphError, match='twice'):
        parse_points(text + text)


# device count

NETLIST = '''.subckt leg d out vdd vss
XM1 out d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ nf=1 m=1
XR1 out mid vss sky130_fd_pr__res_high_po W=0.69 L=11.43 m=1
XM2 mid d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 m=1
C1 d vss 0.5f
.ends
.subckt top a b vdd vss
* Xcomment a b vdd vss leg
X1 a b vdd vss leg m=64
X2 a b vdd vss leg m=1
XD1 a vdd sky130_fd_pr__diode_pd2nw_05v5 area=60
.ends
'''


def test_devices_counted_through_the_hierarchy():
    assert count_devices(NETLIST, 'leg') == 3
    assert count_devices(NETLIST, 'top') == 7


def test_counting_unknown_cell_fails():
    with pytest.raises(DeemphError, match='no .subckt leg'):
        count_devices(NETLIST.replace('.subckt leg', '.subckt other'), 'top')


def test_missing_cell_netlist_fails(tmp_path):
    path = tmp_path / 'cells.spice'
    path.write_text('.subckt predrv main post d vdd vss\n.ends\n.subckt tx_pad pad core vdd vss\n.ends\n')
    with pytest.raises(DeemphError, match='sst_seg'):
        cells_text(str(path))
    with pytest.raises(DeemphError, match='not found'):
        cells_text(str(tmp_path / 'absent.spice'))


def test_deck_holds_only_its_codes():
    from ratetrio.deemph import deck
    text = deck('header.spice', '* cells', VDD, (80,))
    assert 'deemph_point 80 0 steady' in text
    assert 'deemph_point 56 ' not in text
