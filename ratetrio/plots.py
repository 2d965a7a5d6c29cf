"""PNG plots of a lane run: far-end eye and pulse response."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

from ratetrio import lane, logic, measure

NAMES = lane.WAVES


def eye(run_dir, out, title):
    run_dir = pathlib.Path(run_dir)
    data = measure.load_wrdata(run_dir / 'lane.dat', NAMES)
    rails = logic.record_rails(run_dir / 'plot_rails', (lane.WARMUP_WORDS + lane.TOGGLE_WORDS) // 2,
                               (lane.PRBS_WORDS + lane.TAIL_WORDS) // 2)
    states, prbs_symbols, toggle_count = lane.stream_from_rails(rails)
    figures, _ = lane.analyse(data, states, prbs_symbols, toggle_count, 1.8)
    t = data['time']
    pairs = measure.pair_waveforms(data['v(far_a)'], data['v(far_b)'], data['v(far_c)'])

    # two UI around each sampling point of the PRBS window
    centre = lane.START + figures['latency_ns'] * 1e-9 + toggle_count * lane.UI
    offsets = np.linspace(-lane.UI, lane.UI, 81)
    fig, axes = plt.subplots(1, 3, figsize=(7.5, 2.6), sharey=True, dpi=75)
    for axis, (name, v) in zip(axes, pairs.items()):
        for index in range(figures['symbols_checked']):
            times = centre + index * lane.UI + offsets
            axis.plot(offsets / lane.UI, np.interp(times, t, v), color='tab:blue', linewidth=0.4,
                      alpha=0.4)
        axis.set_title(name.upper(), fontsize=9)
        axis.set_xlabel('UI from sampling point', fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel('pair voltage at far end (V)', fontsize=8)
    fig.suptitle(f"{title}: inner eye {figures['eye_height_mv']:.0f} mV, "
                 f"{figures['eye_width_ui']:.2f} UI, {figures['symbols_checked']} symbols", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def pulse(run_dir, out, title):
    data = measure.load_wrdata(pathlib.Path(run_dir) / 'pulse.dat', NAMES)
    t = data['time']
    start = lane.START + lane.PULSE_SYMBOL * lane.UI
    fig, axis = plt.subplots(figsize=(6, 2.8), dpi=90)
    for name, label in (('v(pad_a)', 'near-end pad A'), ('v(far_a)', 'far-end pad A')):
        v = data[name] - np.interp(start, t, data[name])
        peak = t[int(np.argmax(np.abs(v)))]
        inside = (t > peak - 1.5e-9) & (t < peak + 2.5e-9)
        axis.plot((t[inside] - peak) / lane.UI, v[inside] * 1e3, label=label)
    axis.axhline(0, color='black', linewidth=0.5)
    axis.set_xlabel('UI from peak', fontsize=8)
    axis.set_ylabel('mV from mid level', fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('kind', choices=('eye', 'pulse'))
    parser.add_argument('run_dir', help='folder of the lane run (lane.dat or pulse.dat)')
    parser.add_argument('out', help='PNG to write')
    parser.add_argument('--title', default='Lane at tt, schematic')
    args = parser.parse_args(argv)
    {'eye': eye, 'pulse': pulse}[args.kind](args.run_dir, args.out, args.title)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (measure.MeasureError, lane.BenchError) as error:
        print(f'plots: {error}', file=sys.stderr)
        sys.exit(1)
