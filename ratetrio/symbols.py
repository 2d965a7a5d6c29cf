import numpy as np

STATES = {
    '+x': (1, -1, 0),
    '-x': (-1, 1, 0),
    '+y': (0, 1, -1),
    '-y': (0, -1, 1),
    '+z': (-1, 0, 1),
    '-z': (1, 0, -1),
}

CLOCKWISE = {'x': 'y', 'y': 'z', 'z': 'x'}
COUNTER_CLOCKWISE = {'x': 'z', 'z': 'y', 'y': 'x'}
OPPOSITE = {'+': '-', '-': '+'}

RAIL_NAMES = ('a_up', 'a_dn', 'b_up', 'b_dn', 'c_up', 'c_dn')


def prbs7(n_bits):
    register = [1] * 7
    bits = []
    for _ in range(n_bits):
        feedback = register[6] ^ register[5]
        register = [feedback] + register[:6]
        bits.append(feedback)
    return np.array(bits, dtype=int)


def fold_symbols(bits):
    bits = np.asarray(bits, dtype=int)
    count = len(bits) // 3
    triples = bits[:3 * count].reshape(count, 3)
    values = 4 * triples[:, 0] + 2 * triples[:, 1] + triples[:, 2]
    return values % 5


def next_state(state, symbol):
    sign, axis = state[0], state[1]
    if symbol == 4:
        return OPPOSITE[sign] + axis
    if symbol not in (0, 1, 2, 3):
        raise ValueError(f'symbol {symbol} is not 0..4')

    rotation = CLOCKWISE if symbol & 2 else COUNTER_CLOCKWISE
    polarity = OPPOSITE[sign] if symbol & 1 else sign
    return polarity + rotation[axis]


def encode(symbols, start='+x'):
    if start not in STATES:
        raise ValueError(f'unknown start state {start!r}')
    states = []
    state = start
    for symbol in symbols:
        state = next_state(state, int(symbol))
        states.append(state)
    return states


def states_to_levels(states):
    try:
        return np.array([STATES[state] for state in states], dtype=int).reshape(-1, 3)
    except KeyError as error:
        raise ValueError(f'unknown state {error.args[0]!r}') from None


def rails(levels):
    levels = np.asarray(levels, dtype=int)
    if levels.ndim != 2 or levels.shape[1] != 3 or not np.isin(levels, (-1, 0, 1)).all():
        raise ValueError('levels must be an (n, 3) array of -1, 0, +1')
    result = {}
    for column, wire in enumerate('abc'):
        result[f'{wire}_up'] = (levels[:, column] == 1).astype(int)
        result[f'{wire}_dn'] = (levels[:, column] == -1).astype(int)
    return result


def rail_words(rail_bits):
    rail_bits = np.asarray(rail_bits, dtype=int)
    if len(rail_bits) % 10:
        raise ValueError(f'{len(rail_bits)} rail bits is not a whole number of 10-bit words')
    weights = 1 << np.arange(10)
    return [int(word @ weights) for word in rail_bits.reshape(-1, 10)]


def toggle_states(n):
    return ['+x' if index % 2 == 0 else '-x' for index in range(n)]


def transition_symbol(before, after):
    if before not in STATES or after not in STATES or before == after:
        return -1
    for symbol in range(5):
        if next_state(before, symbol) == after:
            return symbol
    return -1


def decode(states):
    return [transition_symbol(before, after) for before, after in zip(states[:-1], states[1:])]


def _sign_patterns():
    patterns = {}
    for name, (a, b, c) in STATES.items():
        patterns[(int(np.sign(a - b)), int(np.sign(b - c)), int(np.sign(c - a)))] = name
    return patterns


SIGN_PATTERNS = _sign_patterns()


def state_from_signs(ab, bc, ca):
    if not np.isfinite([ab, bc, ca]).all():
        return None
    return SIGN_PATTERNS.get((int(np.sign(ab)), int(np.sign(bc)), int(np.sign(ca))))
