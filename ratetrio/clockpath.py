"""Clock path of one wire, from ck_in to the slice output, for the A-to-C mismatch run."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from ratetrio import measure, netlist, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIRE_DRV = ROOT / 'spice/wire_drv.spice'

PERIOD = 800e-12
START = 100e-12
EDGE = 40e-12
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 500
# At tt a 5 ps limit put the delays at most 1 ps above those of a 1 ps limit, in a quarter of its iterations.
STEP_LIMIT = 5e-12

# Edges of this clock cycle are measured, counted from 0. The earlier ones settle the retimes, the latches
# and the floating plates of the line's switched-off units.
CYCLE = 2

# ck_in to the slice output is about 1.7 ns at tt and 2.1 ns at ss
PATH_ALLOWANCE = 2.4e-9

# dly_ac that the logic trained on the model in the clean-clone run of commit 0aa20bb
TRAINED_CODES = {'tt': 25, 'ss': 16, 'ff': 43}

# The path ends in the largest group of half U's main array, which is all of the calibrated main code at tt.
# One instance with the other 63 units switched off stands for the six smaller groups on the same nets, to
# save 70 device instances.
OTHER_UNITS = 63

# main follows ckd through the multiplexer alone (120 to 160 ps at tt, up to 205 ps at ss), inside half a period
MUX_WINDOW = PERIOD / 2

# half U's main pre-driver, its 64-unit group and their estimated wire, as in the lane
DRIVER_PARTS = ('xpum', 'xsum6', 'cw_up_main', 'cw_d_um', 'cw_core')

# tx_pad is lumped into its capacitance at the levels of this run (0.64 to 1.16 V), 183 fF at tt. With its
# diodes in the deck ngspice took up to eight times the Newton iterations.
PAD_FF = 183

WAVES = ['v(ck_in)', 'v(ckd)', 'v(up_main)', 'v(d_um)', 'v(core)']
FIGURES = ('path_rise_ps', 'path_fall_ps', 'ckd_rise_ps', 'ckd_fall_ps', 'main_rise_ps', 'main_fall_ps',
           'predrv_rise_ps', 'predrv_fall_ps', 'slice_rise_ps', 'slice_fall_ps')


class ClockPathError(Exception):
    pass


def driver_lines(path=WIRE_DRV):
    """Lines of the lane's wire driver that carry up_main to the pad."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ClockPathError(f'{path}: no such file')
    try:
        body = netlist.subcircuits(path.read_text()).get('wire_drv')
    except netlist.NetlistError as error:
        raise ClockPathError(f'{path}: {error}') from None
    if body is None:
        raise ClockPathError(f'{path}: no .subckt wire_drv')
    found = {words[0].lower(): ' '.join(words) for words in body if words[0].lower() in DRIVER_PARTS}
    missing = [name for name in DRIVER_PARTS if name not in found]
    if missing:
        raise ClockPathError(f'{path}: wire_drv has no {", ".join(missing)}')
    return [found[name] for name in DRIVER_PARTS]


def stop_time(cycle=CYCLE):
    return START + (cycle + 0.5) * PERIOD + PATH_ALLOWANCE


def deck(header, cells, code, data_path, cycle=CYCLE, driver=None):
    if not 0 <= code < 64:
        raise ClockPathError(f'delay code {code} is outside 0 to 63')
    driver = driver_lines() if driver is None else driver
    code_sources = [f'Vc{bit} c{bit} 0 {"{vdd}" if (code >> bit) & 1 else 0}' for bit in range(6)]
    lines = [
        '* clock path of one wire: ck_buf branch, delay_mux, retimes on ckd, pre-driver, slices and pad',
        f'.include {pathlib.Path(header).resolve()}',
        f'.include {pathlib.Path(cells).resolve()}',
        '',
        'Vvdd vdd 0 {vdd}',
        'Vvdd_pre vdd_pre 0 {vdd}',
        'Vvdd_out vdd_out 0 {vdd}',
        'Vvss vss 0 0',
        'Vmid mid 0 {vdd/2}',
        '',
        f'Vck ck_src 0 PULSE(0 {{vdd}} {START:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})',
        f'Rck ck_src ck_in {CLOCK_SOURCE_OHM}',
        'Xck ck_in ck_a ck_b ck_c vdd vss ck_buf',
        'Cw_ck_a ck_a vss 15f',
        '',
        '* wires B and C: a delay_mux input and 15 fF of wire each, the line replica on B',
        'Cck_b ck_b vss 35f',
        'Cck_c ck_c vss 25f',
        '',
        *code_sources,
        'Xdm ck_a c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vdd vss delay_mux',
        'Cw_ckd ckd vss 10f',
        '',
        '* E high and O low on the up rail and the reverse on the down rail, so main toggles on every ckd edge',
        'Vhigh high 0 {vdd}',
    ]
    for rail, level in (('up_e', 'high'), ('up_o', 'vss'), ('dn_e', 'vss'), ('dn_o', 'high')):
        lines += [
            f'R{rail}2 {level} {rail}2 {DATA_SOURCE_OHM}',
            f'Cw_{rail}2 {rail}2 vss 3f',
            f'Xrt_{rail} {rail}2 ckd {rail} vdd vss retime',
        ]
    lines += [
        '',
        '* the other outputs: wire and pre-driver pins',
        'Cup_post up_post vss 17f',
        'Cdn_main dn_main vss 47f',
        'Cdn_post dn_post vss 17f',
        '',
        '* half U main array, the 64-unit group on',
        *driver,
        'Vmpu6 mpu6 0 {vdd}',
        'Vmpd6 mpd6 0 {vdd}',
        f'Xsum_off d_um vss vss core vdd_out vss sst_seg m={OTHER_UNITS}',
        '',
        '* pad, then the far end of one wire: 200 fF and 50 Ohm to mid',
        f'Cpad core vss {PAD_FF}f',
        'Cfar core vss 200f',
        'Rterm core mid 50',
        '',
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'option noinit',
        f'save {" ".join(WAVES)}',
        f'tran 1p {stop_time(cycle):.6g} 0 {STEP_LIMIT:.3g}',
        f'wrdata {data_path} {" ".join(WAVES)}',
        'rusage traniter',
        '.endc',
        '.end',
        '',
    ]
    return '\n'.join(lines)


def crossings(time, values, level, rising):
    """Times at which values pass level in one direction, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def _first_after(time, values, level, moment, within, rising, what):
    """The first crossing of either direction after moment, which must go the expected way within a window."""
    edges = [(when, direction) for direction in (True, False)
             for when in crossings(time, values, level, direction) if when > moment]
    if not edges:
        raise ClockPathError(f'{what} has no edge after {moment * 1e12:.1f} ps')
    when, direction = min(edges)
    if direction != rising:
        raise ClockPathError(f'{what} {"fell" if rising else "rose"} first after {moment * 1e12:.1f} ps, '
                             f'where it should {"rise" if rising else "fall"}')
    if when - moment > within:
        raise ClockPathError(f'{what} moved {(when - moment) * 1e12:.1f} ps after {moment * 1e12:.1f} ps, '
                             f'later than {within * 1e12:.0f} ps')
    return when


def path_delays(time, clock, ckd, main, drive, out, vdd, cycle=CYCLE, period=PERIOD):
    """Delays in ps of one clock cycle, from ck_in to the slice output for both output edges and stage by
    stage. A rising ckd edge makes main, the pre-driver output and the slice output fall, and a falling one
    makes them rise. Each stage figure is named by its own output edge."""
    time = np.asarray(time, dtype=float)
    waves = {name: np.asarray(values, dtype=float) for name, values in
             (('ck_in', clock), ('ckd', ckd), ('main', main), ('pre-driver output', drive), ('slice output', out))}
    if time.ndim != 1 or len(time) < 2 or not (np.diff(time) > 0).all():
        raise ClockPathError('time is missing or does not increase')
    for name, values in waves.items():
        if values.shape != time.shape:
            raise ClockPathError(f'{name} has {values.size} points against {time.size} times')
        if not np.isfinite(values).all():
            raise ClockPathError(f'{name} holds NaN or infinity')
    half = vdd / 2

    # Main, the pre-driver and the slice do not invert, which their levels before the first clock edge show.
    for before, after in (('main', 'pre-driver output'), ('pre-driver output', 'slice output')):
        if (waves[before][0] > half) != (waves[after][0] > half):
            raise ClockPathError(f'the {after} starts on the other side of mid from the {before}')

    # The line passes every clock edge, so the n-th edge of ckd is the n-th edge of ck_in.
    edges = {}
    for name in ('ck_in', 'ckd'):
        if waves[name][0] > half:
            raise ClockPathError(f'{name} starts high, so its edges cannot be counted from the first')
        rises = crossings(time, waves[name], half, True)
        falls = crossings(time, waves[name], half, False)
        if min(len(rises), len(falls)) <= cycle:
            raise ClockPathError(f'{name} has {len(rises)} rising and {len(falls)} falling edges, '
                                 f'too few for cycle {cycle}')
        edges[name] = {'rise': rises[cycle], 'fall': falls[cycle]}
    if not all(edges['ck_in'][edge] < edges['ckd'][edge] for edge in ('rise', 'fall')):
        raise ClockPathError('ckd moved before ck_in')

    # the output rises after the falling clock edge and falls after the rising one
    figures = {}
    for edge, clock_edge in (('rise', 'fall'), ('fall', 'rise')):
        rising = edge == 'rise'
        clock, delayed = edges['ck_in'][clock_edge], edges['ckd'][clock_edge]
        main_edge = _first_after(time, waves['main'], half, delayed, MUX_WINDOW, rising, 'main')
        drive_edge = _next(time, waves['pre-driver output'], half, main_edge, period, rising, 'pre-driver output')
        out_edge = _next(time, waves['slice output'], half, drive_edge, period, rising, 'slice output')
        figures[f'path_{edge}_ps'] = (out_edge - clock) * 1e12
        figures[f'ckd_{clock_edge}_ps'] = (delayed - clock) * 1e12
        figures[f'main_{edge}_ps'] = (main_edge - delayed) * 1e12
        figures[f'predrv_{edge}_ps'] = (drive_edge - main_edge) * 1e12
        figures[f'slice_{edge}_ps'] = (out_edge - drive_edge) * 1e12
    return {name: figures[name] for name in FIGURES}


def _next(time, values, level, moment, within, rising, what):
    found = [when for when in crossings(time, values, level, rising) if when > moment]
    if not found or found[0] - moment > within:
        raise ClockPathError(f'the {what} does not {"rise" if rising else "fall"} within '
                             f'{within * 1e12:.0f} ps of {moment * 1e12:.1f} ps')
    return found[0]


def read_waves(path):
    try:
        data = measure.load_wrdata(path, WAVES)
    except measure.MeasureError as error:
        raise ClockPathError(str(error)) from None
    return {'time': data['time'], 'waves': [data[name] for name in WAVES]}


def instances(deck_text, cells):
    """Kit device instances of the deck's subcircuit calls."""
    text = pathlib.Path(cells).read_text()
    total = 0
    for line in deck_text.split('.control')[0].splitlines():
        if line[:1] in ('X', 'x'):
            total += netlist.count_instances(text, [word for word in line.split() if '=' not in word][-1])
    return total


def trained_code(corner):
    if corner not in TRAINED_CODES:
        raise ClockPathError(f'no trained code is known at corner {corner!r}: give --code')
    return TRAINED_CODES[corner]


def run(header, cells, workdir, vdd, code):
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, cells):
        if not pathlib.Path(path).is_file():
            raise ClockPathError(f'{path}: no such file')
    driver = driver_lines()
    data_path = workdir / 'clockpath.dat'
    if data_path.exists():
        data_path.unlink()
    deck_path = workdir / 'clockpath.sp'
    text = deck(header, cells, code, data_path, driver=driver)
    deck_path.write_text(text)
    result = spice.run(deck_path, workdir / 'clockpath.log')
    data = read_waves(data_path)
    figures = path_delays(data['time'], *data['waves'], vdd)
    figures.update({'dly_code': code, 'clockpath_instances': instances(text, cells)})
    iterations = re.search(r'^Transient iterations\s*=\s*(\d+)', result.log, re.MULTILINE)
    if iterations:
        figures['tran_iterations'] = int(iterations.group(1))
    figures.update({'cpu_s': result.cpu_s, 'peak_mb': result.peak_mb})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.corner_arguments(parser)
    parser.add_argument('--code', type=int, help='delay code in place of the one trained at the corner')
    args = parser.parse_args(argv)
    spice.require(parser, args)
    code = args.code if args.code is not None else trained_code(os.environ.get('SIGNOFF_CORNER', ''))
    figures = run(args.header, args.netlist, args.workdir, args.vdd, code)
    for name, value in figures.items():
        print(f'{name} = {value:.3f}' if isinstance(value, float) else f'{name} = {value}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (ClockPathError, spice.SpiceError, measure.MeasureError, netlist.NetlistError) as error:
        print(f'clockpath: {error}', file=sys.stderr)
        sys.exit(1)
