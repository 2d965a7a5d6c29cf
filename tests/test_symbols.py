import numpy as np
import pytest

from ratetrio.symbols import (STATES, decode, encode, fold_symbols, prbs7, rail_words, rails,
                              state_from_signs, states_to_levels, toggle_states)


def test_prbs7_first_bits_and_period():
    bits = prbs7(3 * 127)
    assert ''.join(map(str, bits[:21])) == '000000100000110000101'
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert not np.array_equal(bits[:126], bits[1:127])


def test_fold_symbols():
    assert list(fold_symbols([1, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1])) == [2, 0, 3, 4]
    assert list(fold_symbols(prbs7(30))) == [0, 0, 4, 0, 1, 0, 0, 0, 2, 4]

    symbols = fold_symbols(prbs7(6 * 127))
    assert len(symbols) == 254
    assert np.array_equal(symbols[:127], symbols[127:])
    assert set(symbols) == {0, 1, 2, 3, 4}


def test_encode_from_plus_x():
    assert [encode([symbol])[0] for symbol in range(5)] == ['+z', '-z', '+y', '-y', '-x']
    assert encode([2, 1, 4, 0], start='-y') == ['-z', '+y', '-y', '-x']


def test_round_trip_every_symbol_from_every_state():
    for start in STATES:
        reached = [encode([symbol], start=start)[0] for symbol in range(5)]
        assert sorted(reached) == sorted(set(STATES) - {start})
        for symbol in range(5):
            assert decode([start] + encode([symbol], start=start)) == [symbol]

    symbols = list(fold_symbols(prbs7(3 * 127)))
    assert decode(['-z'] + encode(symbols, start='-z')) == symbols


def test_decode_marks_repeats_and_invalid():
    assert decode(['+x', '+x', '-x', None, '+y', 'bad']) == [-1, 4, -1, -1, -1]


def test_levels_and_sign_patterns():
    assert states_to_levels(['+y', '-z']).tolist() == [[0, 1, -1], [1, 0, -1]]
    with pytest.raises(ValueError):
        states_to_levels(['+w'])

    patterns = set()
    for state, (a, b, c) in STATES.items():
        assert state_from_signs(a - b, b - c, c - a) == state
        patterns.add((np.sign(a - b), np.sign(b - c), np.sign(c - a)))
    assert len(patterns) == 6
    assert state_from_signs(0.2, -0.1, -0.1) == '+x'
    assert state_from_signs(1, 1, 1) is None
    assert state_from_signs(-1, -1, -1) is None
    assert state_from_signs(0.0, 1, -1) is None


def test_rails_of_each_level():
    result = rails([[1, 0, -1], [-1, 1, 0]])
    assert result['a_up'].tolist() == [1, 0]
    assert result['a_dn'].tolist() == [0, 1]
    assert result['b_up'].tolist() == [0, 1]
    assert result['b_dn'].tolist() == [0, 0]
    assert result['c_up'].tolist() == [0, 0]
    assert result['c_dn'].tolist() == [1, 0]
    with pytest.raises(ValueError):
        rails([[2, 0, 0]])


def test_rail_words_bit_zero_earliest():
    assert rail_words([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1] + [0] * 8) == [513, 2]
    with pytest.raises(ValueError):
        rail_words([1] * 15)


def test_toggle_states():
    states = toggle_states(5)
    assert states == ['+x', '-x', '+x', '-x', '+x']
    levels = states_to_levels(states)
    assert (levels[:, 0] == -levels[:, 1]).all()
    assert (np.diff(levels[:, 0]) != 0).all()
    assert (levels[:, 2] == 0).all()
    assert decode(states) == [4, 4, 4, 4]
