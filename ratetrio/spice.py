"""ngspice runs with their CPU time, peak memory and progress."""

import hashlib
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

FAILURE = re.compile(r'^\s*(Error|error:)|Transient solution failed|timestep too small', re.MULTILINE | re.IGNORECASE)
REFERENCE = re.compile(r'Reference value\s*:\s*([-+0-9.eE]+)')


# A 20 ps step limit moved the lane's far-end pads by at most 1.4 mV and took 23 % off its CPU time.
STEP_LIMIT = 20e-12


class SpiceError(Exception):
    pass


def kit_init():
    """The kit's own ngspice start-up lines (BSIM compatibility mode, no model check)."""
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise SpiceError('PDK_ROOT is not set, so the kit\'s ngspice start-up file cannot be found')
    path = pathlib.Path(root) / 'sky130A/libs.tech/ngspice/spinit'
    if not path.is_file():
        raise SpiceError(f'{path}: no such file')
    return path.read_text()


def include(path):
    """An .include line headed by the file's SHA-256, so that two decks are equal only where the files that
    they include are, whatever folders the files lie in."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f'{path}: no such file')
    return f'* sha256 {hashlib.sha256(path.read_bytes()).hexdigest()}\n.include {path}'


def prepare(folder):
    """Put the kit's start-up lines where ngspice reads them, beside the deck.

    With them the lane's netlist is read in 32 s instead of 520 s, because the kit's compatibility
    mode keeps ngspice from copying a binned model for every device instance.
    """
    folder = pathlib.Path(folder)
    (folder / '.spiceinit').write_text(kit_init())


@dataclass
class Run:
    cpu_s: float
    peak_mb: float
    log: str


def progress_steps(text, stop, every=0.05):
    """Simulated times from ngspice's reference-value lines, one per `every` share of stop."""
    shown = []
    next_share = every
    for match in REFERENCE.finditer(text):
        value = float(match.group(1))
        if stop > 0 and value / stop >= next_share:
            shown.append(value)
            next_share = (int(value / stop / every) + 1) * every
    return shown


def run(deck_path, log_path, stop=None, label='ngspice'):
    """Run one deck in batch mode; print progress to stderr when a stop time is given."""
    prepare(deck_path.parent)
    process = subprocess.Popen(['ngspice', '-b', str(deck_path)], cwd=deck_path.parent,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    chunks = []
    pending = ''
    next_share = 0.05
    while True:
        block = process.stdout.read1(65536) if hasattr(process.stdout, 'read1') else process.stdout.read(65536)
        if not block:
            break
        text = block.decode(errors='replace')
        chunks.append(text)
        if stop:
            pending = (pending + text)[-4096:]
            for value in progress_steps(pending, stop):
                if value / stop >= next_share:
                    print(f'{label}: {value * 1e9:.1f} of {stop * 1e9:.1f} ns simulated', file=sys.stderr, flush=True)
                    next_share = (int(value / stop / 0.05) + 1) * 0.05
            pending = pending[pending.rfind('\r') + 1:] if '\r' in pending else pending
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = ''.join(chunks)
    log_path.write_text(log)
    if process.returncode != 0 or FAILURE.search(log):
        tail = '\n'.join(log.replace('\r', '\n').splitlines()[-15:])
        raise SpiceError(f'ngspice failed on {deck_path.name} (exit {process.returncode}):\n{tail}')
    return Run(cpu_s=usage.ru_utime + usage.ru_stime, peak_mb=usage.ru_maxrss / 1024, log=log)


def children_usage():
    """CPU seconds of every finished child and the peak memory (MB) of the largest, for a bench's report."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def corner_arguments(parser):
    """The run's header, netlist, folder and supply, from the command line or signoff's variables."""
    parser.add_argument('--header', default=os.environ.get('SIGNOFF_HEADER'))
    parser.add_argument('--netlist', default=os.environ.get('SIGNOFF_NETLIST'))
    parser.add_argument('--workdir', default=os.environ.get('SIGNOFF_DIR'))
    parser.add_argument('--vdd', type=float, default=os.environ.get('SIGNOFF_VDD'))


def require(parser, args, names=('header', 'netlist', 'workdir', 'vdd')):
    """Stop with a usage error for a corner argument that neither the command line nor signoff gave."""
    for name in names:
        if getattr(args, name) in (None, ''):
            parser.error(f'--{name} or its SIGNOFF_ variable is needed')
