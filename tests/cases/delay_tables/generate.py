"""Regenerate the per-code delay tables of delay_mux at tt, ss and ff from the delay bench."""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
RUN = ROOT / 'build' / 'signoff' / 'ratetrio.sim.delay' / 'spec' / 'delay'
CORNERS = ('tt', 'ss', 'ff')


def generate(corner):
    # signoff empties its run folder on every call, so the corners run one after another. It also
    # exits non-zero when a delay row is missed, which still leaves a whole table behind.
    done = subprocess.run(['signoff', 'sim', 'signoff/ratetrio.toml', 'delay', '--corner', corner], cwd=ROOT)
    table = RUN / corner / 'delay_sweep.txt'
    if not table.is_file():
        raise SystemExit(f'{table}: the delay bench left no table (exit {done.returncode})')
    if done.returncode != 0:
        print(f'note: signoff exited with {done.returncode} at {corner}, a delay row was missed', file=sys.stderr)

    sys.path.insert(0, str(ROOT))
    from ratetrio.delay import read_results
    read_results(table)
    shutil.copyfile(table, HERE / f'{corner}.txt')


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('corners', nargs='*', default=list(CORNERS), choices=CORNERS)
    for corner in parser.parse_args().corners:
        generate(corner)
    return 0


if __name__ == '__main__':
    sys.exit(main())
