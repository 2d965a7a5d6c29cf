"""Model headers for the crossed corners and the sign-off corners, written as signoff writes its own."""

import argparse
import os
import pathlib
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    rext_scale: float
    about: str


# The off-chip resistor keeps the value of the device corner in every crossing.
CROSSINGS = (
    Crossing('ss_cold', 'ss', 1.71, -20, 'high', 'high', 1.01,
             'ss devices at -20 C, supply and passives as at ss'),
    Crossing('ff_hot', 'ff', 1.71, 85, 'low', 'low', 0.99,
             'ff devices at 85 C and 1.71 V, passives as at ff'),
    Crossing('ss_rc_low', 'ss', 1.71, 85, 'low', 'low', 1.01,
             'ss devices, supply and temperature with res and cap low'),
    Crossing('ff_rc_high', 'ff', 1.89, -20, 'high', 'high', 0.99,
             'ff devices, supply and temperature with res and cap high'),
)



def signoff_corners(limits=ROOT / 'signoff/ratetrio.limits.toml'):
    """The sign-off corners in the same form, for plain runs outside signoff. A corner without res and cap
    takes the kit's typical passives."""
    with open(limits, 'rb') as file:
        table = tomllib.load(file)
    found = []
    for corner in table.get('corner', []):
        try:
            found.append(Crossing(corner['name'], corner['process'], float(corner['vdd']), float(corner['temp']),
                                  corner.get('res', 'typical'), corner.get('cap', 'typical'),
                                  float(corner['params']['rext_scale']), f'sign-off corner {corner["name"]}'))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f'{limits}: corner {corner.get("name", "?")} is incomplete ({error})') from None
    if not found:
        raise ValueError(f'{limits}: no corner')
    return tuple(found)


# start-up lines of signoff's own runs
SPICEINIT = 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n'

MODEL_FILES = ('models_global', 'models_fet', 'models_bjt', 'models_diodes', 'models_resistors', 'models_capacitors')


def by_name(name):
    every = CROSSINGS + signoff_corners()
    for crossing in every:
        if crossing.name == name:
            return crossing
    known = ', '.join(crossing.name for crossing in every)
    raise KeyError(f'no corner named {name!r} (known: {known})')


def header(crossing, pdk_root):
    kit = pathlib.Path(pdk_root) / 'sky130A/libs.tech/combined'
    rescap = f'res_{crossing.res}__cap_{crossing.cap}'

    # the continuous parameter files call the typical passives nom
    res, cap = (('nom' if value == 'typical' else value) for value in (crossing.res, crossing.cap))
    lines = [
        f'* {crossing.name}: {crossing.about}',
        '.param MC_MM_SWITCH=0',
        '.param MC_PR_SWITCH=0',
        '.param corner_factor=1',
        '.param process_mc_factor=1',
        '.param mismatch_factor=1',
        f'.include {kit}/continuous/parameters_fet_{crossing.process}.spice',
        f'.include {kit}/continuous/parameters_res_{res}.spice',
        f'.include {kit}/continuous/parameters_cap_{cap}.spice',
    ]
    lines += [f'.include {kit}/continuous/{name}.spice' for name in MODEL_FILES]
    lines += [
        f'.include {kit}/corners/{crossing.process}.spice',
        f'.include {kit}/corners/{crossing.process}/specialized_cells.spice',
        f'.include {kit}/rescap/{rescap}.spice',
        f'.include {kit}/rescap/{rescap}__lin.spice',
        '.option seed=1 ',
        f'.temp {crossing.temp:g}',
        f'.param vdd={crossing.vdd:g}',
        f'.param rext_scale={crossing.rext_scale:g}',
    ]
    missing = [line.split()[1] for line in lines if line.startswith('.include') and not pathlib.Path(line.split()[1]).is_file()]
    if missing:
        raise FileNotFoundError(f'kit model files not found: {", ".join(missing)}')
    return '\n'.join(lines) + '\n'


def cells(names, folder):
    """The leaf netlists of a bench in one file, as signoff's cells.spice."""
    parts = ['* The cells of a crossed-corner run']
    for name in names:
        path = pathlib.Path(folder) / f'{name}.spice'
        if not path.is_file():
            raise FileNotFoundError(f'{path}: no such netlist, run make netlists first')
        parts += [f'* {name}', path.read_text(), '']
    return '\n'.join(parts)


def plain_deck(deck_text, header_path, cells_path):
    """A plain deck with its own models, supply, temperature and cell includes replaced, as signoff drops them."""
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError('empty deck')
    kept = [lines[0], f'.include {header_path}', f'.include {cells_path}']
    dropped = 0
    for line in lines[1:]:
        word = line.split()[:2]
        if word[:1] == ['.lib'] or word[:1] == ['.temp'] or line.startswith('.param vdd=') \
                or (word[:1] == ['.include'] and 'build/xschem/' in line):
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise ValueError('the deck has no .lib, .temp, vdd or cell lines to replace')
    return '\n'.join(kept) + '\n'


def environment(crossing, header_path, cells_path, folder):
    return {
        'SIGNOFF_CORNER': crossing.name,
        'SIGNOFF_PROCESS': crossing.process,
        'SIGNOFF_VDD': f'{crossing.vdd:g}',
        'SIGNOFF_TEMP': f'{crossing.temp:g}',
        'SIGNOFF_RES': crossing.res,
        'SIGNOFF_CAP': crossing.cap,
        'SIGNOFF_HBT': 'typ',
        'SIGNOFF_REXT_SCALE': f'{crossing.rext_scale:g}',
        'SIGNOFF_SEED': '',
        'SIGNOFF_HEADER': str(header_path),
        'SIGNOFF_NETLIST': str(cells_path),
        'SIGNOFF_DIR': str(folder),
        'SPICE_USERINIT_DIR': str(folder),
        'OMP_NUM_THREADS': '1',
        'OPENBLAS_NUM_THREADS': '1',
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest='command', required=True)
    headers = commands.add_parser('headers', help='write one header per crossing')
    headers.add_argument('out')
    prepare = commands.add_parser('prepare', help='run folder of one bench at one crossing, and its environment')
    prepare.add_argument('crossing')
    prepare.add_argument('folder')
    prepare.add_argument('cells', nargs='+')
    prepare.add_argument('--deck', help='plain deck to copy with the crossing in place of its own corner')
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        parser.error('PDK_ROOT is not set')

    if arguments.command == 'headers':
        out = pathlib.Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for crossing in CROSSINGS:
            text = '* written by python3 -m ratetrio.corners headers\n' + header(crossing, pdk_root)
            (out / f'{crossing.name}.spice').write_text(text)
        return 0

    crossing = by_name(arguments.crossing)
    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / 'header.spice'
    cells_path = folder / 'cells.spice'
    header_path.write_text(header(crossing, pdk_root))
    cells_path.write_text(cells(arguments.cells, ROOT / 'build/xschem'))
    if arguments.deck:
        deck = pathlib.Path(arguments.deck)
        (folder / deck.name).write_text(plain_deck(deck.read_text(), header_path, cells_path))
    (folder / '.spiceinit').write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    for key, value in environment(crossing, header_path, cells_path, folder).items():
        print(f"export {key}='{value}'")
    return 0


if __name__ == '__main__':
    sys.exit(main())
