"""Kit device instances of a subcircuit, counted through the hierarchy."""

KIT_PREFIX = 'sky130_fd_pr__'


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split('$')[0].rstrip() if not raw.lstrip().startswith('*') else ''
        if not line.strip():
            continue
        if line.lstrip().startswith('+'):
            if not lines:
                raise NetlistError(f'continuation with nothing before it: {raw!r}')
            lines[-1] += ' ' + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _blocks(text):
    """Logical lines of each .subckt (lower-case name), .subckt and .ends lines included, and the lines outside
    any subcircuit under the name ''."""
    blocks = {'': []}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt':
            if current is not None:
                raise NetlistError(f'.subckt {words[1]} opens inside {current}')
            current = words[1].lower()
            blocks[current] = [line]
        elif keyword == '.ends':
            if current is None:
                raise NetlistError('.ends with no .subckt')
            blocks[current].append(line)
            current = None
        else:
            blocks[current or ''].append(line)
    if current is not None:
        raise NetlistError(f'.subckt {current} has no .ends')
    return blocks


def subcircuits(text):
    """Map each .subckt name (lower case) to its element lines."""
    return {name: [line.split() for line in lines[1:-1]] for name, lines in _blocks(text).items() if name}


def _callee(words):
    names = [word for word in words[1:] if '=' not in word]
    if not names:
        raise NetlistError(f'instance {words[0]} names no subcircuit')
    return names[-1].lower()


def count_instances(text, top):
    """Kit device instances inside `top`; an instance multiplier m still counts once."""
    bodies = subcircuits(text)
    counts = {}

    def count(name, path):
        if name in path:
            raise NetlistError(f'subcircuit {name} instantiates itself')
        if name not in bodies:
            raise NetlistError(f'no .subckt {name}')
        if name not in counts:
            total = 0
            for words in bodies[name]:
                if words[0][0].lower() != 'x':
                    continue
                callee = _callee(words)
                if callee.startswith(KIT_PREFIX):
                    total += 1
                else:
                    total += count(callee, path + (name,))
            counts[name] = total
        return counts[name]

    return count(top.lower(), ())
